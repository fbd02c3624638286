#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# dies.py   trim and full-range sweeps of many model dies
# ------------------------------------------------------------------------------

import argparse
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(1, os.path.join(ROOT, "benches"))
sys.path.insert(2, ROOT)

import measure                     # noqa: E402
import spread                      # noqa: E402
from spread import SpreadError     # noqa: E402
from trim import routine           # noqa: E402

RTL = [os.path.join(ROOT, "rtl", name) for name in ("bgr_ctrl.sv", "bgr_model.sv")]
BENCH = os.path.join(HERE, "dies_tb.sv")

CORNERS = ["tt", "ss_cold", "ff_hot"]
SEEDS = {"tt": 1, "ss_cold": 2, "ff_hot": 3}
GRID = list(range(-20, 86))
INSERTIONS = (27, 70)
BELOW = {"hot17": 0, "hot52": 1}

# The rows whose limits the dies are counted against
LIMITS = os.path.join(ROOT, "signoff", "bgr.limits.toml")
ROW_NAMES = ("drift", "step", "vref27", "drift_typical")


# ------------------------------------------------------------------------------
# Fitted parameters
# ------------------------------------------------------------------------------

def load_fit(path):
    if not os.path.isfile(path):
        raise SpreadError("%s is missing: run make model-fits" % path)
    with open(path) as handle:
        try:
            fit = json.load(handle)
        except ValueError as error:
            raise SpreadError("%s: %s" % (path, error))
    for key in ("corner", "vdd", "parameters", "codes", "commit"):
        if key not in fit:
            raise SpreadError("%s has no %s" % (path, key))
    return fit


def include_files(fit, folder):
    # VREF shows the VTAP filter state every microsecond, which the dwell of
    # every step of these benches covers many times over.
    values = dict(fit["parameters"], VTAP_UPDATE=1000.0)
    overrides = ",\n".join("        .%s(%.12e)" % (name, value) for name, value in sorted(values.items()))
    with open(os.path.join(folder, "fit_parameters.svh"), "w") as handle:
        handle.write(overrides + "\n")
    with open(os.path.join(folder, "fit_supply.svh"), "w") as handle:
        handle.write("    localparam real SUPPLY = %.4f;\n" % fit["vdd"])
    with open(os.path.join(folder, "fit_codes.svh"), "w") as handle:
        handle.write("".join("    localparam int %-5s = %d;\n" % (name, value)
                             for name, value in sorted(fit["codes"].items())))


def write_dies(path, rows):
    """rows: (number, vo_error, tap_error, offset17, offset52, codes dict)."""
    with open(path, "w") as handle:
        for number, vo_error, tap_error, offset17, offset52, codes in rows:
            handle.write("%d %.9e %.9e %.9e %.9e %d %d %d %d %d\n" % (
                number, vo_error, tap_error, offset17, offset52, codes["SLOPE"], codes["LEVEL"],
                codes["STEP0"], codes["STEP1"], codes["STEP2"]))


# ------------------------------------------------------------------------------
# Testbench output
# ------------------------------------------------------------------------------

WORDS = ("reading", "forced", "auto", "trip", "member", "die", "run", "fault")
PATTERNS = {
    "reading": re.compile(r"^reading (\d+) ([0-2]) (-?\d+) (\S+)$"),
    "forced": re.compile(r"^forced (\d+) ([0-2]) (-?\d+) (\S+)$"),
    "auto": re.compile(r"^auto (\d+) (up|down) (-?\d+) (\S+) ([0-3])$"),
    "trip": re.compile(r"^trip (\d+) (hot17|hot52) (rise|fall) (\S+)$"),
    "member": re.compile(r"^member (\d+) (up|down) ([0-3]) (\S+)$"),
    "die": re.compile(r"^die (\d+) done$"),
    "run": re.compile(r"^run done (\d+)$"),
}


