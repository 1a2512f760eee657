import dataclasses
from dataclasses import dataclass

import numpy as np
import skrf

from umbgate.rfmeasure import BOLTZMANN, T0, Z0

F_RF = 2.44e9
BAND = (2.40e9, 2.48e9)

# The noise correlation matrices are those of Hillbrand and Russer, "An
# efficient method for computer aided noise analysis of linear amplifier
# networks" (IEEE Trans. Circuits and Systems, 1976), scaled to one-sided
# densities as ngspice and scikit-rf print them, so a resistor R at T carries
# 4 k T R where the paper writes 2 k T R.


class ModelError(Exception):
    pass


def kelvin(celsius):
    return celsius + 273.15


def omega(freq):
    return 2 * np.pi * np.asarray(freq, dtype=float)


def hermitian(matrix):
    return np.conj(np.swapaxes(matrix, -1, -2))


def thermal_noise(value, temperature):
    """4 k T Re(Z) or Re(Y) of a one-port at one temperature."""
    return 4 * BOLTZMANN * temperature * np.real(value)


# TWO-PORT CONVERSIONS
# Chain (ABCD) matrices take V1, I1 from V2 and the current leaving port 2.

def admittance_to_chain(y):
    y11, y12, y21, y22 = y[..., 0, 0], y[..., 0, 1], y[..., 1, 0], y[..., 1, 1]
    if np.any(y21 == 0):
        raise ModelError("a two-port with Y21 = 0 has no chain matrix")
    determinant = y11 * y22 - y12 * y21
    return -np.stack([np.stack([y22, np.ones_like(y22)], -1),
                      np.stack([determinant, y11], -1)], -2) / y21[..., None, None]


def chain_to_admittance(abcd):
    a, b, c, d = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0], abcd[..., 1, 1]
    if np.any(b == 0):
        raise ModelError("a two-port with B = 0 has no admittance matrix")
    determinant = a * d - b * c
    return np.stack([np.stack([d, -determinant], -1),
                     np.stack([-np.ones_like(b), a], -1)], -2) / b[..., None, None]


def _pair(first, second):
    """Stack two (F,) arrays as the rows of (F, 2, 2) matrices."""
    return np.stack([np.stack(first, -1), np.stack(second, -1)], -2)


