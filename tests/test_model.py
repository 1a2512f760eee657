import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from umbgate import model, model_bench, rfmeasure
from umbgate.model import GATE, SOURCE, ModelError, NoisyTwoPort
from umbgate.model_bench import BenchError
from umbgate.rfmeasure import BOLTZMANN, T0

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
FREQ = np.array([2.44e9])
W = 2 * np.pi * FREQ[0]


def attenuator(loss_db, temperature, freq=FREQ):
    """Matched 50 ohm pi attenuator."""
    ratio = 10 ** (loss_db / 20)
    shunt = 50 * (ratio + 1) / (ratio - 1)
    series = 50 * (ratio ** 2 - 1) / (2 * ratio)
    return (model.shunt(freq, 1 / shunt, temperature) @ model.series(freq, series, temperature)
            @ model.shunt(freq, 1 / shunt, temperature))


def random_noise(generator, size, scale):
    """A Hermitian, positive definite correlation matrix."""
    a = generator.standard_normal((size, size)) + 1j * generator.standard_normal((size, size))
    return scale * (a @ a.conj().T + 0.1 * np.eye(size))


# KNOWN ANSWERS
# Pozar, Microwave Engineering, 4th ed., section 10.2: a matched lossy two-port
# at T has F = 1 + (L - 1) T / T0, and a cascade F = F1 + (F2 - 1) / G1.

@pytest.mark.parametrize("loss_db, temperature", [(3, T0), (6, T0), (6, 358.15), (3, 233.15)])
def test_matched_attenuator(loss_db, temperature):
    network = attenuator(loss_db, temperature)
    loss = 10 ** (loss_db / 10)
    assert network.noise_factor()[0] == pytest.approx(1 + (loss - 1) * temperature / T0, rel=1e-12)
    assert abs(network.s()[0, 0, 0]) < 1e-12
    assert 20 * np.log10(abs(network.network().s[0, 1, 0])) == pytest.approx(-loss_db, abs=1e-9)


def test_friis_cascade():
    first, second = attenuator(3, 400), attenuator(6, 250)
    factor_first = 1 + (10 ** 0.3 - 1) * 400 / T0
    factor_second = 1 + (10 ** 0.6 - 1) * 250 / T0
    expected = factor_first + (factor_second - 1) * 10 ** 0.3
    assert (first @ second).noise_factor()[0] == pytest.approx(expected, rel=1e-12)


def test_degenerated_input_impedance():
    # Lee, The Design of CMOS Radio-Frequency Integrated Circuits, 2nd ed.,
    # chapter 12 (LNA design): Zin = j w Ls + 1 / (j w Cgs) + gm Ls / Cgs
    cgs, gm, ls = 400e-15, 37e-3, 0.5e-9
    gate_source = np.array([[1, 0, -1], [0, 0, 0], [-1, 0, 1]])
    controlled = np.array([[0, 0, 0], [1, 0, -1], [-1, 0, 1]])
    y = (1j * W * cgs * gate_source + gm * controlled)[None].astype(complex)
    reduced, _ = model.eliminate(y, np.zeros_like(y), SOURCE, 1 / (1j * W * ls), 300)
    zin = 1 / reduced[0, GATE, GATE]
    assert zin.real == pytest.approx(gm * ls / cgs, rel=1e-12)
    assert zin.imag == pytest.approx(W * ls - 1 / (W * cgs), rel=1e-12)


def test_noise_parameters_and_their_noise_figure():
    # Pozar, section 10.3: F = Fmin + Rn / Gs |Ys - Yopt|^2
    fmin, rn, yopt = 1.35, 28.0, 0.012 - 0.009j
    abcd = np.array([[[0.3 - 0.1j, 20 + 5j], [0.004j, 0.2 + 0.3j]]])
    network = NoisyTwoPort.from_noise_parameters(FREQ, abcd, fmin, rn, yopt)
    found = network.noise_parameters()
    assert found[0][0] == pytest.approx(fmin) and found[1][0] == pytest.approx(rn)
    assert found[2][0] == pytest.approx(yopt)
    for source in (50, 20 + 30j, 80 - 40j, 1 / yopt):
        ys = 1 / source
        expected = fmin + rn / ys.real * abs(ys - yopt) ** 2
        assert network.noise_factor(source)[0] == pytest.approx(expected, rel=1e-12)


