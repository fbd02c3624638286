#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic.py   controller bench and reset test around the model
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

RTL     = os.path.join(ROOT, "rtl", "bgr_ctrl.sv")
MODEL   = os.path.join(ROOT, "rtl", "bgr_model.sv")
GATE    = os.path.join(ROOT, "build", "rtl", "bgr_ctrl.v")
BENCHES = {
    "logic": ("bgr_logic_tb", os.path.join(ROOT, "tests", "logic", "bgr_logic_tb.sv")),
    "reset": ("bgr_reset_tb", os.path.join(ROOT, "tests", "logic", "bgr_reset_tb.sv")),
}
CELLS   = os.path.join("sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")
VARIANTS = ("rtl", "gate")
TIMEOUT = 600                      # seconds, one simulation
SHOWN   = 20                       # FAIL lines repeated from each log

TALLY = re.compile(r"logic: (\d+) passed, (\d+) failed")
RESET = re.compile(r"reset: (\d+) samples, (\d+) unknown outputs")


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Log readers
# ------------------------------------------------------------------------------

def only_line(text, prefix):
    lines = [line.strip() for line in text.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        raise BenchError("expected one line starting %r, found %d" % (prefix, len(lines)))
    return lines[0]


def read_tally(text):
    """(passed, failed) from the logic bench's tally line."""
    line = only_line(text, "logic:")
    match = TALLY.fullmatch(line)
    if not match:
        raise BenchError("unreadable tally line %r" % line)
    passed, failed = int(match.group(1)), int(match.group(2))
    if passed + failed == 0:
        raise BenchError("the logic bench made no checks")
    return passed, failed


def read_reset(text):
    """(samples, unknown outputs) from the reset test's summary line."""
    line = only_line(text, "reset:")
    match = RESET.fullmatch(line)
    if not match:
        raise BenchError("unreadable reset line %r" % line)
    samples, unknowns = int(match.group(1)), int(match.group(2))
    if samples == 0:
        raise BenchError("the reset test judged no samples")
    return samples, unknowns


def judge(kind, status, text):
    """Figure of one finished run: failed checks or unknown outputs."""
    if kind == "logic":
        _, figure = read_tally(text)
    else:
        _, figure = read_reset(text)
    if status != 0:
        raise BenchError("%s run ended with status %d" % (kind, status))
    return figure


def total(figures):
    """Sum over the RTL and gate runs. Every run must have a figure."""
    if not figures or any(figure is None or figure < 0 for figure in figures):
        raise BenchError("missing figure in %r" % (figures,))
    return sum(figures)


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def cell_models(pdk_root):
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    models = [os.path.join(pdk_root, CELLS, name) for name in ("primitives.v", "sky130_fd_sc_hd.v")]
    for path in models:
        if not os.access(path, os.R_OK):
            raise BenchError("kit cell model %s is not readable" % path)
    return models


def gate_netlist(rtl, gate):
    if not os.path.isfile(gate):
        raise BenchError("%s is missing, run: make rtl" % gate)
    if os.path.getmtime(gate) < os.path.getmtime(rtl):
        raise BenchError("%s is older than %s, run: make rtl" % (gate, rtl))
    return gate


def sources(variant, bench, models):
    if variant == "rtl":
        return [], [RTL, MODEL, bench]
    return ["-DGATE", "-DFUNCTIONAL", "-DUNIT_DELAY=#1"], models + [GATE, MODEL, bench]


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def simulate(kind, variant, work, models):
    """Compile and run one bench, returning (status, log text)."""
    top, bench = BENCHES[kind]
    name = "%s_%s" % (variant, kind)
    image = os.path.join(work, name + ".vvp")
    log = os.path.join(work, name + ".log")
    defines, files = sources(variant, bench, models)
    try:
        build = subprocess.run(["iverilog", "-g2012", *defines, "-s", top, "-o", image, *files],
                               capture_output=True, text=True, timeout=TIMEOUT)
        if build.returncode != 0:
            raise BenchError("%s does not compile:\n%s" % (name, build.stderr[-2000:]))
        run = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError as error:
        raise BenchError("missing tool: %s" % error.filename)
    except subprocess.TimeoutExpired:
        raise BenchError("%s did not finish within %d s" % (name, TIMEOUT))
    text = run.stdout + run.stderr
    with open(log, "w") as handle:
        handle.write(text)
    return run.returncode, text


def main():
    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "tests", "logic")
    os.makedirs(work, exist_ok=True)
    figures = {"logic": [], "reset": []}
    try:
        models = cell_models(os.environ.get("PDK_ROOT"))
        gate_netlist(RTL, GATE)
        for variant in VARIANTS:
            for kind in ("logic", "reset"):
                status, text = simulate(kind, variant, work, models)
                failures = [line for line in text.splitlines() if line.startswith("FAIL")]
                for line in failures[:SHOWN]:
                    print("  %s %s" % (variant, line))
                figures[kind].append(judge(kind, status, text))
                summary = only_line(text, kind + ":")
                print("%s %s" % (variant, summary))
        failed = total(figures["logic"])
        unknowns = total(figures["reset"])
    except BenchError as error:
        print("logic bench cannot run: %s" % error)
        return 1

    print("failures = %d" % failed)
    print("reset_unknowns = %d" % unknowns)
    return 0


if __name__ == "__main__":
    sys.exit(main())
