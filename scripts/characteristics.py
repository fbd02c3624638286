#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# characteristics.py   datasheet table of every row from a sign-off run
# ------------------------------------------------------------------------------

import argparse
import csv
import glob
import json
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ["tt", "ss_cold", "ff_hot"]

# what each bench simulates
SOURCES = {
    "trim":     "schematic, extracted core",
    "whole":    "schematic, extracted core",
    "hunt":     "schematic, extracted core",
    "psrr":     "schematic, extracted core",
    "loop":     "schematic, extracted core",
    "slowramp": "schematic, extracted core",
    "enstart":  "schematic, extracted core",
    "phase":    "schematic, extracted core",
    "phase_en": "schematic, extracted core",
    "linestep": "schematic, extracted core",
    "resnoise": "kit resistors alone",
    "ripple":   "schematic, extracted core",
    "model":    "model against schematic",
    "ctrl":     "routed netlist in Icarus",
    "logic":    "RTL and gates in Icarus",
    "flow":     "routed layout",
}


class TableError(RuntimeError):
    pass


def rows(config):
    """Every [[spec]] row of a configuration and the files it includes."""
    found = []
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    include = data.get("include", [])
    for path in [include] if isinstance(include, str) else include:
        found += rows(os.path.join(ROOT, path))
    return found + data.get("spec", [])


def values(path):
    """{row: {corner: [values]}} from values.csv."""
    if not os.path.exists(path):
        raise TableError("missing %s" % path)
    result = {}
    with open(path) as handle:
        for record in csv.DictReader(handle):
            try:
                corner = record["where"].split()[0]
                value = float(record["value"])
            except (KeyError, IndexError, ValueError):
                raise TableError("%s: unreadable line %r" % (path, record))
            result.setdefault(record["row"], {}).setdefault(corner, []).append(value)
    return result


def statuses(path):
    if not os.path.exists(path):
        raise TableError("missing %s" % path)
    report = json.load(open(path))
    try:
        items = report["checks"]["spec"]["items"]
    except KeyError:
        raise TableError("%s has no spec items" % path)
    # a failed row on the pending list is open
    return ({item["name"]: "open" if item.get("pending") and item["status"] != "pass" else item["status"]
             for item in items}, report.get("verdict", ""))


FIGURE = re.compile(r"^(\w+) = (\S+)$")


def read_figures(path):
    """Figures 'name = value' in a bench's output, each name with its values.

    Other lines are skipped; a figure that is not a number is an error."""
    if not os.path.exists(path):
        raise TableError("missing bench output %s" % path)
    values = {}
    for line in open(path):
        found = FIGURE.match(line.strip())
        if found:
            try:
                values.setdefault(found.group(1), []).append(float(found.group(2)))
            except ValueError:
                raise TableError("%s: unreadable figure %r" % (path, line.strip()))
    return values


def printed(run, bench, name, corner):
    """Figures a command bench printed at one corner, over its samples.

    Stands in where a row could not be judged because some runs stopped;
    returns (values, runs that printed it, runs)."""
    logs = sorted(glob.glob(os.path.join(run, "spec", bench, corner, "command.log"))
                  + glob.glob(os.path.join(run, "spec", bench, "%s_sample_*" % corner, "command.log")))
    found, runs = [], 0
    for log in logs:
        mine = read_figures(log).get(name, [])
        found += mine
        runs += bool(mine)
    return found, runs, len(logs)


def number(value):
    return "%.5g" % value


def worst(row, found):
    """The figure that the row's bound judges, or the range where it has none or two."""
    if not found:
        return ""
    low, high = min(found), max(found)
    if "max" in row and "min" not in row:
        return number(high)
    if "min" in row and "max" not in row:
        return number(low)
    return number(low) if low == high else "%s to %s" % (number(low), number(high))


def limit(row):
    unit = " " + row["unit"] if row.get("unit") else ""
    if "min" in row and "max" in row:
        return "%g to %g%s" % (row["min"], row["max"], unit)
    if "max" in row:
        return "at most %g%s" % (row["max"], unit)
    if "min" in row:
        return "at least %g%s" % (row["min"], unit)
    return "reported"


def table(config, run):
    measured = values(os.path.join(run, "spec", "values.csv"))
    status, verdict = statuses(os.path.join(run, "report.json"))
    header = ["Row", "Limit", "tt", "ss_cold", "ff_hot", "Netlist", "State"]
    lines = []
    for row in rows(config):
        bench = row["figure"].split(".")[0]
        if bench not in SOURCES:
            raise TableError("row %s: no source named for bench %s" % (row["name"], bench))
        corners = row.get("corners", CORNERS)
        cells = []
        for corner in CORNERS:
            judged = measured.get(row["name"], {}).get(corner, [])
            if corner not in corners:
                cells.append("")
            elif judged:
                cells.append(worst(row, judged))
            elif status.get(row["name"]) != "error":
                cells.append("")
            else:
                found, runs, total = printed(run, bench, row["figure"].split(".", 1)[1], corner)
                cells.append("%s (%d of %d runs)" % (worst(row, found), runs, total)
                             if found else "none")
        state = "stretch" if row.get("stretch") else status.get(row["name"], "not run")
        lines.append([row["name"], limit(row)] + cells + [SOURCES[bench], state])
    widths = [max(len(x) for x in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * w for w in widths)
    out = [rule, "  ".join(h.ljust(w) for h, w in zip(header, widths)).rstrip(), rule]
    out += ["  ".join(c.ljust(w) for c, w in zip(line, widths)).rstrip() for line in lines]
    out.append(rule)
    return out, verdict


def main():
    parser = argparse.ArgumentParser(description="datasheet table of every row")
    parser.add_argument("--config", default=os.path.join(ROOT, "signoff", "bgr.toml"))
    parser.add_argument("--run", default=os.path.join(ROOT, "build", "signoff", "bgr"))
    parser.add_argument("--commit", required=True, help="commit of the sign-off run")
    parser.add_argument("-o", "--output", default=os.path.join(ROOT, "doc", "characteristics.rst"))
    args = parser.parse_args()
    lines, verdict = table(args.config, args.run)
    text = [".. Generated by scripts/characteristics.py from the sign-off run of",
            "   commit %s (verdict %s); do not edit." % (args.commit, verdict), ""] + lines
    with open(args.output, "w") as handle:
        handle.write("\n".join(text) + "\n")
    print("wrote %s" % args.output)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (TableError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print("characteristics failed: %r" % (error,), file=sys.stderr)
        sys.exit(1)
