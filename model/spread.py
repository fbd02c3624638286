# ------------------------------------------------------------------------------
# spread.py   die spread and statistics of the model dies
# ------------------------------------------------------------------------------

import math
import os
import re
import tomllib

import numpy

CENTRE = 35.0
TRIGGERS = {"hot17": 17.0, "hot52": 52.0}
TRIP_FIGURES = ["trip_hot17_rise_c", "trip_hot17_fall_c", "trip_hot52_rise_c", "trip_hot52_fall_c"]
SIGMA_SAMPLES = 4


class SpreadError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Trim bench outputs of the sign-off run
# ------------------------------------------------------------------------------

FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
STOP_LINE = re.compile(r"^trim bench failed: (.+)$")


def read_command_log(path):
    """Figures of one trim bench run, and its stop message if it stopped.

    Returns ({name: [values]}, message or None). Every line must be a figure
    or the bench's stop line."""
    if not os.path.isfile(path):
        raise SpreadError("%s is missing" % path)
    figures, stopped = {}, None
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            line = line.strip()
            if not line:
                continue
            found = FIGURE_LINE.match(line)
            if found:
                try:
                    value = float(found.group(2))
                except ValueError:
                    raise SpreadError("%s:%d: %r is not a number" % (path, number, found.group(2)))
                if not math.isfinite(value):
                    raise SpreadError("%s:%d: %s is not finite" % (path, number, found.group(1)))
                figures.setdefault(found.group(1), []).append(value)
                continue
            found = STOP_LINE.match(line)
            if found:
                stopped = found.group(1)
                continue
            raise SpreadError("%s:%d: unreadable line %r" % (path, number, line))
    if not figures:
        raise SpreadError("%s holds no figures" % path)
    return figures, stopped


def read_trim_runs(folder, corner):
    """Per-seed figures of the trim bench at one corner, in seed order."""
    if not os.path.isdir(folder):
        raise SpreadError("no trim bench outputs in %s: run the sign-off first (make signoff)" % folder)
    pattern = re.compile(r"^%s_sample_(\d+)$" % re.escape(corner))
    seeds = sorted((int(found.group(1)), name) for name in os.listdir(folder)
                   for found in [pattern.match(name)] if found)
    if not seeds:
        raise SpreadError("no %s seeds in %s: run the sign-off first (make signoff)" % (corner, folder))
    runs = []
    for seed, name in seeds:
        figures, stopped = read_command_log(os.path.join(folder, name, "command.log"))
        runs.append({"seed": seed, "figures": figures, "stopped": stopped})
    return runs


def figure_values(runs, name):
    """The single value of a figure on each seed that printed it."""
    values = []
    for run in runs:
        found = run["figures"].get(name)
        if found is None:
            continue
        if len(found) != 1:
            raise SpreadError("seed %d prints %s %d times" % (run["seed"], name, len(found)))
        values.append(found[0])
    return values


# ------------------------------------------------------------------------------
# Sigmas of the model's die terms
# ------------------------------------------------------------------------------

def sample_sigma(values, what, minimum=SIGMA_SAMPLES):
    values = numpy.asarray(values, dtype=float)
    if values.size < minimum:
        raise SpreadError("%s: %d values, at least %d needed for a sigma" % (what, values.size, minimum))
    if not numpy.all(numpy.isfinite(values)):
        raise SpreadError("%s: a value is not finite" % what)
    return float(numpy.std(values, ddof=1))


def pooled_sigma(groups, what, minimum=SIGMA_SAMPLES):
    """Sigma of several groups about their own means, pooled by degrees of freedom."""
    squares, freedom = 0.0, 0
    for values in groups:
        values = numpy.asarray(values, dtype=float)
        if values.size < minimum:
            raise SpreadError("%s: %d values in a group, at least %d needed"
                              % (what, values.size, minimum))
        squares += float(numpy.sum((values - values.mean()) ** 2))
        freedom += values.size - 1
    if freedom == 0:
        raise SpreadError("%s: no groups" % what)
    return math.sqrt(squares / freedom)


