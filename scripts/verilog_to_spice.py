#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# verilog_to_spice.py    Gate-level Verilog to a kit-cell SPICE subcircuit
# ---------------------------------------------------------------------------

import argparse
import os
import re
import sys

POWER_PINS = {"VPWR": "VPWR", "VGND": "VGND", "VPB": "VPWR", "VNB": "VGND"}

# Output pin names of sky130_fd_sc_hd. Only these may be left open.
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "HI", "LO", "COUT", "SUM", "GCLK"}

TOKEN = re.compile(r"""
    (?P<escaped>\\\S+)
  | (?P<number>\d*'[bBhHdDoO][0-9a-fA-FxXzZ_]+|\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{}.,;:=])
  | (?P<space>\s+)
  | (?P<other>.)
""", re.VERBOSE)


class NetlistError(Exception):
    pass


# ---------------------------------------------------------------------------
# Kit cells
# ---------------------------------------------------------------------------

def read_kit_cells(path):
    cells = {}
    with open(path) as handle:
        lines = handle.read().splitlines()
    index = 0
    while index < len(lines):
        words = lines[index].split()
        index += 1
        if not words or words[0].lower() != ".subckt":
            continue
        while index < len(lines) and lines[index].startswith("+"):
            words += lines[index][1:].split()
            index += 1
        pins = [word for word in words[2:] if "=" not in word]
        cells[words[1]] = pins
    if not cells:
        raise NetlistError(f"{path}: no .subckt found")
    return cells


# ---------------------------------------------------------------------------
# Verilog reader
# ---------------------------------------------------------------------------

def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    tokens = []
    for match in TOKEN.finditer(text):
        kind = match.lastgroup
        if kind == "space":
            continue
        if kind == "other":
            raise NetlistError(f"unexpected character {match.group()!r}")
        value = match.group()
        if kind == "escaped":
            kind, value = "name", value[1:]
        tokens.append((kind, value))
    return tokens


def split_statements(tokens):
    statements, current = [], []
    for token in tokens:
        if token == ("symbol", ";"):
            statements.append(current)
            current = []
        elif token == ("name", "endmodule"):
            if current:
                raise NetlistError("statement not closed before endmodule")
            statements.append([token])
        else:
            current.append(token)
    if current:
        raise NetlistError("text after the last statement")
    return statements


class Module:
    def __init__(self):
        self.name = None
        self.port_order = []
        self.directions = {}
        self.ranges = {}
        self.assigns = []
        self.instances = []

    def bits(self, name):
        if name not in self.ranges:
            raise NetlistError(f"net {name} is not declared")
        span = self.ranges[name]
        if span is None:
            return [(name, None)]
        msb, lsb = span
        step = -1 if msb >= lsb else 1
        return [(name, index) for index in range(msb, lsb + step, step)]


def parse_range(tokens, position):
    if position < len(tokens) and tokens[position] == ("symbol", "["):
        try:
            msb = int(tokens[position + 1][1])
            assert tokens[position + 2] == ("symbol", ":")
            lsb = int(tokens[position + 3][1])
            assert tokens[position + 4] == ("symbol", "]")
        except (IndexError, ValueError, AssertionError):
            raise NetlistError("bad range")
        return (msb, lsb), position + 5
    return None, position


def parse_constant(text):
    match = re.fullmatch(r"(\d*)'([bBhHdDoO])([0-9a-fA-F_]+)", text)
    if not match:
        if text.isdigit():
            return [text == "1"] if text in ("0", "1") else None
        raise NetlistError(f"constant {text} has x or z bits")
    width = int(match.group(1) or 32)
    base = {"b": 2, "o": 8, "d": 10, "h": 16}[match.group(2).lower()]
    value = int(match.group(3).replace("_", ""), base)
    return [bool((value >> bit) & 1) for bit in range(width - 1, -1, -1)]


