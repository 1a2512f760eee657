import argparse
import math
import os
import re
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

LENGTHS = (0.15, 0.18, 0.25, 0.35, 0.5)  # um
FINGER_WIDTH = 2.0  # um
DIFFUSION = 0.29  # um, source or drain stripe beside a gate
GATE_VOLTAGES = tuple(round(0.2 + 0.025 * step, 3) for step in range(57))  # 0.2 to 1.6 V

DEVICES = {
    "nfet_01v8": {"model": "sky130_fd_pr__nfet_01v8", "polarity": 1, "vds": 0.45},
    "pfet_01v8": {"model": "sky130_fd_pr__pfet_01v8", "polarity": -1, "vds": -0.9},
}

# Replica pair
REPLICA_CURRENT = 150e-6
REPLICA_FINGERS = 8
REPLICA_DRAIN = 0.45

# Clamp leakage
CLAMP_VDS = 1.98
CLAMP_TEMP = 85

# nfet_01v8 threshold mismatch from the kit's model (sw_mm_vth0 and the
# geometry factors on delvto), for the analytic estimate only
VTH_MISMATCH = 3.356e-3  # V um

COLUMNS = ("l_um", "vgs_v", "id_per_um_a", "gm_id_per_v", "ft_hz", "gds_id")


class SimulationError(Exception):
    pass


# DECKS

def junctions(width, fingers):
    """Drain and source areas and perimeters of a multi-finger device."""
    finger = width / fingers
    drains = (fingers + 1) // 2
    sources = fingers // 2 + 1
    return (f"ad={drains * finger * DIFFUSION:.4g} as={sources * finger * DIFFUSION:.4g} "
            f"pd={drains * 2 * (finger + DIFFUSION):.4g} ps={sources * 2 * (finger + DIFFUSION):.4g}")


def instance(name, drain, gate, model, length, fingers):
    width = FINGER_WIDTH * fingers
    return (f"X{name} {drain} {gate} 0 0 {model} W={width:g} L={length:g} nf={fingers} "
            f"{junctions(width, fingers)}")


def probe(name, model, parameter):
    return f"@m.x{name}.m{model}[{parameter}]"


