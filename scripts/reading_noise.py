#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# reading_noise.py   trim reading error from the VREF noise spectrum
# ------------------------------------------------------------------------------

import argparse
import math
import os
import sys

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

from noisesum import NoiseError, read_spectrum      # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
PAIRS = [(0, 1), (1, 2), (0, 2)]
CLOCK_HZ = 32768.0
INSERTIONS_C = (27.0, 70.0)
TRIGGER_C = 17.0

# FORCE passes two flip-flops and takes effect once two samples agree, which
# is 3 to 6 clock edges. The settling allows ten time constants of the
# 2.5 us VTAP filter, enough to bring a 13 mV member change within 1 uV.
DEAD_EDGES = 6
SETTLE_S = 25e-6

SEQUENTIAL_S = (1e-3, 10e-3, 100e-3, 1.0)
ALTERNATE_S = (0.5e-3, 1e-3, 2e-3, 5e-3)
READ_S = (20e-3, 100e-3, 200e-3, 400e-3)
CHOSEN = (2e-3, 200e-3)

GRID_PER_DECADE = 200
LINES_PER_RESOLUTION = 16


class ReadingError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------

class Spectrum:
    """One-sided power density (V^2/Hz) between and beyond the bench's points.

    Between points the density follows a power law. Below the lowest point
    the lowest segment's law is continued, which keeps the flicker slope.
    Above the highest point the density is taken as zero, where every
    reading's weight has fallen as 1/f^2."""

    def __init__(self, freq, density):
        freq = numpy.asarray(freq, dtype=float)
        power = numpy.asarray(density, dtype=float) ** 2
        if freq.size < 2 or freq.shape != power.shape:
            raise ReadingError("a spectrum needs two points or more")
        if not (numpy.all(numpy.diff(freq) > 0) and freq[0] > 0 and numpy.all(power > 0)):
            raise ReadingError("a spectrum needs rising frequencies and positive densities")
        self.freq, self.power = freq, power
        self.low_slope = math.log(power[1] / power[0]) / math.log(freq[1] / freq[0])

    def __call__(self, freq):
        freq = numpy.asarray(freq, dtype=float)
        log_power = numpy.interp(numpy.log(freq), numpy.log(self.freq), numpy.log(self.power))
        below = freq < self.freq[0]
        log_power = numpy.where(below, math.log(self.power[0])
                                + self.low_slope * numpy.log(numpy.where(below, freq, 1.0) / self.freq[0]),
                                log_power)
        return numpy.where(freq > self.freq[-1], 0.0, numpy.exp(log_power))


def mean_spectrum(spectra):
    """Mean power of several spectra on the first one's frequencies."""
    freq = spectra[0][0]
    for other, _ in spectra[1:]:
        if len(other) != len(freq) or not numpy.allclose(other, freq, rtol=1e-9):
            raise ReadingError("member spectra on different frequencies")
    power = numpy.mean([numpy.asarray(density) ** 2 for _, density in spectra], axis=0)
    return Spectrum(freq, numpy.sqrt(power))


# ------------------------------------------------------------------------------
# Transfer of a reading
# ------------------------------------------------------------------------------
# A reading is a weighted sum of boxcar averages of VREF. A boxcar of weight
# w from s to s+L passes w sinc(pi f L) exp(-j 2 pi f (s + L/2)), and the
# variance of the reading is the integral of S(f) |W(f)|^2.

def boxcar(freq, start, length, weight):
    omega = 2 * math.pi * numpy.asarray(freq, dtype=float)
    return weight * numpy.sinc(freq * length) * numpy.exp(-1j * omega * (start + length / 2.0))


def windows_gain(freq, windows):
    """|W(f)|^2 of a list of (start, length, weight) windows."""
    total = numpy.zeros(numpy.shape(freq), dtype=complex)
    for start, length, weight in windows:
        if length <= 0:
            raise ReadingError("a window of %g s" % length)
        total += boxcar(freq, start, length, weight)
    return numpy.abs(total) ** 2


def sequential_windows(average_s, dead_s):
    """Member A averaged, FORCE changed, member B averaged; A minus B."""
    return [(0.0, average_s, 1.0), (average_s + dead_s, average_s, -1.0)]


def alternated_halves(alternate_s, read_s):
    halves = int(round(read_s / alternate_s))
    if halves < 2 or halves % 2 or abs(read_s / alternate_s - halves) > 1e-6:
        raise ReadingError("a reading of %g s is no even count of %g s halves" % (read_s, alternate_s))
    return halves


def alternated_gain(freq, alternate_s, read_s, dead_s):
    """|W(f)|^2 of FORCE alternated every alternate_s over read_s, demodulated.

    Each half drops its first dead_s and averages the rest; the mean of the
    A halves less the mean of the B halves is the reading. The alternating
    sum of n shifted windows is a Fejer-like kernel in closed form."""
    halves = alternated_halves(alternate_s, read_s)
    length = alternate_s - dead_s
    if length <= 0:
        raise ReadingError("FORCE change of %g s leaves nothing of a %g s half" % (dead_s, alternate_s))
    window = numpy.abs(boxcar(freq, dead_s, length, 2.0 / halves)) ** 2
    half_angle = (2 * math.pi * numpy.asarray(freq, dtype=float) * alternate_s + math.pi) / 2.0
    numerator = numpy.sin(halves * half_angle) ** 2
    denominator = numpy.sin(half_angle) ** 2
    small = denominator < 1e-20
    comb = numpy.where(small, float(halves) ** 2, numerator / numpy.where(small, 1.0, denominator))
    return window * comb