def parse_expression(module, tokens):
    """Return the bits of an expression, most significant first."""
    position = 0

    def primary():
        nonlocal position
        kind, value = tokens[position]
        position += 1
        if (kind, value) == ("symbol", "{"):
            bits = primary()
            while tokens[position] == ("symbol", ","):
                position += 1
                bits += primary()
            if tokens[position] != ("symbol", "}"):
                raise NetlistError("bad concatenation")
            position += 1
            return bits
        if kind == "number":
            return [("1'b1" if bit else "1'b0", None)
                    for bit in parse_constant(value)]
        if kind != "name":
            raise NetlistError(f"unexpected {value!r} in an expression")
        if position < len(tokens) and tokens[position] == ("symbol", "["):
            first = int(tokens[position + 1][1])
            if tokens[position + 2] == ("symbol", "]"):
                position += 3
                return [(value, first)]
            if tokens[position + 2] != ("symbol", ":") or \
                    tokens[position + 4] != ("symbol", "]"):
                raise NetlistError(f"bad select on {value}")
            last = int(tokens[position + 3][1])
            position += 5
            step = -1 if first >= last else 1
            return [(value, index) for index in range(first, last + step, step)]
        return module.bits(value)

    try:
        bits = primary()
    except IndexError:
        raise NetlistError("expression ends early")
    if position != len(tokens):
        raise NetlistError("unparsed text after an expression")
    return bits


def parse_instance(module, statement):
    cell, name = statement[0][1], statement[1][1]
    if statement[1][0] != "name" or statement[2] != ("symbol", "(") or \
            statement[-1] != ("symbol", ")"):
        raise NetlistError(f"cannot parse instance of {cell}")
    body = statement[3:-1]
    connections = {}
    position = 0
    while position < len(body):
        if body[position] != ("symbol", ".") or body[position + 1][0] != "name":
            raise NetlistError(f"{name}: only named pin connections are read")
        pin = body[position + 1][1]
        if body[position + 2] != ("symbol", "("):
            raise NetlistError(f"{name}: bad connection of {pin}")
        depth, end = 1, position + 3
        while depth:
            if body[end] == ("symbol", "("):
                depth += 1
            elif body[end] == ("symbol", ")"):
                depth -= 1
            end += 1
        inner = body[position + 3:end - 1]
        if inner:
            bits = parse_expression(module, inner)
            if len(bits) != 1:
                raise NetlistError(f"{name}.{pin}: {len(bits)} bits on one pin")
            connections[pin] = bits[0]
        position = end
        if position < len(body):
            if body[position] != ("symbol", ","):
                raise NetlistError(f"{name}: expected a comma after {pin}")
            position += 1
    module.instances.append((cell, name, connections))


def read_verilog(path, top):
    with open(path) as handle:
        statements = split_statements(tokenize(handle.read()))
    module, found = None, None
    for statement in statements:
        head = statement[0][1]
        if head == "module":
            module = Module()
            module.name = statement[1][1]
            module.port_order = [value for kind, value in statement[2:]
                                 if kind == "name"]
        elif module is None:
            raise NetlistError(f"statement outside a module: {head}")
        elif head == "endmodule":
            if module.name == top:
                found = module
            module = None
        elif head in ("input", "output", "inout", "wire"):
            span, position = parse_range(statement, 1)
            names = statement[position:]
            for kind, value in names:
                if kind == "name":
                    module.ranges[value] = span
                    if head != "wire":
                        module.directions[value] = head
                elif value != ",":
                    raise NetlistError(f"bad declaration after {head}")
        elif head == "assign":
            equals = statement.index(("symbol", "="))
            module.assigns.append((parse_expression(module, statement[1:equals]),
                                   parse_expression(module, statement[equals + 1:])))
        elif statement[0][0] == "name" and len(statement) > 2:
            parse_instance(module, statement)
        else:
            raise NetlistError(f"cannot parse statement starting {head!r}")
    if found is None:
        raise NetlistError(f"module {top} not found in {path}")
    return found


# ---------------------------------------------------------------------------
# Net naming
# ---------------------------------------------------------------------------

def port_net(bit):
    name, index = bit
    return name.upper() + ("" if index is None else str(index))


