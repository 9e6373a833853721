#!/usr/bin/env python3
"""Gate-level Verilog from Yosys to a SPICE subcircuit of sky130_fd_sc_hd cells."""

import argparse
import os
import re
import sys
from pathlib import Path

KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_PINS = "sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd__blackbox.v"
SUPPLY_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
SUPPLY_NETS = ("vdd", "vss")
TIE_CELL = "sky130_fd_sc_hd__conb_1"
TIE_PINS = {"1": "HI", "0": "LO"}


class NetlistError(Exception):
    pass


# Kit views

def read_cell_ports(path):
    """Port order of every .subckt in the kit's SPICE file, continuation lines joined."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    ports = {}
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            ports[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not ports:
        raise NetlistError(f"no .subckt lines in {path}")
    return ports


def read_pin_directions(path):
    """Signal pin directions of every cell in the kit's blackbox Verilog."""
    directions = {}
    text = Path(path).read_text()
    for match in re.finditer(r"\bmodule\s+(\w+)\s*\((.*?)\bendmodule\b", text, re.S):
        pins = {}
        for kind, name in re.findall(r"^\s*(input|output|inout)\s+(\w+)\s*;", match.group(2), re.M):
            pins[name] = kind
        directions[match.group(1)] = pins
    if not directions:
        raise NetlistError(f"no modules in {path}")
    return directions


