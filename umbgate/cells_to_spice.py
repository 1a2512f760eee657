# call: python3 -m umbgate.cells_to_spice NETLIST.v OUTPUT.sp [--kit-spice FILE] [--kit-verilog FILE]
import argparse
import os
import re
import sys
from pathlib import Path

SUPPLIES = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
KIT = "sky130A/libs.ref/sky130_fd_sc_hd"
TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[(),;.\[\]:{}=])
""", re.VERBOSE)


class ConvertError(Exception):
    pass


# VERILOG READER

def tokenize(text):
    text = re.sub(r"/\*.*?\*/", lambda match: "\n" * match.group(0).count("\n"), text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    tokens = []
    line = 1
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise ConvertError(f"line {line}: cannot read {text[position:position + 20]!r}")
        kind = match.lastgroup
        if kind != "space":
            value = match.group(0)
            if kind == "escaped":
                value = value[1:]
            tokens.append((kind, value, line))
        line += match.group(0).count("\n")
        position = match.end()
    return tokens


class Reader:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        if self.index >= len(self.tokens):
            return ("end", "", self.tokens[-1][2] if self.tokens else 0)
        return self.tokens[self.index]

    def take(self, expected=None):
        token = self.peek()
        if token[0] == "end":
            raise ConvertError("unexpected end of file")
        if expected is not None and token[1] != expected:
            raise ConvertError(f"line {token[2]}: expected {expected!r}, found {token[1]!r}")
        self.index += 1
        return token

    def identifier(self):
        kind, value, line = self.take()
        if kind not in ("name", "escaped"):
            raise ConvertError(f"line {line}: expected a name, found {value!r}")
        return value


def read_range(reader):
    if reader.peek()[1] != "[":
        return None
    reader.take("[")
    high = int(reader.take()[1])
    reader.take(":")
    low = int(reader.take()[1])
    reader.take("]")
    return (min(high, low), max(high, low))


def read_net(reader, nets):
    kind, value, line = reader.peek()
    if kind == "constant":
        raise ConvertError(f"line {line}: constant {value} on a pin; map constants to tie cells")
    if value == "{":
        raise ConvertError(f"line {line}: concatenation on a pin is not converted")
    name = reader.identifier()
    if name not in nets:
        raise ConvertError(f"line {line}: net {name!r} is not declared")
    bits = nets[name]
    if reader.peek()[1] == "[":
        reader.take("[")
        bit_token = reader.take()
        if bit_token[0] != "number":
            raise ConvertError(f"line {line}: expected a bit index, found {bit_token[1]!r}")
        reader.take("]")
        bit = int(bit_token[1])
        if bits is None or not bits[0] <= bit <= bits[1]:
            raise ConvertError(f"line {line}: bit {bit} is outside net {name!r}")
        return f"{name}[{bit}]"
    if bits is not None and bits[0] != bits[1]:
        raise ConvertError(f"line {line}: vector net {name!r} on a single pin")
    return name if bits is None else f"{name}[{bits[0]}]"


def read_module(text):
    reader = Reader(tokenize(text))
    reader.take("module")
    module = reader.identifier()
    ports = []
    reader.take("(")
    while reader.peek()[1] != ")":
        ports.append(reader.identifier())
        if reader.peek()[1] == ",":
            reader.take(",")
    reader.take(")")
    reader.take(";")

    nets = {}
    directions = {}
    instances = []
    while True:
        kind, value, line = reader.peek()
        if value == "endmodule":
            reader.take()
            break
        if value == "assign":
            raise ConvertError(f"line {line}: assign statement; map constants to tie cells "
                               "and buffer nets that join two ports")
        if value in ("input", "output", "inout", "wire"):
            reader.take()
            bits = read_range(reader)
            while True:
                name = reader.identifier()
                if name in nets and nets[name] != bits:
                    raise ConvertError(f"line {line}: net {name!r} declared twice with other widths")
                nets[name] = bits
                if value != "wire":
                    if value == "inout":
                        raise ConvertError(f"line {line}: inout port {name!r} is not converted")
                    if bits is not None:
                        raise ConvertError(f"line {line}: vector port {name!r} is not converted")
                    directions[name] = value
                if reader.peek()[1] != ",":
                    break
                reader.take(",")
            reader.take(";")
            continue
        if kind not in ("name", "escaped"):
            raise ConvertError(f"line {line}: cannot read statement at {value!r}")

        cell = reader.identifier()
        instance = reader.identifier()
        pins = {}
        reader.take("(")
        while reader.peek()[1] != ")":
            pin_line = reader.peek()[2]
            if reader.peek()[1] != ".":
                raise ConvertError(f"line {pin_line}: instance {instance!r} connects pins "
                                   "by position")
            reader.take(".")
            pin = reader.identifier()
            if pin in pins:
                raise ConvertError(f"line {pin_line}: pin {pin} of {instance!r} connected twice")
            reader.take("(")
            pins[pin] = None if reader.peek()[1] == ")" else read_net(reader, nets)
            reader.take(")")
            if reader.peek()[1] == ",":
                reader.take(",")
        reader.take(")")
        reader.take(";")
        instances.append((cell, instance, pins, line))

    if reader.peek()[0] != "end":
        raise ConvertError(f"line {reader.peek()[2]}: more than one module")
    for port in ports:
        if port not in directions:
            raise ConvertError(f"port {port!r} has no direction")
    return module, ports, instances


# KIT VIEWS

def read_kit_spice(path):
    cells = {}
    lines = Path(path).read_text().splitlines()
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            cells[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not cells:
        raise ConvertError(f"no .subckt lines in {path}")
    return cells


def read_kit_directions(path):
    directions = {}
    module = None
    for line in Path(path).read_text().splitlines():
        fields = line.replace(";", " ").replace("(", " ").split()
        if not fields:
            continue
        if fields[0] == "module":
            module = fields[1]
            directions[module] = {}
        elif fields[0] == "endmodule":
            module = None
        elif module and fields[0] in ("input", "output", "inout"):
            for name in fields[1:]:
                directions[module][name.strip(",")] = fields[0]
    if not directions:
        raise ConvertError(f"no modules in {path}")
    return directions


# SPICE WRITER

def node_name(net):
    name = re.sub(r"[^A-Za-z0-9_]", "_", net.replace("[", "_").replace("]", ""))
    return name if name[0].isalpha() else "n" + name


def convert(verilog_text, kit_cells, kit_directions, source="netlist"):
    module, ports, instances = read_module(verilog_text)

    nodes = {}
    taken = {supply.lower(): supply for supply in set(SUPPLIES.values())}

    def node(net):
        if net not in nodes:
            name = net if net in ports else node_name(net)
            if name.lower() in taken:
                raise ConvertError(f"net {net!r} and {taken[name.lower()]!r} would share "
                                   f"the SPICE node {name}")
            taken[name.lower()] = net
            nodes[net] = name
        return nodes[net]

    for port in ports:
        node(port)

    lines = [f"* Generated by umbgate/cells_to_spice.py from {source}; do not edit",
             f".subckt {module} {' '.join(ports)} VDD VSS"]
    instance_names = set()
    for cell, instance, pins, line in instances:
        if cell not in kit_cells:
            raise ConvertError(f"line {line}: unknown cell {cell!r}")
        if cell not in kit_directions:
            raise ConvertError(f"line {line}: cell {cell!r} has no Verilog view in the kit")
        order = kit_cells[cell]
        signals = {pin for pin in order if pin not in SUPPLIES}
        if signals != set(kit_directions[cell]):
            raise ConvertError(f"line {line}: the kit's SPICE and Verilog views of {cell!r} "
                               "disagree on the pins")
        for pin in pins:
            if pin in SUPPLIES:
                raise ConvertError(f"line {line}: supply pin {pin} of {instance!r} is connected "
                                   "in the netlist")
            if pin not in signals:
                raise ConvertError(f"line {line}: unknown pin {pin} on {instance!r} ({cell})")

        connections = []
        for pin in order:
            if pin in SUPPLIES:
                connections.append(SUPPLIES[pin])
            elif pins.get(pin) is not None:
                connections.append(node(pins[pin]))
            elif kit_directions[cell][pin] == "output":
                connections.append(node(f"{instance}.{pin}.open"))
            else:
                raise ConvertError(f"line {line}: input pin {pin} of {instance!r} ({cell}) "
                                   "is not connected")

        name = "X" + re.sub(r"[^A-Za-z0-9_]", "_", instance)
        if name.lower() in instance_names:
            raise ConvertError(f"line {line}: instance name {name} is used twice")
        instance_names.add(name.lower())
        lines.append(f"{name} {' '.join(connections)} {cell}")

    lines.append(f".ends {module}")
    return "\n".join(lines) + "\n"


def kit_file(given, relative):
    if given:
        return given
    if "PDK_ROOT" not in os.environ:
        raise ConvertError(f"PDK_ROOT is not set and no path to {relative} was given")
    return os.path.join(os.environ["PDK_ROOT"], KIT, relative)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="cells_to_spice")
    parser.add_argument("netlist")
    parser.add_argument("output")
    parser.add_argument("--kit-spice")
    parser.add_argument("--kit-verilog")
    options = parser.parse_args(arguments)
    try:
        kit_cells = read_kit_spice(kit_file(options.kit_spice, "spice/sky130_fd_sc_hd.spice"))
        kit_directions = read_kit_directions(
            kit_file(options.kit_verilog, "verilog/sky130_fd_sc_hd__blackbox.v"))
        text = convert(Path(options.netlist).read_text(), kit_cells, kit_directions,
                       source=options.netlist)
    except (ConvertError, OSError, ValueError) as error:
        print(f"cells_to_spice: {options.netlist}: {error}", file=sys.stderr)
        return 1
    Path(options.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
