import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from umbgate import model, rfmeasure
from umbgate.model import F_RF, Admittance, Coil, DiodeGroup, Lna, ModelError, Pad, Supply, Transistor

ROOT = Path(__file__).resolve().parent.parent
ANALOG = ROOT / "circuits" / "umbgate_analog.sp"
WIRE_LOADS = ROOT / "circuits" / "wire_loads.sp"

# ngspice as the sign-off runs it, one thread a run
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

IREF = 150e-6       # A, as in benches/noise.sp
SOURCE_OHM = 50.0

M1_NETS = {"gate": model.GATE, "cascode": model.DRAIN, "source": model.SOURCE}
M2_NETS = {"casg": model.GATE, "drain": model.DRAIN, "cascode": model.SOURCE}
PASSIVE_ROLES = {
    frozenset(("gin", "gdc")): "dc_block",
    frozenset(("casg", "vss")): "bypass",
    frozenset(("out", "rfout")): "c1",
    frozenset(("rfout", "vss")): "c2",
}


class BenchError(Exception):
    pass


# NETLIST

@dataclass(frozen=True)
class Device:
    name: str
    nodes: tuple
    model: str
    parameters: str

    def line(self, name, nodes):
        return f"{name} {' '.join(nodes)} {self.model} {self.parameters}".rstrip()