def va_slope(parameters, temp):
    """dVA/dT of the fitted VBE cubic at one temperature, in V/C."""
    try:
        a1, a2, a3 = (float(parameters["VBE_A%d" % k]) for k in (1, 2, 3))
    except KeyError as missing:
        raise SpreadError("fitted parameters lack %s" % missing)
    x = temp - CENTRE
    return a1 + 2.0 * a2 * x + 3.0 * a3 * x * x


def sigmas(runs, parameters, minimum=SIGMA_SAMPLES):
    """Sigmas of vo_error, tap_error and the comparator offsets, with their sources."""
    untrimmed = figure_values(runs, "vref27_untrimmed_v")
    slopes = figure_values(runs, "slope_code")
    untrimmed_sigma = sample_sigma(untrimmed, "vref27_untrimmed_v", minimum)
    result = {
        "vo_error": untrimmed_sigma / float(numpy.mean(untrimmed)),
        "tap_error": sample_sigma(slopes, "slope_code", minimum),
        "sources": {"vref27_untrimmed_v": len(untrimmed), "slope_code": len(slopes),
                    "vref27_untrimmed_sigma_v": untrimmed_sigma},
    }
    for name, temp in TRIGGERS.items():
        rises = figure_values(runs, "trip_%s_rise_c" % name)
        falls = figure_values(runs, "trip_%s_fall_c" % name)
        trip_sigma = pooled_sigma([rises, falls], "trips of %s" % name, minimum)
        slope = va_slope(parameters, temp)
        result["offset%s" % name[3:]] = trip_sigma * abs(slope)
        result["sources"]["trip_%s_sigma_c" % name] = trip_sigma
        result["sources"]["trip_%s_seeds" % name] = min(len(rises), len(falls))
        result["sources"]["va_slope_%s_v_c" % name] = slope
    return result


def draw_dies(count, sigma, seed):
    """Rows of vo_error, tap_error, offset17 and offset52, one die a row."""
    if count < 1:
        raise SpreadError("die count %r" % count)
    names = ("vo_error", "tap_error", "offset17", "offset52")
    for name in names:
        if not (math.isfinite(sigma[name]) and sigma[name] >= 0.0):
            raise SpreadError("sigma of %s is %r" % (name, sigma[name]))
    generator = numpy.random.default_rng(seed)
    return numpy.column_stack([generator.normal(0.0, sigma[name], count) for name in names])


# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------

def summary(values, what):
    values = numpy.asarray(values, dtype=float)
    if values.size < 2 or not numpy.all(numpy.isfinite(values)):
        raise SpreadError("%s: %d values, or one not finite" % (what, values.size))
    return {"count": int(values.size), "mean": float(values.mean()), "sigma": float(values.std(ddof=1)),
            "min": float(values.min()), "max": float(values.max()),
            "p99": float(numpy.percentile(values, 99.0))}


def passing(values, low=None, high=None):
    """Number of values within the limits, which are inclusive."""
    values = numpy.asarray(values, dtype=float)
    if not numpy.all(numpy.isfinite(values)):
        raise SpreadError("a value is not finite")
    ok = numpy.ones(values.size, dtype=bool)
    if low is not None:
        ok &= values >= low
    if high is not None:
        ok &= values <= high
    return int(ok.sum())


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

def trim_rows(path, names):
    """Limits of the named rows of the trimmed accuracy: figure, min, max, corners."""
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpreadError("limits file %s: %s" % (path, error))
    rows = {row.get("name"): row for row in table.get("spec", [])}
    result = []
    for name in names:
        row = rows.get(name)
        if row is None:
            raise SpreadError("limits file %s has no row %s" % (path, name))
        if "min" not in row and "max" not in row:
            raise SpreadError("row %s has no limit" % name)
        result.append({"row": name, "figure": row["figure"].split(".", 1)[-1], "min": row.get("min"),
                       "max": row.get("max"), "corners": row.get("corners"),
                       "stretch": bool(row.get("stretch", False))})
    return result
