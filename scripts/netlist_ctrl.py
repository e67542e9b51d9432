#!/usr/bin/env python3
# ============================================================================
# netlist_ctrl.py   Yosys gate netlist to a SPICE subcircuit
# ============================================================================

import argparse
import os
import re
import sys

RAILS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
LINE_WIDTH = 80


class NetlistError(Exception):
    pass


# ============================================================================
# Kit cell pin orders
# ============================================================================

def read_cell_pins(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read cell library {path}: {error.strerror}")

    # Join continuation lines
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    pins = {}
    for line in lines:
        fields = line.split()
        if len(fields) < 2 or fields[0].lower() != ".subckt":
            continue
        pins[fields[1]] = [f for f in fields[2:] if "=" not in f]
    if not pins:
        raise NetlistError(f"no .subckt found in cell library {path}")
    return pins


# ============================================================================
# Verilog tokens
# ============================================================================

TOKEN = re.compile(r"""
      (?P<space>   \s+ )
    | (?P<comment> //[^\n]* | /\*.*?\*/ | \(\*.*?\*\) )
    | (?P<escaped> \\\S+ )
    | (?P<const>   \d*\s*'[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ?_]+ )
    | (?P<number>  \d+ )
    | (?P<name>    [A-Za-z_][A-Za-z0-9_$]* )
    | (?P<punct>   [()\[\]:;,.{}=#] )
""", re.VERBOSE | re.DOTALL)


class Token:
    def __init__(self, kind, text, line):
        self.kind = kind
        self.text = text
        self.line = line


def tokenize(text, source):
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            snippet = text[position:position + 20].split("\n")[0]
            raise NetlistError(f"{source}:{line}: cannot read '{snippet}'")
        kind = match.lastgroup
        value = match.group()
        if kind not in ("space", "comment"):
            if kind == "escaped":
                kind, value = "name", value[1:]
            tokens.append(Token(kind, value, line))
        line += value.count("\n") if kind in ("space", "comment") else 0
        position = match.end()
    return tokens


# ============================================================================
# Gate netlist parser
# ============================================================================

class Module:
    def __init__(self, name):
        self.name = name
        self.ports = []
        self.directions = {}
        self.ranges = {}
        self.instances = []


class Parser:
    def __init__(self, tokens, source):
        self.tokens = tokens
        self.index = 0
        self.source = source

    def fail(self, message, token=None):
        token = token or self.peek()
        line = token.line if token else "end"
        raise NetlistError(f"{self.source}:{line}: {message}")

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else None

    def take(self):
        token = self.peek()
        if token is None:
            self.fail("unexpected end of file")
        self.index += 1
        return token

    def expect(self, text):
        token = self.take()
        if token.text != text:
            self.fail(f"expected '{text}', found '{token.text}'", token)
        return token

    def name(self):
        token = self.take()
        if token.kind != "name":
            self.fail(f"expected a name, found '{token.text}'", token)
        return token.text

    def number(self):
        token = self.take()
        if token.kind != "number":
            self.fail(f"expected a number, found '{token.text}'", token)
        return int(token.text)

    def at(self, text):
        token = self.peek()
        return token is not None and token.text == text

    # Module
    def module(self):
        self.expect("module")
        module = Module(self.name())
        self.expect("(")
        while not self.at(")"):
            if self.peek() and self.peek().text in ("input", "output", "inout"):
                self.fail("ANSI port declarations are not supported")
            module.ports.append(self.name())
            if not self.at(")"):
                self.expect(",")
        self.expect(")")
        self.expect(";")

        while not self.at("endmodule"):
            token = self.peek()
            if token is None:
                self.fail("missing endmodule")
            if token.text in ("input", "output", "inout", "wire"):
                self.declaration(module)
            elif token.text == "assign":
                self.fail("assign statements are not supported, map them "
                          "to buffer cells")
            elif token.kind == "name" and token.text not in KEYWORDS:
                self.instance(module)
            else:
                self.fail(f"unexpected '{token.text}'")
        self.expect("endmodule")

        if self.peek() is not None:
            self.fail("more than one module, flatten the design")
        return module

    # Declarations
    def declaration(self, module):
        kind = self.take().text
        width = None
        if self.at("["):
            self.take()
            left = self.number()
            self.expect(":")
            right = self.number()
            self.expect("]")
            width = (left, right)

        while True:
            name_token = self.peek()
            name = self.name()
            if kind == "wire":
                if name in module.ranges and module.ranges[name] != width:
                    self.fail(f"'{name}' is declared with two widths",
                              name_token)
                module.ranges[name] = width
            else:
                if name in module.directions:
                    self.fail(f"port '{name}' is declared twice", name_token)
                if name not in module.ports:
                    self.fail(f"'{name}' is declared {kind} but is not in "
                              "the port list", name_token)
                module.directions[name] = kind
                if name in module.ranges and module.ranges[name] != width:
                    self.fail(f"'{name}' is declared with two widths",
                              name_token)
                module.ranges[name] = width
            if self.at(";"):
                break
            self.expect(",")
        self.expect(";")

    # Cell instances
    def instance(self, module):
        cell_token = self.take()
        if self.at("#"):
            self.fail("cell parameters are not supported")
        instance_token = self.peek()
        instance = self.name()
        self.expect("(")
        connections = {}
        while not self.at(")"):
            if not self.at("."):
                self.fail(f"instance '{instance}' connects by position, "
                          "only named pins are supported")
            self.take()
            pin_token = self.peek()
            pin = self.name()
            if pin in connections:
                self.fail(f"pin '{pin}' of '{instance}' is connected twice",
                          pin_token)
            self.expect("(")
            connections[pin] = self.net(instance, pin)
            self.expect(")")
            if not self.at(")"):
                self.expect(",")
        self.expect(")")
        self.expect(";")
        module.instances.append(
            (cell_token.text, instance, connections, instance_token.line))

    def net(self, instance, pin):
        token = self.peek()
        if token is None:
            self.fail("unexpected end of file")
        if token.text == ")":
            self.fail(f"pin '{pin}' of '{instance}' is left open")
        if token.kind in ("const", "number"):
            self.fail(f"pin '{pin}' of '{instance}' is tied to constant "
                      f"{token.text}, map it to a tie cell")
        if token.text == "{":
            self.fail(f"pin '{pin}' of '{instance}' takes a concatenation")
        name = self.name()
        if not self.at("["):
            return (name, None, token.line)
        self.take()
        bit = self.number()
        if self.at(":"):
            self.fail(f"pin '{pin}' of '{instance}' takes a part select")
        self.expect("]")
        return (name, bit, token.line)


KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "reg",
            "assign", "always", "initial", "parameter", "localparam",
            "supply0", "supply1", "tri", "generate", "endgenerate"}