def logical_lines(text):
    """SPICE lines with continuations joined, comments dropped, lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError("a netlist begins with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


def subcircuits(text):
    cells, name = {}, None
    for line in logical_lines(text):
        fields = line.split()
        if fields[0] == ".subckt":
            if name is not None or len(fields) < 2:
                raise BenchError(f"unexpected subcircuit line {line!r}")
            name = fields[1]
            ports = tuple(field for field in fields[2:] if "=" not in field)
            cells[name] = (ports, [])
        elif fields[0] == ".ends":
            if name is None:
                raise BenchError(".ends without .subckt")
            name = None
        elif name is not None:
            cells[name][1].append(line)
    if name is not None:
        raise BenchError(f"subcircuit {name} has no .ends")
    return cells


def flatten(cells, top):
    """Leaf devices of one subcircuit, nets named as at its own level."""
    if top not in cells:
        raise BenchError(f"the netlist holds no subcircuit {top}")
    devices = []

    def expand(cell, prefix, mapping, depth):
        if depth > 20:
            raise BenchError(f"subcircuit {cell} nests too deep")
        ports, lines = cells[cell]

        def net(name):
            if name in ("0", "gnd"):
                return "0"
            return mapping.get(name, prefix + name)

        for line in lines:
            fields = line.split()
            kind = fields[0][0]
            if kind == "x":
                plain = [field for field in fields[1:] if "=" not in field]
                if len(plain) < 2:
                    raise BenchError(f"cannot read {line!r}")
                nodes, model_name = plain[:-1], plain[-1]
                parameters = " ".join(fields[1 + len(plain):])
                if model_name in cells:
                    inner_ports = cells[model_name][0]
                    if len(inner_ports) != len(nodes):
                        raise BenchError(f"{fields[0]} gives {len(nodes)} nets to {model_name}")
                    expand(model_name, f"{prefix}{fields[0]}.",
                           {port: net(node) for port, node in zip(inner_ports, nodes)}, depth + 1)
                else:
                    devices.append(Device(prefix + fields[0], tuple(net(node) for node in nodes),
                                          model_name, parameters))
            elif kind in "crl":
                if len(fields) < 4:
                    raise BenchError(f"cannot read {line!r}")
                devices.append(Device(prefix + fields[0], (net(fields[1]), net(fields[2])),
                                      kind, fields[3]))
            elif kind == ".":
                continue
            else:
                raise BenchError(f"no place in the model for {line!r}")

    expand(top, "", {port: port for port in cells[top][0]}, 0)
    return devices


@dataclass
class Core:
    m1: list            # fingers, and dummies with every terminal on M1's nets
    m2: list
    dp: list
    dn: list
    rb: Device
    cb: list
    decap: list         # MIMs from VDD to VSS
    wiring: list        # (net, net, farad)


def read_core(cells):
    devices = flatten(cells, "umbgate_core")
    core = Core([], [], [], [], None, [], [], [])
    rbs = []
    stage_nets = set(M1_NETS) | set(M2_NETS)
    for device in devices:
        nodes, kind = device.nodes, device.model
        if kind.endswith("fet_01v8") and len(nodes) == 4:
            terminals = set(nodes[:3])
            if not terminals & stage_nets:
                continue
            # extracted dummies carry the shared source and cascode diffusion
            if kind.endswith("nfet_01v8") and nodes[3] == "vss" and terminals <= set(M1_NETS) | {"vss"}:
                core.m1.append(device)
            elif kind.endswith("nfet_01v8") and nodes[3] == "vss" and terminals <= set(M2_NETS) | {"vss"}:
                core.m2.append(device)
            else:
                raise BenchError(f"umbgate_core: {device.name} on {', '.join(nodes)} has no place in the model")
        elif kind.endswith("diode_pd2nw_05v5") and nodes == ("pad_p", "vdd_esd"):
            core.dp.append(device)
        elif kind.endswith("diode_pw2nd_05v5") and nodes == ("vss", "pad_n"):
            core.dn.append(device)
        elif "res_high_po" in kind and set(nodes[:2]) == {"biassw", "gate"}:
            rbs.append(device)
        elif "cap_mim" in kind and set(nodes) == {"biassw", "vss"}:
            core.cb.append(device)
        elif "cap_mim" in kind and set(nodes) == {"vdd", "vss"}:
            core.decap.append(device)
        elif kind == "c":
            core.wiring.append((nodes[0], nodes[1], rfmeasure.parse_value(device.parameters)))
    for name, found, gate in (("M1", core.m1, "gate"), ("M2", core.m2, "casg")):
        if not any(device.nodes[1] == gate for device in found):
            raise BenchError(f"umbgate_core holds no {name} finger")
    for name, found in (("Dp", core.dp), ("Dn", core.dn), ("Cb", core.cb), ("supply decap", core.decap)):
        if not found:
            raise BenchError(f"umbgate_core holds no {name} device")
    if len(rbs) != 1:
        raise BenchError(f"umbgate_core holds {len(rbs)} gate bias resistors, expected one")
    core.rb = rbs[0]
    return core


def read_passives(cells):
    roles = {role: [] for role in PASSIVE_ROLES.values()}
    for device in flatten(cells, "lna_passives"):
        role = PASSIVE_ROLES.get(frozenset(device.nodes))
        if "cap_mim" not in device.model or role is None:
            raise BenchError(f"lna_passives: {device.name} ({device.model} on "
                             f"{', '.join(device.nodes)}) has no place in the model")
        roles[role].append(device)
    for role, found in roles.items():
        if not found:
            raise BenchError(f"lna_passives holds no {role} capacitor")
    return roles


def share_wiring(wiring):
    """Put every extracted capacitor where the model has a place for it."""
    m1, m2 = {}, {}
    extra = {"pad_p": 0.0, "pad_n": 0.0, "biassw": 0.0, "supply": 0.0}

    def add(table, key, value):
        table[key] = table.get(key, 0.0) + value

    for first, second, value in wiring:
        pair = {first, second}
        if pair <= set(M1_NETS):
            add(m1, (M1_NETS[first], M1_NETS[second]), value)
        elif pair <= set(M2_NETS):
            add(m2, (M2_NETS[first], M2_NETS[second]), value)
        elif pair == {"vdd", "vss"}:
            extra["supply"] += value
        elif pair == {"pad_p", "pad_n"}:
            # both ends sit within 1 % of the pad voltage, so it carries nearly nothing
            continue
        else:
            for net in (first, second):
                if net in M1_NETS:
                    add(m1, (M1_NETS[net], None), value)
                elif net in M2_NETS:
                    add(m2, (M2_NETS[net], None), value)
                elif net in extra:
                    extra[net] += value
    return m1, m2, extra


# NGSPICE

def run_ngspice(deck, folder, name):
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode} (see {name}.log)")
    for line in output.splitlines():
        if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE):
            raise BenchError(f"{name}: ngspice: {line.strip()}")
    return result.stdout


def printed(output, names, source):
    """Scalars printed as `name = value`; every name must be there once, finite."""
    values = {}
    for line in output.splitlines():
        match = re.match(r"^([a-z0-9_]+) = (\S+)$", line.strip())
        if match and match.group(1) in names:
            if match.group(1) in values:
                raise BenchError(f"{source}: {match.group(1)} printed twice")
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{source}: {match.group(1)} is {match.group(2)!r}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{source}: missing {', '.join(missing)}")
    for name, value in values.items():
        if not math.isfinite(value):
            raise BenchError(f"{source}: {name} is {value}")
    return values


def read_vectors(path, count):
    """One frequency point of `count` complex vectors written by wrdata."""
    freq, vectors = rfmeasure.read_wrdata(path, ["complex"] * count)
    if freq.size != 1:
        raise BenchError(f"{path}: {freq.size} frequencies, expected one")
    return np.array([vector[0] for vector in vectors])


def header_lines(environment):
    return [f".include {environment['header']}", ".option num_threads=1", ".option sparse"]


# WHOLE INPUT

OPERATING_POINT = {
    "v_gate": "v(xdut.gate)",
    "v_source": "v(xdut.s_m1)",
    "v_cascode": "v(xdut.xcore.cascode)",
    "v_drain": "v(xdut.drain)",
    "v_casg": "v(xdut.casg)",
    "v_biassw": "v(xdut.biassw)",
    "v_vss": "v(xdut.vss_core)",
    "v_vdd_esd": "v(xdut.vdd_esd)",
    "v_pad_p": "v(xdut.pad_p)",
    "v_pad_n": "v(xdut.pad_n)",
    "i_lna": "(v(xdut.ld_mid) - v(xdut.drain)) / @r.xdut.rld[resistance]",
}
ELEMENTS = {
    "rdp": "@r.xdut.rdp[resistance]",
    "rdn": "@r.xdut.rdn[resistance]",
    "rbus_vdd": "@r.xdut.rbus_vdd[resistance]",
    "rbus_vss": "@r.xdut.rbus_vss[resistance]",
    "cpad": "@c.xdut.cpad[capacitance]",
    "lg": "@l.xdut.lg[inductance]",
    "rlg": "@r.xdut.rlg[resistance]",
    "ls": "@l.xdut.ls[inductance]",
    "rls": "@r.xdut.rls[resistance]",
    "ld": "@l.xdut.ld[inductance]",
    "rld": "@r.xdut.rld[resistance]",
    "rgate": "@r.xdut.rgate[resistance]",
    "rsupply": "@rsupply[resistance]",
    "cw_pad": "@c.xdut.xwires.cw_pad[capacitance]",
    "cw_gin": "@c.xdut.xwires.cw_gin[capacitance]",
    "cw_drain": "@c.xdut.xwires.cw_drain[capacitance]",
    "cw_rfout": "@c.xdut.xwires.cw_rfout[capacitance]",
}


def level_text():
    """umbgate_analog and its wire loads with their includes dropped."""
    text = []
    for path in (ANALOG, WIRE_LOADS):
        try:
            lines = path.read_text().splitlines()
        except OSError as error:
            raise BenchError(f"{path}: cannot read ({error.strerror})") from None
        text += [line for line in lines if not line.strip().lower().startswith(".include")]
    return text


def whole_input_deck(environment, irefs, analyses=True):
    """The noise bench's circuit with the mode pins as DC sources at 0 V.

    With several reference currents only the operating points are run, one
    alter a current.
    """
    lines = ["umbgate whole input for the model", *header_lines(environment),
             f".include {environment['netlist']}", *level_text(),
             "Vsupply vdd_src 0 {vdd}",
             "Rsupply vdd_src vdd 0.5",
             f"Iref vdd iref {irefs[0]:.9g}",
             "Vsource src 0 dc 0 ac 1",
             f"Rsource src pad {SOURCE_OHM:g} noisy=0",
             f"Rload rfout 0 {SOURCE_OHM:g} noisy=0",
             "Xdut pad rfout vdd 0 iref test replica_en lna_off umbgate_analog",
             "Rtest test 0 1meg",
             "Vreplica replica_en 0 0",
             "Vlna_off lna_off 0 0",
             ".control",
             "set numdgt=10"]
    for index, iref in enumerate(irefs):
        lines += [f"alter iref dc={iref:.9g}", "op", f"echo point {index}"]
        lines += [f"let {name} = {expression}" for name, expression in OPERATING_POINT.items()]
        lines.append("print " + " ".join(OPERATING_POINT))
        if index == 0:
            lines += [f"let {name} = {expression}" for name, expression in ELEMENTS.items()]
            lines.append("print " + " ".join(ELEMENTS))
        lines.append("destroy all")
    if analyses:
        lines += [f"ac lin 9 {model.BAND[0]:g} {model.BAND[1]:g}",
                  "let ishunt = -i(vsource) - i(l.xdut.lg)",
                  "wrdata whole_ac.dat v(pad) v(rfout) ishunt",
                  f"noise v(rfout) vsource lin 9 {model.BAND[0]:g} {model.BAND[1]:g}",
                  "setplot noise1",
                  "wrdata whole_noise.dat inoise_spectrum"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def split_points(output, count):
    """Output after each `point N` echo, in order."""
    parts = re.split(r"^point (\d+)\s*$", output, flags=re.MULTILINE)
    found = [int(number) for number in parts[1::2]]
    if found != list(range(count)):
        raise BenchError(f"operating points {found} printed, expected 0 to {count - 1}")
    return parts[2::2]


def operating_points(environment, folder, irefs, name="bias", analyses=False):
    output = run_ngspice(whole_input_deck(environment, irefs, analyses), folder, name)
    sections = split_points(output, len(irefs))
    points = [printed(section, list(OPERATING_POINT), f"{name} point {index}")
              for index, section in enumerate(sections)]
    elements = printed(sections[0], list(ELEMENTS), name)
    return points, elements, output


@dataclass
class Spice:
    freq: np.ndarray
    s11: np.ndarray
    s21: np.ndarray
    nf_db: np.ndarray
    pad_capacitance: float


def read_whole_input(folder):
    folder = Path(folder)
    freq, (pad, rfout, ishunt) = rfmeasure.read_wrdata(folder / "whole_ac.dat", ["complex"] * 3)
    noise_freq, (inoise,) = rfmeasure.read_wrdata(folder / "whole_noise.dat", ["real"])
    if freq.size != 9 or noise_freq.size != 9:
        raise BenchError("the whole input's sweeps do not hold nine points")
    # a 1 V EMF behind 50 ohm into a 50 ohm load
    s21 = 2 * rfout
    s11 = 2 * pad - 1
    nf_db = rfmeasure.noise_figure_added_db(inoise, SOURCE_OHM)
    at_rf = np.flatnonzero(np.isclose(freq, F_RF, rtol=1e-9, atol=0))
    if at_rf.size != 1:
        raise BenchError("the whole input's sweep misses 2.44 GHz")
    pad_capacitance = float(np.imag(ishunt[at_rf[0]] / pad[at_rf[0]]) / (2 * np.pi * F_RF))
    return Spice(freq, s11, s21, nf_db, pad_capacitance)


# BLOCK RUNS
# A termination is (R, X at F_RF), built as R, L and C in series. Branch
# values are kept moderate and their exact impedances go into the fits,
# because micro-ohm shorts and farad blocks beside the devices' millisiemens
# left ngspice's AC solution good to only 0.5 %.

FEED_HENRY = 1.0            # DC feeds, open at RF
BLOCK_FARAD = 10e-9         # DC blocks, -6.5 mohm at F_RF
LEAST_HENRY = 1e-12
# Gate terminations with the source grounded, spread around the optimum of a
# gate near 0.5 pF (Lane's fit), then source terminations, which the bulk's
# share of the noise current needs.
GATE_TERMINATIONS = ((50, 0), (20, 100), (100, 200), (10, 50), (200, -100), (5, 150), (30, -50))
SOURCE_TERMINATIONS = ((5, 20), (20, 0), (10, -30), (2, 60), (40, 40), (15, -10), (1, 5))


def termination_parts(termination, frequency=F_RF):
    resistance, reactance = termination
    w = 2 * np.pi * frequency
    inductance = reactance / w if reactance > 0 else LEAST_HENRY
    capacitance = -1 / (w * reactance) if reactance < 0 else BLOCK_FARAD
    return resistance, inductance, capacitance


def termination_impedance(termination, freq):
    resistance, inductance, capacitance = termination_parts(termination)
    w = model.omega(freq)
    return resistance + 1j * w * inductance + 1 / (1j * w * capacitance)


def termination_admittance(termination, freq):
    """The AC branch in parallel with its DC feed."""
    return 1 / termination_impedance(termination, freq) + 1 / (1j * model.omega(freq) * FEED_HENRY)


def noise_configurations():
    """(gate, source) terminations of every noise run; None grounds the source."""
    configurations = [(gate, None) for gate in GATE_TERMINATIONS]
    configurations += [(GATE_TERMINATIONS[index % 3], source)
                       for index, source in enumerate(SOURCE_TERMINATIONS)]
    return configurations


def instances(prefix, devices, mapping):
    lines = []
    for index, device in enumerate(devices):
        nodes = [mapping[node] for node in device.nodes]
        lines.append(device.line(f"x{prefix}_{index}", nodes))
    return lines


def transistor_deck(environment, devices, nets, bias, bulk, name):
    """One transistor at its bias: Y, then drain noise at every termination.

    Copy y has a source on each terminal for Y. Copy a has its source on
    ground for Lane's runs, copy b a source branch; each has a gate branch
    with the input source. Branch values are altered between runs, and the
    drain's bias source carries the output current.
    """
    band = f"lin 9 {model.BAND[0]:g} {model.BAND[1]:g}"

    def devices_on(copy):
        mapping = {net: f"{copy}{terminal}" for net, terminal in nets.items()}
        mapping["vss"] = "b"
        return instances(copy, devices, mapping)

    lines = [f"umbgate model block {name}", *header_lines(environment),
             f"vbulk b 0 dc {bulk:.9g}",
             f"vyg yg 0 dc {bias['g']:.9g} ac 0", f"vyd yd 0 dc {bias['d']:.9g} ac 0",
             f"vys ys 0 dc {bias['s']:.9g} ac 0", *devices_on("y")]
    for copy in "ab":
        lines += [f"v{copy}gdc {copy}gf 0 dc {bias['g']:.9g}", f"l{copy}gdc {copy}gf {copy}g {FEED_HENRY:g}",
                  f"v{copy}in {copy}gi 0 dc 0 ac 0", f"r{copy}g {copy}gi {copy}ga 50 noisy=0",
                  f"l{copy}g {copy}ga {copy}gb 1n", f"c{copy}g {copy}gb {copy}g {BLOCK_FARAD:g}",
                  f"v{copy}d {copy}d 0 dc {bias['d']:.9g}", f"h{copy} {copy}out 0 v{copy}d 1",
                  *devices_on(copy)]
    lines += [f"vasdc as 0 dc {bias['s']:.9g}",
              f"vbsdc bsf 0 dc {bias['s']:.9g}", f"lbsdc bsf bs {FEED_HENRY:g}",
              "rbs bs bsa 1 noisy=0", "lbs bsa bsb 1n", f"cbs bsb 0 {BLOCK_FARAD:g}",
              ".control"]

    def terminate(branch, termination):
        resistance, inductance, capacitance = termination_parts(termination)
        return [f"alter r{branch} = {resistance:.9g}", f"alter l{branch} = {inductance:.9g}",
                f"alter c{branch} = {capacitance:.9g}"]

    for driven in "gds":
        lines += [f"alter @vy{driven}[acmag] = 1", f"ac {band}",
                  f"wrdata {name}_y{driven}.dat i(vyg) i(vyd) i(vys)",
                  f"alter @vy{driven}[acmag] = 0", "destroy all"]
    for index, (gate, source) in enumerate(noise_configurations()):
        copy = "a" if source is None else "b"
        lines += terminate(f"{copy}g", gate)
        if source is not None:
            lines += terminate("bs", source)
        lines += [f"alter @v{copy}in[acmag] = 1", f"noise v({copy}out) v{copy}in {band}", "setplot noise1",
                  f"wrdata {name}_noise{index}.dat onoise_spectrum inoise_spectrum", "destroy all",
                  f"alter @v{copy}in[acmag] = 0"]
    lines += [f"echo {name} done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_transistor(environment, folder, devices, nets, bias, bulk, name, current):
    output = run_ngspice(transistor_deck(environment, devices, nets, bias, bulk, name), folder, name)
    if f"{name} done" not in output:
        raise BenchError(f"{name}: the control script stopped early")
    return read_transistor(folder, name, current)


def read_transistor(folder, name, current):
    folder = Path(folder)

    # columns of Y: each terminal driven in turn, current into the device is -i(V)
    columns = []
    for driven in "gds":
        freq, (gate, drain, source) = rfmeasure.read_wrdata(folder / f"{name}_y{driven}.dat", ["complex"] * 3)
        columns.append(-np.stack([gate, drain, source], -1))
    admittances = np.stack(columns, -1)
    if freq.size != 9:
        raise BenchError(f"{name}: the AC sweep holds {freq.size} points, expected nine")

    configurations = noise_configurations()
    drain_noise, input_noise = [], []
    for index in range(len(configurations)):
        noise_freq, (onoise, inoise) = rfmeasure.read_wrdata(folder / f"{name}_noise{index}.dat", ["real"] * 2)
        if noise_freq.shape != freq.shape or not np.allclose(noise_freq, freq, rtol=1e-9):
            raise BenchError(f"{name}_noise{index}.dat is not on the AC grid")
        drain_noise.append(onoise ** 2)
        input_noise.append(inoise)
    drain_noise, input_noise = np.array(drain_noise), np.array(input_noise)

    noise = np.empty_like(admittances)
    for point, frequency in enumerate(freq):
        gates = [termination_admittance(gate, frequency) for gate, _ in configurations]
        sources = [np.inf if source is None else termination_admittance(source, frequency)
                   for _, source in configurations]
        noise[point], residual = model.fit_terminal_noise(admittances[point], gates, sources, drain_noise[:, point])
        # ngspice prints nine digits, so the fit of a linear device is exact but for those
        if residual > 1e-5:
            raise BenchError(f"{name}: terminal noise fit misses a run by {residual:.2g}")
    transistor = Transistor(freq, admittances, noise, current)
    at_rf = np.flatnonzero(np.isclose(freq, F_RF, rtol=1e-9, atol=0))
    if at_rf.size != 1:
        raise BenchError(f"{name}: the sweep misses {F_RF:g} Hz")
    check_lane(transistor, configurations, input_noise[:, at_rf[0]], name)
    return transistor


def check_lane(transistor, configurations, input_noise, name):
    """Lane's fit of the grounded-source runs must give the same four parameters."""
    admittances, factors = [], []
    for (gate, source), density in zip(configurations, input_noise):
        if source is not None:
            continue
        impedance = termination_impedance(gate, F_RF)
        admittances.append(1 / impedance)
        factors.append(1 + density ** 2 / (4 * rfmeasure.BOLTZMANN * rfmeasure.T0 * impedance.real))
    fmin, rn, yopt, residual = model.fit_noise_parameters(admittances, factors)
    expected = transistor.noise_parameters()
    if residual > 1e-5 or not (math.isclose(fmin - 1, expected[0] - 1, rel_tol=1e-3)
                               and math.isclose(rn, expected[1], rel_tol=1e-3)
                               and abs(yopt - expected[2]) < 1e-3 * abs(expected[2])):
        raise BenchError(f"{name}: Lane's fit (Fmin {fmin:.5f}, Rn {rn:.3f}, Yopt {yopt:.5g}) and the "
                         f"terminal noise ({expected[0]:.5f}, {expected[1]:.3f}, {expected[2]:.5g}) disagree")