class NoisyTwoPort:
    """Chain matrix and chain-form noise correlation at each frequency.

    The chain form puts a noise voltage in series with the input and a noise
    current across it, both referred to the input: C = [[<v v*>, <v i*>],
    [<i v*>, <i i*>]].
    """

    def __init__(self, freq, abcd, noise):
        self.freq = np.atleast_1d(np.asarray(freq, dtype=float))
        shape = (self.freq.size, 2, 2)
        self.abcd = np.broadcast_to(np.asarray(abcd, dtype=complex), shape).copy()
        self.noise = np.broadcast_to(np.asarray(noise, dtype=complex), shape).copy()

    @classmethod
    def from_admittance(cls, freq, y, noise):
        """From Y and the correlation of the short-circuit noise currents."""
        abcd = admittance_to_chain(y)
        zero = np.zeros_like(abcd[:, 0, 1])
        transform = _pair((zero, abcd[:, 0, 1]), (np.ones_like(zero), abcd[:, 1, 1]))
        return cls(freq, abcd, transform @ noise @ hermitian(transform))

    @classmethod
    def from_noise_parameters(cls, freq, abcd, fmin, rn, yopt):
        fmin, rn, yopt = (np.broadcast_to(value, np.shape(freq)) for value in (fmin, rn, yopt))
        noise = 4 * BOLTZMANN * T0 * _pair(
            (rn, (fmin - 1) / 2 - rn * np.conj(yopt)),
            ((fmin - 1) / 2 - rn * yopt, rn * np.abs(yopt) ** 2))
        return cls(freq, abcd, noise)

    def admittance(self):
        """Y and the correlation of the short-circuit noise currents."""
        y = chain_to_admittance(self.abcd)
        transform = _pair((-y[:, 0, 0], np.ones_like(y[:, 0, 0])), (-y[:, 1, 0], np.zeros_like(y[:, 0, 0])))
        return y, transform @ self.noise @ hermitian(transform)

    def __matmul__(self, other):
        if self.freq.shape != other.freq.shape or not np.allclose(self.freq, other.freq):
            raise ModelError("cascaded two-ports have different frequencies")
        return NoisyTwoPort(self.freq, self.abcd @ other.abcd,
                            self.noise + self.abcd @ other.noise @ hermitian(self.abcd))

    def noise_factor(self, source=Z0):
        """F with a source impedance at T0."""
        source = np.broadcast_to(np.asarray(source, dtype=complex), self.freq.shape)
        if np.any(source.real <= 0):
            raise ModelError("the source impedance needs a positive real part")
        weights = np.stack([np.ones_like(source), source], -1)
        added = np.einsum("fi,fij,fj->f", weights, self.noise, np.conj(weights)).real
        return 1 + added / (4 * BOLTZMANN * T0 * source.real)

    def noise_figure_db(self, source=Z0):
        return 10 * np.log10(self.noise_factor(source))

    def noise_parameters(self):
        """Fmin (a factor), Rn and Yopt."""
        cvv, cvi, cii = self.noise[:, 0, 0].real, self.noise[:, 0, 1], self.noise[:, 1, 1].real
        if np.any(cvv <= 0):
            raise ModelError("a two-port without noise voltage has no Rn")
        rn = cvv / (4 * BOLTZMANN * T0)
        bopt = np.imag(cvi / cvv)
        gopt = np.sqrt(np.maximum(cii / cvv - bopt ** 2, 0))
        yopt = gopt + 1j * bopt
        fmin = 1 + np.real(cvi + cvv * np.conj(yopt)) / (2 * BOLTZMANN * T0)
        return fmin, rn, yopt

    def s(self, z0=Z0):
        return skrf.network.a2s(self.abcd, z0)

    def network(self, z0=Z0, name=None):
        frequency = skrf.Frequency.from_f(self.freq, unit="Hz")
        return skrf.Network(frequency=frequency, s=self.s(z0), z0=z0, name=name)


# ELEMENTS

def series(freq, impedance, temperature):
    impedance = np.broadcast_to(np.asarray(impedance, dtype=complex), np.shape(freq))
    zero, one = np.zeros_like(impedance), np.ones_like(impedance)
    noise = _pair((thermal_noise(impedance, temperature) + zero, zero), (zero, zero))
    return NoisyTwoPort(freq, _pair((one, impedance), (zero, one)), noise)


def shunt(freq, admittance, temperature):
    admittance = np.broadcast_to(np.asarray(admittance, dtype=complex), np.shape(freq))
    zero, one = np.zeros_like(admittance), np.ones_like(admittance)
    noise = _pair((zero, zero), (zero, thermal_noise(admittance, temperature) + zero))
    return NoisyTwoPort(freq, _pair((one, zero), (admittance, one)), noise)


def eliminate(y, noise, node, admittance, temperature):
    """Close one terminal of a multiport to ground through a passive admittance.

    The node's equation is solved for its voltage (a Schur complement), and the
    noise currents at the node are carried to the others in the same
    proportion. With the bulk on the source this is the series feedback of
    Hillbrand and Russer, whose Z-form matrices add.
    """
    y = np.array(y, dtype=complex)
    noise = np.array(noise, dtype=complex)
    admittance = np.asarray(admittance, dtype=complex)
    y[:, node, node] += admittance
    noise[:, node, node] += thermal_noise(admittance, temperature)
    keep = [index for index in range(y.shape[-1]) if index != node]
    share = -y[:, keep, node] / y[:, node, node][:, None]
    reduced = y[:, keep][:, :, keep] + share[:, :, None] * y[:, node, keep][:, None, :]
    transform = np.zeros((y.shape[0], len(keep), y.shape[-1]), dtype=complex)
    transform[:, :, keep] = np.eye(len(keep))
    transform[:, :, node] = share
    return reduced, transform @ noise @ hermitian(transform)