def test_noise_form_conversions_keep_the_noise_figure():
    generator = np.random.default_rng(3)
    y = generator.standard_normal((1, 2, 2)) * 1e-2 + 1j * generator.standard_normal((1, 2, 2)) * 1e-2
    noise = random_noise(generator, 2, 1e-24)[None]
    network = NoisyTwoPort.from_admittance(FREQ, y, noise)
    back_y, back_noise = network.admittance()
    assert back_y == pytest.approx(y, rel=1e-10)
    assert back_noise == pytest.approx(noise, rel=1e-9)


def test_cascade_agrees_with_scikit_rf():
    frequency = skrf.Frequency.from_f(FREQ, unit="Hz")
    parts = []
    for fmin_db, gamma, rn, s in ((0.8, 0.3 + 0.2j, 12.0, [[0.3, 0.05], [3.0, 0.4]]),
                                  (1.6, -0.2 + 0.4j, 30.0, [[0.1j, 0.02], [2.0, -0.3]])):
        network = skrf.Network(frequency=frequency, s=np.array([s], dtype=complex), z0=50)
        network.set_noise_a(frequency, nfmin_db=fmin_db, gamma_opt=gamma, rn=rn)
        ours = NoisyTwoPort.from_noise_parameters(FREQ, skrf.network.s2a(network.s, 50),
                                                  10 ** (fmin_db / 10), rn, 1 / (50 * (1 + gamma) / (1 - gamma)))
        parts.append((network, ours))
    theirs = parts[0][0] ** parts[1][0]
    ours = parts[0][1] @ parts[1][1]
    fmin, rn, yopt = ours.noise_parameters()
    assert fmin[0] == pytest.approx(theirs.nfmin[0], rel=1e-9)
    assert rn[0] == pytest.approx(theirs.rn[0], rel=1e-9)
    assert yopt[0] == pytest.approx(theirs.y_opt[0], rel=1e-9)
    assert ours.s() == pytest.approx(theirs.s, rel=1e-9)


def test_closing_the_source_is_series_feedback():
    # Hillbrand and Russer, "An efficient method for computer aided noise
    # analysis of linear amplifier networks", IEEE Trans. Circuits and Systems,
    # 1976: series feedback adds the Z-form matrices. With the bulk on the
    # source the device is a two-port referred to its source.
    generator = np.random.default_rng(11)
    y2 = generator.standard_normal((2, 2)) * 1e-2 + 1j * generator.standard_normal((2, 2)) * 1e-2
    noise2 = random_noise(generator, 2, 1e-24)
    y3 = np.zeros((1, 3, 3), dtype=complex)
    y3[0, :2, :2] = y2
    y3[0, :2, 2] = -y2.sum(axis=1)
    y3[0, 2, :2] = -y2.sum(axis=0)
    y3[0, 2, 2] = y2.sum()
    embed = np.array([[1, 0], [0, 1], [-1, -1]])
    noise3 = (embed @ noise2 @ embed.T)[None]
    feedback, temperature = 3.0 + 15j, 320.0

    reduced, reduced_noise = model.eliminate(y3, noise3, SOURCE, 1 / feedback, temperature)
    z = np.linalg.inv(y2)
    z_noise = z @ noise2 @ z.conj().T
    z_reduced = np.linalg.inv(reduced[0])
    assert z_reduced == pytest.approx(z + feedback, rel=1e-9)
    assert (z_reduced @ reduced_noise[0] @ z_reduced.conj().T
            == pytest.approx(z_noise + 4 * BOLTZMANN * temperature * feedback.real, rel=1e-9))


# NOISE FITS

