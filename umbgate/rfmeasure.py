import math
import os
import sys

import numpy as np
from scipy.interpolate import CubicSpline

BOLTZMANN = 1.380649e-23  # J/K
T0 = 290.0  # K, noise figure reference
Z0 = 50.0


class MeasureError(Exception):
    pass


# NGSPICE WRDATA FILES

def read_wrdata(path, kinds):
    """Read a file written by ngspice wrdata.

    Every vector is written as its own block of the scale followed by one
    value (real) or by the real and imaginary parts (complex). kinds gives
    "real" or "complex" for each vector in the order of the wrdata line.
    A header line from `set wr_vecnames` is accepted as the first line.
    Returns the scale and a list of arrays, one a vector.
    """
    widths = []
    for kind in kinds:
        if kind not in ("real", "complex"):
            raise MeasureError(f"unknown vector kind {kind!r}")
        widths.append(2 if kind == "real" else 3)
    columns = sum(widths)

    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None

    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if not rows and number == 1 and not _is_number(fields[0]):
            if len(fields) != columns:
                raise MeasureError(f"{path}:{number}: header has {len(fields)} names, expected {columns}")
            continue
        if len(fields) != columns:
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if not rows:
        raise MeasureError(f"{path}: no data rows")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        bad = int(np.argwhere(~np.all(np.isfinite(table), axis=1))[0, 0])
        raise MeasureError(f"{path}: non-finite value in data row {bad + 1}")

    scale = table[:, 0]
    vectors = []
    position = 0
    for width in widths:
        block = table[:, position:position + width]
        if not np.allclose(block[:, 0], scale, rtol=1e-9, atol=0.0):
            raise MeasureError(f"{path}: scale columns disagree, wrong vector kinds or order")
        vectors.append(block[:, 1] if width == 2 else block[:, 1] + 1j * block[:, 2])
        position += width
    if len(scale) > 1 and np.any(np.diff(scale) < 0):
        raise MeasureError(f"{path}: scale is not increasing")
    return scale, vectors


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# S-PARAMETERS

def rollett_k(s):
    s = np.asarray(s, dtype=complex)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    numerator = 1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta(s)) ** 2
    denominator = 2 * abs(s12 * s21)
    with np.errstate(divide="ignore", invalid="ignore"):
        return np.where(denominator > 0, numerator / denominator, np.inf)


def delta(s):
    s = np.asarray(s, dtype=complex)
    return s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]


def band(freq, low, high):
    """Indices of the grid inside [low, high]; the grid must reach both ends."""
    freq = np.asarray(freq, dtype=float)
    tolerance = 1e-6 * high
    if freq.size == 0 or freq[0] > low + tolerance or freq[-1] < high - tolerance:
        raise MeasureError(f"sweep does not cover {low:g} to {high:g} Hz")
    inside = (freq >= low - tolerance) & (freq <= high + tolerance)
    return np.flatnonzero(inside)


def _k_in_band(freq, s, low, high):
    freq = np.asarray(freq, dtype=float)
    s = np.asarray(s)
    if s.shape != (freq.size, 2, 2):
        raise MeasureError(f"S-parameters of shape {s.shape} do not fit {freq.size} frequencies")
    inside = band(freq, low, high)
    finite = np.all(np.isfinite(s[inside]), axis=(1, 2))
    if not np.all(finite):
        raise MeasureError(f"S-parameters are not finite at {freq[inside][~finite][0]:g} Hz")
    return freq[inside], rollett_k(s[inside])


def k_min(freq, s, low, high):
    return float(np.min(_k_in_band(freq, s, low, high)[1]))


def k_min_frequency(freq, s, low, high):
    """Frequency of the least K in the band, the lowest one on a tie."""
    inside, k = _k_in_band(freq, s, low, high)
    return float(inside[np.argmin(k)])


def delta_max(freq, s, low, high):
    return float(np.max(abs(delta(np.asarray(s)[band(freq, low, high)]))))


def value_at(freq, values, frequency):
    """Linear interpolation on the grid; a frequency off the grid is an error."""
    freq = np.asarray(freq, dtype=float)
    tolerance = 1e-9 * frequency
    if freq.size == 0 or frequency < freq[0] - tolerance or frequency > freq[-1] + tolerance:
        raise MeasureError(f"{frequency:g} Hz is outside the sweep")
    if freq.size == 1:
        return np.asarray(values)[0]
    return np.interp(frequency, freq, np.asarray(values))


def db20(value):
    # Floor at -300 dB to read an exact match from an ideal network as a
    # number rather than -inf.
    return 20 * np.log10(np.maximum(np.abs(value), 1e-15))


def s_db(freq, sij, frequency):
    return float(value_at(freq, db20(sij), frequency))


def _band_db(freq, sij, low, high):
    """Magnitudes in dB on the grid inside a band and at its interpolated edges."""
    inside = band(freq, low, high)
    candidates = list(db20(np.asarray(sij)[inside]))
    candidates.append(s_db(freq, sij, low))
    candidates.append(s_db(freq, sij, high))
    return candidates


def s_max_db(freq, sij, low, high):
    """Largest magnitude in dB over a band (the worst reflection)."""
    return float(max(_band_db(freq, sij, low, high)))


def s_min_db(freq, sij, low, high):
    """Smallest magnitude in dB over a band (the worst gain)."""
    return float(min(_band_db(freq, sij, low, high)))


# NOISE

