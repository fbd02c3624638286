#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# noisesum.py   VREF noise figures and contributor groups
# ------------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys

import numpy

MEMBERS = (0, 1, 2)
GROUPS = ("q1", "q2", "pair", "resistors", "other")
SPOTS = {"noise_10hz_uv": 10.0, "noise_1k_uv": 1.0e3}
BANDS = {"noise_lf_uv": (0.1, 10.0), "noise_hf_uv": (10.0, 100.0e3)}
SHARE_AT = 1.0
PAIR = ("onoise.m.xdut.xacore.xinl.", "onoise.m.xdut.xacore.xinr.")
CORE_PNP = "onoise_q.xdut.xcore."
Q2_UNITS = 24
TOP = 12


class NoiseError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Input files
# ------------------------------------------------------------------------------

def read_spectrum(path):
    """Frequency and noise density (V/sqrt(Hz)) from a wrdata file."""
    if not os.path.isfile(path):
        raise NoiseError("%s is missing" % path)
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
                raise NoiseError("%s:%d: unreadable line %r" % (path, number, line.strip()))
    if len(rows) < 2:
        raise NoiseError("%s: %d rows" % (path, len(rows)))
    freq, density = (numpy.array(column) for column in zip(*rows))
    check_spectrum(freq, density, path)
    return freq, density


def check_spectrum(freq, density, what):
    if not (numpy.all(numpy.isfinite(freq)) and numpy.all(numpy.isfinite(density))):
        raise NoiseError("%s: a value is not finite" % what)
    if not (freq[0] > 0 and numpy.all(numpy.diff(freq) > 0)):
        raise NoiseError("%s: frequencies not rising from above 0" % what)
    if numpy.any(density < 0):
        raise NoiseError("%s: a negative density" % what)


def read_raw(path):
    """Vector names and values (one row a vector) of an ngspice ascii raw file."""
    if not os.path.isfile(path):
        raise NoiseError("%s is missing" % path)
    with open(path) as handle:
        text = handle.read()
    head, found, body = text.partition("\nValues:\n")
    if not found:
        raise NoiseError("%s: no Values section" % path)
    try:
        count = int(re.search(r"^No\. Variables:\s*(\d+)", head, re.M).group(1))
        points = int(re.search(r"^No\. Points:\s*(\d+)", head, re.M).group(1))
    except AttributeError:
        raise NoiseError("%s: no variable or point count" % path)
    names = re.findall(r"^\s+\d+\s+(\S+)\s+\S+", head.partition("\nVariables:\n")[2], re.M)
    if len(names) != count or names[0] != "frequency":
        raise NoiseError("%s: %d variable names for %d" % (path, len(names), count))
    try:
        numbers = numpy.array(body.split(), dtype=float)
    except ValueError:
        raise NoiseError("%s: a value is not a number" % path)
    if numbers.size != points * (count + 1):
        raise NoiseError("%s: %d values for %d points of %d vectors" % (path, numbers.size, points, count))
    table = numbers.reshape(points, count + 1)
    if not numpy.array_equal(table[:, 0], numpy.arange(points)):
        raise NoiseError("%s: point numbers out of order" % path)
    return names, table[:, 1:].T


def core_pnps(path):
    """Emitter node of every pnp in bgr_core of a netlist, by lower-case instance name."""
    if not os.path.isfile(path):
        raise NoiseError("%s is missing" % path)
    lines, inside = [], False
    for line in open(path):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == "bgr_core"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0] == "+" and lines:
            lines[-1] += words[1:]
        elif inside:
            lines.append(words)
    emitters = {}
    for words in lines:
        if len(words) >= 5 and "pnp_05v5" in words[4].lower():
            emitters[words[0].lower()] = words[3].lower()
    if not emitters:
        raise NoiseError("%s: no pnp in bgr_core" % path)
    return emitters


# ------------------------------------------------------------------------------
# Contributors
# ------------------------------------------------------------------------------

def device_totals(names):
    """Indices of the device totals among the noise vectors.

    A part of a device is named as its total plus '.part' (MOS) or '_part'
    (bipolar, resistor)."""
    known = set(names)
    totals = []
    for index, name in enumerate(names):
        if not name.startswith("onoise") or name == "onoise_spectrum":
            continue
        cut = max(name.rfind("."), name.rfind("_"))
        if cut > 0 and name[:cut] in known:
            continue
        totals.append(index)
    return totals


def group_of(name, emitters):
    if name.startswith(PAIR):
        return "pair"
    if name.startswith(CORE_PNP):
        instance = name[len(CORE_PNP):].split(".")[0]
        emitter = emitters.get(instance)
        if emitter == "va":
            return "q1"
        if emitter == "e2":
            return "q2"
        return "other"
    if name.startswith("onoise_r."):
        return "resistors"
    return "other"


def group_powers(names, values, emitters):
    """Noise power density of each group, and the device totals, from a raw file.

    The device totals must add up to the output spectrum."""
    if "onoise_spectrum" not in names:
        raise NoiseError("no onoise_spectrum among the vectors")
    spectrum = values[names.index("onoise_spectrum")] ** 2
    powers = {group: numpy.zeros_like(spectrum) for group in GROUPS}
    devices, units = {}, {"q1": 0, "q2": 0}
    for index in device_totals(names):
        name = names[index]
        group = group_of(name, emitters)
        powers[group] += values[index] ** 2
        devices[name] = values[index] ** 2
        if group in units:
            units[group] += 1
    if units != {"q1": 1, "q2": Q2_UNITS}:
        raise NoiseError("core pnps found as %d Q1 and %d Q2 units" % (units["q1"], units["q2"]))
    added = sum(powers.values())
    if not numpy.allclose(added, spectrum, rtol=1e-3, atol=0.0):
        worst = numpy.max(numpy.abs(added / spectrum - 1))
        raise NoiseError("device totals differ from the spectrum by up to %.2g" % worst)
    return powers, devices


