#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# review_runs.py   design review runs through signoff sim
# ------------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FOLDER = os.path.join("build", "dev")
CONFIG = os.path.join(FOLDER, "review.toml")

# Three sigma of the core amplifier's input offset. The review_vos deck gives
# sigma 0.44 mV over 40 samples at tt (schematic).
OFFSET_MV = 1.3

WHOLE_CELLS = '["bgr_core", "bgr_strings", "bgr_amp", "bgr_coreamp", "bgr_cmp", "bgr_startup", "bgr_ctrl"]'
TRIM_CELLS = '["bgr_core", "bgr_strings", "bgr_amp", "bgr_coreamp", "bgr_cmp", "bgr_startup"]'

BENCHES = {
    "review_offset_plus":  ("offset %g" % OFFSET_MV, WHOLE_CELLS),
    "review_offset_minus": ("offset %g" % -OFFSET_MV, WHOLE_CELLS),
    "review_skew_0":       ("skew 0", WHOLE_CELLS),
    "review_skew_50":      ("skew 50", WHOLE_CELLS),
    "review_skew_100":     ("skew 100", WHOLE_CELLS),
    "review_skew_early":   ("skew -50", WHOLE_CELLS),
    "review_direct":       ("direct", TRIM_CELLS),
}

RUNS = [
    ("review_vos", "tt"),
    ("review_skew_50", "ff_hot"),
    ("review_offset_plus", "tt"),
    ("review_offset_minus", "tt"),
    ("review_skew_0", "ff_hot"),
    ("review_skew_100", "ff_hot"),
    ("review_direct", "ff_hot"),
    ("review_offset_plus", "ss_cold"),
    ("review_offset_minus", "ss_cold"),
    ("review_offset_plus", "ff_hot"),
    ("review_offset_minus", "ff_hot"),
    ("review_skew_early", "ff_hot"),
]

PARALLEL = 2


def config_text():
    """signoff/bgr.toml with the review benches added."""
    text = open(os.path.join(ROOT, "signoff", "bgr.toml")).read()
    text += "\n# " + "-" * 75 + "\n# Review runs\n# " + "-" * 75 + "\n"
    text += ('\n[[bench]]\nname = "review_vos"\ndeck = "benches/review_vos.sp"\n'
             '\n[[spec]]\nname    = "review_vos"\nfigure  = "review_vos.vos_mv"\nmax     = 10\n'
             'unit    = "mV"\ncorners = ["tt"]\nsamples = 64\nstretch = true\n')
    for name, (arguments, cells) in BENCHES.items():
        text += ('\n[[bench]]\nname    = "%s"\ncommand = "python3 benches/review_bench.py %s"\n'
                 'cell    = %s\nminutes = 40\n' % (name, arguments, cells))
    return text


def active():
    """signoff sim runs on the review configuration, from any driver."""
    listing = subprocess.run(["ps", "-eo", "args"], capture_output=True, text=True).stdout
    return sum(1 for line in listing.splitlines() if " sim %s " % CONFIG in line)


def start(signoff, bench, corner):
    out = os.path.join(FOLDER, "runs", "%s_%s" % (bench, corner))
    log = open(out + ".log", "w")
    command = [signoff, "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", out]
    return subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT), out


def figures(out):
    """name = value lines of a run's own logs."""
    found = []
    for folder, _, files in sorted(os.walk(os.path.join(ROOT, out))):
        for name in sorted(files):
            if name in ("command.log", "run.log"):
                text = open(os.path.join(folder, name), errors="replace").read()
                found += re.findall(r"^([a-z_0-9]+) = (\S+)$", text, re.M)
    return found


def summary(found):
    """One line a figure; a figure of many samples as its spread."""
    values = {}
    for name, value in found:
        values.setdefault(name, []).append(value)
    lines = []
    for name, seen in values.items():
        if len(seen) <= 3:
            lines += ["%s = %s" % (name, value) for value in seen]
            continue
        numbers = [float(v) for v in seen]
        mean = sum(numbers) / len(numbers)
        sigma = (sum((v - mean) ** 2 for v in numbers) / (len(numbers) - 1)) ** 0.5
        lines.append("%s: %d samples, mean %.4g, sigma %.4g, %.4g to %.4g"
                     % (name, len(numbers), mean, sigma, min(numbers), max(numbers)))
    return lines


def main():
    parser = argparse.ArgumentParser(description="design review runs")
    parser.add_argument("--signoff", default=os.environ.get("SIGNOFF", "signoff"))
    parser.add_argument("--runs", nargs="*", help="BENCH:CORNER pairs in place of the full list")
    parser.add_argument("--parallel", type=int, default=PARALLEL, help="runs at once")
    args = parser.parse_args()

    os.makedirs(os.path.join(ROOT, FOLDER, "runs"), exist_ok=True)
    with open(os.path.join(ROOT, CONFIG), "w") as handle:
        handle.write(config_text())

    waiting = [tuple(run.split(":")) for run in args.runs] if args.runs else list(RUNS)
    running = []
    failed = 0
    while waiting or running:
        while waiting and len(running) < args.parallel and active() < args.parallel:
            bench, corner = waiting.pop(0)
            process, out = start(args.signoff, bench, corner)
            running.append((process, bench, corner, out))
            print("started %s at %s" % (bench, corner), flush=True)
        for entry in list(running):
            process, bench, corner, out = entry
            if process.poll() is None:
                continue
            running.remove(entry)
            failed += process.returncode != 0
            print("%s at %s: exit %d" % (bench, corner, process.returncode), flush=True)
            for line in summary(figures(out)):
                print("  " + line, flush=True)
        time.sleep(5)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