def internal_net(bit):
    name, index = bit
    text = re.sub(r"[^A-Za-z0-9_]", "_", name)
    text = text.strip("_") or "net"
    if not text[0].isalpha():
        text = "n" + text
    return text + ("" if index is None else f"_{index}")


def build_nets(module):
    """Map every bit to one SPICE net, merging bits joined by assign."""
    parent = {}

    def find(bit):
        parent.setdefault(bit, bit)
        while parent[bit] != bit:
            parent[bit] = parent[parent[bit]]
            bit = parent[bit]
        return bit

    for left, right in module.assigns:
        if len(left) != len(right):
            raise NetlistError("assign of unequal widths")
        for a, b in zip(left, right):
            parent[find(a)] = find(b)

    port_bits = {bit for port in module.port_order for bit in module.bits(port)}
    constants = {("1'b0", None): "VGND", ("1'b1", None): "VPWR"}
    names = {}
    members = {}
    for bit in list(parent) + [bit for _, _, c in module.instances for bit in c.values()]:
        members.setdefault(find(bit), set()).add(bit)
    for bit in port_bits:
        members.setdefault(find(bit), set()).add(bit)

    used = {}
    for root, group in members.items():
        fixed = sorted({port_net(bit) for bit in group if bit in port_bits} |
                       {constants[bit] for bit in group if bit in constants})
        if len(fixed) > 1:
            raise NetlistError(f"nets {', '.join(fixed)} are shorted by assign")
        net = fixed[0] if fixed else internal_net(min(group, key=str))
        owner = used.setdefault(net.lower(), root)
        if owner != root:
            raise NetlistError(f"two nets are both named {net}")
        for bit in group:
            names[bit] = net
    return lambda bit: names[find(bit)]


# ---------------------------------------------------------------------------
# SPICE writer
# ---------------------------------------------------------------------------

def write_spice(module, cells, net_of, output, source, verilog):
    ports = [port_net(bit) for port in module.port_order
             for bit in module.bits(port)]
    ports += ["VPWR", "VGND"]
    script = os.path.relpath(os.path.abspath(__file__))
    name = os.path.basename(output)
    lines = [
        "* " + "-" * 75,
        f"* {name:<20s}{module.name} on sky130_fd_sc_hd cells, generated",
        "* " + "-" * 75,
        f"* Generated by {script} from {verilog},",
        f"* which Yosys synthesised from {source}. Do not edit.",
        "",
        f".subckt {module.name} " + " ".join(ports),
    ]
    for cell, instance, connections in module.instances:
        if cell not in cells:
            raise NetlistError(f"cell {cell} ({instance}) is not in the kit SPICE")
        unknown = set(connections) - set(cells[cell])
        if unknown:
            raise NetlistError(f"{instance}: {cell} has no pin {', '.join(sorted(unknown))}")
        nodes = []
        for pin in cells[cell]:
            if pin in connections:
                nodes.append(net_of(connections[pin]))
            elif pin in POWER_PINS:
                nodes.append(POWER_PINS[pin])
            elif pin in OUTPUT_PINS:
                nodes.append(internal_net((f"open_{instance}_{pin}", None)))
            else:
                raise NetlistError(f"{instance}: input {pin} of {cell} is not connected")
        lines.append(f"X{internal_net((instance, None))} " + " ".join(nodes) + f" {cell}")
    lines += [".ends", ""]
    with open(output, "w") as handle:
        handle.write("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", help="gate-level netlist from Yosys")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--top", required=True)
    parser.add_argument("--source", required=True, help="RTL the netlist came from")
    parser.add_argument("--cells", default=os.path.join(
        os.environ.get("PDK_ROOT", "/opt/pdk"),
        "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"))
    args = parser.parse_args()
    try:
        cells = read_kit_cells(args.cells)
        module = read_verilog(args.verilog, args.top)
        net_of = build_nets(module)
        write_spice(module, cells, net_of, args.output, args.source, args.verilog)
    except (NetlistError, OSError) as error:
        if os.path.exists(args.output):
            os.remove(args.output)
        sys.exit(f"verilog_to_spice: {error}")


if __name__ == "__main__":
    main()