def parse_run(text, expected):
    """Per-die records of a testbench run over the dies numbered in expected.

    A fault line, a line that starts with one of the bench's words and does
    not parse, a die without its end line or a run without its end line is
    an error."""
    dies = {number: {"readings": {}, "forced": {}, "auto": {}, "trips": {}, "members": {}}
            for number in expected}
    finished, done = None, set()
    for line in text.splitlines():
        line = line.strip()
        word = line.split(" ", 1)[0]
        if word not in WORDS:
            continue
        if word == "fault":
            raise SpreadError("model run: %s" % line)
        found = PATTERNS[word].match(line)
        try:
            if not found:
                raise ValueError
            if word == "run":
                finished = int(found.group(1))
                continue
            number = int(found.group(1))
            if number not in dies:
                raise SpreadError("model run: die %d was not asked for" % number)
            die = dies[number]
            if word == "die":
                done.add(number)
            elif word == "reading":
                die["readings"]["m%s_%s" % (found.group(2), found.group(3))] = float(found.group(4))
            elif word == "forced":
                die["forced"].setdefault(int(found.group(2)), []).append(
                    (int(found.group(3)), float(found.group(4))))
            elif word == "auto":
                die["auto"].setdefault(found.group(2), []).append(
                    (int(found.group(3)), float(found.group(4)), int(found.group(5))))
            elif word == "trip":
                die["trips"].setdefault((found.group(2), found.group(3)), []).append(float(found.group(4)))
            else:
                die["members"].setdefault(found.group(2), []).append(
                    (int(found.group(3)), float(found.group(4))))
        except ValueError:
            raise SpreadError("model run: unreadable line %r" % line)
    if finished is None:
        raise SpreadError("model run did not finish")
    if finished != len(expected) or done != set(expected):
        raise SpreadError("model run finished %d dies of %d" % (len(done), len(expected)))
    return dies


# ------------------------------------------------------------------------------
# Figures of one die
# ------------------------------------------------------------------------------

def curve(points, what):
    """Values on GRID from (temperature, volts) points, which must be exactly GRID."""
    if [t for t, _ in points] != GRID:
        raise SpreadError("%s: temperatures are not -20 to 85 C in 1 C steps" % what)
    return [v for _, v in points]


def single(trips, name, edge):
    found = trips.get((name, edge), [])
    return found[0] if len(found) == 1 else None


def ramp_faults(die):
    """What went wrong on the die's ramps: a trip missing or repeated, a member
    sequence other than 0, 1, 2 up and 2, 1, 0 down."""
    faults = []
    for name in BELOW:
        for edge in ("rise", "fall"):
            count = len(die["trips"].get((name, edge), []))
            if count != 1:
                faults.append("%s %s %d times" % (name, edge, count))
    for direction, wanted in (("up", [1, 2]), ("down", [1, 0])):
        seen = [member for member, _ in die["members"].get(direction, [])]
        if seen != wanted:
            faults.append("members %s on the %s ramp" % (seen, direction))
    return faults


def die_figures(grid, forced, trips):
    """drift, worst step and VREF at 27 C of a trimmed die, as the trim bench takes them.

    forced: the three forced member curves on grid; trips: {name: (rise, fall)}
    in C. The drift is the worst of the composites switched at the rising and
    at the falling trips; the steps are taken at each trigger and at its trips."""
    curves = [(grid, forced[member]) for member in range(3)]
    drift = max(measure.box_ppm(grid, measure.composite_sweeps(grid, curves, low, high))
                for low, high in ((trips["hot17"][0], trips["hot52"][0]),
                                  (trips["hot17"][1], trips["hot52"][1])))
    steps = []
    for name, lower in BELOW.items():
        for at in (spread.TRIGGERS[name],) + tuple(trips[name]):
            steps.append(measure.step_mv(grid, forced[lower], forced[lower + 1], at))
    return {"drift_ppm": drift, "step_mv": max(steps),
            "vref27_v": measure.interpolate(grid, forced[1], 27.0)}


def ramp_drift(auto):
    """Box drift of the auto-selected VREF on the rising and the falling ramp, the worse one."""
    worst = None
    for direction in ("up", "down"):
        points = sorted(auto.get(direction, []))
        if [t for t, _, _ in points] != GRID:
            raise SpreadError("%s ramp: temperatures are not -20 to 85 C in 1 C steps" % direction)
        drift = measure.box_ppm([t for t, _, _ in points], [v for _, v, _ in points])
        worst = drift if worst is None else max(worst, drift)
    return worst


# ------------------------------------------------------------------------------
# One corner
# ------------------------------------------------------------------------------

