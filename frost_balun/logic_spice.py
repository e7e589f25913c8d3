"""Transistor-level copy of gain_ctrl's gate-level netlist.

Reads the structural Verilog that yosys writes (`make logic-netlist`, build/logic/gain_ctrl.v) and
writes build/logic/gain_ctrl.spice, a subcircuit `gain_ctrl` of the kit's standard cells. Each
instance's ports follow the cell's `.subckt` line in the kit's SPICE file, matched by name: yosys
write_spice guesses that order and leaves out the supplies. VPWR and VPB go to dvdd, VGND and VNB
to dvss. Any cell, port or construct that cannot be mapped stops the generator with an error.
Include the kit's sky130_fd_sc_hd.spice beside the written file.
"""

import argparse
import os
import re
import sys
from dataclasses import dataclass, field

NETLIST = "build/logic/gain_ctrl.v"
OUTPUT = "build/logic/gain_ctrl.spice"
CELLS = os.path.join("sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
TOP = "gain_ctrl"
UNITS = 8
PORTS = (["dvdd", "dvss", "clk", "rst_n", "code1", "code0", "load", "busy"]
         + [f"en_out_n{i}" for i in range(UNITS)] + [f"en_tap_n{i}" for i in range(UNITS)])
SUPPLIES = {"VPWR": "dvdd", "VPB": "dvdd", "VGND": "dvss", "VNB": "dvss"}

TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[sS]?[bodhBODH][0-9a-fA-FxXzZ_?]+|\d+|\S")


def fail(message):
    raise SystemExit(f"logic_spice: error: {message}")


def read_subckts(path):
    """{cell: [ports]} from the .subckt lines of a SPICE file, continuation lines joined."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        fail(f"cannot read the cells' SPICE file: {error}")
    cells = {}
    index = 0
    while index < len(lines):
        words = lines[index].split()
        index += 1
        if not words or words[0].lower() != ".subckt":
            continue
        while index < len(lines) and lines[index].startswith("+"):
            words += lines[index][1:].split()
            index += 1
        if len(words) < 2:
            fail(f"a .subckt line without a name in {path}")
        cells[words[1]] = words[2:]
    if not cells:
        fail(f"no .subckt line in {path}")
    return cells


@dataclass
class Module:
    name: str
    ports: list
    ranges: dict = field(default_factory=dict)
    directions: dict = field(default_factory=dict)
    assigns: list = field(default_factory=list)
    instances: list = field(default_factory=list)


class Tokens:
    def __init__(self, text):
        text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
        text = re.sub(r"//[^\n]*", " ", text)
        self.items = TOKEN.findall(text)
        self.index = 0

    def peek(self):
        return self.items[self.index] if self.index < len(self.items) else None

    def take(self, expected=None):
        token = self.peek()
        if token is None:
            fail("the netlist ends too early")
        if expected is not None and token != expected:
            fail(f"expected '{expected}' in the netlist, found '{token}'")
        self.index += 1
        return token


def name_of(token):
    if token.startswith("\\"):
        return token[1:]
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", token):
        fail(f"expected a name in the netlist, found '{token}'")
    return token


def read_range(tokens):
    # [msb:lsb], or None for a scalar
    if tokens.peek() != "[":
        return None
    tokens.take("[")
    msb = int(tokens.take())
    tokens.take(":")
    lsb = int(tokens.take())
    tokens.take("]")
    return msb, lsb


def read_expression(tokens):
    # a name, a bit or part of it, or a concatenation; constants are refused
    token = tokens.peek()
    if token == "{":
        tokens.take("{")
        parts = [read_expression(tokens)]
        while tokens.peek() == ",":
            tokens.take(",")
            parts.append(read_expression(tokens))
        tokens.take("}")
        return ("concat", parts)
    if re.match(r"\d", token):
        fail(f"constant {token} in the netlist: tie it to a kit cell (conb_1) before this copy")
    name = name_of(tokens.take())
    if tokens.peek() != "[":
        return ("name", name)
    tokens.take("[")
    high = int(tokens.take())
    if tokens.peek() == ":":
        tokens.take(":")
        low = int(tokens.take())
        tokens.take("]")
        return ("part", name, high, low)
    tokens.take("]")
    return ("bit", name, high)


def parse_netlist(text):
    """The one module of a structural netlist as yosys writes it."""
    tokens = Tokens(text)
    tokens.take("module")
    module = Module(name_of(tokens.take()), [])
    tokens.take("(")
    while tokens.peek() != ")":
        module.ports.append(name_of(tokens.take()))
        if tokens.peek() == ",":
            tokens.take(",")
    tokens.take(")")
    tokens.take(";")
    while True:
        token = tokens.take()
        if token == "endmodule":
            break
        if token in ("input", "output", "inout", "wire"):
            span = read_range(tokens)
            while True:
                name = name_of(tokens.take())
                if name in module.ranges and module.ranges[name] != span:
                    fail(f"{name} is declared twice with different widths")
                module.ranges[name] = span
                if token != "wire":
                    module.directions[name] = token
                if tokens.peek() != ",":
                    break
                tokens.take(",")
            tokens.take(";")
        elif token == "assign":
            left = read_expression(tokens)
            tokens.take("=")
            right = read_expression(tokens)
            tokens.take(";")
            module.assigns.append((left, right))
        elif token in ("module", "reg", "always", "initial", "parameter", "localparam", "supply0", "supply1"):
            fail(f"'{token}' in the netlist: only one structural module can be copied")
        else:
            cell = name_of(token)
            instance = name_of(tokens.take())
            tokens.take("(")
            pins = {}
            while tokens.peek() != ")":
                tokens.take(".")
                pin = name_of(tokens.take())
                tokens.take("(")
                if tokens.peek() == ")":
                    fail(f"pin {pin} of {instance} ({cell}) is left open")
                if pin in pins:
                    fail(f"pin {pin} of {instance} ({cell}) is connected twice")
                pins[pin] = read_expression(tokens)
                tokens.take(")")
                if tokens.peek() == ",":
                    tokens.take(",")
            tokens.take(")")
            tokens.take(";")
            module.instances.append((cell, instance, pins))
    if tokens.peek() is not None:
        fail(f"'{tokens.peek()}' after endmodule: the netlist must hold one module")
    for port in module.ports:
        if port not in module.directions:
            fail(f"port {port} has no direction")
    return module


def walk(first, last):
    # indices from first to last, either way
    step = -1 if first >= last else 1
    return list(range(first, last + step, step))


def bits(module, expression):
    # the bits of an expression, most significant first, as (name, index or None)
    kind = expression[0]
    if kind == "concat":
        return [bit for part in expression[1] for bit in bits(module, part)]
    name = expression[1]
    if name not in module.ranges:
        fail(f"{name} is used in the netlist but not declared")
    span = module.ranges[name]
    if kind == "name":
        return [(name, None)] if span is None else [(name, index) for index in walk(*span)]
    if span is None:
        fail(f"{name} is a scalar but is indexed")
    low, high = sorted(span)
    indices = [expression[2]] if kind == "bit" else walk(expression[2], expression[3])
    for index in indices:
        if not low <= index <= high:
            fail(f"{name}[{index}] is outside its declared range")
    return [(name, index) for index in indices]


def spice_name(bit):
    name, index = bit
    return re.sub(r"[^A-Za-z0-9_]", "_", name if index is None else f"{name}{index}")


def convert(module, subckts, ports=PORTS, supplies=SUPPLIES):
    """SPICE lines of the module's subcircuit, with its ports in the given order."""
    # nets joined by assign statements
    parent = {}

    def find(bit):
        parent.setdefault(bit, bit)
        while parent[bit] != bit:
            parent[bit] = parent[parent[bit]]
            bit = parent[bit]
        return bit

    for left, right in module.assigns:
        left_bits, right_bits = bits(module, left), bits(module, right)
        if len(left_bits) != len(right_bits):
            fail(f"an assign joins {len(left_bits)} bits to {len(right_bits)}")
        for one, two in zip(left_bits, right_bits):
            parent[find(one)] = find(two)

    # a net's name: its port if it has one, else the shortest of its named wires, else a numbered one
    port_bits = [bit for port in module.ports for bit in bits(module, ("name", port))]
    port_names = {spice_name(bit): bit for bit in port_bits}
    wanted = [port for port in ports if port not in supplies.values()]
    if sorted(port_names) != sorted(wanted):
        fail(f"the module's ports are {sorted(port_names)}, not {sorted(wanted)}")
    members = {}
    for bit in list(parent) + port_bits + [bit for _, _, pins in module.instances
                                           for expression in pins.values() for bit in bits(module, expression)]:
        members.setdefault(find(bit), set()).add(bit)
    net_of = {}
    taken = {}
    for root, group in members.items():
        on_ports = sorted(bit for bit in group if bit in port_bits)
        if len(on_ports) > 1:
            fail(f"ports {', '.join(spice_name(bit) for bit in on_ports)} are joined")
        if on_ports:
            net = spice_name(on_ports[0])
        else:
            named = sorted(group, key=lambda bit: (bit[0].startswith("_"), len(bit[0]), bit[0],
                                                   -1 if bit[1] is None else bit[1]))
            net = spice_name(named[0])
        if net in supplies.values() or (net in taken and taken[net] != root):
            fail(f"two nets of the netlist would both be called {net}")
        taken[net] = root
        net_of[root] = net

    # each instance with its ports in the order of its .subckt line
    lines = []
    names = set()
    for cell, instance, pins in module.instances:
        if cell not in subckts:
            fail(f"cell {cell} ({instance}) is not in the cells' SPICE file")
        order = subckts[cell]
        for pin in pins:
            if pin not in order:
                fail(f"pin {pin} of {instance} is not a port of {cell}: {' '.join(order)}")
            if pin in supplies:
                fail(f"pin {pin} of {instance} is a supply; write the netlist without supply pins")
        nodes = []
        for port in order:
            if port in pins:
                connected = bits(module, pins[port])
                if len(connected) != 1:
                    fail(f"pin {port} of {instance} has {len(connected)} bits")
                nodes.append(net_of[find(connected[0])])
            elif port in supplies:
                nodes.append(supplies[port])
            else:
                fail(f"port {port} of {cell} is not connected on {instance}")
        label = "X" + re.sub(r"[^A-Za-z0-9_]", "_", instance)
        if label.lower() in names:
            fail(f"two instances would both be called {label}")
        names.add(label.lower())
        lines.append(" ".join([label] + nodes + [cell]))
    return [wrap(".subckt " + " ".join([module.name] + list(ports)))] + lines + [f".ends {module.name}"]


def wrap(line, width=100):
    # SPICE continuation lines
    out, current = [], ""
    for word in line.split():
        if current and len(current) + 1 + len(word) > width:
            out.append(current)
            current = "+ " + word
        else:
            current = f"{current} {word}" if current else word
    out.append(current)
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", default=NETLIST, help="structural Verilog from yosys")
    parser.add_argument("--cells", default=None, help="the kit's standard-cell SPICE file")
    parser.add_argument("--output", default=OUTPUT)
    arguments = parser.parse_args(argv)
    cells = arguments.cells
    if cells is None:
        if not os.environ.get("PDK_ROOT"):
            fail("PDK_ROOT is not set, so the kit's cells cannot be found")
        cells = os.path.join(os.environ["PDK_ROOT"], CELLS)
    try:
        with open(arguments.netlist) as handle:
            module = parse_netlist(handle.read())
    except OSError as error:
        fail(f"cannot read the netlist: {error}")
    if module.name != TOP:
        fail(f"the netlist's module is {module.name}, not {TOP}")
    lines = convert(module, read_subckts(cells))
    header = [f"* {TOP}: transistor-level copy of {arguments.netlist}",
              "* written by frost_balun/logic_spice.py; include the kit's sky130_fd_sc_hd.spice beside it"]
    with open(arguments.output, "w") as handle:
        handle.write("\n".join(header + lines) + "\n")
    print(f"{arguments.output}: {len(module.instances)} kit cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