# PARTS

@dataclass(frozen=True)
class Admittance:
    """G + j omega C, each read from a run at one frequency (scalar or matrix)."""
    conductance: object
    capacitance: object

    @classmethod
    def measured(cls, y, frequency):
        y = np.asarray(y, dtype=complex)
        return cls(y.real, y.imag / (2 * np.pi * frequency))

    @classmethod
    def capacitor(cls, capacitance):
        return cls(0.0, capacitance)

    def __call__(self, freq):
        w = omega(freq).reshape((-1,) + (1,) * np.ndim(self.conductance))
        return np.asarray(self.conductance) + 1j * w * np.asarray(self.capacitance)

    def __add__(self, other):
        return Admittance(np.add(self.conductance, other.conductance),
                          np.add(self.capacitance, other.capacitance))


@dataclass(frozen=True)
class Coil:
    """Lumped inductor with the fixed series resistance of the level above."""
    inductance: float
    resistance: float

    def impedance(self, freq):
        return self.resistance + 1j * omega(freq) * self.inductance


@dataclass(frozen=True)
class DiodeGroup:
    """One protection diode group seen from the pad."""
    junction: Admittance        # the group at its operating bias
    wiring: float               # F, extracted beside the group
    resistance: float           # ohm, series estimate and rail

    def admittance(self, freq):
        return 1 / (self.resistance + 1 / (self.junction(freq) + 1j * omega(freq) * self.wiring))


@dataclass(frozen=True)
class Pad:
    metal: float                # F, pad metal and routing at PAD
    groups: tuple
    scale: float = 1.0          # sweeps move the shunt by this factor

    def admittance(self, freq):
        total = 1j * omega(freq) * self.metal
        for group in self.groups:
            total = total + group.admittance(freq)
        return self.scale * total

    def capacitance(self, frequency=F_RF):
        return float(self.admittance(frequency)[0].imag / (2 * np.pi * frequency))


@dataclass(frozen=True)
class Supply:
    """VDD seen from the load coil: the bench's feed across the core decap."""
    resistance: float           # ohm, feed from the ideal source
    decap: Admittance           # VDD to the core VSS
    rail: float                 # ohm, core VSS to ground

    def impedance(self, freq):
        return 1 / (1 / self.resistance + 1 / (self.rail + 1 / self.decap(freq)))


# TRANSISTORS
GATE, DRAIN, SOURCE = 0, 1, 2


def on_grid(grid, values, freq):
    """Values tabulated on a frequency grid, linear between points."""
    grid = np.asarray(grid, dtype=float)
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    tolerance = 1e-9 * grid.max()
    if np.any(freq < grid.min() - tolerance) or np.any(freq > grid.max() + tolerance):
        raise ModelError(f"{freq.min():g} to {freq.max():g} Hz leaves the block runs' "
                         f"{grid.min():g} to {grid.max():g} Hz")
    if grid.size == 1:
        return np.repeat(values[:1], freq.size, axis=0)
    order = np.argsort(grid)
    flat = values[order].reshape(grid.size, -1)
    result = np.empty((freq.size, flat.shape[1]), dtype=complex)
    for column in range(flat.shape[1]):
        result[:, column] = (np.interp(freq, grid[order], flat[:, column].real)
                             + 1j * np.interp(freq, grid[order], flat[:, column].imag))
    return result.reshape((freq.size,) + values.shape[1:])