def table_deck(device, lengths, gate_voltages):
    spec = DEVICES[device]
    model, polarity = spec["model"], spec["polarity"]
    lines = [f"gm/ID table of {device}", ".option num_threads=1",
             f".lib {LIBRARY} tt", f"Vg g 0 {polarity * gate_voltages[0]:g}"]
    for index, length in enumerate(lengths):
        lines.append(f"Vd{index} d{index} 0 {spec['vds']:g}")
        lines.append(instance(f"m{index}", f"d{index}", "g", model, length, 10))

    lines.append(".control")
    for vgs in gate_voltages:
        lines += [f"alter vg dc={polarity * vgs:g}", "op", f"echo point {vgs:g}"]
        for index in range(len(lengths)):
            lines.append(f"print i(vd{index}) " + " ".join(
                probe(f"m{index}", model, parameter) for parameter in ("gm", "gds", "cgg")))
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def replica_deck(length, seed):
    model = DEVICES["nfet_01v8"]["model"]
    lines = [
        f"replica pair at L {length:g}, seed {seed}",
        ".option num_threads=1",
        f".option seed={seed}",
        f".lib {LIBRARY} tt_mm",
        # Md carries the reference at a drain of 0.45 V, held by the gate drive
        f"Iref 0 dd {REPLICA_CURRENT:g}",
        f"Vref ref 0 {REPLICA_DRAIN:g}",
        "Edrive g 0 dd ref 1000",
        instance("md", "dd", "g", model, length, REPLICA_FINGERS),
        # Mr copies Md's gate and drain voltages
        "Ecopy dr 0 dd 0 1",
        "Vsense dr drs 0",
        instance("mr", "drs", "g", model, length, REPLICA_FINGERS),
        ".control",
        "op",
        "echo point 0",
        f"print i(vsense) {probe('md', model, 'gm')} {probe('md', model, 'id')}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def clamp_deck(lengths):
    model = DEVICES["nfet_01v8"]["model"]
    lines = ["clamp off current", ".option num_threads=1", f".lib {LIBRARY} ff", f".temp {CLAMP_TEMP:g}"]
    for index, length in enumerate(lengths):
        lines.append(f"Vd{index} d{index} 0 {CLAMP_VDS:g}")
        lines.append(instance(f"m{index}", f"d{index}", "0", model, length, 10))
    lines += [".control", "op", "echo point 0",
              "print " + " ".join(f"i(vd{index})" for index in range(len(lengths))),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# NGSPICE

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\n"

def simulate(deck):
    with tempfile.TemporaryDirectory(prefix="gmid_") as folder:
        path = Path(folder) / "deck.sp"
        path.write_text(deck)
        # the sign-off runs ngspice in HSPICE-compatible mode, which moves the
        # kit's off currents by about 30 times, so the tables take it too
        (Path(folder) / ".spiceinit").write_text(SPICEINIT)
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder,
                                capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode}:\n{output[-2000:]}")
    for line in output.splitlines():
        if re.match(r"\s*(error|fatal)", line, re.IGNORECASE):
            raise SimulationError(f"ngspice: {line.strip()}")
    return output


def parse_points(output, names):
    """Values printed after each `echo point X` line, keyed by X and name.

    Every point must carry every name exactly once, with a finite value.
    """
    points = {}
    current = None
    pattern = re.compile(r"^\s*(\S+) = (\S+)\s*$")
    for line in output.splitlines():
        if line.startswith("point "):
            current = float(line.split()[1])
            if current in points:
                raise SimulationError(f"point {current:g} printed twice")
            points[current] = {}
            continue
        match = pattern.match(line)
        if current is None or not match or match.group(1) not in names:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise SimulationError(f"unreadable value in {line.strip()!r}") from None
        if not math.isfinite(value):
            raise SimulationError(f"non-finite value in {line.strip()!r}")
        if match.group(1) in points[current]:
            raise SimulationError(f"{match.group(1)} printed twice at point {current:g}")
        points[current][match.group(1)] = value
    if not points:
        raise SimulationError("no operating point in the output")
    for point, values in points.items():
        missing = set(names) - set(values)
        if missing:
            raise SimulationError(f"point {point:g} lacks {', '.join(sorted(missing))}")
    return points


# GM/ID TABLES

def table_rows(device, lengths=LENGTHS, gate_voltages=GATE_VOLTAGES):
    model = DEVICES[device]["model"]
    output = simulate(table_deck(device, lengths, gate_voltages))
    names = []
    for index in range(len(lengths)):
        names += [f"i(vd{index})"] + [probe(f"m{index}", model, parameter) for parameter in ("gm", "gds", "cgg")]
    points = parse_points(output, names)
    if len(points) != len(gate_voltages):
        raise SimulationError(f"{len(points)} operating points for {len(gate_voltages)} gate voltages")

    rows = []
    for index, length in enumerate(lengths):
        for vgs in gate_voltages:
            values = points[vgs]
            current = abs(values[f"i(vd{index})"])
            gm = values[probe(f"m{index}", model, "gm")]
            gds = values[probe(f"m{index}", model, "gds")]
            cgg = values[probe(f"m{index}", model, "cgg")]
            if current <= 0 or gm <= 0 or cgg <= 0:
                raise SimulationError(f"{device} L {length:g} Vgs {vgs:g}: id {current:g}, gm {gm:g}, cgg {cgg:g}")
            rows.append((length, DEVICES[device]["polarity"] * vgs, current / (FINGER_WIDTH * 10),
                         gm / current, gm / (2 * math.pi * cgg), gds / current))
    return rows


def write_table(path, rows):
    lines = ["# generated by python3 -m umbgate.gmid", ",".join(COLUMNS)]
    for length, vgs, density, gm_id, ft, gds_id in rows:
        lines.append(f"{length:g},{vgs:.3f},{density:.4e},{gm_id:.3f},{ft:.4e},{gds_id:.4f}")
    path.write_text("\n".join(lines) + "\n")


# REPLICA MISMATCH

def replica_sample(length, seed):
    """Current ratio Mr/Md and Md's gm/ID for one mismatch draw."""
    model = DEVICES["nfet_01v8"]["model"]
    names = ["i(vsense)", probe("md", model, "gm"), probe("md", model, "id")]
    values = parse_points(simulate(replica_deck(length, seed)), names)[0.0]
    drain = values[probe("md", model, "id")]
    if abs(drain / REPLICA_CURRENT - 1) > 1e-3:
        raise SimulationError(f"seed {seed}: Md carries {drain:g} A, not the reference")
    return values["i(vsense)"] / REPLICA_CURRENT, values[probe("md", model, "gm")] / drain


def vth_sigma(length, width):
    """Threshold sigma of one nfet_01v8 under the kit's mismatch model."""
    geometry = ((0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965)
                * (0.001 * 56 / (width * length) + 0.999))
    return VTH_MISMATCH / math.sqrt(length * width) * geometry


def three_sigma_pct(ratios):
    ratios = np.asarray(ratios, dtype=float)
    if ratios.size < 2:
        raise ValueError("a spread needs two samples or more")
    return float(300 * np.std(ratios, ddof=1) / np.mean(ratios))


# CLAMP LEAKAGE

def clamp_leakage(lengths=LENGTHS):
    """Off current of a nfet_01v8 in A per um of width, by length."""
    names = [f"i(vd{index})" for index in range(len(lengths))]
    values = parse_points(simulate(clamp_deck(lengths)), names)[0.0]
    return {length: -values[f"i(vd{index})"] / (FINGER_WIDTH * 10) for index, length in enumerate(lengths)}


# MAIN

def main():
    parser = argparse.ArgumentParser(prog="python3 -m umbgate.gmid")
    parser.add_argument("--length", type=float, default=0.25, help="replica and input device L in um")
    parser.add_argument("--samples", type=int, default=40, help="mismatch samples (seeds 1 to N)")
    parser.add_argument("--jobs", type=int, default=1, choices=(1, 2), help="ngspice runs at a time")
    arguments = parser.parse_args()

    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        tables = {device: pool.submit(table_rows, device) for device in DEVICES}
        leakage = pool.submit(clamp_leakage)
        samples = [pool.submit(replica_sample, arguments.length, seed) for seed in range(1, arguments.samples + 1)]

        for device, future in tables.items():
            path = ROOT / "tables" / f"gmid_{device}.csv"
            rows = future.result()
            write_table(path, rows)
            print(f"wrote {path.relative_to(ROOT)} ({len(rows)} rows)")

        results = [future.result() for future in samples]

    ratios = [ratio for ratio, _ in results]
    gm_id = float(np.mean([value for _, value in results]))
    width = FINGER_WIDTH * REPLICA_FINGERS
    pair_sigma = math.sqrt(2) * vth_sigma(arguments.length, width)
    print()
    print(f"Replica pair: nfet_01v8 L {arguments.length:g} um, W {width:g} um in {REPLICA_FINGERS} fingers, "
          f"{REPLICA_CURRENT * 1e6:g} uA, drains at {REPLICA_DRAIN:g} V, tt_mm, seeds 1 to {arguments.samples}")
    print(f"  mean current ratio error      {100 * (np.mean(ratios) - 1):+.2f} %")
    print(f"  current ratio 3 sigma         {three_sigma_pct(ratios):.2f} %")
    print(f"  analytic 3 sigma              {300 * gm_id * pair_sigma:.2f} % "
          f"(pair sigma dVt {1e3 * pair_sigma:.2f} mV, gm/ID {gm_id:.2f} /V)")
    # Mr against an input device 20 times wider: its own draw shrinks by sqrt(20)
    scale = math.sqrt((1 + 1 / 20) / 2)
    print(f"  scaled to Mr against M1       {scale * three_sigma_pct(ratios):.2f} % "
          f"(pair times {scale:.3f})")

    print()
    print(f"Clamp off current: nfet_01v8 W 20 um in 10 fingers, ff, {CLAMP_TEMP} C, Vgs 0, Vds {CLAMP_VDS:g} V")
    print("  L um    nA/um")
    for length, current in leakage.result().items():
        print(f"  {length:<6g}  {current * 1e9:.4g}")


if __name__ == "__main__":
    main()