def run_bench(folder, mode, dies_path):
    binary = os.path.join(folder, "dies_tb.vvp")
    log = os.path.join(folder, "%s.log" % mode)
    with open(log, "w") as handle:
        result = subprocess.run(["vvp", "-n", binary, "+dies=%s" % dies_path, "+mode=%s" % mode],
                                cwd=folder, stdout=handle, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        raise SpreadError("vvp %s run exited with %d, see %s" % (mode, result.returncode, log))
    with open(log) as handle:
        return handle.read()


def compile_bench(folder, bench=BENCH):
    """The model and a testbench, with the fit's include files from folder."""
    binary = os.path.join(folder, os.path.splitext(os.path.basename(bench))[0] + ".vvp")
    result = subprocess.run(["iverilog", "-g2012", "-I", folder, "-o", binary] + RTL + [bench],
                            capture_output=True, text=True)
    with open(os.path.join(folder, "iverilog.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SpreadError("iverilog failed, see %s/iverilog.log" % folder)
    return binary


def run_corner(corner, fit, runs, count, out, rows):
    folder = os.path.abspath(os.path.join(out, corner))
    os.makedirs(folder, exist_ok=True)
    sigma = spread.sigmas(runs, fit["parameters"])
    draws = spread.draw_dies(count, sigma, SEEDS[corner])
    include_files(fit, folder)
    compile_bench(folder)

    # insertion readings at nominal codes
    nominal = {"SLOPE": 8, "LEVEL": 64, "STEP0": 4, "STEP1": 4, "STEP2": 4}
    numbers = list(range(1, count + 1))
    insertion_path = os.path.join(folder, "insertion_dies.txt")
    write_dies(insertion_path, [(n,) + tuple(draws[n - 1]) + (nominal,) for n in numbers])
    inserted = parse_run(run_bench(folder, "insertion", insertion_path), numbers)

    # production trim, a refusal being a result
    codes, refused = {}, {}
    for number in numbers:
        try:
            result = routine.trim(inserted[number]["readings"])
        except routine.TrimError as error:
            refused[number] = str(error)
            continue
        codes[number] = result.codes

    # trimmed sweeps and ramps
    trimmed_path = os.path.join(folder, "trimmed_dies.txt")
    trimmed = sorted(codes)
    write_dies(trimmed_path, [(n,) + tuple(draws[n - 1]) + (codes[n],) for n in trimmed])
    swept = parse_run(run_bench(folder, "trimmed", trimmed_path), trimmed) if trimmed else {}

    figures, faulty = {}, {}
    for number in trimmed:
        die = swept[number]
        faults = ramp_faults(die)
        if faults:
            faulty[number] = faults
            continue
        forced = [curve(die["forced"].get(m, []), "die %d member %d" % (number, m)) for m in range(3)]
        trips = {name: (single(die["trips"], name, "rise"), single(die["trips"], name, "fall"))
                 for name in BELOW}
        figures[number] = die_figures(GRID, forced, trips)
        figures[number]["drift_ramp_ppm"] = ramp_drift(die["auto"])
        for name in BELOW:
            figures[number]["trip_%s_rise_c" % name] = trips[name][0]
            figures[number]["trip_%s_fall_c" % name] = trips[name][1]
        for name, value in codes[number].items():
            figures[number][name.lower() + "_code"] = value

    report = {"corner": corner, "dies": count, "seed": SEEDS[corner], "fit_commit": fit["commit"],
              "sigma": sigma, "refused": len(refused), "ramp_faults": len(faulty),
              "refusals": {str(k): v for k, v in sorted(refused.items())[:20]},
              "faults": {str(k): v for k, v in sorted(faulty.items())[:20]},
              "summary": {}, "rows": []}
    if len(figures) >= 2:
        names = sorted(next(iter(figures.values())))
        for name in names:
            report["summary"][name] = spread.summary([f[name] for f in figures.values()], name)
    for row in rows:
        if row["corners"] and corner not in row["corners"]:
            continue
        values = [f[row["figure"]] for f in figures.values()]
        met = spread.passing(values, row["min"], row["max"]) if figures else 0
        report["rows"].append(dict(row, met=met, of=count))
    with open(os.path.join(folder, "report.json"), "w") as handle:
        json.dump(report, handle, indent=1, sort_keys=True)
    with open(os.path.join(folder, "dies.json"), "w") as handle:
        json.dump({str(k): v for k, v in figures.items()}, handle, indent=0, sort_keys=True)
    return report


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

SUMMARY_ORDER = [("drift_ppm", "ppm/C", 1.0, "%.2f"), ("drift_ramp_ppm", "ppm/C", 1.0, "%.2f"),
                 ("step_mv", "mV", 1.0, "%.3f"), ("vref27_v", "V", 1.0, "%.5f"),
                 ("trip_hot17_rise_c", "C", 1.0, "%.2f"), ("trip_hot17_fall_c", "C", 1.0, "%.2f"),
                 ("trip_hot52_rise_c", "C", 1.0, "%.2f"), ("trip_hot52_fall_c", "C", 1.0, "%.2f"),
                 ("slope_code", "", 1.0, "%.2f"), ("level_code", "", 1.0, "%.2f"),
                 ("step0_code", "", 1.0, "%.2f"), ("step2_code", "", 1.0, "%.2f")]


def print_report(report, runs, trim_folder):
    corner, sigma, sources = report["corner"], report["sigma"], report["sigma"]["sources"]
    print("=" * 78)
    print("%s   %d model dies, seed %d, fit of commit %s"
          % (corner, report["dies"], report["seed"], report["fit_commit"]))
    print("=" * 78)
    stopped = [run["seed"] for run in runs if run["stopped"]]
    print("spread of the trim bench in %s: seeds %s%s" % (
        trim_folder, ", ".join(str(run["seed"]) for run in runs),
        " (seeds %s stopped, their trips are missing)" % ", ".join(map(str, stopped)) if stopped else ""))
    print("  vo_error   sigma %.3e       from vref27_untrimmed_v, sigma %.3f mV over %d seeds"
          % (sigma["vo_error"], sources["vref27_untrimmed_sigma_v"] * 1e3, sources["vref27_untrimmed_v"]))
    print("  tap_error  sigma %.3f taps     from slope_code over %d seeds"
          % (sigma["tap_error"], sources["slope_code"]))
    for name in ("hot17", "hot52"):
        print("  offset%s   sigma %.3f mV       from trip sigma %.3f C (rise and fall pooled, %d seeds)"
              " x dVA/dT %.3f mV/C" % (name[3:], sigma["offset" + name[3:]] * 1e3,
                                       sources["trip_%s_sigma_c" % name], sources["trip_%s_seeds" % name],
                                       sources["va_slope_%s_v_c" % name] * 1e3))
    print("refused by the trim routine: %d of %d" % (report["refused"], report["dies"]))
    for number, reason in list(report["refusals"].items())[:5]:
        print("  die %s: %s" % (number, reason))
    print("dies with a missing or repeated trip or member change on a ramp: %d" % report["ramp_faults"])
    for number, faults in list(report["faults"].items())[:5]:
        print("  die %s: %s" % (number, "; ".join(faults)))
    print("%-20s %10s %10s %10s %10s %10s %10s" % ("figure", "mean", "sigma", "min", "max", "p99", "unit"))
    for name, unit, scale, style in SUMMARY_ORDER:
        found = report["summary"].get(name)
        if found:
            print("%-20s %10s %10s %10s %10s %10s %10s" % ((name,) + tuple(
                style % (found[k] * scale) for k in ("mean", "sigma", "min", "max", "p99")) + (unit,)))
    print("%-24s %-24s %s" % ("row", "limit", "dies that meet it (refused dies count as missing it)"))
    for row in report["rows"]:
        if row["min"] is not None and row["max"] is not None:
            limit = "%g to %g" % (row["min"], row["max"])
        elif row["max"] is not None:
            limit = "at most %g" % row["max"]
        else:
            limit = "at least %g" % row["min"]
        print("%-24s %-24s %d of %d (%.1f%%)" % (row["row"] + (" (stretch)" if row["stretch"] else ""),
                                                 limit, row["met"], row["of"],
                                                 100.0 * row["met"] / row["of"]))


def main(argv=None):
    parser = argparse.ArgumentParser(description="model dies trimmed and swept over temperature")
    parser.add_argument("--fits", default="build/model/fit")
    parser.add_argument("--trim", default="build/signoff/bgr/spec/trim")
    parser.add_argument("--out", default="build/model/dies")
    parser.add_argument("--dies", type=int, default=1000)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    corners = args.corners.split(",")
    rows = spread.trim_rows(LIMITS, ROW_NAMES)
    inputs = {}
    for corner in corners:
        if corner not in SEEDS:
            raise SpreadError("unknown corner %s" % corner)
        inputs[corner] = (load_fit(os.path.join(args.fits, corner + ".json")),
                          spread.read_trim_runs(args.trim, corner))

    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futures = {corner: pool.submit(run_corner, corner, inputs[corner][0], inputs[corner][1],
                                       args.dies, args.out, rows) for corner in corners}
        reports = {corner: future.result() for corner, future in futures.items()}
    for corner in corners:
        print_report(reports[corner], inputs[corner][1], args.trim)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SpreadError, measure.MeasureError) as error:
        print("model dies failed: %s" % error, file=sys.stderr)
        sys.exit(1)
