import csv
from pathlib import Path

import numpy as np

from umbgate import model, model_bench, rfmeasure
from umbgate.model import F_RF
from umbgate.model_bench import BenchError

CURRENTS_MA = tuple(1.0 + 0.5 * step for step in range(9))     # target LNA currents
PAD_CAPACITANCES_FF = tuple(50 + 25 * step for step in range(11))
NF_MAX_DB = 5.0
S21_MIN_DB = 11.0
WINDOW_STEP_MA = 0.01
COLUMNS = ("sweep", "ilna_ma", "pad_cap_ff", "s21_db", "nf_db", "s11_max_db")


def figures(lna):
    response = lna.response(model.band_grid())
    return response.s21_db, response.nf, response.s11_max_db


def at_rf(lna):
    chain = lna.chain([F_RF])
    return float(20 * np.log10(abs(chain.s()[0, 1, 0]))), float(chain.noise_figure_db()[0])


def transistors_at(fits, current):
    """M1 and M2 between the two fitted biases around `current`."""
    currents = [m1.current for m1, _ in fits]
    index = int(np.clip(np.searchsorted(currents, current), 1, len(fits) - 1))
    (low_m1, low_m2), (high_m1, high_m2) = fits[index - 1], fits[index]
    return (model.interpolate_transistor(low_m1, high_m1, current),
            model.interpolate_transistor(low_m2, high_m2, current))


def passing(s21_db, nf_db):
    return s21_db >= S21_MIN_DB and nf_db <= NF_MAX_DB


def bias_window(fits, build, nominal):
    """The run of currents around the nominal one that holds NF and S21."""
    low, high = fits[0][0].current, fits[-1][0].current
    grid = np.arange(low, high + 1e-12, WINDOW_STEP_MA * 1e-3)
    grid = np.union1d(grid, [high, nominal])
    verdict = np.array([passing(*at_rf(build(*transistors_at(fits, current)))) for current in grid])
    centre = int(np.flatnonzero(np.isclose(grid, nominal, rtol=0, atol=1e-12))[0])
    if not verdict[centre]:
        raise BenchError(f"the nominal current {1e3 * nominal:.3f} mA misses the limits")
    start = centre
    while start > 0 and verdict[start - 1]:
        start -= 1
    stop = centre
    while stop < grid.size - 1 and verdict[stop + 1]:
        stop += 1
    return grid[start], grid[stop]


def main():
    environment = model_bench.environment_from_signoff()
    folder = Path(environment["dir"])
    core, passive_cells = model_bench.read_cells(environment)

    # the mirror's ratio at this corner sets the reference for each target current
    (nominal,), elements, _ = model_bench.operating_points(environment, folder, [model_bench.IREF], name="nominal")
    ratio = nominal["i_lna"] / model_bench.IREF
    points, _, _ = model_bench.operating_points(
        environment, folder, [1e-3 * current / ratio for current in CURRENTS_MA], name="bias")
    passives = model_bench.run_passives(environment, folder, core, passive_cells, nominal)

    def build(m1, m2):
        return model_bench.build_lna(m1, m2, passives, elements, core, environment["temperature"])

    fits = [model_bench.run_transistors(environment, folder, core, point, suffix=f"_{index}")
            for index, point in enumerate(points)]
    fits.sort(key=lambda pair: pair[0].current)
    nominal_fit = model_bench.run_transistors(environment, folder, core, nominal, suffix="_nominal")

    rows = []
    for m1, m2 in fits:
        lna = build(m1, m2)
        rows.append(("bias", 1e3 * m1.current, 1e15 * lna.pad.capacitance(), *figures(lna)))
    lna = build(*nominal_fit)
    for capacitance in PAD_CAPACITANCES_FF:
        rows.append(("pad", 1e3 * nominal["i_lna"], capacitance,
                     *figures(lna.with_pad_capacitance(1e-15 * capacitance))))

    with open(folder / "model_sweep.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([row[0]] + [f"{value:.6g}" for value in row[1:]])

    low, high = bias_window(fits, build, nominal["i_lna"])
    window = {
        "window_low_ma": 1e3 * low,
        "window_high_ma": 1e3 * high,
        "sweep_low_ma": 1e3 * fits[0][0].current,
        "sweep_high_ma": 1e3 * fits[-1][0].current,
    }
    with open(folder / "model_window.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(window)
        writer.writerow([f"{value:.6g}" for value in window.values()])

    # the window leans on M1 and M2 taken between fitted currents, so the
    # nominal bias, which lies between two of them, checks that step
    exact = at_rf(lna)
    between = at_rf(build(*transistors_at(fits, nominal["i_lna"])))
    rfmeasure.print_figures({
        **window,
        "between_s21_error_db": between[0] - exact[0],
        "between_nf_error_db": between[1] - exact[1],
    })


if __name__ == "__main__":
    model_bench.run(main, "model_sweep")
