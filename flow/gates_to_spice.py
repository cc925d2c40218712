#!/usr/bin/env python3
"""Gate netlist to SPICE subcircuit"""
import argparse
import re
import sys

OUTPUT_PINS = {"X", "Y", "Z", "Q", "Q_N", "L_HI", "L_LO", "GCLK"}
SUPPLIES = ("VDD", "VSS")
CONSTANTS = ("1'b0", "1'b1")

TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bB][01]|\d+|[()\[\]:;,.=]")


class NetlistError(Exception):
    """A netlist that cannot be converted; the build must fail."""


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as err:
        raise NetlistError(f"cannot read {path}: {err}") from None


# cell ports

def read_cell_ports(path):
    """Port order of every .subckt in a SPICE library, names upper case."""
    ports = {}
    lines = read_text(path).splitlines()
    for number, line in enumerate(lines):
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            names = fields[2:]
            for more in lines[number + 1:]:
                if not more.startswith("+"):
                    break
                names += more[1:].split()
            ports[fields[1]] = [name.upper() for name in names]
    if not ports:
        raise NetlistError(f"{path}: no .subckt found")
    return ports


# Verilog

def tokens_of(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    found = []
    position = 0
    for match in TOKEN.finditer(text):
        if text[position:match.start()].strip():
            raise NetlistError(f"unparsed text {text[position:match.start()].strip()[:40]!r}")
        found.append(match.group(0))
        position = match.end()
    if text[position:].strip():
        raise NetlistError(f"unparsed text {text[position:].strip()[:40]!r}")
    return found


class Reader:
    def __init__(self, tokens):
        self.tokens = tokens
        self.at = 0

    def peek(self):
        return self.tokens[self.at] if self.at < len(self.tokens) else None

    def take(self, expected=None):
        token = self.peek()
        if token is None:
            raise NetlistError("netlist ends early")
        if expected is not None and token != expected:
            raise NetlistError(f"expected {expected!r}, found {token!r}")
        self.at += 1
        return token

    def name(self):
        token = self.take()
        if not re.match(r"\\|[A-Za-z_]", token):
            raise NetlistError(f"expected a name, found {token!r}")
        return token[1:] if token.startswith("\\") else token

    def number(self):
        token = self.take()
        if not token.isdigit():
            raise NetlistError(f"expected a number, found {token!r}")
        return int(token)

    def bit(self):
        """A one-bit reference: (name, index or None), or a constant as ('1'b0', None)."""
        token = self.peek()
        if token is not None and re.fullmatch(r"1'[bB][01]", token):
            return self.take().lower(), None
        name = self.name()
        if self.peek() == "[":
            self.take("[")
            index = self.number()
            self.take("]")
            return name, index
        return name, None


def parse_module(text):
    """Ports, bus widths and cell instances of the one module in a flat gate netlist."""
    reader = Reader(tokens_of(text))
    reader.take("module")
    module = reader.name()
    ports = []
    if reader.peek() == "(":
        reader.take("(")
        while reader.peek() != ")":
            ports.append(reader.name())
            if reader.peek() == ",":
                reader.take(",")
        reader.take(")")
    reader.take(";")

    directions = {}
    ranges = {}
    instances = []
    assigns = []
    while reader.peek() != "endmodule":
        keyword = reader.take()
        if keyword in ("input", "output", "inout", "wire"):
            span = None
            if reader.peek() == "[":
                reader.take("[")
                high = reader.number()
                reader.take(":")
                low = reader.number()
                reader.take("]")
                span = (high, low)
            while True:
                name = reader.name()
                if keyword != "wire":
                    directions[name] = keyword
                if span is not None:
                    ranges[name] = span
                if reader.take() == ";":
                    break
        elif keyword == "assign":
            left = reader.bit()
            reader.take("=")
            right = reader.bit()
            reader.take(";")
            assigns.append((left, right))
        else:
            cell = keyword[1:] if keyword.startswith("\\") else keyword
            instance = reader.name()
            reader.take("(")
            pins = {}
            while reader.peek() != ")":
                reader.take(".")
                pin = reader.name()
                reader.take("(")
                if reader.peek() != ")":
                    pins[pin.upper()] = reader.bit()
                reader.take(")")
                if reader.peek() == ",":
                    reader.take(",")
            reader.take(")")
            reader.take(";")
            instances.append((cell, instance, pins))
    reader.take("endmodule")
    if reader.peek() is not None:
        raise NetlistError("more than one module in the netlist")
    for port in ports:
        if port not in directions:
            raise NetlistError(f"port {port} has no direction")
    return module, ports, directions, ranges, instances, assigns


# nets

class Nets:
    """SPICE node names for Verilog bits, with assigned bits merged."""

    def __init__(self):
        self.parent = {}
        self.names = {}
        self.taken = set()

    def find(self, bit):
        self.parent.setdefault(bit, bit)
        while self.parent[bit] != bit:
            self.parent[bit] = self.parent[self.parent[bit]]
            bit = self.parent[bit]
        return bit

    def join(self, first, second):
        roots = self.find(first), self.find(second)
        if roots[0] == roots[1]:
            return
        # a port or a constant names the merged net, and two of them cannot merge
        named = [root for root in roots if root in self.names or root[0] in CONSTANTS]
        if len(named) > 1:
            raise NetlistError(f"assign joins {bit_name(named[0])} and {bit_name(named[1])}")
        kept, merged = roots if roots[1] not in named else roots[::-1]
        self.parent[merged] = kept

    def claim(self, bit, wanted):
        name = re.sub(r"[^A-Za-z0-9_]", "_", wanted).strip("_").lower() or "net"
        if name in ("0", "vdd", "vss") or name[0].isdigit():
            name = "n_" + name
        unique, count = name, 1
        while unique in self.taken:
            count += 1
            unique = f"{name}_{count}"
        self.taken.add(unique)
        self.names[bit] = unique
        return unique

    def node(self, bit):
        root = self.find(bit)
        if root[0] == "1'b0":
            return "vss"
        if root[0] == "1'b1":
            return "vdd"
        if root not in self.names:
            name, index = root
            self.claim(root, name if index is None else f"{name}_{index}")
        return self.names[root]


def bit_name(bit):
    name, index = bit
    return name if index is None else f"{name}[{index}]"


def port_bits(name, ranges):
    if name not in ranges:
        return [(name, None)]
    high, low = ranges[name]
    step = 1 if high >= low else -1
    return [(name, index) for index in sorted(range(low, high + step, step))]


def convert(text, cell_ports, subckt=None):
    module, ports, directions, ranges, instances, assigns = parse_module(text)
    nets = Nets()

    # name the ports first so that they keep their own names
    port_nodes = []
    for port in ports:
        for bit in port_bits(port, ranges):
            port_nodes.append(nets.claim(bit, port if bit[1] is None else f"{port}_{bit[1]}"))
    for left, right in assigns:
        nets.join(left, right)

    lines = [f".subckt {subckt or module} {' '.join(port_nodes)} vdd vss"]
    names = set()
    for cell, instance, pins in instances:
        if cell not in cell_ports:
            raise NetlistError(f"{instance}: cell {cell} is not in the SPICE library")
        order = cell_ports[cell]
        for pin in pins:
            if pin not in order or pin in SUPPLIES:
                raise NetlistError(f"{instance}: {cell} has no signal pin {pin}")
        nodes = []
        for pin in order:
            if pin in SUPPLIES:
                nodes.append(pin.lower())
            elif pin in pins:
                nodes.append(nets.node(pins[pin]))
            elif pin in OUTPUT_PINS:
                # give an open output a node of its own
                nodes.append(nets.claim(("open", instance + "_" + pin), f"open_{instance}_{pin}"))
            else:
                raise NetlistError(f"{instance}: input {pin} of {cell} is not connected")
        label = re.sub(r"[^A-Za-z0-9_]", "_", instance).strip("_").lower()
        unique, count = label, 1
        while unique in names:
            count += 1
            unique = f"{label}_{count}"
        names.add(unique)
        lines.append(f"x{unique} {' '.join(nodes)} {cell}")
    lines.append(".ends")
    return lines, len(instances)


def wrapped(line, width=100):
    """Split a long SPICE line into continuation lines."""
    out, current = [], ""
    for field in line.split():
        if current and len(current) + 1 + len(field) > width:
            out.append(current)
            current = "+ " + field
        else:
            current = f"{current} {field}" if current else field
    out.append(current)
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="flat Verilog gate netlist")
    parser.add_argument("--cells", required=True, help="SPICE library of the cells")
    parser.add_argument("--name", help="subcircuit name (default: the module's)")
    parser.add_argument("--out", required=True, help="SPICE file to write")
    args = parser.parse_args()
    try:
        lines, count = convert(read_text(args.netlist), read_cell_ports(args.cells), args.name)
    except NetlistError as err:
        print(f"gates_to_spice: {args.netlist}: {err}", file=sys.stderr)
        sys.exit(1)
    with open(args.out, "w") as handle:
        handle.write(f"* {lines[0].split()[1]}, converted from {args.netlist}\n")
        for line in lines:
            handle.write("\n".join(wrapped(line)) + "\n")
    print(f"gates_to_spice: {count} cells written to {args.out}")


if __name__ == "__main__":
    main()
