import os

import pytest

from umbgate import test_limits
from umbgate.test_limits import LimitError


def write_windows(root, lows, highs):
    for corner, low, high in zip(test_limits.CORNERS, lows, highs):
        folder = os.path.join(root, "spec", "model_sweep", corner)
        os.makedirs(folder)
        with open(os.path.join(folder, "model_window.csv"), "w") as handle:
            handle.write("window_low_ma,window_high_ma,sweep_low_ma,sweep_high_ma\n")
            handle.write(f"{low},{high},1.0,5.0\n")


# KNOWN ANSWERS

def test_replica_window_narrowed_by_both_error_bounds():
    window = {"low_ma": 2.0, "high_ma": 5.0}
    errors = {"low_pct": -10.0, "high_pct": 10.0}
    low, high = test_limits.replica_window_ua(window, errors)
    # 2 mA reads up to 110 uA, 5 mA reads down to 225 uA
    assert low == pytest.approx(110.0)
    assert high == pytest.approx(225.0)


def test_supply_window_takes_the_auxiliary_spread_inwards():
    low, high = test_limits.supply_window_ma({"low_ma": 2.0, "high_ma": 5.0}, [0.08, 0.06, 0.07])
    assert low == pytest.approx(2.08)
    assert high == pytest.approx(5.06)


def test_three_sigma_of_a_known_set():
    low, high = test_limits.three_sigma([1.0, 2.0, 3.0])
    assert (low, high) == pytest.approx((-1.0, 5.0))


# BOTH ORDERS

@pytest.mark.parametrize("order", [1, -1])
def test_bias_window_is_the_tightest_corner_in_either_order(tmp_path, order):
    lows = [1.9, 2.0, 2.75, 2.1, 1.6][::order]
    highs = [4.9, 4.7, 4.95, 4.8, 4.6][::order]
    write_windows(str(tmp_path), lows, highs)
    window = test_limits.bias_window(str(tmp_path))
    assert window["low_ma"] == pytest.approx(2.75)
    assert window["high_ma"] == pytest.approx(4.6)
    assert not window["high_is_sweep_end"]


@pytest.mark.parametrize("order", [1, -1])
def test_replica_bounds_pick_the_worst_corner_in_either_order(order):
    runs = {"tt": [0.0, 1.0, 2.0], "ss_cold": [0.0, 4.0, 8.0], "ff_cold": [-6.0, -4.0, -2.0]}
    corners = list(runs)[::order]
    samples = {corner: [{"error_pct": value} for value in runs[corner]] for corner in corners}
    bounds = test_limits.replica_error_bounds(samples)
    assert bounds["high_pct"] == pytest.approx(4.0 + 3 * 4.0)
    assert bounds["high_corner"] == "ss_cold"
    assert bounds["low_pct"] == pytest.approx(-4.0 - 3 * 2.0)
    assert bounds["low_corner"] == "ff_cold"


# BAD INPUT

def test_a_figure_printed_twice_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("ilna_ma = 2.97\nilna_ma = 3.01\n")
    with pytest.raises(LimitError, match="printed twice"):
        test_limits.figures_in(str(log))


def test_a_missing_figure_fails(tmp_path):
    folder = tmp_path / "spec" / "power" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("ilna_ma = 2.97\n")
    with pytest.raises(LimitError, match="isupply_ma"):
        test_limits.bench_figures(str(tmp_path), "power", "tt", ["isupply_ma", "ilna_ma"])


def test_a_missing_window_file_fails(tmp_path):
    with pytest.raises(LimitError, match="cannot read"):
        test_limits.bias_window(str(tmp_path))


def test_corners_with_no_common_window_fail(tmp_path):
    write_windows(str(tmp_path), [1.0, 1.0, 3.0, 1.0, 1.0], [5.0, 5.0, 5.0, 2.5, 5.0])
    with pytest.raises(LimitError, match="no common bias window"):
        test_limits.bias_window(str(tmp_path))


def test_missing_replica_runs_fail(tmp_path):
    with pytest.raises(LimitError, match="make replica-300"):
        test_limits.replica_samples(str(tmp_path / "replica_300"))
