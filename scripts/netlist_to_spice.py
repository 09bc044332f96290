#!/usr/bin/env python3
# ============================================================================
# netlist_to_spice.py
# Gate-level Verilog to sky130_fd_sc_hd SPICE subcircuit
# ============================================================================

import argparse
import os
import re
import sys
from dataclasses import dataclass, field

# ----------------------------------------------------------------------------
# Defaults
# ----------------------------------------------------------------------------

DEFAULT_SUBCKT = "miyrin_ctrl_gates"
CELL_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# Wire load of a net is WIRE_FIXED plus WIRE_PER_PIN for each pin it feeds.
# The values fit the extracted nets of this controller routed on sky130hd
# (580 nets, 2.7 fF on average). A pin adds about 6 um of met1.
WIRE_FIXED = 0.2e-15
WIRE_PER_PIN = 1.1e-15

GROUND_PINS = {"VGND": "vss", "VNB": "vss"}
SUPPLY_PINS = {"VPWR": "vdd", "VPB": "vdd"}
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "GCLK", "HI", "LO", "COUT", "COUT_N", "SUM"}


class NetlistError(Exception):
    pass


# ----------------------------------------------------------------------------
# Cell library
# ----------------------------------------------------------------------------

def read_cell_pins(path):
    """Pin order of every .subckt in a SPICE library."""
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read cell library {path}: {error.strerror}")

    text = re.sub(r"\n\+", " ", text)
    pins = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = [word for word in words[2:] if "=" not in word]
    if not pins:
        raise NetlistError(f"no subcircuits in cell library {path}")
    return pins


EXTRACTED_SUFFIX = "_extracted"


def read_extracted_cells(path):
    """Pins of each extracted cell by its kit name, the suffix and the library text."""
    pins = read_cell_pins(path)
    if not all(name.endswith(EXTRACTED_SUFFIX) for name in pins):
        raise NetlistError(f"{path} holds cells without the suffix {EXTRACTED_SUFFIX}")
    with open(path, encoding="utf-8") as handle:
        text = handle.read()
    kit_names = {name[:-len(EXTRACTED_SUFFIX)]: cell_pins for name, cell_pins in pins.items()}
    return kit_names, EXTRACTED_SUFFIX, "\n* Cells extracted from the kit's layouts\n" + text


# ----------------------------------------------------------------------------
# Verilog reader
# ----------------------------------------------------------------------------

TOKEN = re.compile(
    r"""(?P<escaped>\\\S+)
      | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
      | (?P<number>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_]+|\d+)
      | (?P<symbol>[()\[\]{}:;,.=\#])
      | (?P<space>\s+)
      | (?P<other>.)""",
    re.VERBOSE,
)


def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.DOTALL)
    tokens = []
    for match in TOKEN.finditer(text):
        kind = match.lastgroup
        if kind == "space":
            continue
        if kind == "other":
            raise NetlistError(f"unexpected character {match.group()!r} in netlist")
        value = match.group()
        if kind == "escaped":
            value = value[1:]
        tokens.append((kind, value))
    return tokens


@dataclass
class Instance:
    cell: str
    name: str
    connections: dict


