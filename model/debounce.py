#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# debounce.py   debounce bench around the model, noise sized from .noise
# ------------------------------------------------------------------------------

import argparse
import glob
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

import dies                        # noqa: E402
from spread import SpreadError     # noqa: E402

BENCH = os.path.join(HERE, "debounce_tb.sv")
CORNERS = ["tt", "ss_cold", "ff_hot"]
TRIGGERS = {"17": 17.0, "52": 52.0}

# Noise bands of the bench. The slow band ends at half the clock frequency.
LOWEST = 1.0
SPLIT = 16.0e3
HIGHEST = 10.0e6
LIMITS = (16.0e3, 100.0e3, 1.0e6, 10.0e6)

STRICT_SEEDS = (1, 2)
SURVEY_SCALES = (1.5, 2.0, 2.5, 3.0, 5.0, 10.0)
SURVEY_SEEDS = (1, 2)


# ------------------------------------------------------------------------------
# Noise spectra of the noise deck
# ------------------------------------------------------------------------------

def read_spectrum(path):
    """Frequency and noise density (V/sqrt(Hz)) from a wrdata file."""
    if not os.path.isfile(path):
        raise SpreadError("%s is missing: the noise run did not write it" % path)
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                if len(fields) != 2:
                    raise ValueError
                rows.append((float(fields[0]), float(fields[1])))
            except ValueError:
                raise SpreadError("%s:%d: unreadable line %r" % (path, number, line.strip()))
    if len(rows) < 2:
        raise SpreadError("%s: %d rows" % (path, len(rows)))
    freq, density = (numpy.array(column) for column in zip(*rows))
    if not (numpy.all(numpy.isfinite(freq)) and numpy.all(numpy.isfinite(density))):
        raise SpreadError("%s: a value is not finite" % path)
    if not (numpy.all(numpy.diff(freq) > 0) and freq[0] > 0 and numpy.all(density >= 0)):
        raise SpreadError("%s: frequencies not rising from above 0, or a negative density" % path)
    return freq, density


def band_rms(freq, density, low, high):
    """RMS in V of the noise between low and high, by trapezoids on the power density.

    The band must lie inside the spectrum; its ends are interpolated."""
    freq, density = numpy.asarray(freq, dtype=float), numpy.asarray(density, dtype=float)
    if not freq[0] * (1 - 1e-9) <= low < high <= freq[-1] * (1 + 1e-9):
        raise SpreadError("band %g to %g Hz lies outside the spectrum %g to %g Hz"
                          % (low, high, freq[0], freq[-1]))
    power = density ** 2
    inside = (freq > low) & (freq < high)
    points = numpy.concatenate([[low], freq[inside], [high]])
    values = numpy.concatenate([[numpy.interp(low, freq, power)], power[inside],
                                [numpy.interp(high, freq, power)]])
    return math.sqrt(float(numpy.sum(numpy.diff(points) * (values[1:] + values[:-1]) / 2.0)))


def run_folder(noise, corner, temp):
    found = glob.glob(os.path.join(noise, "%s_temp_%g*" % (corner, temp)))
    if len(found) != 1:
        raise SpreadError("noise run of %s at %g C: %d folders in %s" % (corner, temp, len(found), noise))
    return found[0]


def noise_figures(noise, corner):
    """Integrated noise at the comparator inputs of one corner, in V.

    Returns {"17": {...}, "52": {...}}, each with the VTH - VA noise up to
    each limit, VA and VTH alone up to the highest, and the slow and fast
    band RMS of VTH - VA that the bench uses."""
    result = {}
    for name, temp in TRIGGERS.items():
        folder = run_folder(noise, corner, temp)
        diff = read_spectrum(os.path.join(folder, "spectrum_diff%s.txt" % name))
        figures = {"diff_%g" % limit: band_rms(*diff, LOWEST, limit) for limit in LIMITS}
        figures["va"] = band_rms(*read_spectrum(os.path.join(folder, "spectrum_va.txt")), LOWEST, HIGHEST)
        figures["vth"] = band_rms(*read_spectrum(os.path.join(folder, "spectrum_vth%s.txt" % name)),
                                  LOWEST, HIGHEST)
        figures["slow"] = band_rms(*diff, LOWEST, SPLIT)
        figures["fast"] = band_rms(*diff, SPLIT, HIGHEST)
        result[name] = figures
    return result