def test_lane_fit_recovers_known_parameters():
    fmin, rn, yopt = 1.12, 45.0, 0.0015 - 0.009j
    admittances = [1 / complex(*termination) for termination in model_bench.GATE_TERMINATIONS[:5]]
    factors = [fmin + rn / ys.real * abs(ys - yopt) ** 2 for ys in admittances]
    found_fmin, found_rn, found_yopt, residual = model.fit_noise_parameters(admittances, factors)
    assert found_fmin == pytest.approx(fmin, rel=1e-9)
    assert found_rn == pytest.approx(rn, rel=1e-9)
    assert found_yopt == pytest.approx(yopt, rel=1e-9)
    assert residual < 1e-9


def test_lane_fit_rejects_too_few_or_bad_points():
    with pytest.raises(ModelError, match="at least four"):
        model.fit_noise_parameters([0.02, 0.01 + 0.01j, 0.005], [1.5, 1.6, 1.7])
    with pytest.raises(ModelError, match="F >= 1"):
        model.fit_noise_parameters([0.02, 0.01 + 0.01j, 0.005, 0.03j + 0.001], [1.5, 0.9, 1.7, 2.0])


def device_admittance(freq):
    """A plausible MOS against its bulk: gate, drain, source."""
    w = model.omega(freq)[:, None, None]
    capacitance = np.array([[600, -90, -450], [-250, 280, 110], [-300, -60, 560]]) * 1e-15
    conductance = np.array([[7e-6, -5e-7, -1e-5], [0.037, 1e-3, -0.046], [-0.037, -8e-4, 0.046]])
    return conductance + 1j * w * capacitance


def test_terminal_noise_fit_recovers_the_matrix():
    generator = np.random.default_rng(5)
    y = device_admittance(FREQ)[0]
    noise = random_noise(generator, 3, 1e-22)
    gates, sources, densities = [], [], []
    for gate, source in model_bench.noise_configurations():
        gates.append(model_bench.termination_admittance(gate, FREQ[0]))
        sources.append(np.inf if source is None else model_bench.termination_admittance(source, FREQ[0]))
        t = model.drain_transfer(y, gates[-1], sources[-1])
        densities.append((t @ noise @ t.conj()).real)
    found, residual = model.fit_terminal_noise(y, gates, sources, densities)
    assert found == pytest.approx(noise, rel=1e-7, abs=1e-9 * abs(noise).max())
    assert residual < 1e-9
    with pytest.raises(ModelError, match="nine terminations"):
        model.fit_terminal_noise(y, gates[:8], sources[:8], densities[:8])


def write_runs(folder, name, y, noise):
    """What the transistor deck's wrdata lines write, from a known device."""
    freq = model.band_grid()
    for column, driven in enumerate("gds"):
        rows = []
        for point, frequency in enumerate(freq):
            currents = -y[point, :, column]
            row = []
            for current in currents:
                row += [frequency, current.real, current.imag]
            rows.append(row)
        np.savetxt(folder / f"{name}_y{driven}.dat", rows, fmt="%.8e")
    for index, (gate, source) in enumerate(model_bench.noise_configurations()):
        rows = []
        for point, frequency in enumerate(freq):
            gate_y = model_bench.termination_admittance(gate, frequency)
            source_y = np.inf if source is None else model_bench.termination_admittance(source, frequency)
            t = model.drain_transfer(y[point], gate_y, source_y)
            onoise = np.sqrt((t @ noise[point] @ t.conj()).real)
            # the EMF drives the gate through its branch; the drain current is the output
            emf_current = 1 / model_bench.termination_impedance(gate, frequency)
            gain = abs(t[0] * emf_current)
            rows.append([frequency, onoise, frequency, onoise / gain])
        np.savetxt(folder / f"{name}_noise{index}.dat", rows, fmt="%.8e")


def synthetic_device():
    generator = np.random.default_rng(9)
    freq = model.band_grid()
    base = random_noise(generator, 3, 3e-22)
    scale = np.array([1e-3, 1.0, 1.0])
    noise = np.array([base * np.outer(scale, scale) * (frequency / 2.44e9) for frequency in freq])
    return device_admittance(freq), noise