# Verilog reading

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<attribute>\(\*.*?\*\))
  | (?P<escaped>\\\S+)
  | (?P<number>\d*\s*'[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ_?]+|\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{},;.:=#])
""", re.S | re.X)


def tokenize(text):
    tokens = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise NetlistError(f"line {line}: cannot read {text[position:position + 30]!r}")
        position = match.end()
        kind = match.lastgroup
        if kind in ("space", "comment", "attribute"):
            continue
        value = match.group()
        if kind == "escaped":
            value = value[1:]
            kind = "name"
        tokens.append((kind, value))
    return tokens


class Module:
    def __init__(self, name):
        self.name = name
        self.port_order = []
        self.directions = {}
        self.ranges = {}
        self.assigns = []
        self.instances = []


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.position = 0

    def peek(self):
        if self.position >= len(self.tokens):
            return (None, None)
        return self.tokens[self.position]

    def take(self, expected=None):
        kind, value = self.peek()
        if kind is None:
            raise NetlistError("unexpected end of the netlist")
        if expected is not None and value != expected:
            raise NetlistError(f"expected {expected!r}, found {value!r}")
        self.position += 1
        return value

    def take_name(self):
        kind, value = self.peek()
        if kind != "name":
            raise NetlistError(f"expected a name, found {value!r}")
        self.position += 1
        return value

    def take_integer(self):
        kind, value = self.peek()
        if kind != "number" or not value.isdigit():
            raise NetlistError(f"expected an integer, found {value!r}")
        self.position += 1
        return int(value)

    def modules(self):
        found = []
        while self.peek()[0] is not None:
            self.take("module")
            found.append(self.module())
        return found

    def module(self):
        module = Module(self.take_name())
        self.take("(")
        while self.peek()[1] != ")":
            module.port_order.append(self.take_name())
            if self.peek()[1] == ",":
                self.take(",")
        self.take(")")
        self.take(";")
        while True:
            word = self.take_name()
            if word == "endmodule":
                return module
            if word in ("input", "output", "inout", "wire", "reg"):
                self.declaration(module, word)
            elif word == "assign":
                self.assignment(module)
            else:
                self.instance(module, word)

    def declaration(self, module, word):
        bits = None
        if self.peek()[1] == "[":
            self.take("[")
            high = self.take_integer()
            self.take(":")
            low = self.take_integer()
            self.take("]")
            bits = (high, low)
        while True:
            name = self.take_name()
            if word in ("input", "output", "inout"):
                module.directions[name] = word
            previous = module.ranges.get(name, bits)
            if previous != bits:
                raise NetlistError(f"{name} is declared with two widths")
            module.ranges[name] = bits
            if self.take() == ";":
                return

    def assignment(self, module):
        while True:
            target = self.expression()
            self.take("=")
            module.assigns.append((target, self.expression()))
            if self.take() == ";":
                return

    def instance(self, module, cell):
        if self.peek()[1] == "#":
            raise NetlistError(f"parameters on a {cell} instance cannot be placed")
        name = self.take_name()
        self.take("(")
        pins = {}
        while self.peek()[1] != ")":
            self.take(".")
            pin = self.take_name()
            self.take("(")
            pins[pin] = None if self.peek()[1] == ")" else self.expression()
            self.take(")")
            if self.peek()[1] == ",":
                self.take(",")
        self.take(")")
        self.take(";")
        module.instances.append((cell, name, pins))

    def expression(self):
        if self.peek()[1] == "{":
            self.take("{")
            parts = [self.expression()]
            while self.peek()[1] == ",":
                self.take(",")
                parts.append(self.expression())
            self.take("}")
            return ("concat", parts)
        kind, value = self.peek()
        if kind == "number":
            self.position += 1
            return ("number", value)
        name = self.take_name()
        if self.peek()[1] != "[":
            return ("name", name)
        self.take("[")
        high = self.take_integer()
        low = high
        if self.peek()[1] == ":":
            self.take(":")
            low = self.take_integer()
        self.take("]")
        return ("select", name, high, low)


def constant_bits(text):
    match = re.fullmatch(r"(\d*)\s*'[sS]?([bBoOdDhH])\s*([0-9a-fA-FxXzZ_?]+)", text)
    if not match or not match.group(1):
        raise NetlistError(f"constant {text!r} has no width")
    width = int(match.group(1))
    base = {"b": 2, "o": 8, "d": 10, "h": 16}[match.group(2).lower()]
    digits = match.group(3).replace("_", "")
    if re.search(r"[xXzZ?]", digits):
        raise NetlistError(f"constant {text!r} holds x or z bits, which have no circuit")
    value = int(digits, base)
    return [("const", str((value >> bit) & 1)) for bit in reversed(range(width))]


def expand(module, expression):
    """Bits of an expression, most significant first."""
    kind = expression[0]
    if kind == "concat":
        return [bit for part in expression[1] for bit in expand(module, part)]
    if kind == "number":
        return constant_bits(expression[1])
    name = expression[1]
    if name not in module.ranges:
        raise NetlistError(f"{name} is used but not declared")
    bits = module.ranges[name]
    if kind == "name":
        if bits is None:
            return [("signal", name, None)]
        high, low = bits
    else:
        high, low = expression[2], expression[3]
        if bits is None:
            raise NetlistError(f"{name} is a single bit and cannot be indexed")
        for index in (high, low):
            if not min(bits) <= index <= max(bits):
                raise NetlistError(f"{name}[{index}] is outside its range")
    step = -1 if high >= low else 1
    return [("signal", name, index) for index in range(high, low + step, step)]


# Nets

class Nets:
    def __init__(self):
        self.parent = {}

    def find(self, bit):
        self.parent.setdefault(bit, bit)
        while self.parent[bit] != bit:
            self.parent[bit] = self.parent[self.parent[bit]]
            bit = self.parent[bit]
        return bit

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)

    def groups(self):
        grouped = {}
        for bit in list(self.parent):
            grouped.setdefault(self.find(bit), []).append(bit)
        return grouped.values()


def spice_name(bit):
    _, name, index = bit
    text = name if index is None else f"{name}{index}"
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


def convert(verilog_text, cell_ports, pin_directions, source):
    modules = Parser(tokenize(verilog_text)).modules()
    if len(modules) != 1:
        raise NetlistError(f"expected one flattened module, found {len(modules)}")
    module = modules[0]

    # Subcircuit pins, bus bits low index first
    pin_bits = []
    for port in module.port_order:
        if port not in module.directions:
            raise NetlistError(f"port {port} has no direction")
        if module.directions[port] == "inout":
            raise NetlistError(f"inout port {port} cannot be placed")
        bits = module.ranges[port]
        if bits is None:
            pin_bits.append(("signal", port, None))
        else:
            pin_bits += [("signal", port, index) for index in range(min(bits), max(bits) + 1)]

    nets = Nets()
    for bit in pin_bits:
        nets.find(bit)
    for target, value in module.assigns:
        target_bits = expand(module, target)
        value_bits = expand(module, value)
        if len(target_bits) != len(value_bits):
            raise NetlistError(f"assign with {len(target_bits)} bits on the left and {len(value_bits)} on the right")
        for left, right in zip(target_bits, value_bits):
            if left[0] == "const":
                raise NetlistError("assign to a constant")
            nets.join(left, right)

    # Instance pins in kit order
    placed = []
    for cell, name, pins in module.instances:
        if cell not in cell_ports:
            raise NetlistError(f"cell {cell} ({name}) is not in the kit's SPICE cells")
        if cell not in pin_directions:
            raise NetlistError(f"cell {cell} ({name}) has no pin directions in the kit")
        order = cell_ports[cell]
        for pin in pins:
            if pin not in order or pin in SUPPLY_PINS:
                raise NetlistError(f"pin {pin} of {cell} ({name}) cannot be placed")
        connections = []
        for pin in order:
            if pin in SUPPLY_PINS:
                connections.append((pin, SUPPLY_PINS[pin]))
                continue
            direction = pin_directions[cell].get(pin)
            if direction not in ("input", "output"):
                raise NetlistError(f"pin {pin} of {cell} ({name}) has no known direction")
            expression = pins.get(pin)
            if expression is None:
                if direction == "input":
                    raise NetlistError(f"input {pin} of {cell} ({name}) is not connected")
                connections.append((pin, None))
                continue
            bits = expand(module, expression)
            if len(bits) != 1:
                raise NetlistError(f"pin {pin} of {cell} ({name}) is given {len(bits)} bits")
            nets.find(bits[0])
            connections.append((pin, bits[0]))
        placed.append((cell, name, connections))

    # Net names
    names = {}
    constants = {}
    for group in nets.groups():
        root = nets.find(group[0])
        signals = [bit for bit in group if bit[0] == "signal"]
        levels = sorted({bit[1] for bit in group if bit[0] == "const"})
        group_pins = [bit for bit in pin_bits if bit in group]
        if len(levels) > 1:
            raise NetlistError("a net is tied both high and low")
        if len(group_pins) > 1:
            joined = ", ".join(spice_name(bit) for bit in group_pins)
            raise NetlistError(f"pins {joined} are one net, which a subcircuit cannot give")
        if group_pins:
            chosen = group_pins[0]
        elif signals:
            public = [bit for bit in signals if not bit[1].startswith("_")]
            chosen = sorted(public or signals, key=lambda bit: (bit[1], bit[2] or 0))[0]
        else:
            chosen = ("signal", "tie_" + ("hi" if levels[0] == "1" else "lo"), None)
        names[root] = spice_name(chosen)
        if levels:
            constants[levels[0]] = root

    taken = {}
    for root, text in names.items():
        if text.lower() in SUPPLY_NETS or text.lower() in taken:
            raise NetlistError(f"net name {text} is used twice after conversion to SPICE")
        taken[text.lower()] = root

    # Drivers
    drivers = {root: [] for root in names}
    loads = {root: [] for root in names}
    for bit in pin_bits:
        if module.directions[bit[1]] == "input":
            drivers[nets.find(bit)].append(f"input {spice_name(bit)}")
    for level, root in constants.items():
        drivers[root].append(f"tie {TIE_PINS[level]}")
    for cell, name, connections in placed:
        for pin, bit in connections:
            if bit is None or pin in SUPPLY_PINS:
                continue
            target = drivers if pin_directions[cell][pin] == "output" else loads
            target[nets.find(bit)].append(f"{name}.{pin}")
    for bit in pin_bits:
        if module.directions[bit[1]] == "output":
            loads[nets.find(bit)].append(f"output {spice_name(bit)}")
    for root, text in names.items():
        if len(drivers[root]) > 1:
            raise NetlistError(f"net {text} has several drivers: {', '.join(drivers[root])}")
        if loads[root] and not drivers[root]:
            raise NetlistError(f"net {text} has no driver but feeds {', '.join(loads[root])}")

    # SPICE text
    instance_names = set()
    lines = [
        f"* Generated by brosca/logic_netlist.py from {source}",
        f".subckt {module.name} {' '.join(spice_name(bit) for bit in pin_bits)} vdd vss",
    ]
    for cell, name, connections in placed:
        instance = "x" + re.sub(r"[^A-Za-z0-9_]", "_", name)
        if instance.lower() in instance_names:
            raise NetlistError(f"instance name {instance} is used twice after conversion to SPICE")
        instance_names.add(instance.lower())
        nodes = []
        for pin, bit in connections:
            if bit is None:
                nodes.append(f"{instance}_{pin}_open")
            elif isinstance(bit, str):
                nodes.append(bit)
            else:
                nodes.append(names[nets.find(bit)])
        for node in nodes:
            if node.endswith("_open") and node.lower() in taken:
                raise NetlistError(f"open pin net {node} is already a signal name")
        lines.append(f"{instance} {' '.join(nodes)} {cell}")

    # Constants from one tie cell
    if constants:
        if TIE_CELL not in cell_ports:
            raise NetlistError(f"tie cell {TIE_CELL} is not in the kit's SPICE cells")
        nodes = []
        for pin in cell_ports[TIE_CELL]:
            level = {value: key for key, value in TIE_PINS.items()}.get(pin)
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
            elif level in constants:
                nodes.append(names[constants[level]])
            elif level is not None:
                nodes.append(f"xtie_{pin}_open")
            else:
                raise NetlistError(f"pin {pin} of {TIE_CELL} cannot be placed")
        lines.append(f"xtie {' '.join(nodes)} {TIE_CELL}")

    lines.append(f".ends {module.name}")
    return "\n".join(lines) + "\n", module.name, len(placed)


def kit_path(given, relative):
    if given:
        return Path(given)
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set and no kit file was given")
    return Path(root) / relative


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", help="gate-level Verilog written by Yosys")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    parser.add_argument("--source", default="rtl/brosca_phases.sv", help="RTL named in the header line")
    parser.add_argument("--cells", help="kit SPICE cells (default under $PDK_ROOT)")
    parser.add_argument("--pins", help="kit blackbox Verilog for pin directions (default under $PDK_ROOT)")
    arguments = parser.parse_args(argv)
    try:
        cell_ports = read_cell_ports(kit_path(arguments.cells, KIT_CELLS))
        pin_directions = read_pin_directions(kit_path(arguments.pins, KIT_PINS))
        text, name, count = convert(Path(arguments.verilog).read_text(), cell_ports, pin_directions,
                                    arguments.source)
    except (NetlistError, OSError) as error:
        print(f"logic_netlist: {error}", file=sys.stderr)
        return 1
    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    print(f"logic_netlist: {name}, {count} cells, written to {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
