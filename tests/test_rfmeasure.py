import math

import numpy as np
import pytest

from umbgate import rfmeasure
from umbgate.rfmeasure import MeasureError


def two_port(s11, s12, s21, s22):
    return np.array([[[s11, s12], [s21, s22]]], dtype=complex)


# STABILITY

def test_rollett_k_by_hand():
    # delta = 0.25 - 0.2 = 0.05, K = (1 - 0.25 - 0.25 + 0.0025) / (2 * 0.2)
    s = two_port(0.5, 0.1, 2.0, 0.5)
    assert rfmeasure.delta(s)[0] == pytest.approx(0.05)
    assert rfmeasure.rollett_k(s)[0] == pytest.approx(1.25625)


def test_rollett_k_unstable_and_complex():
    # s11 s22 = -0.64 and s12 s21 = 0.6j
    s = two_port(0.8j, 0.2, 3j, 0.8j)
    expected_delta = -0.64 - 0.6j
    assert rfmeasure.delta(s)[0] == pytest.approx(expected_delta)
    expected_k = (1 - 0.64 - 0.64 + abs(expected_delta) ** 2) / 1.2
    assert rfmeasure.rollett_k(s)[0] == pytest.approx(expected_k)
    assert expected_k < 1


def test_rollett_k_unilateral_is_infinite():
    assert rfmeasure.rollett_k(two_port(0.3, 0.0, 4.0, 0.2))[0] == math.inf


def test_rollett_k_agrees_with_scikit_rf():
    skrf = pytest.importorskip("skrf")
    generator = np.random.default_rng(7)
    s = 0.6 * (generator.standard_normal((5, 2, 2)) + 1j * generator.standard_normal((5, 2, 2)))
    network = skrf.Network(frequency=skrf.Frequency(1, 5, 5, unit="GHz"), s=s, z0=50)
    assert rfmeasure.rollett_k(s) == pytest.approx(network.stability)


GOOD = two_port(0.5, 0.1, 2.0, 0.5)     # K 1.256, |delta| 0.05
POOR = two_port(0.6, 0.1, 2.0, 0.6)     # K 0.764, |delta| 0.16
LOW_K = two_port(0.9, 0.3, 3.0, 0.9)    # K -0.34
HIGH_DELTA = two_port(0.95, 0.3, 3.0, -0.95)  # |delta| 1.80


@pytest.mark.parametrize("first, second", [(GOOD, POOR), (POOR, GOOD)])
def test_k_min_and_delta_max_pick_the_worst_in_band(first, second):
    freq = np.array([0.05e9, 1e9, 2e9, 13e9])
    s = np.concatenate([LOW_K, first, second, HIGH_DELTA])
    assert rfmeasure.k_min(freq, s, 0.1e9, 12e9) == pytest.approx(0.764)
    assert rfmeasure.delta_max(freq, s, 0.1e9, 12e9) == pytest.approx(0.16)


@pytest.mark.parametrize("first, second", [(GOOD, POOR), (POOR, GOOD)])
def test_k_min_frequency_picks_the_least_k_in_band(first, second):
    freq = np.array([0.05e9, 0.1e9, 6e9, 17e9, 30e9, 31e9])
    s = np.concatenate([LOW_K, GOOD, first, second, GOOD, LOW_K])
    expected = 6e9 if first is POOR else 17e9
    assert rfmeasure.k_min_frequency(freq, s, 0.1e9, 30e9) == pytest.approx(expected, rel=1e-9)


def test_k_min_frequency_by_hand():
    # K 1.256 at 0.1 and 30 GHz, 0.764 at 12 GHz only
    freq = np.array([0.1e9, 12e9, 30e9])
    s = np.concatenate([GOOD, POOR, GOOD])
    assert rfmeasure.k_min_frequency(freq, s, 0.1e9, 30e9) == pytest.approx(12e9, rel=1e-9)
    assert rfmeasure.k_min(freq, s, 0.1e9, 30e9) == pytest.approx(0.764, abs=1e-3)


def test_k_min_frequency_rejects_bad_input():
    s = np.concatenate([GOOD, POOR, GOOD])
    with pytest.raises(MeasureError, match="does not cover"):
        rfmeasure.k_min_frequency(np.array([0.1e9, 6e9, 12e9]), s, 0.1e9, 30e9)
    with pytest.raises(MeasureError, match="do not fit"):
        rfmeasure.k_min_frequency(np.array([0.1e9, 30e9]), s, 0.1e9, 30e9)
    s[1, 1, 0] = np.nan
    with pytest.raises(MeasureError, match="not finite at 1.2e"):
        rfmeasure.k_min_frequency(np.array([0.1e9, 12e9, 30e9]), s, 0.1e9, 30e9)


