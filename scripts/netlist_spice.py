#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# netlist_spice.py   yosys JSON netlist to kit-cell SPICE subcircuit
# ------------------------------------------------------------------------------

import argparse
import json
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
# JSON netlist reader
# ------------------------------------------------------------------------------

def read_netlist(text):
    try:
        netlist = json.loads(text)
    except ValueError as error:
        raise NetlistError(f"the netlist is not JSON: {error}")
    if not isinstance(netlist, dict) or not isinstance(netlist.get("modules"), dict):
        raise NetlistError("the netlist has no modules")
    return netlist


def is_blackbox(module):
    attributes = module.get("attributes")
    value = attributes.get("blackbox", "0") if isinstance(attributes, dict) else "0"
    return str(value).strip("0") != ""


def field(owner, key, kind, what):
    value = owner.get(key)
    if not isinstance(value, kind):
        raise NetlistError(f"{what} has no {key}")
    return value


def bus_bits(name, entry, what):
    """Verilog bit names of a port or net, in the order of its bits list."""
    bits = field(entry, "bits", list, what)
    if not bits:
        raise NetlistError(f"{what} has no bits")
    offset = entry.get("offset", 0)
    upto = entry.get("upto", 0)
    if len(bits) == 1 and not offset:
        return [name], bits
    indices = range(offset, offset + len(bits))
    if upto:
        indices = reversed(indices)
    return [f"{name}[{index}]" for index in indices], bits


def writer_order(entries):
    """Names in the order of yosys's Verilog writer, hidden ($) before public."""
    return sorted(entries, key=lambda name: name if name.startswith("$") else "\\" + name)


# Hidden nets and cells are numbered as yosys's Verilog writer numbers them,
# so the subcircuit uses the names of build/rtl/bgr_ctrl.v.
def hidden_names(module):
    nets, cells = module["netnames"], module["cells"]
    hidden = [("net", name) for name in writer_order(nets) if nets[name].get("hide_name")]
    hidden += [("cell", name) for name in writer_order(cells) if cells[name].get("hide_name")]

    offset = 0
    public = [name for name in nets if not nets[name].get("hide_name")]
    public += [name for name in cells if not cells[name].get("hide_name")]
    for name in public:
        if re.fullmatch(r"_\d+_?", name):
            offset = max(offset, int(name.strip("_")) + 1)

    digits = 1
    while 10 ** digits < offset + len(hidden):
        digits += 1
    return {key: f"_{offset + count:0{digits}d}_" for count, key in enumerate(hidden)}


# ------------------------------------------------------------------------------
# Net naming
# ------------------------------------------------------------------------------

def spice_node(key):
    node = "n" + re.sub(r"[^A-Za-z0-9_]", "_", key).rstrip("_")
    return node