# ============================================================================
# Node names
# ============================================================================

def bits(width):
    if width is None:
        return [None]
    left, right = width
    step = 1 if right >= left else -1
    return list(range(left, right + step, step))


class Nodes:
    def __init__(self, module, source):
        self.module = module
        self.source = source
        self.owner = {rail.lower(): rail for rail in set(RAILS.values())}
        self.names = {}

    def node(self, name, bit, line):
        if name not in self.module.ranges:
            raise NetlistError(f"{self.source}:{line}: '{name}' is not "
                               "declared")
        width = self.module.ranges[name]
        if bit is None and width is not None and width[0] != width[1]:
            raise NetlistError(f"{self.source}:{line}: bus '{name}' is used "
                               "on a single-bit pin")
        if bit is not None and bit not in bits(width):
            raise NetlistError(f"{self.source}:{line}: '{name}[{bit}]' is "
                               "out of range")
        if bit is None and width is not None:
            bit = width[0]

        key = (name, bit)
        if key not in self.names:
            text = name if bit is None else f"{name}_{bit}"
            text = re.sub(r"[^A-Za-z0-9_]", "_", text)
            label = name if bit is None else f"{name}[{bit}]"
            other = self.owner.get(text.lower())
            if other is not None:
                raise NetlistError(f"{self.source}:{line}: '{label}' and "
                                   f"'{other}' both become node '{text}'")
            self.owner[text.lower()] = label
            self.names[key] = text
        return self.names[key]


# ============================================================================
# Conversion
# ============================================================================