def passives_deck(environment, core, passives, point):
    """Diodes at their bias, Rb from each end, and every MIM alone, at F_RF."""
    lines = ["umbgate model block passives", *header_lines(environment),
             f"vbulk bulk 0 dc {point['v_vss']:.9g}",
             f"vdpa dpa 0 dc {point['v_pad_p']:.9g} ac 1", f"vdpc dpc 0 dc {point['v_vdd_esd']:.9g}",
             *instances("dp", core.dp, {"pad_p": "dpa", "vdd_esd": "dpc"}),
             f"vdnc dnc 0 dc {point['v_pad_n']:.9g} ac 1",
             *instances("dn", core.dn, {"vss": "bulk", "pad_n": "dnc"})]
    for end in ("b", "g"):
        for net in ("b", "g"):
            ac = " ac 1" if net == end else ""
            lines.append(f"vrb{end}{net} rb{end}{net} 0 dc {point['v_gate']:.9g}{ac}")
        lines += instances(f"rb{end}", [core.rb], {"biassw": f"rb{end}b", "gate": f"rb{end}g", "vss": "bulk"})
    capacitors = [("cb", device) for device in core.cb] + [("decap", device) for device in core.decap]
    capacitors += [(role, device) for role, devices in passives.items() for device in devices]
    for index, (_, device) in enumerate(capacitors):
        lines += [f"vcap{index} cap{index} 0 dc 0 ac 1", device.line(f"xcap{index}", [f"cap{index}", "0"])]
    currents = ["i(vdpa)", "i(vdnc)", "i(vrbbb)", "i(vrbbg)", "i(vrbgb)", "i(vrbgg)"]
    currents += [f"i(vcap{index})" for index in range(len(capacitors))]
    lines += [".control", f"ac lin 1 {F_RF:g} {F_RF:g}", "wrdata passives.dat " + " ".join(currents),
              "echo passives done", ".endc", ".end"]
    return "\n".join(lines) + "\n", currents, [role for role, _ in capacitors]


