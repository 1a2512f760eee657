import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
LIBRARIES = ("slow", "fast")
FIGURE = re.compile(r"^([a-z_]+) = (-?\d+(?:\.\d+)?)$")
ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
MUST_BE_ZERO = ("unannotated_drivers", "electrical_violations", "setup_warnings")


class FlowError(Exception):
    pass


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the flow's Makefile")
    return Path(home)


def make(work, *targets, log=None):
    command = ["make", "-f", str(flow_home() / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", "FLOW_VARIANT=base", "NUM_CORES=2", *targets]
    result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    if log is not None:
        log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write((result.stdout + result.stderr)[-4000:])
        raise FlowError(f"make {' '.join(targets)} exited with {result.returncode}")
    return result.stdout


def flow_paths(work):
    paths = {}
    for line in make(work, "-s", "print-SLOW_LIB_FILES", "print-FAST_LIB_FILES", "print-RESULTS_DIR",
                     "print-LOG_DIR", "print-REPORTS_DIR").splitlines():
        name, _, value = line.partition(": ")
        paths[name] = value.strip()
    for name in ("SLOW_LIB_FILES", "FAST_LIB_FILES", "RESULTS_DIR", "LOG_DIR", "REPORTS_DIR"):
        if not paths.get(name):
            raise FlowError(f"the flow printed no {name}")
    return paths


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def route_violations(log, report):
    if not log.is_file() or not report.is_file():
        raise FlowError(f"detailed routing left no log ({log}) or no report ({report})")
    counts = ROUTE_VIOLATIONS.findall(log.read_text())
    if not counts:
        raise FlowError(f"no violation count in {log}")
    listed = sum(1 for line in report.read_text().splitlines() if line.startswith("violation type:"))
    if listed != int(counts[-1]):
        raise FlowError(f"{log.name} counts {counts[-1]} violations, {report.name} lists {listed}")
    return listed


def time_routed(work, paths, library):
    results = Path(paths["RESULTS_DIR"])
    lib_files = paths[f"{library.upper()}_LIB_FILES"].split()
    if len(lib_files) != 1 or not Path(lib_files[0]).is_file():
        raise FlowError(f"{library} library not found: {lib_files}")
    env = dict(os.environ, TIMING_LIB=lib_files[0], TIMING_ODB=str(results / "6_final.odb"),
               TIMING_SPEF=str(results / "6_final.spef"), TIMING_REPORT=str(work / f"timing_{library}.rpt"),
               DECODER_SDC=str(FLOW / "test_decoder.sdc"))
    command = ["openroad", "-no_init", "-no_splash", "-exit", "-threads", "2", str(FLOW / "time_routed.tcl")]
    result = subprocess.run(command, cwd=work, env=env, capture_output=True, text=True)
    (work / f"timing_{library}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "[ERROR" in result.stdout:
        sys.stderr.write(result.stdout + result.stderr)
        raise FlowError(f"timing at the {library} library failed")

    figures = parse_figures(result.stdout)
    for name in ("setup_slack_ns", "hold_slack_ns", *MUST_BE_ZERO):
        if name not in figures:
            raise FlowError(f"timing at the {library} library printed no {name}")
    for name in MUST_BE_ZERO:
        if figures[name] != 0:
            sys.stderr.write(result.stdout)
            raise FlowError(f"{name} = {figures[name]:g} at the {library} library, "
                            f"see {work / f'timing_{library}.rpt'}")
    return figures


def main():
    base = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "decoder_flow")
    work = base / "orfs"
    start = time.monotonic()
    try:
        if work.exists():
            shutil.rmtree(work)
        work.mkdir(parents=True)
        paths = flow_paths(work)
        make(work, "finish", log=work / "make.log")
        violations = route_violations(Path(paths["LOG_DIR"]) / "5_2_route.log",
                                      Path(paths["REPORTS_DIR"]) / "5_route_drc.rpt")
        timing = {library: time_routed(work, paths, library) for library in LIBRARIES}
    except (FlowError, OSError) as error:
        sys.stderr.write(f"decoder flow: {error}\n")
        return 1

    for library in LIBRARIES:
        sys.stderr.write(f"{library}: setup {timing[library]['setup_slack_ns']:.4f} ns, "
                         f"hold {timing[library]['hold_slack_ns']:.4f} ns\n")
    sys.stderr.write(f"flow and timing took {time.monotonic() - start:.0f} s\n")
    print(f"setup_slack_ns = {min(timing[name]['setup_slack_ns'] for name in LIBRARIES):.4f}")
    print(f"hold_slack_ns = {min(timing[name]['hold_slack_ns'] for name in LIBRARIES):.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