@dataclass(frozen=True)
class Transistor:
    """Small-signal MOS at one bias, read on a frequency grid.

    The terminals are gate, drain and source against the bulk, which is
    ground. The noise is the correlation of the three short-circuit noise
    currents, so a source that moves against the bulk is described too.
    """
    freq: np.ndarray
    admittances: np.ndarray     # (F, 3, 3)
    noise_currents: np.ndarray  # (F, 3, 3)
    current: float = float("nan")

    def y(self, freq):
        return on_grid(self.freq, self.admittances, freq)

    def noise(self, freq):
        return on_grid(self.freq, self.noise_currents, freq)

    def common_source(self, freq):
        """The two-port from gate to drain with source and bulk grounded."""
        return NoisyTwoPort.from_admittance(freq, self.y(freq)[:, :2, :2], self.noise(freq)[:, :2, :2])

    def noise_parameters(self, frequency=F_RF):
        fmin, rn, yopt = self.common_source([frequency]).noise_parameters()
        return float(fmin[0]), float(rn[0]), complex(yopt[0])

    def with_capacitance(self, couplings):
        """Add wiring: {(terminal, terminal): F}, or (terminal, None) to ground."""
        capacitance = np.zeros((3, 3))
        for (first, second), value in couplings.items():
            capacitance[first, first] += value
            if second is not None:
                capacitance[second, second] += value
                capacitance[first, second] -= value
                capacitance[second, first] -= value
        wiring = 1j * omega(self.freq)[:, None, None] * capacitance
        return dataclasses.replace(self, admittances=self.admittances + wiring)

    # common-source readouts at F_RF
    def _at_rf(self):
        return self.y([F_RF])[0]

    @property
    def gm(self):
        return float(self._at_rf()[DRAIN, GATE].real)

    @property
    def gds(self):
        return float(self._at_rf()[DRAIN, DRAIN].real)

    @property
    def cgs(self):
        return float(-self._at_rf()[GATE, SOURCE].imag / (2 * np.pi * F_RF))

    @property
    def cgd(self):
        return float(-self._at_rf()[GATE, DRAIN].imag / (2 * np.pi * F_RF))


def interpolate_transistor(first, second, current):
    """Transistor at a current between two fitted ones, each entry linear in current."""
    if first.freq.shape != second.freq.shape or not np.allclose(first.freq, second.freq):
        raise ModelError("fits on different frequency grids cannot be interpolated")
    span = second.current - first.current
    if span == 0:
        raise ModelError("two fits at the same current")
    weight = (current - first.current) / span
    return Transistor(first.freq, (1 - weight) * first.admittances + weight * second.admittances,
                      (1 - weight) * first.noise_currents + weight * second.noise_currents,
                      float(current))


def drain_transfer(y, gate_admittance, source_admittance):
    """How each terminal's noise current reaches a shorted drain.

    The gate and source are closed to the bulk through the given admittances
    (inf grounds the source); returns t with I_drain = t . (i_gate, i_drain,
    i_source).
    """
    y = np.asarray(y, dtype=complex)
    if np.isinf(source_admittance):
        through = -y[..., DRAIN, GATE] / (y[..., GATE, GATE] + gate_admittance)
        return np.stack([through, np.ones_like(through), np.zeros_like(through)], -1)
    closed = np.array([[y[..., GATE, GATE] + gate_admittance, y[..., GATE, SOURCE]],
                       [y[..., SOURCE, GATE], y[..., SOURCE, SOURCE] + source_admittance]])
    closed = np.moveaxis(closed, (0, 1), (-2, -1))
    row = np.stack([y[..., DRAIN, GATE], y[..., DRAIN, SOURCE]], -1)
    through = -np.einsum("...i,...ij->...j", row, np.linalg.inv(closed))
    return np.stack([through[..., 0], np.ones_like(through[..., 0]), through[..., 1]], -1)