def run_passives(environment, folder, core, passives, point):
    deck, currents, roles = passives_deck(environment, core, passives, point)
    output = run_ngspice(deck, folder, "passives")
    if "passives done" not in output:
        raise BenchError("passives: the control script stopped early")
    values = -read_vectors(Path(folder) / "passives.dat", len(currents))
    dp, dn, rb_bb, rb_bg, rb_gb, rb_gg = values[:6]
    capacitors = {}
    for role, value in zip(roles, values[6:]):
        capacitors[role] = capacitors.get(role, 0) + value
    return {
        "dp": Admittance.measured(dp, F_RF), "dn": Admittance.measured(dn, F_RF),
        # Rb's terminals in the order BIASSW, GATE
        "rb": Admittance.measured(np.array([[rb_bb, rb_gb], [rb_bg, rb_gg]]), F_RF),
        "caps": {role: Admittance.measured(value, F_RF) for role, value in capacitors.items()},
    }


def run_transistors(environment, folder, core, point, suffix=""):
    m1 = run_transistor(environment, folder, core.m1, {"gate": "g", "cascode": "d", "source": "s"},
                        {"g": point["v_gate"], "d": point["v_cascode"], "s": point["v_source"]},
                        point["v_vss"], f"m1{suffix}", point["i_lna"])
    m2 = run_transistor(environment, folder, core.m2, {"casg": "g", "drain": "d", "cascode": "s"},
                        {"g": point["v_casg"], "d": point["v_drain"], "s": point["v_cascode"]},
                        point["v_vss"], f"m2{suffix}", point["i_lna"])
    return m1, m2


