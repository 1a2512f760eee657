import argparse
import os

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from umbgate import rfmeasure

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold"]
COLOURS = dict(zip(CORNERS, ["black", "tab:blue", "tab:red", "tab:orange", "tab:green"]))
T0 = rfmeasure.T0
RS = 50.0


def run_file(runs, bench, corner, name):
    path = os.path.join(runs, "spec", bench, corner, name)
    if not os.path.exists(path):
        raise rfmeasure.MeasureError(f"{path}: missing, run `make datasheet-plots` whole")
    return path


def sparam(runs, corner):
    freq, (s11, s21, s12, s22) = rfmeasure.read_wrdata(
        run_file(runs, "sparam", corner, "sparam.dat"), ["complex"] * 4)
    s = np.empty((len(freq), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1] = s11, s12, s21, s22
    return freq, s


def figure(width=6.0, height=3.6):
    fig, axis = plt.subplots(figsize=(width, height), dpi=100)
    axis.grid(True, alpha=0.3)
    return fig, axis


def save(fig, out, name):
    fig.tight_layout()
    path = os.path.join(out, name)
    fig.savefig(path)
    plt.close(fig)
    print(f"wrote {path}")


# S-PARAMETERS AROUND THE BAND
def plot_sparam(runs, out):
    fig, axis = figure()
    for corner in CORNERS:
        freq, s = sparam(runs, corner)
        near = (freq >= 1.5e9) & (freq <= 3.5e9)
        axis.plot(freq[near] / 1e9, 20 * np.log10(abs(s[near, 1, 0])), color=COLOURS[corner], label=f"S21 {corner}")
        axis.plot(freq[near] / 1e9, 20 * np.log10(abs(s[near, 0, 0])), color=COLOURS[corner], linestyle="--")
    axis.axvspan(2.40, 2.48, color="grey", alpha=0.15)
    axis.axhline(11, color="grey", linewidth=0.8)
    axis.axhline(-7, color="grey", linewidth=0.8, linestyle="--")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("S21 solid, S11 dashed (dB)")
    axis.legend(fontsize=7, ncol=2)
    save(fig, out, "datasheet_sparam.png")


# STABILITY TO 30 GHZ
def plot_stability(runs, out):
    fig, axis = figure()
    for corner in CORNERS:
        freq, s = sparam(runs, corner)
        axis.semilogy(freq / 1e9, rfmeasure.rollett_k(s), color=COLOURS[corner], label=corner)
    axis.axhline(1, color="grey", linewidth=0.8)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("Rollett K")
    axis.legend(fontsize=7)
    save(fig, out, "datasheet_stability.png")


# NOISE FIGURE IN THE BAND
def plot_noise(runs, out):
    fig, axis = figure()
    for corner in CORNERS:
        freq, (onoise, inoise) = rfmeasure.read_wrdata(
            run_file(runs, "noise", corner, "noise.dat"), ["real", "real"])
        axis.plot(freq / 1e9, rfmeasure.noise_figure_added_db(inoise, RS), marker="o", markersize=3,
                  color=COLOURS[corner], label=corner)
    axis.axhline(5, color="grey", linewidth=0.8)
    axis.set_ylim(0, 5.5)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("NF at the pad (dB)")
    axis.legend(fontsize=7)
    save(fig, out, "datasheet_noise.png")


# PULSE WAVEFORMS
def plot_pulses(runs, out):
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.4), dpi=100)
    for corner in CORNERS:
        time, (vpad, _) = rfmeasure.read_wrdata(
            run_file(runs, "tlp", corner, "tlp_positive.dat"), ["real", "real"])
        axes[0].plot(time * 1e9, vpad, color=COLOURS[corner], label=corner)
        time, (vpad, _) = rfmeasure.read_wrdata(
            run_file(runs, "tlp", corner, "tlp_negative.dat"), ["real", "real"])
        axes[1].plot(time * 1e9, vpad, color=COLOURS[corner], label=corner)
    for axis, title, limit in ((axes[0], "+0.5 A", 3.6), (axes[1], "-0.5 A", -3.6)):
        axis.axhline(limit, color="grey", linewidth=0.8)
        axis.grid(True, alpha=0.3)
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("time (ns)")
    axes[0].set_ylabel("pad voltage (V)")
    axes[0].legend(fontsize=7)
    save(fig, out, "datasheet_pulses.png")


def main():
    parser = argparse.ArgumentParser(description="datasheet plots from the transistor benches")
    parser.add_argument("runs", help="the --out folder of signoff sim")
    parser.add_argument("out", help="folder for the PNG files")
    arguments = parser.parse_args()
    plot_sparam(arguments.runs, arguments.out)
    plot_stability(arguments.runs, arguments.out)
    plot_noise(arguments.runs, arguments.out)
    plot_pulses(arguments.runs, arguments.out)


if __name__ == "__main__":
    rfmeasure.run(main, "datasheet_plots")
