#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# sdf_netlist.py   gate netlist with the cell delays of an SDF
# ------------------------------------------------------------------------------
"""Write a copy of a gate netlist in which every cell output passes a
continuous assignment with the rise and fall delay of that output in an SDF
from OpenSTA. The kit's functional models carry no specify blocks, so the
delays cannot be annotated in the simulator. Each output takes the longest of
its arcs (--pick max, slow corner) or the shortest (--pick min, fast corner).
Interconnect delays are left out.
"""

import argparse
import re
import sys


class SdfError(ValueError):
    pass


# ------------------------------------------------------------------------------
# SDF reader
# ------------------------------------------------------------------------------

def tokens(text):
    """Parentheses, quoted strings and words, with backslash escapes kept."""
    found = []
    k = 0
    while k < len(text):
        char = text[k]
        if char.isspace():
            k += 1
        elif char in "()":
            found.append(char)
            k += 1
        elif char == '"':
            end = text.find('"', k + 1)
            if end < 0:
                raise SdfError("unterminated string")
            found.append(text[k:end + 1])
            k = end + 1
        else:
            start = k
            while k < len(text) and not text[k].isspace() and text[k] not in '()"':
                k += 2 if text[k] == "\\" else 1
            found.append(text[start:k])
    return found


def tree(text):
    """Nested lists of an S-expression text."""
    stack = [[]]
    for token in tokens(text):
        if token == "(":
            stack.append([])
        elif token == ")":
            if len(stack) < 2:
                raise SdfError("unbalanced ')'")
            done = stack.pop()
            stack[-1].append(done)
        else:
            stack[-1].append(token)
    if len(stack) != 1 or len(stack[0]) != 1 or not isinstance(stack[0][0], list):
        raise SdfError("unbalanced parentheses or no DELAYFILE")
    return stack[0][0]


def unescape(name):
    return re.sub(r"\\(.)", r"\1", name)


UNITS  = {"1ns": 1.0, "100ps": 0.1, "10ps": 0.01, "1ps": 0.001}
CLOCKS = {"CLK", "CLK_N", "GATE", "GATE_N"}


def value(triple, pick, scale):
    """One end of an SDF value (min:typ:max) in ns, None for an empty value."""
    if not triple:
        return None
    if len(triple) != 1:
        raise SdfError("odd delay value %r" % (triple,))
    fields = [f for f in triple[0].split(":") if f != ""]
    if not fields:
        raise SdfError("delay value without a number: %r" % triple[0])
    try:
        numbers = [float(f) for f in fields]
    except ValueError:
        raise SdfError("unreadable delay value %r" % triple[0])
    return scale * (max(numbers) if pick == "max" else min(numbers))


def read_delays(text, pick):
    """{(instance, output pin): (rise ns, fall ns)}, the worst or best arc of each."""
    root = tree(text)
    if not root or root[0] != "DELAYFILE":
        raise SdfError("not a DELAYFILE")
    scale = 1.0
    arcs = {}
    for entry in root[1:]:
        if not isinstance(entry, list) or not entry:
            continue
        if entry[0] == "TIMESCALE":
            unit = "".join(entry[1:])
            if unit not in UNITS:
                raise SdfError("timescale %s not handled" % unit)
            scale = UNITS[unit]
        if entry[0] != "CELL":
            continue
        instance = None
        for part in entry[1:]:
            if isinstance(part, list) and part and part[0] == "INSTANCE":
                instance = unescape(part[1]) if len(part) > 1 else ""
        if instance is None:
            raise SdfError("CELL without INSTANCE")
        for arc in iopaths(entry):
            if len(arc) == 4:
                arc = arc + [arc[3]]
            if len(arc) != 5:
                raise SdfError("%s: IOPATH with %d fields" % (instance, len(arc)))
            source = arc[1][-1] if isinstance(arc[1], list) else arc[1]
            timing = (value(arc[3], pick, scale), value(arc[4], pick, scale))
            arcs.setdefault((instance, arc[2]), []).append((source in CLOCKS, timing))

    # A flip-flop output takes its clock arcs only. OpenSTA writes the
    # asynchronous set arc of dfstp with zero delay.
    delays = {}
    for key, found in arcs.items():
        clocked = [timing for is_clock, timing in found if is_clock]
        rise = fall = None
        for timing in clocked or [timing for _, timing in found]:
            rise = better(timing[0], rise, pick)
            fall = better(timing[1], fall, pick)
        delays[key] = (rise, fall)
    if not delays:
        raise SdfError("no IOPATH in the SDF")

    # An edge that no arc gives (a reset only clears) takes the other one.
    for key, (rise, fall) in delays.items():
        if rise is None and fall is None:
            raise SdfError("%s %s: no delay in any arc" % key)
        delays[key] = (fall if rise is None else rise, rise if fall is None else fall)
    return delays


def better(one, other, pick):
    if one is None or other is None:
        return other if one is None else one
    return max(one, other) if pick == "max" else min(one, other)


def iopaths(node):
    for part in node:
        if isinstance(part, list) and part:
            if part[0] == "IOPATH":
                yield part
            else:
                yield from iopaths(part)


# ------------------------------------------------------------------------------
# Netlist writer
# ------------------------------------------------------------------------------

INSTANCE = re.compile(r"^(\s*)(sky130_\w+)\s+(\\\S+\s|\S+)\s*\((.*?)\);", re.S | re.M)
PIN = re.compile(r"\.(\w+)\(\s*(\\\S+\s|[^()\s]*)\s*\)")


def annotate(netlist, delays):
    """The netlist text with a delayed assignment behind every cell output,
    and the number of those assignments."""
    wires, assigns = [], []
    seen = set()

    def instance(found):
        indent, cell, name, body = found.groups()
        plain = name.strip().lstrip("\\")
        seen.add(plain)

        def pin(connection):
            port, net = connection.group(1), connection.group(2).strip()
            key = (plain, port)
            if key not in delays or not net:
                return connection.group(0)
            raw = "sdf_%d" % (len(wires) + 1)
            rise, fall = delays[key]
            wires.append("    wire %s;" % raw)
            target = net + " " if net.startswith("\\") else net
            assigns.append("    assign #(%.3f, %.3f) %s = %s;" % (rise, fall, target, raw))
            return ".%s(%s)" % (port, raw)

        return "%s%s %s(%s);" % (indent, cell, name if name.endswith(" ") else name + " ",
                                 PIN.sub(pin, body))

    text = INSTANCE.sub(instance, netlist)
    missing = sorted(set(name for name, _ in delays) - seen)
    if missing:
        raise SdfError("%d SDF instances not in the netlist, first %s" % (len(missing), missing[0]))
    module = text.find("module ")
    if module < 0 or text.count("endmodule") != 1:
        raise SdfError("netlist must hold exactly one module")
    header = text.index(";", module) + 1
    text = text[:header] + "\n" + "\n".join(wires) + text[header:]
    end = text.rindex("endmodule")
    return text[:end] + "\n".join(assigns) + "\n" + text[end:], len(assigns)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("sdf")
    parser.add_argument("netlist")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--pick", choices=("max", "min"), required=True)
    options = parser.parse_args()
    try:
        delays = read_delays(open(options.sdf).read(), options.pick)
        text, count = annotate(open(options.netlist).read(), delays)
    except (OSError, SdfError) as error:
        print("sdf_netlist: %s" % error, file=sys.stderr)
        return 1
    with open(options.output, "w") as handle:
        handle.write(text)
    print("sdf_netlist: %d cell outputs delayed" % count)
    return 0


if __name__ == "__main__":
    sys.exit(main())
