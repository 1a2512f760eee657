import argparse
import csv
import glob
import math
import os
import re

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold"]
REPLICA_CORNERS = ["tt", "ss_cold", "ff_cold"]
REPLICA_RATIO = 20
REPLICA_LIMIT_PCT = 15.0  # the specification's, at 3 sigma
IREF_MA = 0.150
NOMINAL_LNA_MA = 3.0  # the design bias
CLAMP_LEAKAGE_LIMIT_UA = 1.0  # the specification's, at ff_hot
# an echo prints "name = value", a .meas "name  =  value from= ... to= ..."
FIGURE = re.compile(r"^([a-z][a-z0-9_]*)\s+=\s+(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)(?:\s+\S+=.*)?$")


class LimitError(Exception):
    pass


# RUN FOLDERS

def figures_in(path):
    """Every `name = number` line of one run log, each name once."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise LimitError(f"{path}: cannot read ({error.strerror})") from None
    figures = {}
    for line in lines:
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.group(1), float(match.group(2))
        if name in figures:
            raise LimitError(f"{path}: {name} printed twice")
        if not math.isfinite(value):
            raise LimitError(f"{path}: {name} is {value}")
        figures[name] = value
    return figures


def bench_figures(runs, bench, corner, names):
    folder = os.path.join(runs, "spec", bench, corner)
    figures = {}
    for log in ("run.log", "post.log", "command.log"):
        path = os.path.join(folder, log)
        if os.path.exists(path):
            figures.update(figures_in(path))
    missing = [name for name in names if name not in figures]
    if missing:
        raise LimitError(f"{folder}: no {', '.join(missing)}")
    return {name: figures[name] for name in names}


def bias_window(sweep_runs):
    """LNA current range that holds NF and S21 at every corner, from the model sweep."""
    low, high, sweep_end = -math.inf, math.inf, math.inf
    for corner in CORNERS:
        path = os.path.join(sweep_runs, "spec", "model_sweep", corner, "model_window.csv")
        try:
            with open(path) as handle:
                rows = list(csv.DictReader(handle))
        except OSError as error:
            raise LimitError(f"{path}: cannot read ({error.strerror})") from None
        if len(rows) != 1:
            raise LimitError(f"{path}: {len(rows)} rows, expected one")
        try:
            row = {key: float(value) for key, value in rows[0].items()}
            corner_low, corner_high = row["window_low_ma"], row["window_high_ma"]
            corner_end = row["sweep_high_ma"]
        except (KeyError, TypeError, ValueError):
            raise LimitError(f"{path}: unreadable window row {rows[0]}") from None
        if not corner_low < corner_high:
            raise LimitError(f"{path}: empty window")
        if corner_low > low:
            low, low_corner = corner_low, corner
        if corner_high < high:
            high, high_corner = corner_high, corner
        sweep_end = min(sweep_end, corner_end)
    if not low < high:
        raise LimitError(f"the corners leave no common bias window ({low:.3f} to {high:.3f} mA)")
    return {"low_ma": low, "low_corner": low_corner, "high_ma": high, "high_corner": high_corner,
            "high_is_sweep_end": high >= sweep_end - 1e-9}


def replica_samples(replica_prefix):
    """LNA current and replica current of every mismatch sample, by corner."""
    samples = {}
    for corner in REPLICA_CORNERS:
        folders = sorted(glob.glob(os.path.join(f"{replica_prefix}_{corner}", "spec", "replica", f"{corner}_sample_*")))
        if not folders:
            raise LimitError(f"no replica samples under {replica_prefix}_{corner}, run `make replica-300`")
        samples[corner] = [figures_in(os.path.join(folder, "run.log")) for folder in folders]
        for number, figures in enumerate(samples[corner]):
            for name in ("ilna_ma", "itest_ua", "error_pct"):
                if name not in figures:
                    raise LimitError(f"{folders[number]}: no {name}")
    return samples


# STATISTICS

def three_sigma(values):
    if len(values) < 2:
        raise LimitError("three sigma needs at least two samples")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean - 3 * sigma, mean + 3 * sigma


def replica_error_bounds(samples):
    """Least and greatest mean -/+ 3 sigma of the replica error over the corners, in %."""
    bounds = {corner: three_sigma([figures["error_pct"] for figures in runs]) for corner, runs in samples.items()}
    low_corner = min(bounds, key=lambda corner: bounds[corner][0])
    high_corner = max(bounds, key=lambda corner: bounds[corner][1])
    return {"low_pct": bounds[low_corner][0], "low_corner": low_corner,
            "high_pct": bounds[high_corner][1], "high_corner": high_corner, "by_corner": bounds}


def replica_window_ua(window, errors):
    """Replica currents that prove the LNA current inside the bias window.

    A replica reading I_rep = I_lna (1 + e) / 20 with e between e_low and e_high
    places I_lna between 20 I_rep / (1 + e_high) and 20 I_rep / (1 + e_low).
    """
    low = 1000 * window["low_ma"] * (1 + errors["high_pct"] / 100) / REPLICA_RATIO
    high = 1000 * window["high_ma"] * (1 + errors["low_pct"] / 100) / REPLICA_RATIO
    return low, high


def supply_window_ma(window, auxiliary_ma):
    """Normal-mode VDD current, IREF from its own source, that proves the LNA current in the window."""
    return window["low_ma"] + max(auxiliary_ma), window["high_ma"] + min(auxiliary_ma)


def widened(values, margin):
    return min(values) - margin, max(values) + margin


# REPORT

def main():
    parser = argparse.ArgumentParser(description="production test limits from the model sweep and the corner runs")
    parser.add_argument("--sweep", required=True, help="--out folder of the model sweep")
    parser.add_argument("--runs", required=True, help="--out folder of the test-limit benches")
    parser.add_argument("--replica", required=True, help="prefix of the 300-sample replica folders")
    parser.add_argument("--output", required=True, help="markdown file to write")
    arguments = parser.parse_args()

    window = bias_window(arguments.sweep)
    samples = replica_samples(arguments.replica)
    errors = replica_error_bounds(samples)
    replica_low, replica_high = replica_window_ua(window, errors)

    power = {corner: bench_figures(arguments.runs, "power", corner, ["isupply_ma", "ilna_ma"]) for corner in CORNERS}
    # the power bench draws IREF from VDD, the tester from a source of its own
    auxiliary = {corner: power[corner]["isupply_ma"] - IREF_MA - power[corner]["ilna_ma"] for corner in CORNERS}
    supply_low, supply_high = supply_window_ma(window, list(auxiliary.values()))

    testmode = {corner: bench_figures(arguments.runs, "testmode", corner,
                                      ["isupply_leak_ua", "ipad_na", "mode_errors"]) for corner in CORNERS}
    leakage = {corner: bench_figures(arguments.runs, "leakage", corner, ["iclamp_ua"]) for corner in CORNERS}
    continuity = {corner: bench_figures(arguments.runs, "continuity", corner,
                                        ["dp_forward_v", "dn_forward_v"]) for corner in CORNERS}
    for corner in CORNERS:
        if testmode[corner]["mode_errors"] != 0:
            raise LimitError(f"testmode at {corner} has {testmode[corner]['mode_errors']:g} mode errors")

    rest_of_die_ua = max(testmode[corner]["isupply_leak_ua"] - leakage[corner]["iclamp_ua"] for corner in CORNERS)
    off_supply_limit_ua = CLAMP_LEAKAGE_LIMIT_UA + max(rest_of_die_ua, 0.0)
    pad_worst_na = max(abs(testmode[corner]["ipad_na"]) for corner in CORNERS)
    dp_low, dp_high = widened([continuity[corner]["dp_forward_v"] for corner in CORNERS], 0.1)
    dn_low, dn_high = widened([continuity[corner]["dn_forward_v"] for corner in CORNERS], 0.1)

    # screen outcome on the mismatch samples
    all_runs = [figures for runs in samples.values() for figures in runs]
    inside = [figures for figures in all_runs if window["low_ma"] <= figures["ilna_ma"] <= window["high_ma"]]
    replica_pass = [figures for figures in all_runs if replica_low <= figures["itest_ua"] <= replica_high]
    escapes = [figures for figures in replica_pass if figures not in inside]
    ratio_pass = [figures for figures in all_runs if abs(figures["error_pct"]) <= REPLICA_LIMIT_PCT]

    high_note = " (the end of the sweep, not a limit of NF or S21)" if window["high_is_sweep_end"] else ""
    # step 4 bins on the ratio below, so this window is only logged
    nominal_test_ua = 1000 * NOMINAL_LNA_MA / REPLICA_RATIO
    replica_reason = (f", because its lower edge lies above the nominal die's {nominal_test_ua:.0f} uA"
                      if replica_low > nominal_test_ua else "")
    lines = [
        "Generated by `make test-limits` (umbgate/test_limits.py) from the runs named below; do not edit.",
        "",
        "# Production test limits",
        "",
        "Runs read: the model sweep in "
        f"{arguments.sweep} (model, extracted core), the power, testmode, leakage and continuity benches in "
        f"{arguments.runs} (extracted core, five corners, no mismatch) and the 300-sample replica runs in "
        f"{arguments.replica}_{{{','.join(REPLICA_CORNERS)}}} (extracted core).",
        "",
        "## Derivation",
        "",
        "| Quantity | Value | Source |",
        "|---|---|---|",
        f"| Bias window, lower edge | {window['low_ma']:.3f} mA | model sweep, set at {window['low_corner']} |",
        f"| Bias window, upper edge | {window['high_ma']:.3f} mA{high_note} | model sweep, {window['high_corner']} |",
        f"| Replica error, least mean - 3 sigma | {errors['low_pct']:+.2f} % | 300 samples, {errors['low_corner']} |",
        f"| Replica error, greatest mean + 3 sigma | {errors['high_pct']:+.2f} % | 300 samples, {errors['high_corner']} |",
        f"| Auxiliary VDD current (mirror and VCAS branches) | {min(auxiliary.values()) * 1000:.1f} to "
        f"{max(auxiliary.values()) * 1000:.1f} uA | power bench, five corners |",
        f"| Clamp and trigger leakage | {min(f['iclamp_ua'] for f in leakage.values()):.4f} to "
        f"{max(f['iclamp_ua'] for f in leakage.values()):.4f} uA | leakage bench, five corners |",
        f"| Rest of the die in LNA-off mode, IREF at 0 | at most {max(rest_of_die_ua, 0.0):.4f} uA | "
        "testmode less leakage bench |",
        f"| Pad current, pad at 0 V, LNA off | at most {pad_worst_na:.3f} nA | testmode bench |",
        "",
        "## Limits",
        "",
        "| Step | Limit | Derived from |",
        "|---|---|---|",
        f"| VDD current, normal mode, IREF 150 uA | {supply_low:.3f} to {supply_high:.3f} mA | "
        "bias window plus the auxiliary branches, narrowed by their spread |",
        f"| TEST current at 0.9 V, replica mode, logged for every die | {replica_low:.1f} to {replica_high:.1f} uA | "
        f"bias window over 20, narrowed by the replica's 3 sigma. Not binned{replica_reason} |",
        f"| TEST current against the LNA current from the normal-mode VDD current, over 20 | "
        f"within +/-{REPLICA_LIMIT_PCT:g} % | the specification's replica limit, die by die; "
        f"LNA current is VDD current less {1000 * sum(auxiliary.values()) / len(auxiliary):.0f} uA |",
        f"| VDD current, LNA off, IREF at 0 | at most {off_supply_limit_ua:.3f} uA | "
        "the specification's 1 uA clamp leakage plus the rest of the die |",
        f"| Pad current, pad at 0 V, LNA off, IREF at 0 | -100 to 100 nA | "
        f"screening choice, {100 / max(pad_worst_na, 1e-3):.0f} times the worst corner |",
        f"| Pad voltage at +100 uA, unpowered (Dp) | {dp_low:.3f} to {dp_high:.3f} V | "
        "continuity bench, five corners, widened by 0.1 V |",
        f"| Pad voltage at -100 uA, unpowered (Dn) | -{dn_high:.3f} to -{dn_low:.3f} V | "
        "continuity bench, five corners, widened by 0.1 V |",
        "",
        "## Screen on the mismatch samples",
        "",
        f"Of {len(all_runs)} replica samples, {len(inside)} have their LNA current inside the bias window, "
        f"{len(replica_pass)} pass the TEST-current window and {len(escapes)} of those have the LNA current "
        "outside the bias window. "
        f"{len(ratio_pass)} are within +/-{REPLICA_LIMIT_PCT:g} % of their own LNA current over 20.",
        "",
    ]
    with open(arguments.output, "w") as handle:
        handle.write("\n".join(lines))
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except LimitError as error:
        raise SystemExit(f"test_limits: error: {error}")