def test_band_must_be_covered():
    freq = np.array([1e9, 2e9])
    s = np.concatenate([two_port(0.5, 0.1, 2, 0.5)] * 2)
    with pytest.raises(MeasureError, match="does not cover"):
        rfmeasure.k_min(freq, s, 0.1e9, 2e9)
    with pytest.raises(MeasureError, match="does not cover"):
        rfmeasure.delta_max(freq, s, 1e9, 12e9)


# S-PARAMETER MAGNITUDES

def test_s_db_interpolates_on_the_grid():
    freq = np.array([2.40e9, 2.48e9])
    s21 = np.array([10 ** (10 / 20), 10 ** (12 / 20)])
    assert rfmeasure.s_db(freq, s21, 2.44e9) == pytest.approx(11.0)
    assert rfmeasure.s_db(freq, -s21, 2.40e9) == pytest.approx(10.0)
    with pytest.raises(MeasureError, match="outside"):
        rfmeasure.s_db(freq, s21, 2.5e9)


@pytest.mark.parametrize("values", [(-12.0, -8.0), (-8.0, -12.0)])
def test_s_max_db_takes_the_worst_of_the_band(values):
    freq = np.array([2.40e9, 2.44e9, 2.48e9, 2.60e9])
    s11_db = np.array([values[0], -15.0, values[1], -2.0])
    s11 = 10 ** (s11_db / 20) * np.exp(1j * np.array([0.3, 1.0, -2.0, 0.5]))
    assert rfmeasure.s_max_db(freq, s11, 2.40e9, 2.48e9) == pytest.approx(-8.0)


def test_s_max_db_interpolates_the_band_edge():
    freq = np.array([2.30e9, 2.42e9, 2.50e9])
    s11 = 10 ** (np.array([-4.0, -20.0, -20.0]) / 20)
    # -4 dB at 2.30 GHz and -20 dB at 2.42 GHz give -9.333 dB at 2.40 GHz
    assert rfmeasure.s_max_db(freq, s11, 2.40e9, 2.48e9) == pytest.approx(-4 - 16 * (0.10 / 0.12))


@pytest.mark.parametrize("values", [(11.0, 13.0), (13.0, 11.0)])
def test_s_min_db_takes_the_least_gain_of_the_band(values):
    freq = np.array([2.30e9, 2.40e9, 2.44e9, 2.48e9, 2.60e9])
    s21_db = np.array([5.0, values[0], 14.0, values[1], 6.0])
    s21 = 10 ** (s21_db / 20) * np.exp(1j * np.array([0.3, 1.0, -2.0, 0.5, 2.5]))
    assert rfmeasure.s_min_db(freq, s21, 2.40e9, 2.48e9) == pytest.approx(11.0)
    assert rfmeasure.s_max_db(freq, s21, 2.40e9, 2.48e9) == pytest.approx(14.0)


def test_s_min_db_interpolates_the_band_edge():
    freq = np.array([2.30e9, 2.42e9, 2.50e9])
    s21 = 10 ** (np.array([4.0, 16.0, 16.0]) / 20)
    # 4 dB at 2.30 GHz and 16 dB at 2.42 GHz give 14 dB at 2.40 GHz
    assert rfmeasure.s_min_db(freq, s21, 2.40e9, 2.48e9) == pytest.approx(4 + 12 * (0.10 / 0.12))
    with pytest.raises(MeasureError, match="does not cover"):
        rfmeasure.s_min_db(freq, s21, 2.20e9, 2.48e9)


def test_exact_match_reads_as_a_number():
    freq = np.array([2.40e9, 2.48e9])
    assert rfmeasure.s_max_db(freq, np.zeros(2), 2.40e9, 2.48e9) == pytest.approx(-300.0)


# NOISE FIGURE

def test_noise_figure_of_twice_the_source_noise_is_3db():
    source = math.sqrt(4 * rfmeasure.BOLTZMANN * 290 * 50)
    assert rfmeasure.noise_figure_db(source, 50) == pytest.approx(0.0, abs=1e-9)
    assert rfmeasure.noise_figure_db(math.sqrt(2) * source, 50) == pytest.approx(10 * math.log10(2))
    assert rfmeasure.noise_figure_db(math.sqrt(2) * source, 100) == pytest.approx(0.0, abs=1e-9)


