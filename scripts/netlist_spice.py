#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# netlist_spice.py   gate netlist to kit-cell SPICE subcircuit
# ------------------------------------------------------------------------------

import argparse
import os
import re
import sys
from pathlib import Path

# ------------------------------------------------------------------------------
# Subcircuit ports
# ------------------------------------------------------------------------------

# (SPICE port, Verilog bit, direction), in the order of the .subckt line
PORTS = [
    ("CLK",     "clk",         "input"),
    ("EN",      "en",          "input"),
    ("CORE_OK", "core_ok",     "input"),
    ("HOT17",   "hot17",       "input"),
    ("HOT52",   "hot52",       "input"),
    ("FORCE1",  "force_sel[1]", "input"),
    ("FORCE0",  "force_sel[0]", "input"),
    ("SLOPE3",  "slope[3]",    "input"),
    ("SLOPE2",  "slope[2]",    "input"),
    ("SLOPE1",  "slope[1]",    "input"),
    ("SLOPE0",  "slope[0]",    "input"),
    ("STEP0_2", "step0[2]",    "input"),
    ("STEP0_1", "step0[1]",    "input"),
    ("STEP0_0", "step0[0]",    "input"),
    ("STEP1_2", "step1[2]",    "input"),
    ("STEP1_1", "step1[1]",    "input"),
    ("STEP1_0", "step1[0]",    "input"),
    ("STEP2_2", "step2[2]",    "input"),
    ("STEP2_1", "step2[1]",    "input"),
    ("STEP2_0", "step2[0]",    "input"),
    ("PTAT4",   "ptat_sel[4]", "output"),
    ("PTAT3",   "ptat_sel[3]", "output"),
    ("PTAT2",   "ptat_sel[2]", "output"),
    ("PTAT1",   "ptat_sel[1]", "output"),
    ("PTAT0",   "ptat_sel[0]", "output"),
    ("FB4",     "fb_sel[4]",   "output"),
    ("FB3",     "fb_sel[3]",   "output"),
    ("FB2",     "fb_sel[2]",   "output"),
    ("FB1",     "fb_sel[1]",   "output"),
    ("FB0",     "fb_sel[0]",   "output"),
    ("MEMBER1", "member[1]",   "output"),
    ("MEMBER0", "member[0]",   "output"),
]

SUPPLY = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
PREFIX = "sky130_fd_sc_hd__"

# The unused side of a tie cell is the only pin that may be left open.
OPEN_ALLOWED = {("conb_1", "HI"), ("conb_1", "LO")}


class NetlistError(Exception):
    pass


# ------------------------------------------------------------------------------
# Kit pin order
# ------------------------------------------------------------------------------

def read_pin_order(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read the kit cell SPICE {path}: {error.strerror}")

    text = re.sub(r"\n\+", " ", text)
    pins = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    if not pins:
        raise NetlistError(f"no .subckt found in {path}")
    return pins


# ------------------------------------------------------------------------------
# Verilog reader
# ------------------------------------------------------------------------------

TOKEN = re.compile(r"""
      (?P<space>\s+)
    | (?P<comment>//[^\n]*|/\*.*?\*/)
    | (?P<attr>\(\*.*?\*\))
    | (?P<escaped>\\\S+)
    | (?P<number>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|\d+)
    | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
    | (?P<symbol>[()\[\]{};:,.=#])
    | (?P<operator>[~&|^!+\-*/?<>%])
    """, re.VERBOSE | re.DOTALL)


def tokenize(text):
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"line {line}: cannot parse {text[position:position + 20]!r}")
        kind = match.lastgroup
        value = match.group()
        if kind == "attr":
            raise NetlistError(f"line {line}: attributes are not supported, write with -noattr")
        if kind not in ("space", "comment"):
            if kind == "escaped":
                kind, value = "name", value[1:]
            tokens.append((kind, value, line))
        line += value.count("\n")
        position = match.end()
    return tokens


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        if self.index >= len(self.tokens):
            return ("end", "", self.tokens[-1][2] if self.tokens else 0)
        return self.tokens[self.index]

    def take(self, value=None, kind=None):
        token = self.peek()
        if token[0] == "end":
            raise NetlistError("unexpected end of the netlist")
        if value is not None and token[1] != value:
            raise NetlistError(f"line {token[2]}: expected {value!r}, found {token[1]!r}")
        if kind is not None and token[0] != kind:
            raise NetlistError(f"line {token[2]}: expected a {kind}, found {token[1]!r}")
        self.index += 1
        return token

    def range(self):
        if self.peek()[1] != "[":
            return None
        self.take("[")
        high = int(self.take(kind="number")[1])
        self.take(":")
        low = int(self.take(kind="number")[1])
        self.take("]")
        return (high, low)

    def reference(self):
        """A net bit reference: name, name[index], a constant, or a concatenation."""
        token = self.peek()
        if token[1] == "{":
            raise NetlistError(f"line {token[2]}: concatenation {token[1]} is not supported")
        if token[0] == "number":
            self.take()
            return ("const", token[1], token[2])
        name = self.take(kind="name")[1]
        if self.peek()[1] == "[":
            self.take("[")
            index = int(self.take(kind="number")[1])
            if self.peek()[1] == ":":
                raise NetlistError(f"line {token[2]}: part select of {name} is not supported")
            self.take("]")
            return ("bit", name, index, token[2])
        return ("net", name, token[2])


