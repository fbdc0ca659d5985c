#!/usr/bin/env python3
"""Write a Yosys gate netlist of sg13g2 cells as a SPICE subcircuit.

Reads the structural Verilog that write_verilog gives after mapping (one
module, named pin connections, scalar or bit-select nets, assign between
nets) and writes one X line per cell, pins in the order of the kit's own
.subckt lines, supply pins on VDD and VSS.  Anything else stops it with a
message and exit status 1: a cell the kit lacks, a pin left open or unknown,
a constant, or text it cannot parse.
"""

import argparse
import os
import re
import sys

SUPPLIES = ("VDD", "VSS")

# NAMES
KIT_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class NetlistError(Exception):
    pass


# KIT
def read_kit_pins(path):
    """Map each subcircuit of a SPICE file to its pin list, in order."""
    pins = {}
    with open(path) as f:
        lines = f.read().splitlines()
    # join continuation lines
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = [w for w in words[2:] if "=" not in w]
    if not pins:
        raise NetlistError(f"{path}: no .subckt lines")
    return pins


# VERILOG TOKENS
TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<attr>\(\*.*?\*\))
  | (?P<escaped>\\\S+)
  | (?P<const>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|\d+)
  | (?P<ident>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<punct>[()\[\]{},;.=:])
""", re.S | re.X)


def tokens(text):
    """(kind, value, line) for each token; an unknown character fails."""
    pos, line, out = 0, 1, []
    while pos < len(text):
        m = TOKEN.match(text, pos)
        if not m:
            bad = text[pos:].split("\n", 1)[0]
            raise NetlistError(f"line {line}: cannot parse: {bad.strip()}")
        kind = m.lastgroup
        value = m.group()
        if kind in ("escaped", "ident", "const", "punct"):
            if kind == "escaped":
                value, kind = value[1:], "ident"
            out.append((kind, value, line))
        line += value.count("\n")
        pos = m.end()
    return out


# VERILOG STATEMENTS
class Parser:
    def __init__(self, toks):
        self.toks = toks
        self.i = 0

    def peek(self, k=0):
        j = self.i + k
        return self.toks[j] if j < len(self.toks) else ("eof", "", self.last_line())

    def last_line(self):
        return self.toks[-1][2] if self.toks else 1

    def take(self, value=None, kind=None):
        tok = self.peek()
        if (value is not None and tok[1] != value) or \
           (kind is not None and tok[0] != kind) or tok[0] == "eof":
            want = value or kind
            raise NetlistError(f"line {tok[2]}: cannot parse: expected {want!r}, "
                               f"found {tok[1] or 'end of file'!r}")
        self.i += 1
        return tok

    def skip_to(self, value):
        while self.peek()[0] != "eof" and self.peek()[1] != value:
            self.i += 1
        self.take(value)

    def number(self):
        tok = self.take(kind="const")
        if not tok[1].isdigit():
            raise NetlistError(f"line {tok[2]}: cannot parse: index {tok[1]!r}")
        return int(tok[1])

    def range_(self):
        """[msb:lsb] or nothing; list of bit indices or [None]."""
        if self.peek()[1] != "[":
            return [None]
        self.take("[")
        msb = self.number()
        self.take(":")
        lsb = self.number()
        self.take("]")
        step = 1 if lsb >= msb else -1
        return list(range(msb, lsb + step, step))

    def net(self):
        """One bit: name or name[index]; constants and concatenations fail."""
        tok = self.peek()
        if tok[0] == "const":
            raise NetlistError(f"line {tok[2]}: constant {tok[1]} on a pin "
                               "(map it to a tie cell)")
        if tok[1] == "{":
            raise NetlistError(f"line {tok[2]}: cannot parse: concatenation")
        name = self.take(kind="ident")[1]
        if self.peek()[1] == "[":
            self.take("[")
            index = self.number()
            if self.peek()[1] == ":":
                raise NetlistError(f"line {tok[2]}: cannot parse: part select of {name}")
            self.take("]")
            return (name, index), tok[2]
        return (name, None), tok[2]


class Module:
    def __init__(self, name):
        self.name = name
        self.ports = []       # port names in header order
        self.widths = {}      # net name -> list of bit indices
        self.dirs = {}        # port name -> input/output/inout
        self.cells = []       # (type, instance, {pin: bit}, line)
        self.assigns = []     # (lhs bit, rhs bit, line)


def parse_verilog(text, top=None):
    p = Parser(tokens(text))
    modules = []
    while p.peek()[0] != "eof":
        tok = p.take(kind="ident")
        if tok[1] != "module":
            raise NetlistError(f"line {tok[2]}: cannot parse: {tok[1]!r} outside a module")
        modules.append(parse_module(p))
    if not modules:
        raise NetlistError("no module in the netlist")
    if top is None:
        if len(modules) > 1:
            raise NetlistError("several modules: name the top one")
        return modules[0]
    for m in modules:
        if m.name == top:
            return m
    raise NetlistError(f"no module {top}")


def parse_module(p):
    m = Module(p.take(kind="ident")[1])
    if p.peek()[1] == "(":
        p.take("(")
        while p.peek()[1] != ")":
            m.ports.append(p.take(kind="ident")[1])
            if p.peek()[1] == ",":
                p.take(",")
        p.take(")")
    p.take(";")
    while True:
        tok = p.peek()
        if tok[1] == "endmodule":
            p.take()
            break
        if tok[0] != "ident":
            raise NetlistError(f"line {tok[2]}: cannot parse: {tok[1] or 'end of file'!r}")
        if tok[1] in ("input", "output", "inout", "wire"):
            p.take()
            bits = p.range_()
            names = [p.take(kind="ident")[1]]
            while p.peek()[1] == ",":
                p.take(",")
                names.append(p.take(kind="ident")[1])
            p.take(";")
            for n in names:
                if n in m.widths and m.widths[n] != bits:
                    raise NetlistError(f"line {tok[2]}: {n} declared with two widths")
                m.widths[n] = bits
                if tok[1] != "wire":
                    m.dirs[n] = tok[1]
        elif tok[1] == "assign":
            p.take()
            lhs, _ = p.net()
            p.take("=")
            rhs, _ = p.net()
            p.take(";")
            m.assigns.append((lhs, rhs, tok[2]))
        else:
            m.cells.append(parse_cell(p))
    for port in m.ports:
        if port not in m.dirs:
            raise NetlistError(f"module {m.name}: port {port} has no direction")
    return m


def parse_cell(p):
    ctype, line = p.take(kind="ident")[1:]
    inst = p.take(kind="ident")[1]
    p.take("(")
    conns = {}
    while p.peek()[1] != ")":
        if p.peek()[1] != ".":
            tok = p.peek()
            raise NetlistError(f"line {tok[2]}: cannot parse: {inst} must use named pins")
        p.take(".")
        pin = p.take(kind="ident")[1]
        if pin in conns:
            raise NetlistError(f"line {line}: {inst} pin {pin} given twice")
        p.take("(")
        if p.peek()[1] == ")":
            conns[pin] = None
        else:
            conns[pin] = p.net()[0]
        p.take(")")
        if p.peek()[1] != ")":
            p.take(",")
    p.take(")")
    p.take(";")
    return (ctype, inst, conns, line)


# NETS
def spice_name(bit):
    name, index = bit
    base = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return base if index is None else f"{base}_{index}"


class Nets:
    """Bits joined by assign statements; ports name their class."""

    def __init__(self, m):
        self.m = m
        self.parent = {}
        for lhs, rhs, line in m.assigns:
            self.check(lhs, line)
            self.check(rhs, line)
            a, b = self.find(lhs), self.find(rhs)
            if a != b:
                if self.is_port(a) and self.is_port(b):
                    raise NetlistError(f"line {line}: assign joins ports "
                                       f"{spice_name(a)} and {spice_name(b)}")
                # a port keeps its name
                if self.is_port(a):
                    a, b = b, a
                self.parent[a] = b

    def is_port(self, bit):
        return bit[0] in self.m.dirs

    def find(self, bit):
        while bit in self.parent:
            bit = self.parent[bit]
        return bit

    def check(self, bit, line):
        name, index = bit
        if name not in self.m.widths:
            raise NetlistError(f"line {line}: net {name} is not declared")
        bits = self.m.widths[name]
        if index is None and bits != [None]:
            raise NetlistError(f"line {line}: bus {name} on a one-bit pin")
        if index is not None and index not in bits:
            raise NetlistError(f"line {line}: {name}[{index}] is outside its range")


# SPICE
def to_spice(m, kit, source="", script="scripts/ctl_spice.py"):
    nets = Nets(m)
    ports = []
    for port in m.ports:
        for index in m.widths[port]:
            ports.append(spice_name((port, index)))
    # SPICE folds case: one lower-case name for one net
    used = {s.lower(): None for s in SUPPLIES}
    for port in m.ports:
        for index in m.widths[port]:
            key = spice_name((port, index)).lower()
            if key in used:
                raise NetlistError(f"port {spice_name((port, index))} clashes "
                                   "with another port or a supply")
            used[key] = (port, index)

    lines = []
    insts = set()
    for ctype, inst, conns, line in m.cells:
        if ctype not in kit:
            raise NetlistError(f"line {line}: cell {ctype} ({inst}) is not in the kit's SPICE")
        order = kit[ctype]
        for pin in conns:
            if pin not in order:
                raise NetlistError(f"line {line}: {ctype} has no pin {pin} ({inst})")
            if pin in SUPPLIES:
                raise NetlistError(f"line {line}: supply pin {pin} of {inst} in the netlist")
        nodes = []
        for pin in order:
            if pin in SUPPLIES:
                nodes.append(pin)
                continue
            bit = conns.get(pin)
            if bit is None:
                raise NetlistError(f"line {line}: pin {pin} of {inst} ({ctype}) is unconnected")
            nets.check(bit, line)
            root = nets.find(bit)
            node = spice_name(root)
            if used.setdefault(node.lower(), root) != root:
                raise NetlistError(f"line {line}: net {node} clashes with another "
                                   "net or a supply")
            nodes.append(node)
        xname = "X" + re.sub(r"[^A-Za-z0-9_]", "_", inst)
        if xname.lower() in insts:
            raise NetlistError(f"line {line}: instance name {xname} used twice")
        insts.add(xname.lower())
        lines.append(" ".join([xname] + nodes + [ctype]))

    counts = {}
    for ctype, *_ in m.cells:
        counts[ctype] = counts.get(ctype, 0) + 1
    head = f"* Generated by {script}"
    if source:
        head += f" from {source}"
    out = [head + "; do not edit.",
           "* cells: " + ", ".join(f"{n} {c}" for c, n in sorted(counts.items()))
           + f" ({len(m.cells)})",
           f".subckt {m.name} " + " ".join(list(SUPPLIES) + ports)]
    out += lines
    out.append(f".ends {m.name}")
    return "\n".join(out) + "\n"


# MAIN
def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist", nargs="?", default="build/ctl/badro_ctl.v")
    ap.add_argument("output", nargs="?", default="build/spice/badro_ctl.spice")
    ap.add_argument("--kit", help="kit standard-cell SPICE (default: under $PDK_ROOT)")
    ap.add_argument("--top", help="module to write (default: the only one)")
    args = ap.parse_args(argv)
    try:
        kit_path = args.kit
        if kit_path is None:
            if "PDK_ROOT" not in os.environ:
                raise NetlistError("PDK_ROOT is not set and --kit is not given")
            kit_path = os.path.join(os.environ["PDK_ROOT"], KIT_SPICE)
        kit = read_kit_pins(kit_path)
        with open(args.netlist) as f:
            text = f.read()
        try:
            m = parse_verilog(text, args.top)
        except NetlistError as e:
            raise NetlistError(f"{args.netlist}: {e}") from None
        spice = to_spice(m, kit, source=args.netlist)
        # The benches name only the macro's own cells, so the netlist brings the kit cells it uses.
        head, rest = spice.split("\n.subckt ", 1)
        spice = f'{head}\n.include "{os.path.abspath(kit_path)}"\n.subckt {rest}'
    except (NetlistError, OSError) as e:
        print(f"ctl_spice: error: {e}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(args.output) or ".", exist_ok=True)
    with open(args.output, "w") as f:
        f.write(spice)
    return 0


if __name__ == "__main__":
    sys.exit(main())
