# call: python3 -m umbgate.testmode_stimulus [OUTPUT], default benches/testmode_stimulus.inc
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KEY = 0xA5C3
PERIOD = 31.25  # ns, 32 MHz tester clock
EDGE = 1.0      # ns
FIRST_EDGE = 20.0

# CLOCK COUNTS
RESET_EDGES = 2   # edges with RST_N low
IDLE_BITS = 3     # zeros after reset release; the synchroniser drops the first two
LOAD_EDGES = 3    # the mode loads on the third edge after the last bit
SPARE_EDGES = 1   # clocked after the load before the clock stops

# SETTLING, NS
# Measured from the load edge. After LNA-off the pad current is the DC block
# discharging M1's gate (33 uA, tau about 70 ns), so the leakage window waits
# 1 us. M1's gate returns slowest, when the bias switch closes at ss_cold
# (doc/failures/bias_switch_ss_cold.md).
REPLICA_SETTLE = 200
BIAS_OFF_SETTLE = 150
IREF_OFF_AFTER = 250   # reference off once the reading with it on is taken
LEAK_SETTLE = 1000
NORMAL_SETTLE = 1000
WINDOW = 100
GAP = 50               # quiet time after a window before the next burst


def word(mode):
    return [(KEY >> (15 - index)) & 1 for index in range(16)] + [(mode >> 1) & 1, mode & 1]


class Timeline:
    def __init__(self):
        self.edges = []   # rising edge times
        self.tdi = []     # (time of change, level)
        self.time = FIRST_EDGE
        self.level = 0

    # one burst, each bit set up on the falling edge before its rising edge
    def clock(self, bits):
        sampled = []
        for bit in bits:
            if bit != self.level:
                self.tdi.append((self.time - PERIOD / 2, bit))
                self.level = bit
            self.edges.append(self.time)
            sampled.append(self.time)
            self.time += PERIOD
        return sampled

    def pause(self, until):
        self.time = max(self.time, until + PERIOD / 2)


def nanoseconds(value):
    return f"{value:.4f}".rstrip("0").rstrip(".") + "n"


def level(fraction):
    if fraction == 0:
        return "0"
    return "{vdd}" if fraction == 1 else f"{{{fraction:g}*vdd}}"


def edges_to_points(changes, pieces=1):
    points = [(0, 0)]
    now = 0
    for time, new in changes:
        points.append((time, now))
        for piece in range(1, pieces + 1):
            share = piece / pieces
            points.append((time + EDGE * share, now + (new - now) * share))
        now = new
    return points


def pwl(points):
    fields = [f"{nanoseconds(time)} {level(round(value, 6))}" for time, value in points]
    return ["+ " + " ".join(fields[start:start + 6]) for start in range(0, len(fields), 6)]


def send(line, mode):
    """Clock one word in, then the edges that load it: the edges sampling the word, and the load edge."""
    sampled = line.clock(word(mode))
    load = line.clock([0] * (LOAD_EDGES + SPARE_EDGES))[LOAD_EDGES - 1]
    return sampled, load


def build():
    line = Timeline()
    times = {}

    # RESET AND REPLICA WORD
    line.clock([0] * RESET_EDGES)
    times["t_release"] = line.time - PERIOD / 2
    line.clock([0] * IDLE_BITS)
    first, load = send(line, 0b01)
    times["t_check_reset"] = first[0]
    times["t_check_replica_early"] = first[-1] + PERIOD / 2
    times["t_load_replica"] = load
    times["t_replica_from"] = load + REPLICA_SETTLE
    times["t_replica_to"] = load + REPLICA_SETTLE + WINDOW
    times["t_check_replica"] = times["t_replica_from"]
    line.pause(times["t_replica_to"] + GAP)

    # LNA-OFF WORD
    sampled, load = send(line, 0b10)
    times["t_check_off_early"] = sampled[-1] + PERIOD / 2
    times["t_load_off"] = load
    times["t_bias_off_from"] = load + BIAS_OFF_SETTLE
    times["t_bias_off_to"] = load + BIAS_OFF_SETTLE + WINDOW
    times["t_check_off"] = times["t_bias_off_from"]
    times["t_iref_off"] = load + IREF_OFF_AFTER
    times["t_leak_from"] = load + LEAK_SETTLE
    times["t_leak_to"] = times["t_leak_from"] + WINDOW
    line.pause(times["t_leak_to"] + GAP)

    # NORMAL WORD
    # The reference returns while the word shifts in, with the LNA still off.
    times["t_iref_on"] = line.time - PERIOD / 2
    sampled, load = send(line, 0b00)
    times["t_check_normal_early"] = sampled[-1] + PERIOD / 2
    times["t_load_normal"] = load
    times["t_normal_from"] = load + NORMAL_SETTLE
    times["t_normal_to"] = load + NORMAL_SETTLE + WINDOW
    times["t_check_normal"] = times["t_normal_from"]
    times["t_stop"] = times["t_normal_to"]

    # Both clock edges are drawn in four pieces, each corner a breakpoint, so
    # the solver takes a point at least every 250 ps through them. A rising
    # edge drawn as one piece was crossed in one 0.8 ns step, and a falling
    # one on the extracted core at ff_hot in steps of up to 170 ps; each time
    # flops settled to the wrong level (doc/failures/decoder_clock_edge_step.md).
    clock = edges_to_points([change for rise in line.edges
                             for change in ((rise, 1), (rise + PERIOD / 2, 0))], pieces=4)
    reset = edges_to_points([(times["t_release"], 1)])
    data = edges_to_points(line.tdi)
    return clock, reset, data, times


def render():
    clock, reset, data, times = build()
    lines = ["* Generated by umbgate/testmode_stimulus.py; do not edit", ""]
    lines.append("* TIMES, NS")
    for name, value in times.items():
        lines.append(f".param {name}={nanoseconds(value)}")
    lines += [f".csparam {name}={{{name}}}" for name in times]
    lines.append("")
    lines.append("* TESTER CLOCK, RESET AND DATA")
    lines.append("Vclk clk_src 0 PWL(")
    lines += pwl(clock)
    lines.append("+ )")
    lines.append("Vrst rst_src 0 PWL(")
    lines += pwl(reset)
    lines.append("+ )")
    lines.append("Vtdi tdi_src 0 PWL(")
    lines += pwl(data)
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def main():
    output = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "benches" / "testmode_stimulus.inc"
    output.write_text(render())


if __name__ == "__main__":
    main()
