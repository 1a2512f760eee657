"""Pulse-path resistances of the drawn core from a Magic RC extraction at the kit's high-resistance corner."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import scipy.sparse
import scipy.sparse.linalg

ROOT = Path(__file__).resolve().parent.parent
DIODES = {"sky130_fd_pr__diode_pd2nw_05v5": "dp", "sky130_fd_pr__diode_pw2nd_05v5": "dn"}

# The kit's Magic technology carries its high-end corner resistances as the extraction style
# ngspice(hrhc). The commands follow the kit's usual flat extraction with port names kept.
SCRIPT = """crashbackups stop
drc off
gds read {gds}
load {cell}
select top cell
expand
extract style ngspice(hrhc)
extract do local
port makeall
ext2spice lvs
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice subcircuit top on
extract all
extresist threshold 0
extresist tolerance 1e-6
extresist all
ext2spice extresist on
ext2spice -o {cell}.spice
quit -noprompt
"""

# PATHS
# name, port, terminal group; each group's terminals are tied together, as the pulse sees them
PATHS = [
    ("pad_p_dp", "PAD_P", "dp_anode"),
    ("vdd_esd_dp", "VDD_ESD", "dp_cathode"),
    ("pad_n_dn", "PAD_N", "dn_cathode"),
    ("vss_dn", "VSS", "dn_anode"),
    ("vdd_clamp", "VDD", "clamp_drain"),
    ("vss_clamp", "VSS", "clamp_source"),
]


def extract(gds, folder, cell="umbgate_core"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "extract.tcl").write_text(SCRIPT.format(gds=Path(gds).resolve(), cell=cell))
    rc = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rc.is_file():
        raise FileNotFoundError(f"no Magic startup file at {rc}")
    with open(folder / "extract.log", "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "extract.tcl"], cwd=folder,
                       stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, check=True)
    netlist = folder / f"{cell}.spice"
    if "exttospice finished" not in (folder / "extract.log").read_text() or not netlist.is_file():
        raise RuntimeError(f"Magic did not write {netlist}; see {folder / 'extract.log'}")
    return netlist


def base(node):
    return re.split(r"__|\.", node)[0]


def read(path):
    """Resistors, and the diode and clamp terminals by group."""
    resistors, groups = [], {}
    text = Path(path).read_text().replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        if words[0][0] in "Rr" and len(words) >= 4:
            resistors.append((words[1], words[2], float(words[3])))
        elif words[0][0] in "Xx":
            nets = [word for word in words[1:] if "=" not in word]
            model = nets[-1]
            if model in DIODES:
                groups.setdefault(DIODES[model] + "_anode", set()).add(nets[0])
                groups.setdefault(DIODES[model] + "_cathode", set()).add(nets[1])
            elif model == "sky130_fd_pr__nfet_01v8" and base(nets[1]) == "clamp_gate":
                for node in (nets[0], nets[2]):
                    role = "drain" if base(node) == "VDD" else "source"
                    groups.setdefault("clamp_" + role, set()).add(node)
    return resistors, groups


def effective(resistors, port, group):
    """Resistance from the port to the group's nodes tied together."""
    index = {}
    for a, b, _ in resistors:
        index.setdefault(a, len(index))
        index.setdefault(b, len(index))
    if port not in index or not group & index.keys():
        raise ValueError(f"no resistor joins {port} to its group")
    tied = len(index)
    nodes = {name: (tied if name in group else i) for name, i in index.items()}
    rows, cols, values = [], [], []
    for a, b, r in resistors:
        i, j = nodes[a], nodes[b]
        if i != j:
            g = 1.0 / max(r, 1e-9)
            rows += [i, j, i, j]
            cols += [i, j, j, i]
            values += [g, g, -g, -g]
    matrix = scipy.sparse.csr_matrix((values, (rows, cols)), shape=(tied + 1, tied + 1))
    keep = np.array([k for k in range(tied + 1) if k != nodes[port]])
    # nets with no path to the port leave the matrix singular; a leak of 1e-12 S a node settles them
    reduced = matrix[keep][:, keep].tocsc() + scipy.sparse.identity(len(keep), format="csc") * 1e-12
    current = np.zeros(len(keep))
    where = np.searchsorted(keep, tied)
    current[where] = 1.0
    return float(scipy.sparse.linalg.spsolve(reduced, current)[where])


