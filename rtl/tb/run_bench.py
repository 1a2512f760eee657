import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DESIGN = ROOT / "rtl" / "test_decoder.sv"
BENCH = ROOT / "rtl" / "tb" / "test_decoder_tb.sv"
SUMMARY_NAMES = ("checks", "failures", "unknown_after_reset", "deposited_bits")
SUMMARY = re.compile(r"^summary (\w+) = (\d+)$")
FLOP_CELL = re.compile(r"^\s*(\d+)\s+\$\w*(?:dff|dlatch)\w*?_(\d+)\s*$")


class BenchError(Exception):
    pass


def parse_summary(text):
    values = {}
    for line in text.splitlines():
        if not line.startswith("summary"):
            continue
        match = SUMMARY.match(line.strip())
        if not match:
            raise BenchError(f"unreadable summary line {line!r}")
        name, value = match.group(1), int(match.group(2))
        if name not in SUMMARY_NAMES:
            raise BenchError(f"unknown summary figure {name!r}")
        if name in values:
            raise BenchError(f"summary figure {name} printed twice")
        values[name] = value
    missing = [name for name in SUMMARY_NAMES if name not in values]
    if missing:
        raise BenchError("summary lines missing: " + ", ".join(missing))
    if values["checks"] == 0:
        raise BenchError("the bench made no checks")
    return values


def parse_flop_bits(text):
    bits = 0
    for line in text.splitlines():
        match = FLOP_CELL.match(line)
        if match:
            bits += int(match.group(1)) * int(match.group(2))
    if bits == 0:
        raise BenchError("no flops found in the design's statistics")
    return bits


def run(command, log):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        raise BenchError(f"{command[0]} exited with {result.returncode}, log in {log}")
    return result.stdout


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "decoder_bench")
    work.mkdir(parents=True, exist_ok=True)
    image = work / "test_decoder_tb.vvp"
    stat = work / "flops.txt"

    try:
        # The design inherits the bench's timescale, which Icarus warns about. It has no delays.
        run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), str(BENCH), str(DESIGN)],
            work / "compile.log")
        output = run(["vvp", "-n", str(image)], work / "bench.log")
        summary = parse_summary(output)

        # every flop must take a random value in the power-up case
        run(["yosys", "-q", "-p", f"read_slang {DESIGN} --top test_decoder; proc; "
             f"tee -q -o {stat} stat -width"], work / "flops.log")
        flop_bits = parse_flop_bits(stat.read_text())
        if flop_bits != summary["deposited_bits"]:
            raise BenchError(f"the design has {flop_bits} flop bits, the bench deposits "
                             f"{summary['deposited_bits']}")
    except (BenchError, OSError) as error:
        sys.stderr.write(f"decoder bench: {error}\n")
        return 1

    for line in output.splitlines():
        if line.startswith(("case ", "FAIL ")):
            sys.stderr.write(line + "\n")
    print(f"failures = {summary['failures']}")
    print(f"unknown_after_reset = {summary['unknown_after_reset']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
