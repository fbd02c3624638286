# ------------------------------------------------------------------------------
# modelfit.py   parameters of the real-number model from block runs
# ------------------------------------------------------------------------------

import math
import re

import numpy

CENTRE = 35.0
MEMBER_ORDER = 4
VBE_ORDER = 3
NOMINAL_STEP = 4
NOMINAL_LEVEL = 64


class FitError(ValueError):
    pass


def _finite(values, what):
    values = numpy.asarray(values, dtype=float)
    if values.size == 0 or not numpy.all(numpy.isfinite(values)):
        raise FitError("%s: empty or not finite" % what)
    return values


# ------------------------------------------------------------------------------
# Curves
# ------------------------------------------------------------------------------

def polynomial(temps, volts, order, what):
    """Least-squares coefficients a0..a_order in (T - CENTRE), and the worst residual."""
    temps, volts = _finite(temps, what), _finite(volts, what)
    if temps.size != volts.size:
        raise FitError("%s: %d temperatures against %d values" % (what, temps.size, volts.size))
    if temps.size < order + 2:
        raise FitError("%s: %d points do not fit order %d with a residual" % (what, temps.size, order))
    x = temps - CENTRE
    coefficients = numpy.polynomial.polynomial.polyfit(x, volts, order)
    residual = numpy.polynomial.polynomial.polyval(x, coefficients) - volts
    return [float(c) for c in coefficients], float(numpy.max(numpy.abs(residual)))


def evaluate(coefficients, temps):
    return numpy.polynomial.polynomial.polyval(numpy.asarray(temps, dtype=float) - CENTRE,
                                               coefficients)


# ------------------------------------------------------------------------------
# Code ratios
# ------------------------------------------------------------------------------

def member_eighths(nominal, stepped, step):
    """Member tap height in eighths at STEP 4, from VREF at STEP 4 and at `step`."""
    ratio = stepped / nominal
    if not (math.isfinite(ratio) and step != NOMINAL_STEP and ratio != 1.0):
        raise FitError("member tap: reading ratio %r at STEP %r" % (ratio, step))
    eighths = (step - NOMINAL_STEP) / (ratio - 1.0)
    if not 1000.0 < eighths < 20000.0:
        raise FitError("member tap: %.1f eighths from VREF %.6f V and %.6f V at STEP %d"
                       % (eighths, nominal, stepped, step))
    return eighths


def level_taps(nominal, levelled, level):
    """Tap of LEVEL 64 in units of the SENSE string, from VREF at 64 and at `level`.

    VREF scales as taps / (taps - (LEVEL - 64))."""
    ratio = levelled / nominal
    shift = level - NOMINAL_LEVEL
    if not (math.isfinite(ratio) and shift != 0 and ratio != 1.0):
        raise FitError("level tap: reading ratio %r at LEVEL %r" % (ratio, level))
    taps = shift * ratio / (ratio - 1.0)
    if not 200.0 < taps < 20000.0:
        raise FitError("level tap: %.1f units from VREF %.6f V and %.6f V at LEVEL %d"
                       % (taps, nominal, levelled, level))
    return taps


def threshold(vth, vref, what):
    """Mean ratio of a threshold tap to VREF over a sweep."""
    vth, vref = _finite(vth, what), _finite(vref, what)
    if vth.size != vref.size:
        raise FitError("%s: lengths differ" % what)
    ratios = vth / vref
    if not numpy.all((ratios > 0.2) & (ratios < 0.95)):
        raise FitError("%s: tap ratio outside 0.2 to 0.95" % what)
    return float(numpy.mean(ratios))


# ------------------------------------------------------------------------------
# Agreement
# ------------------------------------------------------------------------------

def worst_difference(model, transistors):
    """Largest |model - transistors| over the points both have, in V.

    Each argument maps (member, temperature) to volts; a point missing from
    either side is an error."""
    if not transistors:
        raise FitError("no transistor points")
    missing = sorted(set(transistors) ^ set(model))
    if missing:
        raise FitError("points not in both runs: %s" % ", ".join("m%d %.2f C" % p for p in missing[:4]))
    return max(abs(model[key] - transistors[key]) for key in transistors)


# ------------------------------------------------------------------------------
# Model testbench output
# ------------------------------------------------------------------------------

LINE = re.compile(r"^(vref|trip) (\S+) (\S+) (\S+)$")


def parse_output(text):
    """Lines 'vref MEMBER TEMP VOLTS' and 'trip NAME EDGE TEMP' of the model run.

    Returns ({(member, temp): volts}, {(name, edge): [temps]}). Any other line
    that starts with one of the two words, or a run without its end line, is
    an error."""
    curves, trips = {}, {}
    finished = False
    for line in text.splitlines():
        line = line.strip()
        if line == "model run done":
            finished = True
            continue
        if not line.startswith(("vref", "trip")):
            continue
        found = LINE.match(line)
        try:
            if not found:
                raise ValueError
            if found.group(1) == "vref":
                key = (int(found.group(2)), round(float(found.group(3)), 3))
                curves[key] = float(found.group(4))
            else:
                if found.group(3) not in ("rise", "fall"):
                    raise ValueError
                trips.setdefault((found.group(2), found.group(3)), []).append(float(found.group(4)))
        except ValueError:
            raise FitError("unreadable model line %r" % line)
    if not finished:
        raise FitError("model run did not finish")
    if not curves:
        raise FitError("model run printed no VREF")
    return curves, trips


def single_trip(trips, name, edge):
    """The one temperature at which a comparator flipped on one ramp."""
    found = trips.get((name, edge), [])
    if len(found) != 1:
        raise FitError("%s: %d %s edges on its ramp, expected one" % (name, len(found), edge))
    return found[0]
