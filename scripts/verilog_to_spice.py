#!/usr/bin/env python3
# ============================================================================
# verilog_to_spice.py : mapped gate netlist to a SPICE subcircuit
# ============================================================================
"""Usage: python3 scripts/verilog_to_spice.py IN.v OUT.spice"""

import os
import re
import sys
from pathlib import Path

KIT_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SUPPLIES = {"VDD": "vddd", "VSS": "vss"}

# SPICE node names are case-insensitive, and 0 and gnd are global ground
RESERVED = {"vddd", "vss", "0", "gnd"}
RESET_PIN = "RESET_B"
RESET_STATE = {"Q": "0", "Q_N": "{vddd}"}

UNSUPPORTED = {
    "always", "initial", "reg", "parameter", "localparam", "defparam", "generate",
    "function", "task", "tri", "supply0", "supply1", "specify", "primitive",
}


class ConversionError(Exception):
    pass


# ----------------------------------------------------------------------------
# Kit cells
# ----------------------------------------------------------------------------

def read_cells(path):
    """Pin order of every subcircuit in the kit's SPICE file."""
    try:
        text = path.read_text()
    except OSError as error:
        raise ConversionError(f"cannot read the kit's cell SPICE {path}: {error.strerror}")

    # Join continuation lines
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    cells = {}
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            cells[words[1]] = [word for word in words[2:] if "=" not in word]
    if not cells:
        raise ConversionError(f"no .subckt found in {path}")
    return cells


# ----------------------------------------------------------------------------
# Verilog tokens
# ----------------------------------------------------------------------------

TOKEN = re.compile(r"""
      (?P<space>\s+)
    | (?P<comment>//[^\n]*|/\*.*?\*/)
    | (?P<escaped>\\\S+)
    | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
    | (?P<number>\d+'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ?_]+|\d+)
    | (?P<symbol>[()\[\];,.:{}=#])
""", re.S | re.X)


class Token:
    def __init__(self, kind, text, line):
        self.kind = kind
        self.text = text
        self.line = line

    def __repr__(self):
        return repr(self.text)


def tokenize(text, source):
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            snippet = text[position:].split("\n", 1)[0][:40]
            raise ConversionError(f"{source}:{line}: cannot parse near '{snippet}'")
        kind = match.lastgroup
        value = match.group()
        if kind == "escaped":
            tokens.append(Token("name", value[1:], line))
        elif kind not in ("space", "comment"):
            tokens.append(Token(kind, value, line))
        line += value.count("\n")
        position = match.end()
    tokens.append(Token("end", "end of file", line))
    return tokens


# ----------------------------------------------------------------------------
# Verilog netlist
# ----------------------------------------------------------------------------

class Module:
    def __init__(self, name):
        self.name = name
        self.ports = []         # names in header order
        self.directions = {}    # port name to direction
        self.ranges = {}        # net name to (msb, lsb), or None for a scalar
        self.instances = []     # (cell, name, {pin: (net, index) or None}, line)