def test_noise_figure_of_added_noise_equal_to_the_source_is_3db():
    source = math.sqrt(4 * rfmeasure.BOLTZMANN * 290 * 50)
    assert rfmeasure.noise_figure_added_db(0.0, 50) == pytest.approx(0.0, abs=1e-12)
    assert rfmeasure.noise_figure_added_db(source, 50) == pytest.approx(10 * math.log10(2))
    assert rfmeasure.noise_figure_added_db(source, 100) == pytest.approx(10 * math.log10(1.5))
    assert rfmeasure.noise_figure_added_db(math.sqrt(3) * source, 50) == pytest.approx(6.0206, abs=1e-3)


def test_noise_figure_from_output_matches_input_referred():
    source = math.sqrt(4 * rfmeasure.BOLTZMANN * 290 * 50)
    gain = 0.25
    onoise = gain * 1.7 * source
    assert rfmeasure.noise_figure_output_db(onoise, gain, 50) == pytest.approx(20 * math.log10(1.7))
    assert rfmeasure.noise_figure_output_db(onoise, gain, 50) == pytest.approx(
        rfmeasure.noise_figure_db(onoise / gain, 50))


# TONES

def jittered_time(stop, step, seed):
    generator = np.random.default_rng(seed)
    steps = step * (0.5 + generator.random(int(2 * stop / step)))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop + step]


def test_tone_amplitude_and_phase_on_an_irregular_grid():
    frequency = 2.44e9
    time = jittered_time(30e-9, 1 / frequency / 25, seed=3)
    values = 0.2 + 0.37 * np.cos(2 * np.pi * frequency * time - 0.6) + 0.05 * np.sin(6 * np.pi * frequency * time)
    phasor = rfmeasure.tone(time, values, frequency, 5e-9, 29e-9)
    assert abs(phasor) == pytest.approx(0.37, rel=1e-4)
    # phase against the window start, so compare the sine wave's own start phase
    window_start_phase = -0.6 + 2 * np.pi * frequency * 5e-9
    assert np.angle(phasor * np.exp(-1j * window_start_phase)) == pytest.approx(0.0, abs=1e-3)


def test_gain_db_is_transducer_gain():
    # matched input: the input port sees half the EMF, so vout = vemf / 2 is 0 dB
    assert rfmeasure.gain_db(0.25, 0.5) == pytest.approx(0.0, abs=1e-12)
    assert rfmeasure.gain_db(0.5, 0.5) == pytest.approx(20 * math.log10(2))
    assert rfmeasure.gain_db(1.25, 0.5) == pytest.approx(20 * math.log10(5))


def test_power_conversions():
    assert rfmeasure.dbm(1.0) == pytest.approx(10.0)  # 1 V peak in 50 ohm is 10 mW
    assert rfmeasure.available_dbm(2.0) == pytest.approx(10.0)


def test_tone_window_errors():
    frequency = 1e9
    time = np.linspace(0, 10e-9, 1001)
    values = np.sin(2 * np.pi * frequency * time)
    with pytest.raises(MeasureError, match="does not cover"):
        rfmeasure.tone(time, values, frequency, 2e-9, 12e-9)
    with pytest.raises(MeasureError, match="shorter than one"):
        rfmeasure.tone(time, values, frequency, 2e-9, 2.5e-9)
    values[500] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        rfmeasure.tone(time, values, frequency, 0, 10e-9)


# INTERMODULATION

def cubic_twotone(a1, a3, amplitude, f1, f2, stop, seed=1):
    time = jittered_time(stop, 1 / f2 / 30, seed)
    x = amplitude * (np.cos(2 * np.pi * f1 * time) + np.cos(2 * np.pi * f2 * time + 0.4))
    return time, a1 * x + a3 * x ** 3


def test_iip3_of_a_cubic():
    a1, a3 = 4.0, -2.5
    f1, f2 = 2.44e9, 2.45e9
    iip3_volts = math.sqrt(4 / 3 * abs(a1 / a3))
    amplitude = iip3_volts / 30
    time, output = cubic_twotone(a1, a3, amplitude, f1, f2, 220e-9)

    powers = rfmeasure.twotone_dbm(time, output, f1, f2, 10e-9, 210e-9)
    iip3, fund, im3 = rfmeasure.iip3_dbm(rfmeasure.dbm(amplitude), *powers)
    assert iip3 == pytest.approx(rfmeasure.dbm(iip3_volts), abs=0.2)
    assert fund == pytest.approx(rfmeasure.dbm(a1 * amplitude), abs=0.05)
    assert im3 == pytest.approx(rfmeasure.dbm(0.75 * a3 * amplitude ** 3), abs=0.05)