def wrap(fields):
    lines = []
    current = fields[0]
    for field in fields[1:]:
        if len(current) + 1 + len(field) > LINE_WIDTH:
            lines.append(current)
            current = "+ " + field
        else:
            current += " " + field
    lines.append(current)
    return lines


def convert(verilog_path, cells_path, expected_ports=None):
    try:
        with open(verilog_path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read {verilog_path}: {error.strerror}")
    source = os.path.basename(verilog_path)

    cell_pins = read_cell_pins(cells_path)
    tokens = tokenize(text, source)
    if not tokens:
        raise NetlistError(f"{source}: empty netlist")
    module = Parser(tokens, source).module()
    nodes = Nodes(module, source)

    # Ports
    port_nodes = list(dict.fromkeys(RAILS.values()))
    for port in module.ports:
        if port not in module.directions:
            raise NetlistError(f"{source}: port '{port}' has no direction")
        for bit in bits(module.ranges[port]):
            port_nodes.append(nodes.node(port, bit, 0))
    if expected_ports is not None and port_nodes != expected_ports:
        raise NetlistError(
            f"{source}: port order is\n  {' '.join(port_nodes)}\n"
            f"but must be\n  {' '.join(expected_ports)}")

    # Instances
    if not module.instances:
        raise NetlistError(f"{source}: module '{module.name}' has no cells")
    instance_owner = {}
    pin_count = {}
    body = []
    for cell, instance, connections, line in module.instances:
        where = f"{source}:{line}"
        if cell not in cell_pins:
            raise NetlistError(f"{where}: unknown cell '{cell}' "
                               f"(instance '{instance}')")
        pins = cell_pins[cell]
        for pin in connections:
            if pin in RAILS:
                raise NetlistError(f"{where}: supply pin '{pin}' of "
                                   f"'{instance}' is connected in the netlist")
            if pin not in pins:
                raise NetlistError(f"{where}: cell '{cell}' has no pin "
                                   f"'{pin}' (instance '{instance}')")

        fields = ["X" + re.sub(r"[^A-Za-z0-9_]", "_", instance)]
        other = instance_owner.get(fields[0].lower())
        if other is not None:
            raise NetlistError(f"{where}: instances '{instance}' and "
                               f"'{other}' both become '{fields[0]}'")
        instance_owner[fields[0].lower()] = instance

        for pin in pins:
            if pin in RAILS:
                fields.append(RAILS[pin])
                continue
            if pin not in connections:
                raise NetlistError(f"{where}: pin '{pin}' of '{instance}' "
                                   f"({cell}) is not connected")
            node = nodes.node(*connections[pin])
            pin_count[node] = pin_count.get(node, 0) + 1
            fields.append(node)
        fields.append(cell)
        body.extend(wrap(fields))

    # Open nets
    for node in port_nodes[2:]:
        if node not in pin_count:
            raise NetlistError(f"{source}: port node '{node}' reaches no cell")
    for node, count in pin_count.items():
        if count < 2 and node not in port_nodes:
            raise NetlistError(f"{source}: net '{node}' reaches only one pin")

    lines = [f"* Generated by netlist_ctrl.py from {source}", ""]
    lines += wrap([".subckt", module.name] + port_nodes)
    lines += body
    lines.append(f".ends {module.name}")
    return "\n".join(lines) + "\n"


# ============================================================================
# Command line
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Convert a Yosys gate netlist of sky130_fd_sc_hd cells "
                    "into a SPICE subcircuit.")
    parser.add_argument("netlist", help="gate netlist from write_verilog")
    parser.add_argument("--cells", required=True,
                        help="SPICE library that holds the kit's cells")
    parser.add_argument("--ports",
                        help="required subcircuit port order, space separated")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)

    expected = args.ports.split() if args.ports is not None else None
    try:
        text = convert(args.netlist, args.cells, expected)
    except NetlistError as error:
        print(f"netlist_ctrl.py: error: {error}", file=sys.stderr)
        return 1

    # Written through a temporary file to avoid leaving half a netlist
    temporary = args.output + ".tmp"
    with open(temporary, "w") as handle:
        handle.write(text)
    os.replace(temporary, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
