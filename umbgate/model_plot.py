import argparse
import csv
import sys
from pathlib import Path

from matplotlib.figure import Figure

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold")
FIGURES = (("s21_db", "S21 (dB)"), ("nf_db", "NF (dB)"), ("s11_max_db", "worst S11 in band (dB)"))
LIMITS = {"s21_db": 11.0, "nf_db": 5.0, "s11_max_db": -7.0}


class PlotError(Exception):
    pass


def read_table(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise PlotError(f"{path}: cannot read ({error.strerror})") from None
    if not rows:
        raise PlotError(f"{path}: no rows")
    try:
        return [{key: value if key == "sweep" else float(value) for key, value in row.items()} for row in rows]
    except (TypeError, ValueError):
        raise PlotError(f"{path}: a value is not a number") from None


def plot(runs, sweep, axis, label, path, source):
    figure = Figure(figsize=(11, 3.0), layout="constrained")
    axes = figure.subplots(1, len(FIGURES))
    for corner, rows in runs.items():
        chosen = [row for row in rows if row["sweep"] == sweep]
        if not chosen:
            raise PlotError(f"{corner}: no {sweep} rows")
        x = [row[axis] for row in chosen]
        for panel, (name, title) in zip(axes, FIGURES):
            panel.plot(x, [row[name] for row in chosen], marker=".", label=corner)
    for panel, (name, title) in zip(axes, FIGURES):
        panel.axhline(LIMITS[name], color="grey", linestyle="--", linewidth=0.8)
        panel.set_xlabel(label)
        panel.set_ylabel(title)
        panel.grid(True, linewidth=0.3)
    handles, labels = axes[0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="outside right upper", fontsize=8)
    figure.savefig(path, dpi=110, metadata={"Software": f"umbgate/model_plot.py from {source}"})


def main():
    parser = argparse.ArgumentParser(description="plot the model sweeps of every corner")
    parser.add_argument("run", help="--out folder of signoff sim runs/model_sweep.toml")
    parser.add_argument("--doc", default="doc")
    arguments = parser.parse_args()
    folder = Path(arguments.run) / "spec" / "model_sweep"

    runs, windows = {}, {}
    for corner in CORNERS:
        runs[corner] = read_table(folder / corner / "model_sweep.csv")
        windows[corner] = read_table(folder / corner / "model_window.csv")[0]

    plot(runs, "bias", "ilna_ma", "LNA current (mA)", Path(arguments.doc) / "model_bias.png", arguments.run)
    plot(runs, "pad", "pad_cap_ff", "pad capacitance (fF)", Path(arguments.doc) / "model_pad.png", arguments.run)

    for corner, window in windows.items():
        print(f"{corner}: {window['window_low_ma']:.2f} to {window['window_high_ma']:.2f} mA "
              f"(swept {window['sweep_low_ma']:.2f} to {window['sweep_high_ma']:.2f} mA)")
    low = max(window["window_low_ma"] for window in windows.values())
    high = min(window["window_high_ma"] for window in windows.values())
    if low > high:
        raise PlotError("no LNA current holds NF and S21 at every corner")
    print(f"bias window at every corner: {low:.2f} to {high:.2f} mA")


if __name__ == "__main__":
    try:
        main()
    except PlotError as error:
        print(f"model_plot: error: {error}", file=sys.stderr)
        sys.exit(2)
