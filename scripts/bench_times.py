#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# bench_times.py   wall and CPU time per bench of a sign-off run
# ------------------------------------------------------------------------------

import argparse
import glob
import json
import os
import subprocess
import sys

CPU_FILE = "ngspice_cpu.txt"


class TimeError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def check_seconds(folder):
    """{check: wall seconds} from the report.json of a run folder; a signoff sim folder has none."""
    path = os.path.join(folder, "report.json")
    if not os.path.exists(path):
        return {}
    try:
        report = json.load(open(path))
        checks = report["checks"]
        return {name: float(result["seconds"]) for name, result in checks.items()}
    except (ValueError, KeyError, TypeError) as error:
        raise TimeError("%s: unreadable report (%s)" % (path, error))


def born(path):
    """Creation time of a file, or None where the file system keeps none."""
    result = subprocess.run(["stat", "-c", "%W", path], capture_output=True, text=True)
    try:
        seconds = float(result.stdout.strip())
    except ValueError:
        return None
    return seconds if result.returncode == 0 and seconds > 0 else None


def tool_seconds(run):
    """Wall seconds of every tool log in a run folder.

    signoff writes the .cmd file before a run waits for a core, and opens the
    log when the tool starts, so a run is timed from the log's creation where
    the file system records it."""
    commands = sorted(glob.glob(os.path.join(run, "*.log.cmd")))
    if not commands:
        raise TimeError("%s: no tool log" % run)
    total = 0.0
    for command in commands:
        log = command[:-len(".cmd")]
        if not os.path.exists(log):
            raise TimeError("%s: %s has no log" % (run, os.path.basename(command)))
        start = born(log)
        seconds = os.path.getmtime(log) - (os.path.getmtime(command) if start is None else start)
        if seconds < 0:
            raise TimeError("%s: log older than its command" % log)
        total += seconds
    return total


def cpu_seconds(run):
    """ngspice processor seconds of a command bench run, or None where none were logged."""
    path = os.path.join(run, CPU_FILE)
    if not os.path.exists(path):
        return None
    total = 0.0
    for number, line in enumerate(open(path), 1):
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError
            seconds = float(fields[1])
        except ValueError:
            raise TimeError("%s:%d: unreadable line %r" % (path, number, line.strip()))
        if seconds < 0:
            raise TimeError("%s:%d: negative time" % (path, number))
        total += seconds
    return total


def bench_table(spec):
    """{bench: [runs, wall, longest, cpu or None]} over the run folders of a spec folder."""
    table = {}
    for bench in sorted(os.listdir(spec)):
        folder = os.path.join(spec, bench)
        if not os.path.isdir(folder):
            continue
        runs = sorted(r for r in glob.glob(os.path.join(folder, "*")) if os.path.isdir(r))
        if not runs:
            raise TimeError("%s: no runs" % folder)
        walls = [tool_seconds(run) for run in runs]
        cpus = [cpu_seconds(run) for run in runs]
        cpu = None if all(c is None for c in cpus) else sum(c for c in cpus if c is not None)
        table[bench] = [len(runs), sum(walls), max(walls), cpu]
    return table


def collect(folder):
    """Check times and bench tables of a run and of each planted fault."""
    if not os.path.isdir(folder):
        raise TimeError("no folder %s" % folder)
    checks = check_seconds(folder)
    parts = []
    spec = os.path.join(folder, "spec")
    if os.path.isdir(spec):
        parts.append(("main", bench_table(spec)))
    for fault in sorted(glob.glob(os.path.join(folder, "faults", "*", "run"))):
        spec = os.path.join(fault, "spec")
        if os.path.isdir(spec):
            parts.append((os.path.basename(os.path.dirname(fault)), bench_table(spec)))
    if not parts:
        raise TimeError("%s: no spec runs" % folder)
    return checks, parts


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def markdown(checks, parts):
    lines = []
    if checks:
        lines = ["| Check | Wall (s) |", "|---|---:|"]
        lines += ["| %s | %.0f |" % (name, seconds) for name, seconds in checks.items()] + [""]
    lines += ["| Run | Bench | Runs | Wall (s) | Longest run (s) | ngspice CPU (s) |",
              "|---|---|---:|---:|---:|---:|"]
    for part, table in parts:
        for bench, (runs, wall, longest, cpu) in sorted(table.items(), key=lambda item: -item[1][1]):
            shown = "not logged" if cpu is None else "%.0f" % cpu
            lines.append("| %s | %s | %d | %.0f | %.0f | %s |" % (part, bench, runs, wall, longest, shown))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wall and CPU time per bench of a sign-off run.")
    parser.add_argument("folder", nargs="?", default="build/signoff/bgr")
    parser.add_argument("-o", "--output")
    args = parser.parse_args(argv)
    try:
        text = markdown(*collect(args.folder))
    except TimeError as error:
        print("bench_times: %s" % error, file=sys.stderr)
        return 1
    if args.output:
        with open(args.output, "w") as handle:
            handle.write(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
