"""A bench deck rerun on the core's RC extraction, with the level's protection estimates taken out."""
import re
import subprocess
import sys
from pathlib import Path

from umbgate.model_bench import ROOT, BenchError, environment_from_signoff, level_text, run_ngspice

# The RC extraction carries the wiring, contacts and wells of every pulse path, so these stand at
# 1 mohm. The M1 gate resistance stays: the extraction stops at each finger's contact.
EXTRACTED = ("Rdp", "Rdn", "Rbus_vdd", "Rbus_vss")
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")

# The mode pins as plain levels: a command bench gets no kit logic cells in its netlist.
MODE_PINS = """.subckt mode_pins REPLICA_EN LNA_OFF VDD VSS replica=0 lna_off=0
Vreplica REPLICA_EN VSS {replica*vdd}
Vlna_off LNA_OFF VSS {lna_off*vdd}
.ends"""


def level():
    lines = []
    for line in level_text():
        words = line.split()
        if len(words) == 4 and words[0] in EXTRACTED:
            line = f"{words[0]} {words[1]} {words[2]} 1m"
        lines.append(line)
    missing = set(EXTRACTED) - {line.split()[0] for line in lines if line.split()}
    if missing:
        raise BenchError(f"the level has no {', '.join(sorted(missing))}")
    return lines


def deck(environment, bench):
    path = ROOT / "benches" / f"{bench}.sp"
    source = path.read_text().splitlines()
    lines = [source[0], f".include {environment['header']}", f".include {environment['netlist']}"]
    for line in source[1:]:
        words = line.split()
        if words[:1] == [".include"]:
            target = words[1]
            if target.endswith("umbgate_analog.sp"):
                lines += level()
            elif target == "mode_pins.sp":
                lines += MODE_PINS.splitlines()
            else:
                raise BenchError(f"{path}: cannot place the include {target}")
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def main():
    if len(sys.argv) < 2:
        raise BenchError("usage: rc_bench BENCH [POST MODULE [ARGUMENTS]]")
    bench, post = sys.argv[1], sys.argv[2:]
    environment = environment_from_signoff()
    output = run_ngspice(deck(environment, bench), environment["dir"], bench)
    for line in output.splitlines():
        if FIGURE.match(line.strip()):
            print(line.strip())
    if post:
        result = subprocess.run([sys.executable, "-m", f"umbgate.{post[0]}", *post[1:]], cwd=ROOT,
                                capture_output=True, text=True)
        sys.stdout.write(result.stdout)
        if result.returncode:
            raise BenchError(f"{post[0]}: {result.stderr.strip()}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"rc_bench: {error}", file=sys.stderr)
        sys.exit(1)