@pytest.mark.parametrize("lower_im3, upper_im3", [(0.002, 0.0005), (0.0005, 0.002)])
def test_iip3_reports_the_worse_side(lower_im3, upper_im3):
    f1, f2 = 2.44e9, 2.45e9
    time = jittered_time(110e-9, 1 / f2 / 30, seed=5)
    output = (0.5 * np.cos(2 * np.pi * f1 * time) + 0.4 * np.cos(2 * np.pi * f2 * time)
              + lower_im3 * np.cos(2 * np.pi * (2 * f1 - f2) * time)
              + upper_im3 * np.cos(2 * np.pi * (2 * f2 - f1) * time))
    powers = rfmeasure.twotone_dbm(time, output, f1, f2, 5e-9, 105e-9)
    iip3, fund, im3 = rfmeasure.iip3_dbm(-30.0, *powers)

    lower = -30 + 20 * math.log10(0.5 / lower_im3) / 2
    upper = -30 + 20 * math.log10(0.4 / upper_im3) / 2
    worse = (lower, 0.5, lower_im3) if lower < upper else (upper, 0.4, upper_im3)
    assert iip3 == pytest.approx(worse[0], abs=0.01)
    assert fund == pytest.approx(rfmeasure.dbm(worse[1]), abs=0.01)
    assert im3 == pytest.approx(rfmeasure.dbm(worse[2]), abs=0.01)


@pytest.mark.parametrize("sides", [(0, -60, -62, -50), (-60, 0, -50, -62)])
def test_iip3_dbm_by_hand_both_orders(sides):
    iip3, fund, im3 = rfmeasure.iip3_dbm(-20, *sides)
    # the side with the tone at 0 dBm and IM3 at -62 dBm gives -20 + 31 = 11 dBm
    assert iip3 == pytest.approx(-20 + (-60 + 50) / 2)
    assert (fund, im3) == (-60, -50)


def test_twotone_needs_a_common_period():
    f1, f2 = 2.44e9, 2.4400001e9
    time = np.linspace(0, 50e-9, 20001)
    with pytest.raises(MeasureError):
        rfmeasure.twotone_dbm(time, np.cos(2 * np.pi * f1 * time), f1, f2, 0, 50e-9)


# WRDATA FILES

def test_read_wrdata_complex_and_header(tmp_path):
    path = tmp_path / "data.dat"
    path.write_text(
        " frequency s_1_1 s_1_1 frequency s_2_1 s_2_1\n"
        " 1.0e9 0.25 -0.5 1.0e9 0.1 0.2\n"
        " 2.0e9 0.30 -0.4 2.0e9 0.2 0.3\n")
    freq, (s11, s21) = rfmeasure.read_wrdata(path, ["complex", "complex"])
    assert list(freq) == [1e9, 2e9]
    assert s11[0] == 0.25 - 0.5j
    assert s21[1] == 0.2 + 0.3j


@pytest.mark.parametrize("text, message", [
    ("", "no data rows"),
    (" 1.0e9 0.25 1.0e9\n", "columns"),
    (" 1.0e9 0.25 1.0e9 x.5\n", "not a number"),
    (" 1.0e9 0.25 1.0e9 nan\n", "non-finite"),
    (" 1.0e9 0.25 2.0e9 0.5\n", "scale columns disagree"),
    (" 2.0e9 0.25 2.0e9 0.5\n 1.0e9 0.25 1.0e9 0.5\n", "not increasing"),
])
def test_read_wrdata_rejects_garbled_files(tmp_path, text, message):
    path = tmp_path / "data.dat"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        rfmeasure.read_wrdata(path, ["real", "real"])


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        rfmeasure.read_wrdata(tmp_path / "absent.dat", ["real"])


def test_parse_value():
    assert rfmeasure.parse_value("2.44g") == pytest.approx(2.44e9)
    assert rfmeasure.parse_value("20n") == pytest.approx(20e-9)
    assert rfmeasure.parse_value("1meg") == pytest.approx(1e6)
    assert rfmeasure.parse_value("-30") == -30
    for text in ("", "inf", "3x", "nan"):
        with pytest.raises(MeasureError):
            rfmeasure.parse_value(text)