def fit_terminal_noise(y, gate_admittances, source_admittances, drain_noise):
    """Correlation of the gate, drain and source noise currents at one frequency.

    Each termination gives the drain's short-circuit noise density P = t C t^H,
    linear in the nine real numbers of the Hermitian C, which are found by
    least squares. Returns C and the worst relative residual.
    """
    rows = []
    for gate, source in zip(gate_admittances, source_admittances):
        t = drain_transfer(y, gate, source)
        row = [abs(t[0]) ** 2, abs(t[1]) ** 2, abs(t[2]) ** 2]
        for first, second in ((GATE, DRAIN), (GATE, SOURCE), (DRAIN, SOURCE)):
            product = t[first] * np.conj(t[second])
            row += [2 * product.real, -2 * product.imag]
        rows.append(row)
    design = np.array(rows)
    density = np.asarray(drain_noise, dtype=float)
    if design.shape[0] != density.size or density.size < 9:
        raise ModelError(f"a terminal noise fit needs nine terminations or more, not {density.size}")
    if not (np.all(np.isfinite(design)) and np.all(np.isfinite(density))) or np.any(density <= 0):
        raise ModelError("a terminal noise fit got a density that is not positive and finite")
    scale = np.abs(design).max(axis=0)
    scale[scale == 0] = 1
    solution, _, rank, _ = np.linalg.lstsq(design / scale, density, rcond=None)
    if rank < 9:
        raise ModelError("the terminations do not pin the terminal noise")
    x = solution / scale
    residual = float(np.max(np.abs(design @ x - density) / density))
    c = np.diag(x[:3]).astype(complex)
    for index, (first, second) in enumerate(((GATE, DRAIN), (GATE, SOURCE), (DRAIN, SOURCE))):
        c[first, second] = complex(x[3 + 2 * index], x[4 + 2 * index])
        c[second, first] = np.conj(c[first, second])
    eigenvalues = np.linalg.eigvalsh(c)
    if eigenvalues.min() < -1e-6 * eigenvalues.max():
        raise ModelError("the fitted terminal noise is not a correlation matrix")
    return c, residual


def fit_noise_parameters(source_admittances, noise_factors):
    """Fmin, Rn and Yopt from F measured at several source admittances.

    Lane's linear least-squares form, "The determination of device noise
    parameters" (Proc. IEEE, 1969): F Gs = a Gs + b (Gs^2 + Bs^2) + c Bs + d,
    with Rn = b, Bopt = -c / 2b, Gopt^2 = d / b - Bopt^2, Fmin = a + 2 Rn Gopt.
    """
    ys = np.asarray(source_admittances, dtype=complex)
    factors = np.asarray(noise_factors, dtype=float)
    if ys.shape != factors.shape or ys.size < 4:
        raise ModelError(f"a noise fit needs at least four source terminations, not {ys.size}")
    if not (np.all(np.isfinite(ys)) and np.all(np.isfinite(factors))):
        raise ModelError("a noise fit got a value that is not finite")
    if np.any(ys.real <= 0) or np.any(factors < 1):
        raise ModelError("a noise fit needs Gs > 0 and F >= 1 at every termination")
    gs, bs = ys.real, ys.imag
    design = np.stack([gs, gs ** 2 + bs ** 2, bs, np.ones_like(gs)], -1)
    scale = np.abs(design).max(axis=0)
    solution, _, rank, _ = np.linalg.lstsq(design / scale, factors * gs, rcond=None)
    if rank < 4:
        raise ModelError("the source terminations do not pin four noise parameters")
    a, b, c, d = solution / scale
    if b <= 0:
        raise ModelError(f"the noise fit gives Rn = {b:g} ohm")
    bopt = -c / (2 * b)
    gopt_squared = d / b - bopt ** 2
    if gopt_squared <= 0:
        raise ModelError("the noise fit gives no positive Gopt")
    gopt = np.sqrt(gopt_squared)
    fmin = a + 2 * b * gopt
    residual = np.max(np.abs(design @ (solution / scale) - factors * gs) / (factors * gs))
    return float(fmin), float(b), complex(gopt, bopt), float(residual)


# THE LNA