# MODEL

def build_lna(m1, m2, passives, elements, core, temperature):
    m1_wiring, m2_wiring, extra = share_wiring(core.wiring)
    caps = passives["caps"]
    pad = Pad(elements["cpad"] + elements["cw_pad"], (
        DiodeGroup(passives["dp"], extra["pad_p"], elements["rdp"] + elements["rbus_vdd"]),
        DiodeGroup(passives["dn"], extra["pad_n"], elements["rdn"] + elements["rbus_vss"])))
    return Lna(
        temperature=temperature,
        pad=pad,
        lg=Coil(elements["lg"], elements["rlg"]),
        gin=elements["cw_gin"],
        dc_block=caps["dc_block"],
        gate_resistance=elements["rgate"],
        rb=passives["rb"],
        biassw=caps["cb"] + Admittance.capacitor(extra["biassw"]),
        m1=m1.with_capacitance(m1_wiring),
        source_return=Coil(elements["ls"], elements["rls"] + elements["rbus_vss"]),
        m2=m2.with_capacitance(m2_wiring),
        cascode_gate=caps["bypass"],
        ld=Coil(elements["ld"], elements["rld"]),
        supply=Supply(elements["rsupply"], caps["decap"] + Admittance.capacitor(extra["supply"]),
                      elements["rbus_vss"]),
        drain=elements["cw_drain"],
        c1=caps["c1"],
        c2=caps["c2"] + Admittance.capacitor(elements["cw_rfout"]),
    )