class Parser:
    def __init__(self, tokens, source):
        self.tokens = tokens
        self.source = source
        self.position = 0

    # Token helpers
    def peek(self):
        return self.tokens[self.position]

    def take(self):
        token = self.tokens[self.position]
        self.position += 1
        return token

    def fail(self, token, message):
        raise ConversionError(f"{self.source}:{token.line}: {message}")

    def expect(self, text):
        token = self.take()
        if token.text != text or token.kind not in ("symbol", "name"):
            self.fail(token, f"cannot parse: expected '{text}', found '{token.text}'")
        return token

    def name(self):
        token = self.take()
        if token.kind != "name":
            self.fail(token, f"cannot parse: expected a name, found '{token.text}'")
        return token.text

    def integer(self):
        token = self.take()
        if token.kind != "number" or not token.text.isdigit():
            self.fail(token, f"cannot parse: expected an index, found '{token.text}'")
        return int(token.text)

    # Grammar
    def modules(self):
        modules = []
        while self.peek().kind != "end":
            token = self.take()
            if token.text != "module":
                self.fail(token, f"cannot parse: expected 'module', found '{token.text}'")
            modules.append(self.module())
        return modules

    def module(self):
        module = Module(self.name())
        self.expect("(")
        if self.peek().text != ")":
            module.ports.append(self.name())
            while self.peek().text == ",":
                self.take()
                module.ports.append(self.name())
        self.expect(")")
        self.expect(";")

        while True:
            token = self.peek()
            if token.text == "endmodule":
                self.take()
                break
            if token.kind == "end":
                self.fail(token, "cannot parse: missing 'endmodule'")
            if token.text == "assign":
                self.fail(token, "assign found: synthesis must leave no assign between nets "
                                 "(insert a buffer instead)")
            if token.text in UNSUPPORTED:
                self.fail(token, f"cannot parse: '{token.text}' has no place in a mapped netlist")
            if token.text in ("input", "output", "inout", "wire"):
                self.declaration(module)
            else:
                self.instance(module)

        for port in module.ports:
            if port not in module.directions:
                raise ConversionError(f"{self.source}: port '{port}' has no direction")
        return module

    def declaration(self, module):
        keyword = self.take()
        width = None
        if self.peek().text == "[":
            self.take()
            msb = self.integer()
            self.expect(":")
            lsb = self.integer()
            self.expect("]")
            width = (msb, lsb)
        while True:
            name = self.name()
            if name in module.ranges and module.ranges[name] != width:
                self.fail(keyword, f"'{name}' declared twice with different widths")
            module.ranges[name] = width
            if keyword.text != "wire":
                if name not in module.ports:
                    self.fail(keyword, f"'{name}' declared {keyword.text} but not in the port list")
                module.directions[name] = keyword.text
            separator = self.take()
            if separator.text == ";":
                break
            if separator.text != ",":
                self.fail(separator, f"cannot parse: expected ',' or ';', found '{separator.text}'")

    def instance(self, module):
        cell_token = self.peek()
        cell = self.name()
        if self.peek().text == "#":
            self.fail(self.peek(), f"cannot parse: parameters on instance of '{cell}'")
        name = self.name()
        self.expect("(")
        connections = {}
        if self.peek().text != ")":
            while True:
                dot = self.take()
                if dot.text != ".":
                    self.fail(dot, f"cannot parse: instance '{name}' needs named connections (.PIN(net))")
                pin_token = self.peek()
                pin = self.name()
                if pin in connections:
                    self.fail(pin_token, f"pin {pin} of instance '{name}' connected twice")
                self.expect("(")
                connections[pin] = self.reference(module, name, pin)
                self.expect(")")
                if self.peek().text != ",":
                    break
                self.take()
        self.expect(")")
        self.expect(";")
        module.instances.append((cell, name, connections, cell_token.line))

    def reference(self, module, instance, pin):
        token = self.peek()
        if token.text == ")":
            return None
        if token.kind != "name":
            self.fail(token, f"pin {pin} of instance '{instance}' must connect a net, found '{token.text}'")
        net = self.name()
        if net not in module.ranges:
            self.fail(token, f"net '{net}' of instance '{instance}' is not declared")
        width = module.ranges[net]
        if self.peek().text == "[":
            self.take()
            index = self.integer()
            if self.peek().text == ":":
                self.fail(token, f"part select of '{net}' on pin {pin} of instance '{instance}'")
            self.expect("]")
            if width is None or not min(width) <= index <= max(width):
                self.fail(token, f"'{net}[{index}]' is out of range")
            return (net, index)
        if width is not None:
            if width[0] != width[1]:
                self.fail(token, f"bus '{net}' on the single-bit pin {pin} of instance '{instance}'")
            return (net, width[0])
        return (net, None)


# ----------------------------------------------------------------------------
# SPICE names
# ----------------------------------------------------------------------------

def plain(name, index=None):
    text = re.sub(r"\[(\d+)\]", r"\1", name)
    if index is not None:
        text += str(index)
    text = re.sub(r"[^A-Za-z0-9_]", "_", text)
    if not text or text[0].isdigit():
        text = "n" + text
    return text


class Names:
    """Unique SPICE names, compared without case."""

    def __init__(self, reserved=()):
        self.taken = set(reserved)

    def add(self, text, rename=True):
        candidate = text
        suffix = 0
        while candidate.lower() in self.taken:
            if not rename:
                return None
            suffix += 1
            candidate = f"{text}_{suffix}"
        self.taken.add(candidate.lower())
        return candidate