@dataclass
class Module:
    name: str
    ports: list
    widths: dict = field(default_factory=dict)
    directions: dict = field(default_factory=dict)
    instances: list = field(default_factory=list)
    aliases: list = field(default_factory=list)


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.position = 0

    def peek(self):
        if self.position >= len(self.tokens):
            return (None, None)
        return self.tokens[self.position]

    def take(self, expected=None):
        if self.position >= len(self.tokens):
            raise NetlistError("netlist ends early")
        kind, value = self.tokens[self.position]
        if expected is not None and value != expected:
            raise NetlistError(f"expected {expected!r}, found {value!r}")
        self.position += 1
        return value

    def take_name(self):
        kind, value = self.peek()
        if kind not in ("name", "escaped"):
            raise NetlistError(f"expected a name, found {value!r}")
        self.position += 1
        return value

    def take_number(self):
        kind, value = self.peek()
        if kind != "number" or "'" in value:
            raise NetlistError(f"expected an index, found {value!r}")
        self.position += 1
        return int(value)

    # Net references resolve to a list of bits, each a (name, index) pair
    def take_net(self, module):
        kind, value = self.peek()
        if value == "{":
            self.take("{")
            bits = self.take_net(module)
            while self.peek()[1] == ",":
                self.take(",")
                bits += self.take_net(module)
            self.take("}")
            return bits
        if kind == "number":
            raise NetlistError(f"constant {value} in netlist, tie cells are expected")
        name = self.take_name()
        if self.peek()[1] == "[":
            self.take("[")
            high = self.take_number()
            low = high
            if self.peek()[1] == ":":
                self.take(":")
                low = self.take_number()
            self.take("]")
            step = -1 if high >= low else 1
            return [(name, index) for index in range(high, low + step, step)]
        width = module.widths.get(name)
        if width is None:
            raise NetlistError(f"net {name} is not declared")
        high, low = width
        if high is None:
            return [(name, None)]
        step = -1 if high >= low else 1
        return [(name, index) for index in range(high, low + step, step)]

    def parse(self):
        modules = {}
        while self.peek()[0] is not None:
            if self.take() == "module":
                module = self.parse_module()
                modules[module.name] = module
        if not modules:
            raise NetlistError("no module in netlist")
        return modules

    def parse_module(self):
        name = self.take_name()
        ports = []
        if self.peek()[1] == "(":
            self.take("(")
            while self.peek()[1] != ")":
                ports.append(self.take_name())
                if self.peek()[1] == ",":
                    self.take(",")
            self.take(")")
        self.take(";")
        module = Module(name, ports)

        while True:
            word = self.take()
            if word == "endmodule":
                return module
            if word in ("input", "output", "inout", "wire"):
                self.parse_declaration(module, word)
            elif word == "assign":
                left = self.take_net(module)
                self.take("=")
                right = self.take_net(module)
                self.take(";")
                if len(left) != len(right):
                    raise NetlistError("assign with unequal widths")
                module.aliases.extend(zip(left, right))
            else:
                self.position -= 1
                module.instances.append(self.parse_instance(module))

    def parse_declaration(self, module, direction):
        width = (None, None)
        if self.peek()[1] == "[":
            self.take("[")
            high = self.take_number()
            self.take(":")
            low = self.take_number()
            self.take("]")
            width = (high, low)
        while True:
            name = self.take_name()
            module.widths[name] = width
            if direction != "wire":
                module.directions[name] = direction
            if self.peek()[1] == ",":
                self.take(",")
                continue
            self.take(";")
            return

    def parse_instance(self, module):
        cell = self.take_name()
        if self.peek()[1] == "#":
            raise NetlistError(f"parameterised instance of {cell} is not supported")
        name = self.take_name()
        self.take("(")
        connections = {}
        while self.peek()[1] != ")":
            self.take(".")
            pin = self.take_name()
            self.take("(")
            if self.peek()[1] == ")":
                bits = []
            else:
                bits = self.take_net(module)
            self.take(")")
            if len(bits) > 1:
                raise NetlistError(f"pin {name}.{pin} connects {len(bits)} bits")
            if bits:
                connections[pin] = bits[0]
            if self.peek()[1] == ",":
                self.take(",")
        self.take(")")
        self.take(";")
        return Instance(cell, name, connections)


def read_netlist(path, top=None):
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"cannot read netlist {path}: {error}")
    modules = Parser(tokenize(text)).parse()
    if top is None:
        if len(modules) != 1:
            raise NetlistError("netlist holds several modules, name the top one")
        return next(iter(modules.values()))
    if top not in modules:
        raise NetlistError(f"module {top} not found in {path}")
    return modules[top]


# ----------------------------------------------------------------------------
# SPEF reader
# ----------------------------------------------------------------------------

SPEF_UNITS = {"F": 1.0, "PF": 1e-12, "FF": 1e-15, "NF": 1e-9, "UF": 1e-6}