def noise_figure_db(inoise, rs, temperature=T0):
    """NF from the noise density referred to the source EMF (V/sqrt(Hz))."""
    return 10 * np.log10(np.abs(inoise) ** 2 / (4 * BOLTZMANN * temperature * rs))


def noise_figure_added_db(inoise, rs, temperature=T0):
    """NF from the added noise referred to the source EMF, source noiseless."""
    return 10 * np.log10(1 + np.abs(inoise) ** 2 / (4 * BOLTZMANN * temperature * rs))


def noise_figure_output_db(onoise, gain, rs, temperature=T0):
    """NF from the output density and the voltage gain from the source EMF."""
    return 10 * np.log10(np.abs(onoise) ** 2 / (np.abs(gain) ** 2 * 4 * BOLTZMANN * temperature * rs))


# TONES

def common_frequency(frequencies):
    """Largest frequency of which every tone is a whole multiple (1 Hz grid)."""
    result = 0
    for frequency in frequencies:
        hertz = round(frequency)
        if hertz <= 0 or abs(frequency - hertz) > 1e-3:
            raise MeasureError(f"tone {frequency!r} Hz is not on a 1 Hz grid")
        result = math.gcd(result, hertz)
    return float(result)


def phasors(time, values, frequencies, start, stop, points_per_period=64):
    """Complex peak amplitudes of tones over a whole number of common periods.

    The transient is resampled on a uniform grid with a cubic spline, from
    start over as many periods of the common frequency as fit before stop,
    and each tone is taken as a single-bin DFT. Every tone and intermodulation
    product on the common grid falls exactly on a bin, so no window is needed.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 4:
        raise MeasureError("transient has too few points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("transient holds a non-finite value")

    base = common_frequency(frequencies)
    period = 1 / base
    count = math.floor((stop - start) / period + 1e-9)
    if count < 1:
        raise MeasureError(f"window {start:g} to {stop:g} s is shorter than one common period ({period:g} s)")
    end = start + count * period
    if time[0] > start + 1e-12 * period or time[-1] < end - 1e-6 * period:
        raise MeasureError(f"transient from {time[0]:g} to {time[-1]:g} s does not cover {start:g} to {end:g} s")

    # repeated time points, which the spline cannot take
    keep = np.concatenate(([True], np.diff(time) > 0))
    spline = CubicSpline(time[keep], values[keep])

    inside = np.count_nonzero((time >= start) & (time < end))
    points = max(inside, math.ceil(points_per_period * max(frequencies) * count * period))
    grid = start + np.arange(points) * (count * period / points)
    samples = spline(grid)

    result = []
    for frequency in frequencies:
        kernel = np.exp(-2j * np.pi * frequency * (grid - start))
        result.append(2 * np.sum(samples * kernel) / points)
    return np.array(result)


def tone(time, values, frequency, start, stop):
    return complex(phasors(time, values, [frequency], start, stop)[0])


def gain_db(vout, vemf):
    """Transducer gain for a 50 ohm source EMF and a 50 ohm load."""
    return float(20 * np.log10(2 * abs(vout) / abs(vemf)))


def dbm(peak, resistance=Z0):
    return float(10 * np.log10(abs(peak) ** 2 / (2 * resistance) / 1e-3))


def available_dbm(vemf, resistance=Z0):
    return float(10 * np.log10(abs(vemf) ** 2 / (8 * resistance) / 1e-3))


# INTERMODULATION

def iip3_dbm(pin_dbm, fund_low_dbm, fund_high_dbm, im3_low_dbm, im3_high_dbm):
    """IIP3 of each side and the worse (lower) of the two.

    The lower side pairs the tone at f1 with 2f1-f2, the upper side f2 with
    2f2-f1. Returns (iip3, fundamental, im3) of the worse side.
    """
    low = pin_dbm + (fund_low_dbm - im3_low_dbm) / 2
    high = pin_dbm + (fund_high_dbm - im3_high_dbm) / 2
    if low <= high:
        return low, fund_low_dbm, im3_low_dbm
    return high, fund_high_dbm, im3_high_dbm


def twotone_dbm(time, values, f1, f2, start, stop, resistance=Z0):
    """Output powers at f1, f2, 2f1-f2 and 2f2-f1 into the load."""
    if not 0 < f1 < f2 or 2 * f1 - f2 <= 0:
        raise MeasureError(f"tones {f1:g} and {f2:g} Hz need 0 < f1 < f2 < 2 f1")
    amplitudes = phasors(time, values, [f1, f2, 2 * f1 - f2, 2 * f2 - f1], start, stop)
    for amplitude, name in zip(amplitudes, ("f1", "f2", "2f1-f2", "2f2-f1")):
        if amplitude == 0:
            raise MeasureError(f"no signal at {name}")
    return [dbm(amplitude, resistance) for amplitude in amplitudes]


# POST SCRIPTS

def signoff_file(name):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return os.path.join(folder, name)


def print_figures(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {value}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


def parse_value(text):
    """A number with an optional SPICE scale suffix (20n, 2.44g, 1meg)."""
    suffixes = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
                "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    lowered = text.strip().lower()
    for suffix in ("meg", "t", "g", "k", "m", "u", "n", "p", "f"):
        if lowered.endswith(suffix) and _is_number(lowered[:-len(suffix)]):
            return float(lowered[:-len(suffix)]) * suffixes[suffix]
    if _is_number(lowered):
        value = float(lowered)
        if math.isfinite(value):
            return value
    raise MeasureError(f"not a value: {text!r}")


def run(main, program):
    try:
        main()
    except MeasureError as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        sys.exit(2)