def test_read_transistor_from_written_runs(tmp_path):
    y, noise = synthetic_device()
    write_runs(tmp_path, "m1", y, noise)
    transistor = model_bench.read_transistor(tmp_path, "m1", 3e-3)
    assert transistor.y(model.band_grid()) == pytest.approx(y, rel=1e-6)
    found = transistor.noise(model.band_grid())
    assert found == pytest.approx(noise, rel=1e-4, abs=1e-6 * abs(noise).max())


def test_truncated_run_fails(tmp_path):
    y, noise = synthetic_device()
    write_runs(tmp_path, "m1", y, noise)
    shutil.copy(CASES / "model_noise_truncated.dat", tmp_path / "m1_noise3.dat")
    with pytest.raises(rfmeasure.MeasureError):
        model_bench.read_transistor(tmp_path, "m1", 3e-3)
    (tmp_path / "m1_noise3.dat").unlink()
    with pytest.raises(rfmeasure.MeasureError, match="cannot read"):
        model_bench.read_transistor(tmp_path, "m1", 3e-3)


# WORST AND ORDER

@pytest.mark.parametrize("order", ["rising", "falling", "shuffled"])
def test_worst_in_band_ignores_order(order):
    freq = np.array([2.38e9, 2.40e9, 2.42e9, 2.44e9, 2.46e9, 2.48e9, 2.50e9])
    values = np.array([-3.0, -12.0, -9.5, -11.0, -10.0, -11.5, -2.0])
    index = {"rising": np.arange(7), "falling": np.arange(7)[::-1],
             "shuffled": np.array([3, 0, 6, 1, 5, 2, 4])}[order]
    assert model.worst_in_band(freq[index], values[index], 2.40e9, 2.48e9) == -9.5


def test_worst_in_band_needs_both_edges():
    with pytest.raises(ModelError, match="band edge"):
        model.worst_in_band(np.array([2.40e9, 2.46e9]), np.array([-10.0, -11.0]), 2.40e9, 2.48e9)


def test_grid_lookup_ignores_order():
    y, noise = synthetic_device()
    freq = model.band_grid()
    reverse = model.Transistor(freq[::-1], y[::-1], noise[::-1])
    forward = model.Transistor(freq, y, noise)
    probe = np.array([2.405e9, 2.44e9, 2.4712e9])
    assert reverse.y(probe) == pytest.approx(forward.y(probe), rel=1e-12)
    with pytest.raises(ModelError, match="leaves"):
        forward.y([2.5e9])


# BENCH INPUT

def schematic_cells():
    """The schematic blocks as signoff lists them, includes dropped."""
    names = ["esd_diodes", "rail_trigger", "rail_clamp", "supply_decap", "lna_core", "bias_mirror",
             "umbgate_core", "lna_passives"]
    text = []
    for name in names:
        lines = (ROOT / "circuits" / f"{name}.sp").read_text().splitlines()
        text += [line for line in lines if not line.lower().startswith(".include")]
    return "\n".join(text) + "\n"


def test_schematic_core_reads_every_part():
    cells = model_bench.subcircuits(schematic_cells())
    core = model_bench.read_core(cells)
    assert [device.nodes for device in core.m1] == [("cascode", "gate", "source", "vss")]
    assert "nf=160" in core.m1[0].parameters
    assert [device.nodes for device in core.m2] == [("drain", "casg", "cascode", "vss")]
    assert (len(core.dp), len(core.dn), len(core.cb), len(core.decap)) == (28, 21, 1, 8)
    assert core.rb.nodes == ("biassw", "gate", "vss")
    passives = model_bench.read_passives(cells)
    assert {role: len(devices) for role, devices in passives.items()} == \
        {"dc_block": 2, "bypass": 2, "c1": 2, "c2": 2}


def test_netlist_without_m1_fails():
    cells = model_bench.subcircuits((CASES / "model_cells_no_m1.spice").read_text())
    with pytest.raises(BenchError, match="no M1"):
        model_bench.read_core(cells)


