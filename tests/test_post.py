import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^([a-z0-9_]+) = (-?\d+\.\d+)$")


def simulate(deck, folder):
    result = subprocess.run(["ngspice", "-b", str(CASES / deck)], cwd=folder,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def post(module, folder, *arguments, **environment):
    env = dict(os.environ)
    env.pop("NOISE_RS", None)
    if folder is None:
        env.pop("SIGNOFF_DIR", None)
    else:
        env["SIGNOFF_DIR"] = str(folder)
    env.update(environment)
    return subprocess.run([sys.executable, "-m", f"umbgate.{module}", *arguments], cwd=ROOT,
                          env=env, capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"unexpected line {line!r}"
        values[match.group(1)] = float(match.group(2))
    return values


# S-PARAMETERS

@pytest.mark.parametrize("loss_db", [3, 6])
def test_sparam_of_a_matched_attenuator(tmp_path, loss_db):
    values = figures(post("post_sparam", simulate(f"sparam_attenuator_{loss_db}db.sp", tmp_path)))
    assert set(values) == {"s21_db", "s21_min_db", "s11_max_db", "k_min", "delta_max", "k_min_freq_ghz", "s22_db"}
    assert 0.1 <= values["k_min_freq_ghz"] <= 30
    assert values["s21_db"] == pytest.approx(-loss_db, abs=0.01)
    assert values["s21_min_db"] == pytest.approx(-loss_db, abs=0.01)
    assert values["s11_max_db"] < -60
    assert values["s22_db"] < -60

    # with S11 = S22 = 0, delta = S21^2 and K = (1 + |S21|^4) / (2 |S21|^2)
    power_ratio = 10 ** (-loss_db / 10)
    assert values["delta_max"] == pytest.approx(power_ratio, abs=1e-3)
    assert values["k_min"] == pytest.approx((1 + power_ratio ** 2) / (2 * power_ratio), abs=1e-3)


# NOISE FIGURE

@pytest.mark.parametrize("loss_db", [3, 6])
def test_noise_figure_of_a_matched_attenuator(tmp_path, loss_db):
    values = figures(post("post_noise", simulate(f"noise_attenuator_{loss_db}db.sp", tmp_path)))
    assert values == {"nf_db": pytest.approx(loss_db, abs=0.05)}


def test_noise_figure_with_a_noisy_load_reads_high(tmp_path):
    # the load adds as much noise as the source and attenuator together
    values = figures(post("post_noise", simulate("noise_attenuator_noisy_load.sp", tmp_path)))
    assert values["nf_db"] == pytest.approx(3 + 10 * math.log10(2), abs=0.05)


def test_noise_figure_of_a_hot_attenuator(tmp_path):
    loss = 10 ** 0.3
    expected = 10 * math.log10(1 + (loss - 1) * (85 + 273.15) / 290)
    values = figures(post("post_noise", simulate("noise_attenuator_hot.sp", tmp_path)))
    assert values["nf_db"] == pytest.approx(expected, abs=0.05)


def test_noise_figure_follows_the_source_resistance(tmp_path):
    simulate("noise_attenuator_3db.sp", tmp_path)
    values = figures(post("post_noise", tmp_path, NOISE_RS="100"))
    assert values["nf_db"] == pytest.approx(10 * math.log10(1 + (10 ** 0.3 - 1) / 2), abs=0.05)
    assert post("post_noise", tmp_path, NOISE_RS="fifty").returncode != 0
    assert post("post_noise", tmp_path, NOISE_RS="-50").returncode != 0


# TONES

def test_tone_gain_of_an_attenuator(tmp_path):
    simulate("tone_attenuator_6db.sp", tmp_path)
    values = figures(post("post_tone", tmp_path, "2.44g", "2n", "12n"))
    assert values == {"gain_db": pytest.approx(-6.0, abs=0.05)}


def test_iip3_of_a_cubic_transfer(tmp_path):
    simulate("twotone_cubic.sp", tmp_path)
    values = figures(post("post_twotone", tmp_path, "2.44g", "2.45g", "-22.0412", "10n", "110n"))
    assert values["iip3_dbm"] == pytest.approx(11.2494, abs=0.05)
    assert values["pout_fund_dbm"] == pytest.approx(-10.0, abs=0.05)
    assert values["pout_im3_dbm"] == pytest.approx(10 * math.log10((0.75 * 4 * 0.025 ** 3) ** 2 / 100 / 1e-3), abs=0.05)


def test_twotone_window_shorter_than_the_common_period_fails(tmp_path):
    simulate("twotone_cubic.sp", tmp_path)
    result = post("post_twotone", tmp_path, "2.44g", "2.45g", "-22", "10n", "100n")
    assert result.returncode != 0
    assert "shorter than one common period" in result.stderr


# BROKEN INPUTS

POSTS = [
    ("post_sparam", "sparam.dat", []),
    ("post_noise", "noise.dat", []),
    ("post_tone", "tone.dat", ["2.44g", "2n", "12n"]),
    ("post_twotone", "twotone.dat", ["2.44g", "2.45g", "-30", "10n", "110n"]),
]


SIMULATED = [
    (deck,) + entry for deck, entry in zip(
        ["sparam_attenuator_3db.sp", "noise_attenuator_3db.sp",
         "tone_attenuator_6db.sp", "twotone_cubic.sp"], POSTS)
]


@pytest.mark.parametrize("module, name, arguments", POSTS)
def test_missing_file_fails(tmp_path, module, name, arguments):
    result = post(module, tmp_path, *arguments)
    assert result.returncode != 0 and result.stdout == ""
    assert name in result.stderr


@pytest.mark.parametrize("module, name, arguments", POSTS)
def test_unset_folder_fails(module, name, arguments):
    result = post(module, None, *arguments)
    assert result.returncode != 0 and result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr


@pytest.mark.parametrize("deck, module, name, arguments", SIMULATED)
def test_garbled_file_fails(tmp_path, deck, module, name, arguments):
    simulate(deck, tmp_path)
    path = tmp_path / name
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "#", 1)
    path.write_text("\n".join(lines) + "\n")
    result = post(module, tmp_path, *arguments)
    assert result.returncode != 0 and result.stdout == ""
    assert "not a number" in result.stderr


@pytest.mark.parametrize("deck, module, name, arguments", SIMULATED)
def test_truncated_file_fails(tmp_path, deck, module, name, arguments):
    simulate(deck, tmp_path)
    path = tmp_path / name
    text = path.read_text()
    path.write_text(text[:len(text) // 2])
    result = post(module, tmp_path, *arguments)
    assert result.returncode != 0 and result.stdout == ""


@pytest.mark.parametrize("module, arguments", [
    ("post_tone", ["2.44g", "2n"]),
    ("post_tone", ["2.44g", "2n", "late"]),
    ("post_twotone", ["2.44g", "2.45g", "-30", "10n"]),
])
def test_bad_arguments_fail(tmp_path, module, arguments):
    simulate("tone_attenuator_6db.sp", tmp_path)
    result = post(module, tmp_path, *arguments)
    assert result.returncode != 0 and result.stdout == ""