# ------------------------------------------------------------------------------
# Bench output
# ------------------------------------------------------------------------------

CROSSING = re.compile(r"^crossing (hot17|hot52) (rise|fall) changes (\d+) reversals (\d+) "
                      r"short (\d+) toggles (\d+) member ([0-3])$")
TRIALS = re.compile(r"^force trials: acquisition (\d+), counting (\d+), blanking (\d+)$")
TALLY = re.compile(r"^(\d+) passed, (\d+) failed$")


def parse_bench(text):
    """Crossings, FORCE trial counts, failure lines and the tally of one run.

    A run without its tally line, or with a garbled crossing line, is an error."""
    crossings, trials, failures, tally = {}, None, [], None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("crossing"):
            found = CROSSING.match(line)
            if not found:
                raise SpreadError("debounce bench: unreadable line %r" % line)
            crossings["%s %s" % (found.group(1), found.group(2))] = {
                key: int(found.group(index)) for index, key in
                ((3, "changes"), (4, "reversals"), (5, "short"), (6, "toggles"), (7, "member"))}
        elif line.startswith("force trials"):
            found = TRIALS.match(line)
            if not found:
                raise SpreadError("debounce bench: unreadable line %r" % line)
            trials = tuple(int(found.group(k)) for k in (1, 2, 3))
        elif line.startswith("FAIL"):
            failures.append(line)
        elif TALLY.match(line):
            found = TALLY.match(line)
            tally = (int(found.group(1)), int(found.group(2)))
    if tally is None:
        raise SpreadError("debounce bench printed no tally, the run did not complete")
    if len(crossings) != 4:
        raise SpreadError("debounce bench printed %d crossings of 4" % len(crossings))
    if trials is None:
        raise SpreadError("debounce bench printed no FORCE trial count")
    if tally[1] != len(failures):
        raise SpreadError("debounce bench counts %d failures and prints %d" % (tally[1], len(failures)))
    return {"crossings": crossings, "trials": trials, "failures": failures, "tally": tally}


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def prepare(fit, folder):
    os.makedirs(folder, exist_ok=True)
    dies.include_files(fit, folder)
    return dies.compile_bench(folder, BENCH)


