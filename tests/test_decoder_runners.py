import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load("rtl/tb/run_bench.py", "decoder_run_bench")
flow = load("flow/run_flow.py", "decoder_run_flow")

SUMMARY = """case modes                    checks    207 failures 0
summary checks = 55605
summary failures = 2
summary unknown_after_reset = 0
summary deposited_bits = 31
"""


# BENCH SUMMARY

def test_summary_read():
    assert bench.parse_summary(SUMMARY) == {
        "checks": 55605, "failures": 2, "unknown_after_reset": 0, "deposited_bits": 31}


@pytest.mark.parametrize("line", ["summary failures = 2\n", "summary unknown_after_reset = 0\n"])
def test_summary_missing_line(line):
    with pytest.raises(bench.BenchError, match="missing"):
        bench.parse_summary(SUMMARY.replace(line, ""))


def test_summary_twice():
    with pytest.raises(bench.BenchError, match="twice"):
        bench.parse_summary(SUMMARY + "summary failures = 0\n")


@pytest.mark.parametrize("line", ["summary failures = x", "summary failures = -1", "summary failures=0"])
def test_summary_unreadable(line):
    with pytest.raises(bench.BenchError, match="unreadable"):
        bench.parse_summary(SUMMARY + line + "\n")


def test_summary_without_checks():
    with pytest.raises(bench.BenchError, match="no checks"):
        bench.parse_summary(SUMMARY.replace("checks = 55605", "checks = 0"))


def test_flop_bits():
    stat = """       31 cells
        1   $add_5
        6   $aldff_1
        1   $aldff_18
        1   $adffe_2
        2   $dff_5
        2   $mux_5
"""
    assert bench.parse_flop_bits(stat) == 6 + 18 + 2 + 10
    with pytest.raises(bench.BenchError):
        bench.parse_flop_bits("        1   $add_5\n")


def test_bench_fails_on_compile_error(tmp_path, monkeypatch, capsys):
    broken = tmp_path / "test_decoder.sv"
    broken.write_text("module test_decoder (input CLK\n")
    monkeypatch.setattr(bench, "DESIGN", broken)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main() == 1
    assert capsys.readouterr().out == ""


# FLOW REPORTS

def test_route_violations(tmp_path):
    log = tmp_path / "5_2_route.log"
    report = tmp_path / "5_route_drc.rpt"
    log.write_text("[INFO DRT-0199]   Number of violations = 33.\n"
                   "[INFO DRT-0199]   Number of violations = 2.\n")
    report.write_text("violation type: Short\n\tsrcs: a b\nviolation type: Metal Spacing\n\tsrcs: c\n")
    assert flow.route_violations(log, report) == 2

    report.write_text("")
    with pytest.raises(flow.FlowError, match="lists 0"):
        flow.route_violations(log, report)

    log.write_text("[INFO DRT-0199]   Number of violations = 0.\n")
    assert flow.route_violations(log, report) == 0


def test_route_violations_unread(tmp_path):
    log = tmp_path / "5_2_route.log"
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    with pytest.raises(flow.FlowError, match="no log"):
        flow.route_violations(log, report)
    log.write_text("detailed routing stopped\n")
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.route_violations(log, report)


def test_timing_figures():
    text = "unannotated driver with loads: _1_/X\nsetup_slack_ns = 10.2693\nhold_slack_ns = -0.0100\n"
    assert flow.parse_figures(text) == {"setup_slack_ns": 10.2693, "hold_slack_ns": -0.01}