def test_stray_device_in_the_passives_fails():
    text = schematic_cells().replace("XC2b RFOUT VSS", "XC2b RFOUT GIN")
    with pytest.raises(BenchError, match="no place in the model"):
        model_bench.read_passives(model_bench.subcircuits(text))


def bench(environment):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(environment)
    return subprocess.run([sys.executable, "-m", "umbgate.model_bench"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_bench_exits_non_zero_without_m1(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(f".lib {LIBRARY} tt\n")
    result = bench({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
                    "SIGNOFF_NETLIST": str(CASES / "model_cells_no_m1.spice"),
                    "SIGNOFF_TEMP": "27", "SIGNOFF_CORNER": "tt"})
    assert result.returncode == 2
    assert "no M1" in result.stderr
    assert result.stdout == ""


def test_bench_exits_non_zero_without_signoff():
    result = bench({})
    assert result.returncode == 2
    assert "SIGNOFF_DIR is not set" in result.stderr


@pytest.mark.parametrize("text, message", [
    ("point 0\nv_gate = 0.8\n", "missing"),
    ("point 0\nv_gate = 0.8\nv_gate = 0.8\n", "twice"),
    ("point 0\nv_gate = nan\n", "is nan"),
])
def test_printed_values_must_be_complete(text, message):
    with pytest.raises(BenchError, match=message):
        model_bench.printed(text, ["v_gate", "i_lna"] if message == "missing" else ["v_gate"], "deck")


def test_missing_operating_point_fails():
    with pytest.raises(BenchError, match="expected 0 to 1"):
        model_bench.split_points("point 0\nv_gate = 0.8\n", 2)


# SHORT KIT RUN

def test_fitted_nfet_predicts_its_degenerated_noise(tmp_path):
    # M1 as drawn in the schematic, fitted as the bench fits it, then closed
    # through a source coil; ngspice reads the same stage directly.
    header = tmp_path / "header.spice"
    header.write_text(f".lib {LIBRARY} tt\n.temp 27\n")
    environment = {"header": str(header)}
    devices = [model_bench.Device("xm1", ("cascode", "gate", "source", "vss"), "sky130_fd_pr__nfet_01v8",
                                  "w=320 l=0.25 nf=160 ad=46.4 as=58.0 pd=366.4 ps=458.0")]
    bias = {"g": 0.8, "d": 0.45, "s": 0.0}
    transistor = model_bench.run_transistor(environment, tmp_path, devices,
                                            {"gate": "g", "cascode": "d", "source": "s"}, bias, 0.0, "m", 0)

    resistance, coil, source_coil = 20.0, 6e-9, 0.5e-9
    deck = "\n".join([
        "degenerated nfet", *model_bench.header_lines(environment),
        f"vin src 0 dc {bias['g']} ac 1", f"rg src a {resistance} noisy=0", f"lg a g {coil}",
        f"vd d 0 dc {bias['d']}", "hsense out 0 vd 1", f"ls s 0 {source_coil}",
        *model_bench.instances("m", devices, {"gate": "g", "cascode": "d", "source": "s", "vss": "0"}),
        ".control", f"noise v(out) vin lin 1 {FREQ[0]:g} {FREQ[0]:g}", "setplot noise1",
        "wrdata direct.dat inoise_spectrum", ".endc", ".end"]) + "\n"
    model_bench.run_ngspice(deck, tmp_path, "direct")
    _, (inoise,) = rfmeasure.read_wrdata(tmp_path / "direct.dat", ["real"])
    direct = inoise[0] ** 2 / (4 * BOLTZMANN * T0 * resistance)

    y, noise = model.eliminate(transistor.y(FREQ), transistor.noise(FREQ), SOURCE,
                               1 / (1j * W * source_coil), 0.0)
    stage = NoisyTwoPort.from_admittance(FREQ, y, noise)
    predicted = stage.noise_factor(resistance + 1j * W * coil)[0] - 1
    assert predicted == pytest.approx(direct, rel=1e-5)