def read_spef(path):
    """Total extracted capacitance of every net, by its Verilog bit name."""
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read SPEF {path}: {error.strerror}")

    unit = None
    name_map = {}
    totals = {}
    in_name_map = False
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0] == "*C_UNIT":
            if len(words) != 3 or words[2].upper() not in SPEF_UNITS:
                raise NetlistError(f"bad *C_UNIT line in {path}: {line}")
            unit = float(words[1]) * SPEF_UNITS[words[2].upper()]
        elif words[0] == "*NAME_MAP":
            in_name_map = True
        elif in_name_map and words[0].startswith("*") and words[0][1:].isdigit():
            name_map[words[0]] = words[1]
        elif words[0] == "*D_NET":
            in_name_map = False
            if len(words) < 3:
                raise NetlistError(f"bad *D_NET line in {path}: {line}")
            name = name_map.get(words[1], words[1])
            name = name.replace("\\", "")
            totals[name] = float(words[2])
        elif words[0].startswith("*") and not words[0][1:].isdigit():
            in_name_map = False

    if unit is None or not totals:
        raise NetlistError(f"no *C_UNIT or no *D_NET in SPEF {path}")
    return {name: value * unit for name, value in totals.items()}


# ----------------------------------------------------------------------------
# SPICE writer
# ----------------------------------------------------------------------------

def spice_name(bit, ports):
    """Port bits become phase0, code3 and so on; other nets keep their index."""
    name, index = bit
    clean = re.sub(r"[^A-Za-z0-9_]", "_", name)
    if index is None:
        return clean
    return f"{clean}{index}" if name in ports else f"{clean}_{index}"


def bit_name(bit):
    name, index = bit
    return name if index is None else f"{name}[{index}]"


def port_bits(module):
    bits = []
    for port in module.ports:
        if port not in module.directions:
            raise NetlistError(f"port {port} has no direction")
        high, low = module.widths[port]
        if high is None:
            bits.append((port, None))
        else:
            first, last = min(high, low), max(high, low)
            bits.extend((port, index) for index in range(first, last + 1))
    return bits


def order_ports(module, names):
    """Put the module's ports in the given order, which must name each port once."""
    if sorted(names) != sorted(module.ports):
        missing = sorted(set(module.ports) - set(names))
        unknown = sorted(set(names) - set(module.ports))
        raise NetlistError(f"port order does not match the module: missing {missing}, unknown {unknown}"
                           + (", repeated names" if len(set(names)) != len(names) else ""))
    module.ports = list(names)


def format_farad(value):
    return f"{value * 1e15:.3f}f"