def build(module, pin_order):
    ports = {verilog: (spice, direction) for spice, verilog, direction in PORTS}
    for key in ("ports", "cells", "netnames"):
        for name, entry in field(module, key, dict, "the module").items():
            if not isinstance(entry, dict):
                raise NetlistError(f"{key} entry {name} is not a JSON object")
    renamed = hidden_names(module)

    # declared ports must match the subcircuit exactly
    declared = {}
    names = {}
    for port, entry in module["ports"].items():
        bits, ids = bus_bits(port, entry, f"port {port}")
        for bit, net in zip(bits, ids):
            if not isinstance(net, int):
                raise NetlistError(f"port {bit} is tied to constant {net}, tie it with a conb cell")
            if net in names:
                raise NetlistError(f"ports {names[net]} and {bit} share a net, buffer it in synthesis")
            declared[bit] = entry.get("direction")
            names[net] = bit
    if extra := sorted(set(declared) - set(ports)):
        raise NetlistError(f"ports not in the subcircuit: {', '.join(extra)}")
    if missing := sorted(set(ports) - set(declared)):
        raise NetlistError(f"subcircuit ports missing from the netlist: {', '.join(missing)}")
    for bit, direction in declared.items():
        if direction != ports[bit][1]:
            raise NetlistError(f"port {bit} is {direction}, expected {ports[bit][1]}")

    # A net keeps its port name, else its first public name, else its number.
    for hide in (0, 1):
        for name in writer_order(module["netnames"]):
            entry = module["netnames"][name]
            if bool(entry.get("hide_name")) != bool(hide):
                continue
            label = renamed.get(("net", name), name)
            bits, ids = bus_bits(label, entry, f"net {name}")
            for bit, net in zip(bits, ids):
                if isinstance(net, int):
                    names.setdefault(net, bit)

    owners = {}

    def node(net, where):
        if isinstance(net, str):
            raise NetlistError(f"constant {net} on {where}, tie it with a conb cell")
        if not isinstance(net, int) or net not in names:
            raise NetlistError(f"{where} is on net {net}, which has no name")
        key = names[net]
        name = ports[key][0] if key in ports else spice_node(key)
        if owners.setdefault(name, key) != key:
            raise NetlistError(f"nets {owners[name]} and {key} both map to node {name}")
        return name

    # instances
    lines = []
    instances = set()
    for cell_name in writer_order(module["cells"]):
        cell = module["cells"][cell_name]
        instance = renamed.get(("cell", cell_name), cell_name)
        kind = field(cell, "type", str, f"cell {instance}")
        if not kind.startswith(PREFIX):
            raise NetlistError(f"{instance} is {kind}, not a {PREFIX} cell")
        if kind not in pin_order:
            raise NetlistError(f"cell {kind} is not in the kit cell SPICE")
        if cell.get("parameters"):
            raise NetlistError(f"parameters on {instance} ({kind}) are not supported")
        short = kind[len(PREFIX):]
        order = pin_order[kind]
        pins = field(cell, "connections", dict, f"cell {instance}")
        for pin in pins:
            if pin not in order or pin in SUPPLY:
                raise NetlistError(f"{kind} has no signal pin {pin} ({instance})")

        nodes = []
        for pin in order:
            bits = pins.get(pin) or []
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
            elif len(bits) == 1:
                nodes.append(node(bits[0], f"pin {pin} of {instance}"))
            elif len(bits) > 1:
                raise NetlistError(f"pin {pin} of {instance} ({kind}) is connected to {len(bits)} bits")
            elif (short, pin) in OPEN_ALLOWED:
                nodes.append(node_open(owners, f"{instance}_{pin}_open"))
            else:
                raise NetlistError(f"pin {pin} of {instance} ({kind}) is unconnected")

        name = "x" + re.sub(r"[^A-Za-z0-9_]", "_", instance)
        if name in instances:
            raise NetlistError(f"instance name {name} is not unique")
        instances.add(name)
        lines.append(" ".join([name] + nodes + [kind]))

    # Every port must reach a device pin.
    used = {word for text in lines for word in text.split()[1:-1]}
    if floating := [spice for spice, _, _ in PORTS if spice not in used]:
        raise NetlistError(f"ports without a connection: {', '.join(floating)}")
    return lines


def node_open(owners, key):
    name = spice_node(key)
    if owners.setdefault(name, key) != key:
        raise NetlistError(f"nets {owners[name]} and {key} both map to node {name}")
    return name


# ------------------------------------------------------------------------------
# Writer
# ------------------------------------------------------------------------------

def subcircuit(netlist, pin_order, top="bgr_ctrl"):
    modules = {name: module for name, module in netlist["modules"].items()
               if not (isinstance(module, dict) and is_blackbox(module))}
    if top not in modules:
        raise NetlistError(f"module {top} not found")
    if len(modules) > 1:
        raise NetlistError("the netlist holds more than one module, flatten it")
    if not isinstance(modules[top], dict):
        raise NetlistError(f"module {top} is not a JSON object")
    lines = build(modules[top], pin_order)
    ports = " ".join(["VDD", "VSS"] + [spice for spice, _, _ in PORTS])
    return [f".subckt {top} {ports}"] + lines + [f".ends {top}"]


def convert(netlist_path, cells_path, spice_path, top="bgr_ctrl"):
    try:
        text = Path(netlist_path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {netlist_path}: {error.strerror}")
    body = subcircuit(read_netlist(text), read_pin_order(cells_path), top)

    rule = "* " + "-" * 78
    header = [rule, f"* {Path(spice_path).name}   controller in kit cells, generated", rule, ""]
    Path(spice_path).parent.mkdir(parents=True, exist_ok=True)
    Path(spice_path).write_text("\n".join(header + body + [""]))
    return len(body) - 2


def main(argv=None):
    kit = os.environ.get("PDK_ROOT", "")
    default_cells = f"{kit}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    parser = argparse.ArgumentParser(description="Write the controller gate netlist as a SPICE subcircuit.")
    parser.add_argument("netlist", nargs="?", default="build/rtl/bgr_ctrl.json",
                        help="yosys JSON netlist")
    parser.add_argument("-o", "--output", default="build/rtl/bgr_ctrl.spice")
    parser.add_argument("--cells", default=default_cells, help="kit cell SPICE with the pin order")
    args = parser.parse_args(argv)

    if not kit and args.cells == default_cells:
        print("netlist_spice: error: PDK_ROOT is not set and --cells is not given", file=sys.stderr)
        return 2
    try:
        count = convert(args.netlist, args.cells, args.output)
    except NetlistError as error:
        print(f"netlist_spice: error: {error}", file=sys.stderr)
        return 1
    print(f"netlist_spice: {count} cells written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