def environment_from_signoff():
    names = {"dir": "SIGNOFF_DIR", "header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST",
             "temp": "SIGNOFF_TEMP", "corner": "SIGNOFF_CORNER"}
    environment = {}
    for key, variable in names.items():
        value = os.environ.get(variable)
        if not value:
            raise BenchError(f"{variable} is not set")
        environment[key] = value
    for key in ("header", "netlist"):
        if not Path(environment[key]).is_file():
            raise BenchError(f"{environment[key]}: no such file")
    environment["temperature"] = model.kelvin(rfmeasure.parse_value(environment["temp"]))
    return environment


def read_cells(environment):
    cells = subcircuits(Path(environment["netlist"]).read_text())
    return read_core(cells), read_passives(cells)


def main():
    environment = environment_from_signoff()
    folder = environment["dir"]
    core, passive_cells = read_cells(environment)

    points, elements, _ = operating_points(environment, folder, [IREF], name="whole_input", analyses=True)
    spice = read_whole_input(folder)
    point = points[0]
    m1, m2 = run_transistors(environment, folder, core, point)
    passives = run_passives(environment, folder, core, passive_cells, point)
    lna = build_lna(m1, m2, passives, elements, core, environment["temperature"])
    response = lna.response(model.band_grid())

    spice_nf = float(rfmeasure.value_at(spice.freq, spice.nf_db, F_RF))
    spice_s21 = rfmeasure.s_db(spice.freq, spice.s21, F_RF)
    spice_s11 = model.worst_in_band(spice.freq, rfmeasure.db20(spice.s11), *model.BAND)
    fmin, rn, yopt = m1.noise_parameters()
    m2_fmin, m2_rn, _ = m2.noise_parameters()
    rfmeasure.print_figures({
        "nf_error_db": response.nf - spice_nf,
        "model_nf_db": response.nf,
        "model_s21_db": response.s21_db,
        "model_s11_max_db": response.s11_max_db,
        "spice_nf_db": spice_nf,
        "spice_s21_db": spice_s21,
        "spice_s11_max_db": spice_s11,
        "s21_error_db": response.s21_db - spice_s21,
        "s11_error_db": response.s11_max_db - spice_s11,
        "model_pad_cap_ff": 1e15 * lna.pad.capacitance(),
        "spice_pad_cap_ff": 1e15 * spice.pad_capacitance,
        "ilna_ma": 1e3 * point["i_lna"],
        "fmin_db": 10 * math.log10(fmin),
        "rn_ohm": rn,
        "gopt_ms": 1e3 * yopt.real,
        "bopt_ms": 1e3 * yopt.imag,
        "gm_ms": 1e3 * m1.gm,
        "gds_ms": 1e3 * m1.gds,
        "cgs_ff": 1e15 * m1.cgs,
        "cgd_ff": 1e15 * m1.cgd,
        "m2_fmin_db": 10 * math.log10(m2_fmin),
        "m2_rn_ohm": m2_rn,
        "m2_gm_ms": 1e3 * m2.gm,
        "dp_cap_ff": 1e15 * float(passives["dp"].capacitance),
        "dn_cap_ff": 1e15 * float(passives["dn"].capacitance),
    })


def run(entry, program):
    try:
        entry()
    except (BenchError, ModelError, rfmeasure.MeasureError) as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        sys.exit(2)


if __name__ == "__main__":
    run(main, "model_bench")
