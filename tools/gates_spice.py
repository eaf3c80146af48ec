#!/usr/bin/env python3
"""Type out gate-level Verilog netlists from Yosys as SPICE subcircuits on the kit's cells.

A block synthesised on its own (--block) is typed out as a subcircuit ahead of the top, which
instantiates it with its ports bit by bit and then vdd vss. --supply gives one instance of the top
a supply node of its own, which becomes a port of the top ahead of vdd.
"""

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


def block_pins(module):
    """[(port, bits)] of a block in the order of its subcircuit, vdd and vss last."""
    pins = [(port, len(bits_of(module, ("net", port, None, 0)))) for port in module["ports"]]
    return pins + [("vdd", 1), ("vss", 1)]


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

def spice(module, cells, subckt, source, include=None, blocks=None, supplies=None):
    """Text of the subcircuit: kit cells by name, pins in the order of each .subckt line.

    blocks maps a subcircuit of our own to its [(pin, bits)], and supplies maps an instance name
    to the node that takes the place of vdd on it.
    """
    blocks = blocks or {}
    supplies = supplies or {}
    for block in blocks:
        if block in cells:
            raise NetlistError(f"block {block} has the name of a kit cell")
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

    # supply nodes of single instances, ports ahead of vdd
    instances = {instance["name"] for instance in module["instances"]}
    supply_nodes = []
    for name, node in supplies.items():
        if name not in instances:
            raise NetlistError(f"supply {node}: there is no instance {name}")
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", node):
            raise NetlistError(f"supply {node} of {name} is not a node name")
        if node.lower() in names or node.lower() in POWER_PINS.values() or node.lower() in TIE_NODES.values():
            raise NetlistError(f"supply {node} of {name} is taken by a net")
        if node not in supply_nodes:
            supply_nodes.append(node)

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
        if cell in blocks:
            order = blocks[cell]
        elif cell in cells:
            order = [(pin, 1) for pin in cells[cell]]
        else:
            raise NetlistError(f"line {instance['line']}: cell {cell} of {name} is not in the kit's spice")
        power = {pin: node for pin, node in POWER_PINS.items()}
        if cell in blocks:
            power = {"vdd": "vdd", "vss": "vss"}
        widths = dict(order)
        signal_pins = [pin for pin, _ in order if pin not in power]
        for pin, (_, line) in instance["pins"].items():
            if pin in power:
                raise NetlistError(f"line {line}: power pin {pin} of {name} is connected in the netlist")
            if pin not in widths:
                raise NetlistError(f"line {line}: {cell} has no pin {pin} ({name})")
        missing = [pin for pin in signal_pins if pin not in instance["pins"]]
        if missing:
            raise NetlistError(f"line {instance['line']}: pin {', '.join(missing)} of {name} is unconnected")
        nodes = []
        for pin, width in order:
            if pin in power:
                node = power[pin]
                if node == "vdd" and name in supplies:
                    node = supplies[name]
                nodes.append(node)
                continue
            expression, line = instance["pins"][pin]
            bits = flatten(module, expression)
            if len(bits) != width:
                raise NetlistError(f"line {line}: pin {pin} of {name} takes {len(bits)} bits, not {width}")
            for bit in bits:
                node = node_of(bit)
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
            f".subckt {subckt} {' '.join(port_nodes + supply_nodes)} vdd vss"]
    if include:
        text[1:1] = [f".include {include}", ""]
    text += ["", "* CELLS"] + lines
    if ties:
        text += ["", "* TIES"] + ties
    text += ["", f"* WIRE LOADS ({WIRE_FF:g} fF a net and {WIRE_FF_PER_PIN:g} fF a pin, estimated)"] + loads
    text += [f".ends {subckt}", ""]
    return "\n".join(text)


def supply_option(text):
    name, _, node = text.partition("=")
    if not name or not node:
        raise argparse.ArgumentTypeError(f"{text!r} is not INSTANCE=NODE")
    return name, node


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=pathlib.Path)
    parser.add_argument("--cells", type=pathlib.Path, required=True, help="the kit's standard-cell spice")
    parser.add_argument("--subckt", required=True)
    parser.add_argument("--out", type=pathlib.Path, required=True)
    parser.add_argument("--block", type=pathlib.Path, action="append", default=[],
                        help="a gate-level netlist that the top instantiates, typed out ahead of it")
    parser.add_argument("--supply", type=supply_option, action="append", default=[],
                        metavar="INSTANCE=NODE", help="a supply node of its own for one instance")
    args = parser.parse_args(argv)

    cells = cell_pins(args.cells.read_text())
    if not cells:
        raise NetlistError(f"no .subckt in {args.cells}")

    # blocks first, each its own subcircuit named after its module
    blocks, texts, counts = {}, [], []
    for path in args.block:
        block = parse(path.read_text())
        if block["name"] in blocks or block["name"] == args.subckt:
            raise NetlistError(f"{path}: the subcircuit {block['name']} is there twice")
        text = spice(block, cells, block["name"], path, blocks=dict(blocks))
        texts.append("\n".join(text.splitlines()[1:]) + "\n")
        blocks[block["name"]] = block_pins(block)
        counts.append(f"{len(block['instances'])} cells in {block['name']}")

    supplies = dict(args.supply)
    if len(supplies) != len(args.supply):
        raise NetlistError("an instance is given two supplies")
    module = parse(args.netlist.read_text())
    source = " and ".join(str(path) for path in [args.netlist] + args.block)
    text = spice(module, cells, args.subckt, source, include=args.cells.resolve(),
                 blocks=blocks, supplies=supplies)
    if texts:
        lines = text.splitlines()
        text = "\n".join(lines[:3] + texts + lines[3:]) + "\n"
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    counts.append(f"{len(module['instances'])} cells in {args.subckt}")
    print(f"{args.out}: {', '.join(counts)}")


if __name__ == "__main__":
    try:
        main()
    except (NetlistError, OSError) as error:
        sys.exit(f"gates_spice: {error}")