def convert(module, cell_pins, subckt=DEFAULT_SUBCKT, wire_fixed=WIRE_FIXED,
            wire_per_pin=WIRE_PER_PIN, source="netlist", extracted=None,
            spef_source="SPEF", cell_suffix=""):
    ports = set(module.ports)

    # Merge assigned nets, keeping port names
    parent = {}

    def find(bit):
        while parent.get(bit, bit) != bit:
            bit = parent[bit]
        return bit

    for left, right in module.aliases:
        left, right = find(left), find(right)
        if left == right:
            continue
        if left[0] in ports and right[0] in ports:
            raise NetlistError(f"ports {left[0]} and {right[0]} are shorted by an assign")
        if right[0] in ports:
            left, right = right, left
        parent[right] = left

    names = {}
    members = {}

    def node(bit):
        root = find(bit)
        if root not in names:
            names[root] = spice_name(root, ports)
        members.setdefault(names[root], set()).add(bit)
        return names[root]

    subckt_ports = [node(bit) for bit in port_bits(module)]
    if len(set(subckt_ports)) != len(subckt_ports):
        raise NetlistError("two port bits map to one SPICE node")
    if {"vdd", "vss"} & set(subckt_ports):
        raise NetlistError("a port is named vdd or vss")

    # Instances
    lines = []
    sinks = {}
    for instance in module.instances:
        if instance.cell not in cell_pins:
            raise NetlistError(f"cell {instance.cell} of {instance.name} not in cell library")
        unknown = set(instance.connections) - set(cell_pins[instance.cell])
        if unknown:
            raise NetlistError(f"{instance.name} connects unknown pins {sorted(unknown)}")
        nodes = []
        for pin in cell_pins[instance.cell]:
            if pin in GROUND_PINS:
                nodes.append(GROUND_PINS[pin])
            elif pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
            elif pin in instance.connections:
                net = node(instance.connections[pin])
                nodes.append(net)
                if pin not in OUTPUT_PINS:
                    sinks[net] = sinks.get(net, 0) + 1
                else:
                    sinks.setdefault(net, 0)
            elif pin in OUTPUT_PINS:
                nodes.append(spice_name((f"open_{instance.name}_{pin}", None), ports))
            else:
                raise NetlistError(f"input {instance.name}.{pin} is not connected")
        instance_name = "x" + re.sub(r"[^A-Za-z0-9_]", "_", instance.name)
        lines.append(f"{instance_name} {' '.join(nodes)} {instance.cell}{cell_suffix}")

    if len({line.split()[0] for line in lines}) != len(lines):
        raise NetlistError("two instances map to one SPICE name")

    # Wire loads, with each output port counted as one more pin
    for bit in port_bits(module):
        net = node(bit)
        sinks.setdefault(net, 0)
        if module.directions[bit[0]] == "output":
            sinks[net] += 1

    # Extracted loads replace the estimate, net by net. Coupling
    # capacitance in the SPEF total is placed to ground. An output that
    # feeds nothing has no routed wire, so it gets no load.
    loads = []
    estimated = 0
    for net in sorted(sinks):
        value = None
        if extracted is not None:
            found = [extracted[bit_name(bit)] for bit in members.get(net, ())
                     if bit_name(bit) in extracted]
            if found:
                value = sum(found)
            elif sinks[net] == 0:
                continue
        if value is None:
            value = wire_fixed + wire_per_pin * sinks[net]
            estimated += 1
        loads.append(f"cw{len(loads) + 1} {net} vss {format_farad(value)}")

    if extracted is None:
        load_note = (f"* Wire load per net: {format_farad(wire_fixed)} plus "
                     f"{format_farad(wire_per_pin)} per fanout pin, {len(loads)} nets")
    else:
        load_note = (f"* Wire load per net from {spef_source}, {len(loads) - estimated} "
                     f"nets extracted, {estimated} estimated")

    header = [
        f"* Generated by scripts/netlist_to_spice.py from {source}. Do not edit.",
        load_note,
        "",
        f".subckt {subckt} {' '.join(subckt_ports)} vdd vss",
    ]
    return "\n".join(header + ["", "* Cells"] + lines + ["", "* Wire loads"] + loads
                     + [f".ends {subckt}", ""])


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Write a gate-level Verilog netlist as a SPICE subcircuit.")
    parser.add_argument("netlist", help="gate-level Verilog netlist")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    parser.add_argument("--top", help="module to convert")
    parser.add_argument("--subckt", default=DEFAULT_SUBCKT)
    parser.add_argument("--cells", help="cell library SPICE file")
    parser.add_argument("--wire-fixed", type=float, default=WIRE_FIXED)
    parser.add_argument("--wire-per-pin", type=float, default=WIRE_PER_PIN)
    parser.add_argument("--ports", help="the subcircuit's port order, as port names (buses whole), "
                        "in place of the netlist's own")
    parser.add_argument("--spef", help="routed SPEF whose net capacitance replaces the estimate")
    parser.add_argument("--extracted-cells",
                        help="library from extract_cells.py, whose cells are instanced and appended")
    arguments = parser.parse_args(argv)

    cells = arguments.cells
    if cells is None:
        cells = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), CELL_LIBRARY)

    try:
        module = read_netlist(arguments.netlist, arguments.top)
        if arguments.ports:
            order_ports(module, arguments.ports.replace(",", " ").split())
        extracted = read_spef(arguments.spef) if arguments.spef else None
        cell_pins, suffix, library = read_cell_pins(cells), "", ""
        if arguments.extracted_cells:
            cell_pins, suffix, library = read_extracted_cells(arguments.extracted_cells)
        text = convert(module, cell_pins, arguments.subckt,
                       arguments.wire_fixed, arguments.wire_per_pin,
                       source=arguments.netlist, extracted=extracted,
                       spef_source=arguments.spef, cell_suffix=suffix) + library
    except NetlistError as error:
        print(f"netlist_to_spice: {error}", file=sys.stderr)
        return 1

    directory = os.path.dirname(arguments.output)
    if directory:
        os.makedirs(directory, exist_ok=True)
    with open(arguments.output, "w", encoding="utf-8") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
