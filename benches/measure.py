# ------------------------------------------------------------------------------
# measure.py   figures taken from bandgap simulation results
# ------------------------------------------------------------------------------

import math

import numpy

VREF_NOMINAL = 1.200
RANGE_C = (-20.0, 85.0)


class MeasureError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------
def _series(xs, ys, what):
    if xs is None or ys is None:
        raise MeasureError("%s: no data" % what)
    try:
        xs = [float(x) for x in xs]
        ys = [float(y) for y in ys]
    except (TypeError, ValueError):
        raise MeasureError("%s: a value is not a number" % what)
    if len(xs) != len(ys) or len(xs) < 2:
        raise MeasureError("%s: %d and %d points" % (what, len(xs), len(ys)))
    if not all(math.isfinite(v) for v in xs + ys):
        raise MeasureError("%s: non-finite value" % what)
    rising = all(b > a for a, b in zip(xs, xs[1:]))
    falling = all(b < a for a, b in zip(xs, xs[1:]))
    if not (rising or falling):
        raise MeasureError("%s: abscissa is not monotonic" % what)
    return xs, ys


def interpolate(xs, ys, x, what="curve"):
    xs, ys = _series(xs, ys, what)
    if xs[0] > xs[-1]:
        xs, ys = xs[::-1], ys[::-1]
    if not xs[0] <= x <= xs[-1]:
        raise MeasureError("%s: %g lies outside %g..%g" % (what, x, xs[0], xs[-1]))
    for k in range(len(xs) - 1):
        if xs[k] <= x <= xs[k + 1]:
            share = (x - xs[k]) / (xs[k + 1] - xs[k])
            return ys[k] + share * (ys[k + 1] - ys[k])
    raise MeasureError("%s: %g not bracketed" % (what, x))


# ------------------------------------------------------------------------------
# Temperature figures
# ------------------------------------------------------------------------------
def _crossings(xs, ys, level, edge, what):
    xs, ys = _series(xs, ys, what)
    if edge not in ("rise", "fall"):
        raise MeasureError("%s: edge must be rise or fall" % what)
    found = []
    for k in range(len(xs) - 1):
        a, b = ys[k] - level, ys[k + 1] - level
        if (edge == "rise" and a < 0 <= b) or (edge == "fall" and a >= 0 > b):
            found.append(xs[k] + (xs[k + 1] - xs[k]) * a / (a - b))
    return found


def crossing(xs, ys, level, edge, what="signal"):
    """Abscissa where ys passes level on the given edge, in sweep order.

    Exactly one such crossing must exist."""
    found = _crossings(xs, ys, level, edge, what)
    if len(found) != 1:
        raise MeasureError("%s: %d %s crossings of %g" % (what, len(found), edge, level))
    return found[0]


def last_crossing(xs, ys, level, edge, what="signal"):
    """Abscissa of the last crossing of level on the given edge; returns it
    and the number of such crossings. At least one must exist."""
    found = _crossings(xs, ys, level, edge, what)
    if not found:
        raise MeasureError("%s: no %s crossing of %g" % (what, edge, level))
    return found[-1], len(found)


def active_member(temp, switch_low, switch_high):
    return 0 if temp < switch_low else (1 if temp < switch_high else 2)


def composite(temps, members, switch_low, switch_high):
    """The curve seen with member 0 below switch_low, 1 up to switch_high, 2 above."""
    if len(members) != 3:
        raise MeasureError("composite: three members needed")
    if not switch_low < switch_high:
        raise MeasureError("composite: switch points out of order")
    curves = [_series(temps, m, "member %d" % k)[1] for k, m in enumerate(members)]
    temps = [float(t) for t in temps]
    result = []
    for k, t in enumerate(temps):
        result.append(curves[active_member(t, switch_low, switch_high)][k])
    return result


def composite_sweeps(grid, sweeps, switch_low, switch_high):
    """composite() of members swept over different ranges, read on one grid.

    Each sweep is an (abscissa, values) pair; a member must cover every grid
    point where it is the active one."""
    if len(sweeps) != 3:
        raise MeasureError("composite: three members needed")
    if not switch_low < switch_high:
        raise MeasureError("composite: switch points out of order")
    members = [_series(temps, volts, "member %d" % k) for k, (temps, volts) in enumerate(sweeps)]
    result = []
    for t in [float(t) for t in grid]:
        member = active_member(t, switch_low, switch_high)
        temps, volts = members[member]
        if not min(temps) <= t <= max(temps):
            raise MeasureError("composite: member %d was not swept at %g C" % (member, t))
        result.append(interpolate(temps, volts, t, "member %d" % member))
    return result


def box_ppm(temps, volts, span=RANGE_C, vnom=VREF_NOMINAL):
    """Box-method drift over the span, in ppm/C."""
    temps, volts = _series(temps, volts, "box")
    covered = min(temps) <= span[0] + 1e-9 and max(temps) >= span[1] - 1e-9
    inside = [v for t, v in zip(temps, volts) if span[0] < t < span[1]]
    if not covered or len(inside) < 3:
        raise MeasureError("box: sweep does not cover %g..%g C" % span)
    inside += [interpolate(temps, volts, end, "box") for end in span]
    return (max(inside) - min(inside)) / (vnom * (span[1] - span[0])) * 1e6