# ------------------------------------------------------------------------------
# Spot and band figures
# ------------------------------------------------------------------------------

def power_at(freq, power, at):
    """Power density at a frequency, interpolated as a power law between points."""
    freq, power = numpy.asarray(freq, dtype=float), numpy.asarray(power, dtype=float)
    if not freq[0] * (1 - 1e-9) <= at <= freq[-1] * (1 + 1e-9):
        raise NoiseError("%g Hz lies outside the spectrum %g to %g Hz" % (at, freq[0], freq[-1]))
    at = min(max(at, freq[0]), freq[-1])
    if numpy.any(power <= 0):
        return float(numpy.interp(at, freq, power))
    return float(numpy.exp(numpy.interp(math.log(at), numpy.log(freq), numpy.log(power))))


def segment_integrals(low, high, power_low, power_high):
    """Integral of a power law through two points, for arrays of segments."""
    low, high = numpy.asarray(low, dtype=float), numpy.asarray(high, dtype=float)
    power_low, power_high = numpy.asarray(power_low, dtype=float), numpy.asarray(power_high, dtype=float)
    linear = (high - low) * (power_low + power_high) / 2.0
    positive = (power_low > 0) & (power_high > 0)
    ratio = high / low
    with numpy.errstate(divide="ignore", invalid="ignore"):
        slope = numpy.where(positive, numpy.log(power_high / power_low) / numpy.log(ratio), 0.0)
        general = power_low * low * (ratio ** (slope + 1) - 1) / (slope + 1)
        flicker = power_low * low * numpy.log(ratio)
    law = numpy.where(numpy.abs(slope + 1) < 1e-9, flicker, general)
    return numpy.where(positive, law, linear)


def band_power(freq, power, low, high):
    """Noise power between low and high, each segment a power law."""
    freq, power = numpy.asarray(freq, dtype=float), numpy.asarray(power, dtype=float)
    if not low < high:
        raise NoiseError("band %g to %g Hz is empty" % (low, high))
    power_at(freq, power, low)
    power_at(freq, power, high)
    inside = (freq > low) & (freq < high)
    points = numpy.concatenate([[low], freq[inside], [high]])
    values = numpy.array([power_at(freq, power, f) for f in points])
    return float(numpy.sum(segment_integrals(points[:-1], points[1:], values[:-1], values[1:])))


def band_rms(freq, density, low, high):
    return math.sqrt(band_power(freq, numpy.asarray(density, dtype=float) ** 2, low, high))


def member_figures(freq, powers):
    """Spot, band and share figures of one member, in uV and percent."""
    total = sum(powers.values())
    figures = {}
    for name, at in SPOTS.items():
        figures[name] = math.sqrt(power_at(freq, total, at)) * 1e6
    for name, (low, high) in BANDS.items():
        figures[name] = math.sqrt(band_power(freq, total, low, high)) * 1e6
    whole = power_at(freq, total, SHARE_AT)
    for group in GROUPS:
        figures["share_%s_pct" % group] = 100.0 * power_at(freq, powers[group], SHARE_AT) / whole
    return figures


# ------------------------------------------------------------------------------
# Output files
# ------------------------------------------------------------------------------

def write_groups(path, freq, powers):
    total = sum(powers.values())
    with open(path, "w") as handle:
        handle.write("# frequency_hz total %s (V/sqrt(Hz))\n" % " ".join(GROUPS))
        for k, f in enumerate(freq):
            row = [total[k]] + [powers[group][k] for group in GROUPS]
            handle.write("%.6e %s\n" % (f, " ".join("%.6e" % math.sqrt(p) for p in row)))


def write_top(path, freq, devices, total):
    rows = []
    for at in (SHARE_AT, 1.0e3):
        whole = power_at(freq, total, at)
        ranked = sorted(devices, key=lambda name: -power_at(freq, devices[name], at))
        for name in ranked[:TOP]:
            power = power_at(freq, devices[name], at)
            rows.append("%8.0f %10.4f %6.1f  %s" % (at, math.sqrt(power) * 1e6, 100 * power / whole, name))
    with open(path, "w") as handle:
        handle.write("# frequency_hz uV/sqrt(Hz) share_pct device\n")
        handle.write("\n".join(rows) + "\n")


def summarise(folder, member, emitters):
    names, values = read_raw(os.path.join(folder, "contributions_m%d.txt" % member))
    freq = values[0]
    check_spectrum(freq, values, "contributions_m%d.txt" % member)
    powers, devices = group_powers(names, values, emitters)
    figures = member_figures(freq, powers)
    write_groups(os.path.join(folder, "groups_m%d.txt" % member), freq, powers)
    write_top(os.path.join(folder, "top_m%d.txt" % member), freq, devices, sum(powers.values()))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="VREF noise figures of a noise run")
    parser.add_argument("--members", type=int, nargs="+", default=list(MEMBERS))
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise NoiseError("SIGNOFF_DIR is not set")
    emitters = core_pnps(os.path.join(folder, "cells.spice"))
    for member in args.members:
        figures = summarise(folder, member, emitters)
        print("member %d" % member)
        for name, value in figures.items():
            print("%s = %.4g" % (name, value))
        # Every device's contribution takes about 20 MB a member, so it is
        # removed once grouped.
        os.remove(os.path.join(folder, "contributions_m%d.txt" % member))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (NoiseError, OSError) as error:
        print("noise figures failed: %s" % error, file=sys.stderr)
        sys.exit(1)