@dataclass(frozen=True)
class Lna:
    """The input from the pad to RFOUT as a cascade of noisy two-ports.

    Every resistive part is at `temperature`. Capacitances to nets other than
    the ones a part is drawn between count to ground.
    """
    temperature: float          # K
    pad: Pad
    lg: Coil
    gin: float                  # F, routing between Lg and the DC block
    dc_block: Admittance
    gate_resistance: float
    rb: Admittance              # two-port, BIASSW then GATE
    biassw: Admittance          # Cb and the BIASSW wiring
    m1: Transistor              # with the core wiring on gate, source and cascode
    source_return: Coil         # Ls, its loss and the VSS rail
    m2: Transistor              # with the wiring on its gate and drain
    cascode_gate: Admittance    # bypass and CASG wiring
    ld: Coil
    supply: Supply
    drain: float                # F, routing at the drain
    c1: Admittance
    c2: Admittance              # with the RFOUT routing

    def gate_bias(self, freq):
        """Rb seen from the gate, its far end on Cb."""
        rb = self.rb(freq)
        return rb[:, 1, 1] - rb[:, 1, 0] * rb[:, 0, 1] / (rb[:, 0, 0] + self.biassw(freq))

    def input_stage(self, freq):
        """M1 with its source closed through Ls: gate to cascode node."""
        y, noise = eliminate(self.m1.y(freq), self.m1.noise(freq), SOURCE,
                             1 / self.source_return.impedance(freq), self.temperature)
        return NoisyTwoPort.from_admittance(freq, y, noise)

    def cascode_stage(self, freq):
        """M2 with its gate closed through the bypass: source to drain."""
        y, noise = eliminate(self.m2.y(freq), self.m2.noise(freq), GATE,
                             self.cascode_gate(freq), self.temperature)
        order = [1, 0]  # source, drain
        return NoisyTwoPort.from_admittance(freq, y[:, order][:, :, order], noise[:, order][:, :, order])

    def load(self, freq):
        return 1 / (self.ld.impedance(freq) + self.supply.impedance(freq)) + 1j * omega(freq) * self.drain

    def chain(self, freq):
        freq = np.atleast_1d(np.asarray(freq, dtype=float))
        t = self.temperature
        return (shunt(freq, self.pad.admittance(freq), t)
                @ series(freq, self.lg.impedance(freq), t)
                @ shunt(freq, 1j * omega(freq) * self.gin, t)
                @ series(freq, 1 / self.dc_block(freq), t)
                @ series(freq, self.gate_resistance, t)
                @ shunt(freq, self.gate_bias(freq), t)
                @ self.input_stage(freq)
                @ self.cascode_stage(freq)
                @ shunt(freq, self.load(freq), t)
                @ series(freq, 1 / self.c1(freq), t)
                @ shunt(freq, self.c2(freq), t))

    def response(self, freq):
        chain = self.chain(freq)
        return Response(chain.network(name="umbgate model"), chain.noise_figure_db())

    def with_pad_capacitance(self, capacitance):
        """The same pad network scaled to a total capacitance at F_RF."""
        if capacitance <= 0:
            raise ModelError(f"pad capacitance {capacitance:g} F is not positive")
        present = self.pad.capacitance()
        return dataclasses.replace(self, pad=dataclasses.replace(
            self.pad, scale=self.pad.scale * capacitance / present))


@dataclass(frozen=True)
class Response:
    network: skrf.Network
    nf_db: np.ndarray

    def at(self, values, frequency=F_RF):
        index = np.flatnonzero(np.isclose(self.network.f, frequency, rtol=1e-9, atol=0))
        if index.size == 0:
            raise ModelError(f"{frequency:g} Hz is not on the model's grid")
        return float(np.asarray(values)[index[0]])

    @property
    def s21_db(self):
        return self.at(self.network.s_db[:, 1, 0])

    @property
    def nf(self):
        return self.at(self.nf_db)

    @property
    def s11_max_db(self):
        return worst_in_band(self.network.f, self.network.s_db[:, 0, 0], *BAND)


def worst_in_band(freq, values, low, high):
    """Largest value over [low, high]; the grid must hold both ends."""
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=float)
    if freq.shape != values.shape:
        raise ModelError("frequencies and values differ in length")
    tolerance = 1e-9 * high
    for edge in (low, high):
        if not np.any(np.abs(freq - edge) <= tolerance):
            raise ModelError(f"the grid lacks the band edge {edge:g} Hz")
    inside = (freq >= low - tolerance) & (freq <= high + tolerance)
    if not np.all(np.isfinite(values[inside])):
        raise ModelError("a value in the band is not finite")
    return float(np.max(values[inside]))


def band_grid(points=9):
    return np.linspace(BAND[0], BAND[1], points)