def parse_verilog(text):
    parser = Parser(tokenize(text))
    modules = []
    while parser.peek()[0] != "end":
        parser.take("module")
        name = parser.take(kind="name")[1]
        module = {"name": name, "wires": {}, "dirs": {}, "cells": [], "assigns": []}
        if parser.peek()[1] == "(":
            parser.take("(")
            while parser.peek()[1] != ")":
                parser.take()
            parser.take(")")
        parser.take(";")

        while parser.peek()[1] != "endmodule":
            keyword, value, line = parser.peek()
            if value in ("input", "output", "inout", "wire"):
                parser.take()
                width = parser.range()
                while True:
                    wire = parser.take(kind="name")[1]
                    module["wires"][wire] = width
                    if value != "wire":
                        module["dirs"][wire] = value
                    if parser.peek()[1] != ",":
                        break
                    parser.take(",")
                parser.take(";")
            elif value == "assign":
                parser.take()
                left = parser.reference()
                parser.take("=")
                right = parser.reference()
                if parser.peek()[1] != ";":
                    raise NetlistError(f"line {line}: assign with an expression is not supported")
                parser.take(";")
                module["assigns"].append((left, right, line))
            elif keyword == "name":
                cell = parser.take()[1]
                if parser.peek()[1] == "#":
                    raise NetlistError(f"line {line}: parameters on {cell} are not supported")
                instance = parser.take(kind="name")[1]
                parser.take("(")
                pins = {}
                while parser.peek()[1] != ")":
                    parser.take(".")
                    pin = parser.take(kind="name")[1]
                    parser.take("(")
                    pins[pin] = None if parser.peek()[1] == ")" else parser.reference()
                    parser.take(")")
                    if parser.peek()[1] == ",":
                        parser.take(",")
                    elif parser.peek()[1] != ")":
                        raise NetlistError(f"line {line}: {instance} needs named pin connections")
                parser.take(")")
                parser.take(";")
                module["cells"].append((cell, instance, pins, line))
            else:
                raise NetlistError(f"line {line}: unsupported statement starting with {value!r}")
        parser.take("endmodule")
        modules.append(module)
    return modules


# ------------------------------------------------------------------------------
# Net naming
# ------------------------------------------------------------------------------

def bit_key(module, reference, line):
    kind = reference[0]
    if kind == "const":
        raise NetlistError(f"line {line}: constant {reference[1]} on a pin, tie it with a conb cell")
    name = reference[1]
    if name not in module["wires"]:
        raise NetlistError(f"line {line}: undeclared net {name}")
    width = module["wires"][name]
    if kind == "bit":
        index = reference[2]
        if width is None or not min(width) <= index <= max(width):
            raise NetlistError(f"line {line}: {name}[{index}] is outside its declaration")
        return f"{name}[{index}]"
    if width is not None and width[0] != width[1]:
        raise NetlistError(f"line {line}: bus {name} connected as a single bit")
    return name if width is None else f"{name}[{width[0]}]"


def spice_node(key):
    node = "n" + re.sub(r"[^A-Za-z0-9_]", "_", key).rstrip("_")
    return node