def run(binary, folder, band, scale, seed, survey):
    name = "scale%g_seed%d" % (scale, seed)
    log = os.path.join(folder, name + ".log")
    command = ["vvp", "-n", binary, "+fast_rms=%.6e" % band["fast"], "+slow_rms=%.6e" % band["slow"],
               "+scale=%g" % scale, "+seed=%d" % seed] + (["+survey"] if survey else [])
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = open(log).read()
    if result.returncode != 0:
        raise SpreadError("vvp exited with %d, see %s" % (result.returncode, log))
    return parse_bench(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="debounce bench around the model with noise on VA")
    parser.add_argument("--fits", default="build/model/fit")
    parser.add_argument("--noise", default="build/model/noise/spec/va_noise")
    parser.add_argument("--out", default="build/model/debounce")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    # noise at each corner, the larger comparator's band RMS for the bench
    fits, bands, noise = {}, {}, {}
    for corner in CORNERS:
        fits[corner] = dies.load_fit(os.path.join(args.fits, corner + ".json"))
        noise[corner] = noise_figures(args.noise, corner)
        bands[corner] = {band: max(noise[corner][name][band] for name in TRIGGERS)
                         for band in ("slow", "fast")}

    print("=" * 78)
    print("noise of VTH - VA at the comparator inputs, uV RMS from %g Hz" % LOWEST)
    print("=" * 78)
    print("%-8s %-10s %9s %9s %9s %9s %9s %9s" % ("corner", "comparator", "16 kHz", "100 kHz", "1 MHz",
                                                  "10 MHz", "VA", "VTH"))
    for corner in CORNERS:
        for name in TRIGGERS:
            figures = noise[corner][name]
            print("%-8s %-10s %9.1f %9.1f %9.1f %9.1f %9.1f %9.1f" % (
                (corner, name + " C") + tuple(figures["diff_%g" % limit] * 1e6 for limit in LIMITS)
                + (figures["va"] * 1e6, figures["vth"] * 1e6)))
    for corner in CORNERS:
        print("bench noise at %s: %.1f uV RMS below %g kHz (corner 1 kHz), %.1f uV RMS above "
              "(corner 1 MHz), %.1f uV in all" % (corner, bands[corner]["slow"] * 1e6, SPLIT / 1e3,
                                                 bands[corner]["fast"] * 1e6,
                                                 math.hypot(bands[corner]["slow"], bands[corner]["fast"]) * 1e6))

    # strict runs at each corner, then the survey at tt
    jobs = []
    binaries = {corner: prepare(fits[corner], os.path.abspath(os.path.join(args.out, corner)))
                for corner in CORNERS}
    for corner in CORNERS:
        for seed in STRICT_SEEDS:
            jobs.append((corner, 1.0, seed, False))
    for scale in SURVEY_SCALES:
        for seed in SURVEY_SEEDS:
            jobs.append(("tt", scale, seed, True))
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futures = [(job, pool.submit(run, binaries[job[0]], os.path.abspath(os.path.join(args.out, job[0])),
                                     bands[job[0]], job[1], job[2], job[3])) for job in jobs]
        results = []
        errors = []
        for job, future in futures:
            try:
                results.append((job, future.result()))
            except SpreadError as error:
                errors.append("%s scale %g seed %d: %s" % (job[0], job[1], job[2], error))

    print("=" * 78)
    print("crossings at 0.1 C/ms: member changes / returns to a member left / comparator edges")
    print("=" * 78)
    print("%-8s %6s %5s %-8s  %-14s %-14s %-14s %-14s %s" % ("corner", "noise", "seed", "checks",
                                                              "hot17 rise", "hot52 rise", "hot52 fall",
                                                              "hot17 fall", "FORCE trials"))
    failed = False
    hunting = {}
    for (corner, scale, seed, survey), result in results:
        cells = []
        for name in ("hot17 rise", "hot52 rise", "hot52 fall", "hot17 fall"):
            crossing = result["crossings"][name]
            cells.append("%d / %d / %d" % (crossing["changes"], crossing["reversals"], crossing["toggles"]))
            if crossing["reversals"] or crossing["changes"] != 1:
                hunting.setdefault(scale, []).append("%s seed %d %s" % (corner, seed, name))
        print("%-8s %5gx %5d %-8s  %-14s %-14s %-14s %-14s %d, %d, %d" % (
            (corner, scale, seed, "%d/%d" % result["tally"]) + tuple(cells) + result["trials"]))
        for line in result["failures"][:5]:
            print("    " + line)
        if result["tally"][1]:
            failed = True
    for line in errors:
        print("run failed: " + line)
        failed = True

    survey_scales = sorted(scale for scale in SURVEY_SCALES)
    first = next((scale for scale in [1.0] + survey_scales if scale in hunting), None)
    if first is None:
        print("no hunting up to %gx the noise" % survey_scales[-1])
    else:
        print("hunting first seen at %gx the noise (%s)" % (first, "; ".join(hunting[first][:4])))
    with open(os.path.join(args.out, "report.json"), "w") as handle:
        json.dump({"noise": noise, "bands": bands, "fit_commits": {c: fits[c]["commit"] for c in CORNERS},
                   "runs": [{"corner": job[0], "scale": job[1], "seed": job[2], "survey": job[3],
                             "result": result} for job, result in results],
                   "errors": errors, "hunting_from": first}, handle, indent=1, sort_keys=True)
    print("debounce: %s" % ("FAILED" if failed else "every check met"))
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SpreadError as error:
        print("model debounce failed: %s" % error, file=sys.stderr)
        sys.exit(1)
