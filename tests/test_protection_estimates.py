import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from umbgate import rc_paths

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


# PATH RESISTANCE

def test_paths_of_a_hand_sized_ladder():
    figures = rc_paths.paths(CASES / "rc_ladder.spice")
    assert figures["pad_p_dp"] == pytest.approx(1.0 + 2.0 / 2)
    assert figures["vdd_esd_dp"] == pytest.approx(0.5 + 3.0 / 2)
    assert figures["pad_n_dn"] == pytest.approx(4.0)
    # the clamp source's own 0.125 ohm in parallel with 100 ohm through the Dn terminal and 6 ohm
    assert figures["vss_dn"] == pytest.approx(1 / (1 / 6.0 + 1 / (100 + 0.125)))
    assert figures["vdd_clamp"] == pytest.approx(0.25)
    assert figures["vss_clamp"] == pytest.approx(1 / (1 / 0.125 + 1 / (100 + 6.0)))


def test_well_links_in_parallel_for_each_group():
    links = rc_paths.well_links(CASES / "rc_ladder.res.ext")
    assert links["dp"] == pytest.approx(40.0 / 3)
    assert links["dn"] == pytest.approx(90.0)


def test_floors_take_the_larger_well_figure():
    figures = {"pad_p_dp": 1.0, "vdd_esd_dp": 2.0, "pad_n_dn": 0.5, "vss_dn": 3.0,
               "vdd_clamp": 0.1, "vss_clamp": 0.05}
    links = {"dp": 1.5, "dn": 2.0}
    floors = rc_paths.floors(figures, links, {"dp_well_high_ohm": 0.25, "dn_well_high_ohm": 4.0})
    # Dp keeps the extraction's own well links, Dn takes the gap formula in their place
    assert floors == pytest.approx({"Rdp": 3.0, "Rdn": 5.5, "Rbus_vdd": 0.1, "Rbus_vss": 0.05})


def test_a_port_without_wiring_is_an_error(tmp_path):
    text = (CASES / "rc_ladder.spice").read_text().replace("Rw6 PAD_N PAD_N__t0 4.0\n", "")
    (tmp_path / "cut.spice").write_text(text)
    with pytest.raises(ValueError):
        rc_paths.paths(tmp_path / "cut.spice")


def test_a_diode_group_without_well_links_is_an_error(tmp_path):
    text = (CASES / "rc_ladder.res.ext").read_text()
    (tmp_path / "cut.res.ext").write_text("\n".join(line for line in text.splitlines() if "VSS" not in line or "device" in line))
    with pytest.raises(ValueError):
        rc_paths.well_links(tmp_path / "cut.res.ext")


def test_missing_well_figures_are_an_error():
    with pytest.raises(ValueError):
        rc_paths.wells("dp_series_ohm = 1.486\ndp_well_high_ohm = 0.65\n")


def test_level_estimates_are_read():
    assert set(rc_paths.estimates()) == {"Rdp", "Rdn", "Rbus_vdd", "Rbus_vss"}


# DRAWN CORE

def test_level_estimates_cover_the_high_corner_extraction(tmp_path):
    assert shutil.which("magic"), "Magic is not on the PATH"
    result = subprocess.run([sys.executable, "-m", "umbgate.rc_paths", "--folder", str(tmp_path)], cwd=ROOT,
                            capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0, result.stdout + result.stderr