def bits(module, net):
    width = module.ranges[net]
    if width is None:
        return [(net, None)]
    return [(net, index) for index in range(min(width), max(width) + 1)]


# ----------------------------------------------------------------------------
# Conversion
# ----------------------------------------------------------------------------

def convert(module, cells, source):
    names = Names(RESERVED)
    nodes = {}

    # Ports keep their flattened names, or the interface would change
    port_nodes = []
    for port in module.ports:
        for bit in bits(module, port):
            node = names.add(plain(*bit), rename=False)
            if node is None:
                raise ConversionError(f"{source}: port bit {bit} clashes with a supply "
                                      f"or another port as '{plain(*bit)}'")
            nodes[bit] = node
            port_nodes.append(node)

    # Internal nets, names that are already plain first
    internal = [bit for net in module.ranges if net not in module.directions for bit in bits(module, net)]
    for bit in sorted(internal, key=lambda bit: plain(*bit) != bit[0]):
        nodes[bit] = names.add(plain(*bit))

    instance_names = Names()
    lines = [f".subckt {module.name} vddd vss {' '.join(port_nodes)}"]
    for cell, name, connections, line in module.instances:
        where = f"{source}:{line}: instance '{name}'"
        if cell not in cells:
            raise ConversionError(f"{where}: unknown cell '{cell}' (not in the kit's cell SPICE)")
        pins = cells[cell]
        for pin in connections:
            if pin in SUPPLIES:
                raise ConversionError(f"{where}: supply pin {pin} must not be connected in the netlist")
            if pin not in pins:
                raise ConversionError(f"{where}: cell {cell} has no pin {pin}")
        missing = [pin for pin in pins
                   if pin not in SUPPLIES and connections.get(pin) is None]
        if missing:
            raise ConversionError(f"{where}: pin {', '.join(missing)} of {cell} unconnected")

        terminals = [SUPPLIES[pin] if pin in SUPPLIES else nodes[connections[pin]] for pin in pins]
        lines.append(f"X{instance_names.add(plain(name))} {' '.join(terminals)} {cell}")

    # Reset state of the flip-flops
    # trst_n, pulled low inside the macro, clears every flop at power-up, as the
    # powerup bench shows. Each flop's outputs are given that state as a
    # nodeset, so the operating point starts there and does not fall back to a
    # transient ramp that leaves storage nodes undecided.
    nodesets = []
    for cell, name, connections, line in module.instances:
        if RESET_PIN in cells[cell]:
            nodesets += [f"v({nodes[connections[pin]]})={value}"
                         for pin, value in RESET_STATE.items() if connections.get(pin) is not None]
    if nodesets:
        lines.append(f".nodeset {' '.join(nodesets)}")

    lines.append(f".ends {module.name}")
    return lines


def main(arguments):
    if len(arguments) != 2:
        raise ConversionError(__doc__)
    source, target = Path(arguments[0]), Path(arguments[1])

    kit_root = os.environ.get("PDK_ROOT")
    if not kit_root:
        raise ConversionError("PDK_ROOT is not set")
    kit_spice = Path(kit_root).resolve() / KIT_SPICE
    cells = read_cells(kit_spice)

    try:
        text = source.read_text()
    except OSError as error:
        raise ConversionError(f"cannot read {source}: {error.strerror}")

    modules = Parser(tokenize(text, source), source).modules()
    if len(modules) != 1:
        raise ConversionError(f"{source}: expected exactly one module, found {len(modules)}")
    body = convert(modules[0], cells, source)

    header = [
        f"* Generated by scripts/verilog_to_spice.py from {source}. Do not edit.",
        f".include {kit_spice}",
        "",
    ]
    target.parent.mkdir(parents=True, exist_ok=True)
    partial = target.with_name(target.name + ".partial")
    partial.write_text("\n".join(header + body) + "\n")
    partial.replace(target)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ConversionError as error:
        print(f"verilog_to_spice.py: error: {error}", file=sys.stderr)
        sys.exit(1)