def well_links(resext):
    """Magic's well resistance of each diode group: the resistors that join each diode's well-side
    terminal (Dp's n-well, Dn's p-well) to the ties, all in parallel, from the unreduced .res.ext."""
    resistors, terminals = [], {"dp": set(), "dn": set()}
    for line in Path(resext).read_text().splitlines():
        words = line.split()
        if words[:1] == ["resist"]:
            resistors.append((words[1].strip('"'), words[2].strip('"'), float(words[3])))
        elif words[:1] == ["device"] and words[2] in DIODES:
            quoted = [word.strip('"') for word in words if word.startswith('"')]
            terminals[DIODES[words[2]]].add(quoted[2])
    found = {}
    for group, nodes in terminals.items():
        conductance = sum(1 / r for a, b, r in resistors if a in nodes or b in nodes)
        if not nodes or not conductance:
            raise ValueError(f"{resext}: no well links for {group}")
        found[group] = 1 / conductance
    return found


def paths(netlist):
    resistors, groups = read(netlist)
    return {name: effective(resistors, port, groups[group]) for name, port, group in PATHS}


def estimates(level=ROOT / "circuits" / "umbgate_analog.sp"):
    """The resistive estimates of the level above, by name."""
    found = {}
    for line in Path(level).read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0] in ("Rdp", "Rdn", "Rbus_vdd", "Rbus_vss"):
            found[words[0]] = float(words[3])
    return found


def floors(figures, links, wells):
    """What each estimate must reach. A diode group is both sides of its junction; on the well side the
    larger of Magic's own well links and the drawn gap formula at the high corner stands."""
    dp_well = max(figures["vdd_esd_dp"], figures["vdd_esd_dp"] - links["dp"] + wells["dp_well_high_ohm"])
    dn_well = max(figures["vss_dn"], figures["vss_dn"] - links["dn"] + wells["dn_well_high_ohm"])
    return {"Rdp": figures["pad_p_dp"] + dp_well, "Rdn": figures["pad_n_dn"] + dn_well,
            "Rbus_vdd": figures["vdd_clamp"], "Rbus_vss": figures["vss_clamp"]}


def wells(report):
    """The layout script's printed well spreading at the high corner."""
    found = {}
    for line in report.splitlines():
        match = re.match(r"^(d[pn]_well_high_ohm) = (\S+)$", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    if len(found) != 2:
        raise ValueError("the layout script printed no well spreading for both diode groups")
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", default="build/rc_high")
    args = parser.parse_args()
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    gds = folder / "umbgate_core.gds"
    layout = subprocess.run([sys.executable, str(ROOT / "layout" / "umbgate_core.py"), str(gds)], cwd=ROOT,
                            capture_output=True, text=True, check=True)
    netlist = extract(gds, folder)
    figures = paths(netlist)
    links = well_links(netlist.with_suffix(".res.ext"))
    for name, value in figures.items():
        print(f"{name}_ohm = {value:.3f}")
    for name, value in links.items():
        print(f"{name}_well_links_ohm = {value:.3f}")
    level = estimates()
    status = 0
    for name, floor in floors(figures, links, wells(layout.stdout)).items():
        verdict = "ok" if level[name] >= floor else "BELOW"
        status |= level[name] < floor
        print(f"{name}: level {level[name]:.3f} ohm, high-corner extraction {floor:.3f} ohm, {verdict}")
    return status


if __name__ == "__main__":
    sys.exit(main())