def build(module, pin_order):
    ports = {verilog: (spice, direction) for spice, verilog, direction in PORTS}

    # declared ports must match the subcircuit exactly
    declared = {}
    for wire, direction in module["dirs"].items():
        width = module["wires"][wire]
        bits = [wire] if width is None else [
            f"{wire}[{index}]" for index in range(min(width), max(width) + 1)]
        for bit in bits:
            declared[bit] = direction
    if extra := sorted(set(declared) - set(ports)):
        raise NetlistError(f"ports not in the subcircuit: {', '.join(extra)}")
    if missing := sorted(set(ports) - set(declared)):
        raise NetlistError(f"subcircuit ports missing from the netlist: {', '.join(missing)}")
    for bit, direction in declared.items():
        if direction != ports[bit][1]:
            raise NetlistError(f"port {bit} is {direction}, expected {ports[bit][1]}")

    # Aliases from plain assigns. Two ports cannot be merged, because the
    # subcircuit would short two of its pins without a device.
    alias = {}

    def find(key):
        while key in alias:
            key = alias[key]
        return key

    for left, right, line in module["assigns"]:
        a = find(bit_key(module, left, line))
        b = find(bit_key(module, right, line))
        if a == b:
            continue
        if a in ports and b in ports:
            raise NetlistError(f"line {line}: assign joins ports {a} and {b}, buffer it in synthesis")
        if a in ports:
            alias[b] = a
        else:
            alias[a] = b

    owners = {}

    def node(key):
        key = find(key)
        name = ports[key][0] if key in ports else spice_node(key)
        if owners.setdefault(name, key) != key:
            raise NetlistError(f"nets {owners[name]} and {key} both map to node {name}")
        return name

    # instances
    lines = []
    names = set()
    for cell, instance, pins, line in module["cells"]:
        if not cell.startswith(PREFIX):
            raise NetlistError(f"line {line}: {instance} is {cell}, not a {PREFIX} cell")
        if cell not in pin_order:
            raise NetlistError(f"line {line}: cell {cell} is not in the kit cell SPICE")
        short = cell[len(PREFIX):]
        order = pin_order[cell]
        for pin in pins:
            if pin not in order or pin in SUPPLY:
                raise NetlistError(f"line {line}: {cell} has no signal pin {pin} ({instance})")

        nodes = []
        for pin in order:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
            elif pins.get(pin) is not None:
                nodes.append(node(bit_key(module, pins[pin], line)))
            elif (short, pin) in OPEN_ALLOWED:
                nodes.append(node(f"{instance}_{pin}_open"))
            else:
                raise NetlistError(f"line {line}: pin {pin} of {instance} ({cell}) is unconnected")

        name = "x" + re.sub(r"[^A-Za-z0-9_]", "_", instance)
        if name in names:
            raise NetlistError(f"line {line}: instance name {name} is not unique")
        names.add(name)
        lines.append(" ".join([name] + nodes + [cell]))

    # Every port must reach a device pin.
    used = {word for text in lines for word in text.split()[1:-1]}
    if floating := [spice for spice, _, _ in PORTS if spice not in used]:
        raise NetlistError(f"ports without a connection: {', '.join(floating)}")
    return lines


# ------------------------------------------------------------------------------
# Writer
# ------------------------------------------------------------------------------

def subcircuit(text, pin_order, top="bgr_ctrl"):
    modules = {module["name"]: module for module in parse_verilog(text)}
    if top not in modules:
        raise NetlistError(f"module {top} not found")
    if len(modules) > 1:
        raise NetlistError("the netlist holds more than one module, flatten it")
    lines = build(modules[top], pin_order)
    ports = " ".join(["VDD", "VSS"] + [spice for spice, _, _ in PORTS])
    return [f".subckt {top} {ports}"] + lines + [f".ends {top}"]


def convert(verilog_path, cells_path, spice_path, top="bgr_ctrl"):
    try:
        text = Path(verilog_path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {verilog_path}: {error.strerror}")
    body = subcircuit(text, read_pin_order(cells_path), top)

    rule = "* " + "-" * 78
    header = [rule, f"* {Path(spice_path).name}   controller in kit cells, generated", rule, ""]
    Path(spice_path).parent.mkdir(parents=True, exist_ok=True)
    Path(spice_path).write_text("\n".join(header + body + [""]))
    return len(body) - 2


def main(argv=None):
    kit = os.environ.get("PDK_ROOT", "")
    default_cells = f"{kit}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    parser = argparse.ArgumentParser(description="Write the controller gate netlist as a SPICE subcircuit.")
    parser.add_argument("verilog", nargs="?", default="build/rtl/bgr_ctrl.v")
    parser.add_argument("-o", "--output", default="build/rtl/bgr_ctrl.spice")
    parser.add_argument("--cells", default=default_cells, help="kit cell SPICE with the pin order")
    args = parser.parse_args(argv)

    if not kit and args.cells == default_cells:
        print("netlist_spice: error: PDK_ROOT is not set and --cells is not given", file=sys.stderr)
        return 2
    try:
        count = convert(args.verilog, args.cells, args.output)
    except NetlistError as error:
        print(f"netlist_spice: error: {error}", file=sys.stderr)
        return 1
    print(f"netlist_spice: {count} cells written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
