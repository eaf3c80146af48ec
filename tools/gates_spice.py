#!/usr/bin/env python3
"""Type out a flat gate-level Verilog netlist from Yosys as a SPICE subcircuit on the kit's cells."""

import argparse
import pathlib
import re
import sys

POWER_PINS = {"VDD": "vdd", "VSS": "vss"}
TIE_CELLS = {"1": ("sg13g2_tiehi", "L_HI"), "0": ("sg13g2_tielo", "L_LO")}
TIE_NODES = {"1": "tie_hi", "0": "tie_lo"}

# Estimated wire load, 1 fF a net and 0.5 fF a pin on it. The block is about 4300 um2 of cells, an
# 85 um square at 60 % fill: a two-pin net runs about 10 um of Metal2 and every further pin adds
# about 5 um, at about 0.1 fF/um.
WIRE_FF = 1.0
WIRE_FF_PER_PIN = 0.5


class NetlistError(ValueError):
    pass


# KIT CELLS

def cell_pins(text):
    """{cell: [pins in the order of its .subckt line]} of a SPICE library, '+' lines joined."""
    cells = {}
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            cells[words[1]] = [word for word in words[2:] if "=" not in word]
    return cells


# TOKENS

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*'[sS]?[bBhHdDoO][0-9a-fA-FxXzZ_]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{},;.:=\#])
""", re.VERBOSE | re.DOTALL)


def tokens(text):
    """[(kind, text, line)] of a Verilog netlist."""
    found = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"line {line}: cannot read {text[position:position + 20]!r}")
        kind = match.lastgroup
        if kind not in ("space", "comment"):
            found.append((kind, match.group(), line))
        line += match.group().count("\n")
        position = match.end()
    return found


def constant_bits(literal, line):
    """Bits of a sized constant, most significant first."""
    size, _, rest = literal.partition("'")
    rest = rest.lstrip("sS")
    base = {"b": 2, "h": 16, "o": 8, "d": 10}[rest[0].lower()]
    digits = rest[1:].replace("_", "")
    if re.search(r"[xXzZ]", digits):
        raise NetlistError(f"line {line}: undefined constant {literal}")
    if not size:
        raise NetlistError(f"line {line}: unsized constant {literal}")
    value = int(digits, base)
    width = int(size)
    if value >= 1 << width:
        raise NetlistError(f"line {line}: constant {literal} wider than its size")
    return [str((value >> bit) & 1) for bit in reversed(range(width))]


# PARSER

class Parser:
    def __init__(self, text):
        self.tokens = tokens(text)
        self.index = 0

    def peek(self, offset=0):
        if self.index + offset < len(self.tokens):
            return self.tokens[self.index + offset]
        return ("end", "", self.tokens[-1][2] if self.tokens else 1)

    def take(self, expected=None, kind=None):
        token = self.peek()
        if token[0] == "end":
            raise NetlistError(f"line {token[2]}: netlist ends early")
        if expected is not None and token[1] != expected:
            raise NetlistError(f"line {token[2]}: expected {expected!r}, found {token[1]!r}")
        if kind is not None and token[0] not in kind:
            raise NetlistError(f"line {token[2]}: expected a name, found {token[1]!r}")
        self.index += 1
        return token

    def name(self):
        kind, text, line = self.take(kind=("name", "escaped"))
        return text[1:] if kind == "escaped" else text

    def range(self):
        """(msb, lsb) of an optional [msb:lsb]."""
        if self.peek()[1] != "[":
            return None
        self.take("[")
        msb = int(self.take(kind=("number",))[1])
        self.take(":")
        lsb = int(self.take(kind=("number",))[1])
        self.take("]")
        return msb, lsb

    def module(self):
        """{name, ports, widths, directions, instances, assigns} of the one module."""
        self.take("module")
        module = {"name": self.name(), "ports": [], "widths": {}, "directions": {},
                  "instances": [], "assigns": []}
        self.take("(")
        while self.peek()[1] != ")":
            module["ports"].append(self.name())
            if self.peek()[1] != ")":
                self.take(",")
        self.take(")")
        self.take(";")

        while self.peek()[1] != "endmodule":
            kind, word, line = self.peek()
            if kind == "end":
                raise NetlistError(f"line {line}: netlist ends early")
            if word in ("input", "output", "inout", "wire"):
                self.declaration(module)
            elif word == "assign":
                self.take("assign")
                left = self.expression()
                self.take("=")
                right = self.expression()
                self.take(";")
                module["assigns"].append((left, right, line))
            elif kind in ("name", "escaped") and word not in ("reg", "always", "initial", "module"):
                module["instances"].append(self.instance())
            else:
                raise NetlistError(f"line {line}: not a gate-level statement: {word!r}")
        self.take("endmodule")
        if self.peek()[0] != "end":
            raise NetlistError(f"line {self.peek()[2]}: more than one module, or text after endmodule")
        return module

    def declaration(self, module):
        word = self.take()[1]
        span = self.range()
        while True:
            kind, _, line = self.peek()
            name = self.name()
            width = span if span else None
            if name in module["widths"] and module["widths"][name] != width:
                raise NetlistError(f"line {line}: {name} declared twice with different widths")
            module["widths"][name] = width
            if word != "wire":
                module["directions"][name] = word
            if self.peek()[1] == ";":
                self.take(";")
                return
            self.take(",")

    def instance(self):
        _, _, line = self.peek()
        cell = self.name()
        if self.peek()[1] == "#":
            raise NetlistError(f"line {line}: parameters on {cell} are not gate level")
        name = self.name()
        self.take("(")
        pins = {}
        while self.peek()[1] != ")":
            self.take(".")
            _, pin, pin_line = self.take(kind=("name",))
            self.take("(")
            if self.peek()[1] == ")":
                raise NetlistError(f"line {pin_line}: pin {pin} of {name} is unconnected")
            expression = self.expression()
            self.take(")")
            if pin in pins:
                raise NetlistError(f"line {pin_line}: pin {pin} of {name} connected twice")
            pins[pin] = (expression, pin_line)
            if self.peek()[1] != ")":
                self.take(",")
        self.take(")")
        self.take(";")
        return {"cell": cell, "name": name, "pins": pins, "line": line}

    def expression(self):
        """[('net', name, bit or None) or ('constant', '0' or '1')], most significant first."""
        kind, text, line = self.peek()
        if text == "{":
            self.take("{")
            bits = []
            while True:
                bits += self.expression()
                if self.peek()[1] == "}":
                    self.take("}")
                    return bits
                self.take(",")
        if kind == "constant":
            self.take()
            return [("constant", bit) for bit in constant_bits(text, line)]
        name = self.name()
        if self.peek()[1] == "[":
            self.take("[")
            bit = int(self.take(kind=("number",))[1])
            if self.peek()[1] == ":":
                raise NetlistError(f"line {line}: part select of {name} is not supported")
            self.take("]")
            return [("net", name, bit, line)]
        return [("net", name, None, line)]


def parse(text):
    parser = Parser(text)
    if not parser.tokens:
        raise NetlistError("empty netlist")
    return parser.module()


# NETS

def node_name(name, bit):
    """SPICE node of a net bit: bus bits lose their brackets (fc_in[6] is fc_in6)."""
    plain = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return plain if bit is None else f"{plain}{bit}"


def bits_of(module, reference):
    """[(name, bit)] of a whole declared net, most significant first."""
    _, name, bit, line = reference
    if name not in module["widths"]:
        raise NetlistError(f"line {line}: {name} is not declared")
    span = module["widths"][name]
    if bit is not None:
        if span is None:
            raise NetlistError(f"line {line}: {name} is a single bit, not {name}[{bit}]")
        if not min(span) <= bit <= max(span):
            raise NetlistError(f"line {line}: {name}[{bit}] is outside [{span[0]}:{span[1]}]")
        return [(name, bit)]
    if span is None:
        return [(name, None)]
    step = -1 if span[0] >= span[1] else 1
    return [(name, bit) for bit in range(span[0], span[1] + step, step)]


def flatten(module, expression):
    """[('net', (name, bit)) or ('constant', value)] of an expression."""
    bits = []
    for item in expression:
        if item[0] == "constant":
            bits.append(item)
        else:
            bits += [("net", bit) for bit in bits_of(module, item)]
    return bits


class Nets:
    """Union of net bits joined by assign statements, with one node name each."""

    def __init__(self):
        self.parent = {}

    def find(self, item):
        self.parent.setdefault(item, item)
        while self.parent[item] != item:
            self.parent[item] = self.parent[self.parent[item]]
            item = self.parent[item]
        return item

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


# SPICE

def spice(module, cells, subckt, source, include=None):
    """Text of the subcircuit: kit cells by name, pins in the order of each .subckt line."""
    port_bits = []
    for port in module["ports"]:
        if port not in module["directions"]:
            raise NetlistError(f"port {port} has no direction")
    for name in module["directions"]:
        if name not in module["ports"]:
            raise NetlistError(f"{name} has a direction but is not a port")
    for port in module["ports"]:
        port_bits += bits_of(module, ("net", port, None, 0))
    port_nodes = [node_name(*bit) for bit in port_bits]

    # net bits to nodes
    all_bits = []
    for name in module["widths"]:
        all_bits += bits_of(module, ("net", name, None, 0))
    # SPICE nodes are not case-sensitive
    names = {}
    for bit in all_bits:
        node = node_name(*bit).lower()
        if node in names and names[node] != bit or node in POWER_PINS.values():
            raise NetlistError(f"net {bit[0]} gives the node {node}, which is taken")
        names[node] = bit

    nets = Nets()
    for bit in all_bits:
        nets.find(("net", bit))
    for left, right, line in module["assigns"]:
        left_bits, right_bits = flatten(module, left), flatten(module, right)
        if len(left_bits) != len(right_bits):
            raise NetlistError(f"line {line}: assign of {len(right_bits)} bits to {len(left_bits)}")
        if any(item[0] == "constant" for item in left_bits):
            raise NetlistError(f"line {line}: assign to a constant")
        for target, value in zip(left_bits, right_bits):
            nets.join(target, value)

    # one node for each joined group, a port's name where there is one
    if nets.find(("constant", "0")) == nets.find(("constant", "1")):
        raise NetlistError("constant 0 and constant 1 are joined")
    group_node = {}
    for bit, node in zip(port_bits, port_nodes):
        root = nets.find(("net", bit))
        if root in group_node:
            raise NetlistError(f"ports {group_node[root]} and {node} are one net; a buffer must join them")
        group_node[root] = node
    for bit in all_bits:
        group_node.setdefault(nets.find(("net", bit)), node_name(*bit))
    for value, node in TIE_NODES.items():
        if node in names:
            raise NetlistError(f"the tie node {node} is taken by a net")
        group_node.setdefault(nets.find(("constant", value)), node)

    constants_used = set()

    def node_of(item):
        root = nets.find(item)
        for value in TIE_CELLS:
            if nets.find(("constant", value)) == root:
                constants_used.add(value)
        return group_node[root]

    # instances
    lines = []
    pin_count = {}
    instance_names = set(TIE_NODES.values())
    for instance in module["instances"]:
        cell, name = instance["cell"], instance["name"]
        if node_name(name, None).lower() in instance_names:
            raise NetlistError(f"line {instance['line']}: instance name {name} is taken")
        instance_names.add(node_name(name, None).lower())
        if cell not in cells:
            raise NetlistError(f"line {instance['line']}: cell {cell} of {name} is not in the kit's spice")
        order = cells[cell]
        signal_pins = [pin for pin in order if pin not in POWER_PINS]
        for pin, (_, line) in instance["pins"].items():
            if pin in POWER_PINS:
                raise NetlistError(f"line {line}: power pin {pin} of {name} is connected in the netlist")
            if pin not in order:
                raise NetlistError(f"line {line}: {cell} has no pin {pin} ({name})")
        missing = [pin for pin in signal_pins if pin not in instance["pins"]]
        if missing:
            raise NetlistError(f"line {instance['line']}: pin {', '.join(missing)} of {name} is unconnected")
        nodes = []
        for pin in order:
            if pin in POWER_PINS:
                nodes.append(POWER_PINS[pin])
                continue
            expression, line = instance["pins"][pin]
            bits = flatten(module, expression)
            if len(bits) != 1:
                raise NetlistError(f"line {line}: pin {pin} of {name} takes {len(bits)} bits")
            node = node_of(bits[0])
            nodes.append(node)
            pin_count[node] = pin_count.get(node, 0) + 1
        lines.append(f"X{node_name(name, None)} {' '.join(nodes)} {cell}")

    # tie cells, one for each constant level in use
    ties = []
    for value in sorted(constants_used):
        cell, pin = TIE_CELLS[value]
        if cell not in cells or cells[cell] != [pin, "VDD", "VSS"]:
            raise NetlistError(f"tie cell {cell} with pins {pin} VDD VSS is not in the kit's spice")
        node = group_node[nets.find(("constant", value))]
        ties.append(f"X{TIE_NODES[value]} {node} vdd vss {cell}")
        pin_count[node] = pin_count.get(node, 0) + 1

    # wire loads
    for node in port_nodes:
        pin_count[node] = pin_count.get(node, 0) + 1
    loads = []
    for index, node in enumerate(sorted(pin_count)):
        load = WIRE_FF + WIRE_FF_PER_PIN * pin_count[node]
        loads.append(f"Xw{index} {node} vss cparasitic c={load:g}f")

    text = [f"* Generated by tools/gates_spice.py from {source}; do not edit.",
            f".subckt {subckt} {' '.join(port_nodes)} vdd vss"]
    if include:
        text[1:1] = [f".include {include}", ""]
    text += ["", "* CELLS"] + lines
    if ties:
        text += ["", "* TIES"] + ties
    text += ["", f"* WIRE LOADS ({WIRE_FF:g} fF a net and {WIRE_FF_PER_PIN:g} fF a pin, estimated)"] + loads
    text += [f".ends {subckt}", ""]
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=pathlib.Path)
    parser.add_argument("--cells", type=pathlib.Path, required=True, help="the kit's standard-cell spice")
    parser.add_argument("--subckt", required=True)
    parser.add_argument("--out", type=pathlib.Path, required=True)
    args = parser.parse_args(argv)

    cells = cell_pins(args.cells.read_text())
    if not cells:
        raise NetlistError(f"no .subckt in {args.cells}")
    module = parse(args.netlist.read_text())
    text = spice(module, cells, args.subckt, args.netlist, include=args.cells.resolve())
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"{args.out}: {len(module['instances'])} cells in {args.subckt}")


if __name__ == "__main__":
    try:
        main()
    except (NetlistError, OSError) as error:
        sys.exit(f"gates_spice: {error}")