def alternated_windows(alternate_s, read_s, dead_s):
    halves = alternated_halves(alternate_s, read_s)
    return [(k * alternate_s + dead_s, alternate_s - dead_s, (-1) ** k * 2.0 / halves)
            for k in range(halves)]


# ------------------------------------------------------------------------------
# Reading error
# ------------------------------------------------------------------------------

def frequency_grid(spectrum, span_s):
    """Log grid from far below 1/span to the spectrum's top, with linear
    lines finer than 1/span wherever that is closer."""
    top = spectrum.freq[-1]
    low = 1e-4 / span_s
    logs = numpy.logspace(math.log10(low), math.log10(top), int(GRID_PER_DECADE * math.log10(top / low)) + 1)
    step = 1.0 / (LINES_PER_RESOLUTION * span_s)
    lines = numpy.arange(step, top, step)
    return numpy.unique(numpy.concatenate([logs, lines, spectrum.freq]))


def reading_rms(spectrum, gain, span_s):
    """RMS error in V of a reading whose |W(f)|^2 is gain(freq)."""
    freq = frequency_grid(spectrum, span_s)
    integrand = spectrum(freq) * gain(freq)
    if not numpy.all(numpy.isfinite(integrand)):
        raise ReadingError("reading transfer is not finite")
    return math.sqrt(float(numpy.sum(numpy.diff(freq) * (integrand[1:] + integrand[:-1]) / 2.0)))


def sequential_rms(spectrum, average_s, dead_s):
    windows = sequential_windows(average_s, dead_s)
    return reading_rms(spectrum, lambda f: windows_gain(f, windows), 2 * average_s + dead_s)


def alternated_rms(spectrum, alternate_s, read_s, dead_s):
    return reading_rms(spectrum, lambda f: alternated_gain(f, alternate_s, read_s, dead_s), read_s)


def step_factor(insertions=INSERTIONS_C, trigger=TRIGGER_C):
    """RMS gain from one member difference to the predicted step at the
    trigger, with the two insertions' differences independent."""
    low, high = insertions
    near = (high - trigger) / (high - low)
    far = (trigger - low) / (high - low)
    return math.hypot(near, far)


def dead_time(edges=DEAD_EDGES, settle_s=SETTLE_S, clock_hz=CLOCK_HZ):
    return edges / clock_hz + settle_s


def worst(values):
    """Largest value and its key, from a dict."""
    if not values:
        raise ReadingError("nothing to compare")
    key = max(values, key=lambda name: values[name])
    return key, values[key]


# ------------------------------------------------------------------------------
# Runs of the noise bench
# ------------------------------------------------------------------------------

def corner_errors(folder, dead_s):
    spectra = {member: read_spectrum(os.path.join(folder, "spectrum_m%d.txt" % member)) for member in range(3)}
    rows = {}
    for pair in PAIRS:
        spectrum = mean_spectrum([spectra[pair[0]], spectra[pair[1]]])
        row = {}
        for average in SEQUENTIAL_S:
            row["sequential_%g" % average] = sequential_rms(spectrum, average, dead_s)
        for alternate in ALTERNATE_S:
            for read in READ_S:
                row["alternated_%g_%g" % (alternate, read)] = alternated_rms(spectrum, alternate, read, dead_s)
        rows[pair] = row
    return rows


def report(run, corners, dead_s):
    factor = step_factor()
    chosen = "alternated_%g_%g" % CHOSEN
    print("FORCE change %.0f us (%d edges of %.0f Hz and %.0f us settling), step factor %.3f"
          % (dead_s * 1e6, DEAD_EDGES, CLOCK_HZ, SETTLE_S * 1e6, factor))
    chosen_errors = {}
    for corner in corners:
        rows = corner_errors(os.path.join(run, corner), dead_s)
        print("\n%s, rms error of a member difference (uV)" % corner)
        keys = list(rows[PAIRS[0]])
        print("%-26s %s" % ("reading", " ".join("%8s" % ("%d-%d" % pair) for pair in PAIRS)))
        for key in keys:
            print("%-26s %s" % (key, " ".join("%8.2f" % (rows[pair][key] * 1e6) for pair in PAIRS)))
        pair, value = worst({pair: rows[pair][chosen] for pair in PAIRS})
        chosen_errors[corner] = value
        sequential = max(rows[pair]["sequential_0.01"] for pair in PAIRS)
        print("difference_seq_uv = %.3g" % (sequential * 1e6))
        print("step_seq_uv = %.3g" % (sequential * factor * 1e6))
        print("difference_alt_uv = %.3g" % (value * 1e6))
        print("step_alt_uv = %.3g" % (value * factor * 1e6))
    corner, value = worst(chosen_errors)
    print("\nworst alternated difference %.2f uV at %s (FORCE every %g ms, %g ms a reading)"
          % (value * 1e6, corner, CHOSEN[0] * 1e3, CHOSEN[1] * 1e3))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="trim reading error from the noise bench's spectra")
    parser.add_argument("--run", default=os.path.join(ROOT, "build", "signoff", "bgr", "spec", "noise"),
                        help="the noise bench's folder, one folder a corner inside")
    parser.add_argument("--corner", action="append", help="corner folder (default tt, ss_cold, ff_hot)")
    args = parser.parse_args(argv)
    return report(args.run, args.corner or CORNERS, dead_time())


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ReadingError, NoiseError) as error:
        print("reading noise failed: %s" % error, file=sys.stderr)
        sys.exit(1)