def step_mv(temps, lower, upper, at, upper_temps=None):
    """Size of the step between two member curves at one temperature, in mV.

    upper_temps gives the upper member's own abscissa where it differs."""
    upper_temps = temps if upper_temps is None else upper_temps
    return abs(interpolate(upper_temps, upper, at, "upper member")
               - interpolate(temps, lower, at, "lower member")) * 1e3


def inflection(temps, volts):
    """Temperature of the flat point (the maximum) of a cubic fit."""
    temps, volts = _series(temps, volts, "inflection")
    if len(temps) < 5:
        raise MeasureError("inflection: five points needed")
    cubic = numpy.polynomial.Polynomial.fit(temps, volts, 3).convert()
    slope, bend = cubic.deriv(1), cubic.deriv(2)
    maxima = [r.real for r in slope.roots()
              if abs(r.imag) < 1e-9 and bend(r.real) < 0]
    if not maxima:
        raise MeasureError("inflection: the fit has no maximum")
    # a curve that bends by less than 1 uV over the sweep has no flat point
    half = (max(temps) - min(temps)) / 2
    if max(abs(bend(r)) / 2 * half ** 2 for r in maxima) < 1e-6:
        raise MeasureError("inflection: the curve does not bend")
    middle = (min(temps) + max(temps)) / 2
    return min(maxima, key=lambda r: abs(r - middle))


# ------------------------------------------------------------------------------
# Transient figures
# ------------------------------------------------------------------------------
def settle_err_pct(times, volts, at, final):
    if not final > 0:
        raise MeasureError("settle: final value %g" % final)
    return abs(interpolate(times, volts, at, "settle") - final) / final * 100


def overshoot_pct(times, volts, final, start=None, stop=None):
    """Rise above the final value in the window, in percent (0 if none)."""
    times, volts = _series(times, volts, "overshoot")
    if not final > 0:
        raise MeasureError("overshoot: final value %g" % final)
    start = times[0] if start is None else start
    stop = times[-1] if stop is None else stop
    window = [v for t, v in zip(times, volts) if start <= t <= stop]
    if not window:
        raise MeasureError("overshoot: empty window")
    return max(0.0, (max(window) - final) / final * 100)


def mean_over(times, values, start, stop):
    """Time average over a window, by trapezoids."""
    times, values = _series(times, values, "mean")
    if not start < stop or start < times[0] or stop > times[-1]:
        raise MeasureError("mean: window %g..%g outside the record" % (start, stop))
    points = [(start, interpolate(times, values, start))]
    points += [(t, v) for t, v in zip(times, values) if start < t < stop]
    points.append((stop, interpolate(times, values, stop)))
    area = sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(points, points[1:]))
    return area / (stop - start)


def peak_deviation(times, volts, start, stop, reference):
    """Largest distance from reference in the window."""
    times, volts = _series(times, volts, "deviation")
    window = [v for t, v in zip(times, volts) if start <= t <= stop]
    if not window:
        raise MeasureError("deviation: empty window")
    return max(abs(v - reference) for v in window)


def logic_level(volts, vdd):
    """0 or 1 for a settled logic node; anything between fails."""
    if not math.isfinite(volts):
        raise MeasureError("logic: non-finite level")
    if volts < 0.2 * vdd:
        return 0
    if volts > 0.8 * vdd:
        return 1
    raise MeasureError("logic: %.3f V is neither 0 nor 1 at %.2f V" % (volts, vdd))


def flip_levels(times, out, level, vdd, what="comparator"):
    """The input level at the single rising and the single falling flip of out.

    out is a logic output sampled with level (the input difference that moves
    it); returns (level at the rise, level at the fall)."""
    times, out = _series(times, out, what)
    times, level = _series(times, level, what)
    found = []
    for edge in ("rise", "fall"):
        at = crossing(times, out, vdd / 2, edge, "%s output" % what)
        found.append(interpolate(times, level, at, what))
    return tuple(found)


def count_changes(codes):
    """Number of changes in a sequence of sampled integer codes."""
    if codes is None or len(codes) < 1:
        raise MeasureError("changes: no samples")
    if not all(isinstance(c, int) and not isinstance(c, bool) for c in codes):
        raise MeasureError("changes: a sample is not an integer code")
    return sum(1 for a, b in zip(codes, codes[1:]) if a != b)


def excursion(times, volts, start, stop, before, after):
    """Largest distance outside the band between two settled levels, in the window.

    A handover between members that differ by a steady step moves VREF from
    before to after; only what passes beyond both is transient."""
    times, volts = _series(times, volts, "excursion")
    window = [v for t, v in zip(times, volts) if start <= t <= stop]
    if not window:
        raise MeasureError("excursion: empty window")
    low, high = min(before, after), max(before, after)
    return max(0.0, max(window) - high, low - min(window))


def count_reversals(codes):
    """Changes back to a code that the sequence held before and left."""
    count_changes(codes)
    seen, reversals = {codes[0]}, 0
    for a, b in zip(codes, codes[1:]):
        if a != b:
            reversals += b in seen
            seen.add(b)
    return reversals
