#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots.py   datasheet curves from a sign-off run
# ------------------------------------------------------------------------------

import argparse
import glob
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt    # noqa: E402
import numpy                       # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(1, os.path.join(ROOT, "scripts"))

import bgrsim                      # noqa: E402
import characteristics             # noqa: E402
import measure                     # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SIZE = (6.4, 3.6)
DPI = 90


class PlotError(RuntimeError):
    pass


def printed(path):
    try:
        return characteristics.read_figures(path)
    except characteristics.TableError as error:
        raise PlotError(str(error))


def table(path, names):
    try:
        return bgrsim.read_table(path, names)
    except bgrsim.SimError as error:
        raise PlotError(str(error))


def save(figure, out, name):
    path = os.path.join(out, name)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print("wrote %s" % path)


# ------------------------------------------------------------------------------
# VREF against temperature
# ------------------------------------------------------------------------------

def temperature_curves(run, out):
    figure, axes = plt.subplots(1, 3, figsize=(9.6, 3.4), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        folder = os.path.join(run, "trim", "%s_sample_1" % corner)
        figures = printed(os.path.join(folder, "command.log"))
        curves = []
        for member in range(3):
            data = table(os.path.join(folder, "trimmed_m%d.txt" % member), ["vref", "va", "vth17", "vth52"])
            curves.append((data["x"], data["vref"]))
            axis.plot(data["x"], numpy.array(data["vref"]) * 1e3 - 1200, lw=0.8, ls="--",
                      label="member %d" % member)
        grid = numpy.arange(-20.0, 85.5, 0.5)
        low, high = figures["trip_hot17_rise_c"][0], figures["trip_hot52_rise_c"][0]
        composite = measure.composite_sweeps(grid, curves, low, high)
        axis.plot(grid, numpy.array(composite) * 1e3 - 1200, color="black", lw=1.6, label="trimmed")
        axis.set_title("%s, seed 1, %.1f ppm/C" % (corner, figures["drift_ppm"][0]), fontsize=9)
        axis.set_xlabel("temperature (C)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("VREF - 1.200 V (mV)")
    axes[0].legend(fontsize=7)
    save(figure, out, "vref_temperature.png")


def drift_histogram(run, out):
    figure, axis = plt.subplots(figsize=SIZE)
    drifts = {}
    for corner in CORNERS:
        logs = sorted(glob.glob(os.path.join(run, "trim", "%s_sample_*" % corner, "command.log")))
        if not logs:
            raise PlotError("no trim runs at %s in %s" % (corner, run))
        found = [printed(log).get("drift_ppm") for log in logs]
        drifts[corner] = [values[0] for values in found if values]
    bins = numpy.arange(0, 12.5, 0.5)
    axis.hist([drifts[c] for c in CORNERS], bins=bins, stacked=True,
              color=[COLOURS[c] for c in CORNERS],
              label=["%s (%d seeds)" % (c, len(drifts[c])) for c in CORNERS])
    axis.axvline(12, color="black", lw=1)
    axis.set_xlabel("drift after trim (ppm/C)")
    axis.set_ylabel("seeds")
    axis.legend(fontsize=8)
    save(figure, out, "drift_histogram.png")


def psrr_curves(run, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        data = table(os.path.join(run, "psrr", corner, "psrr_level64.txt"), ["rej", "vo_rej"])
        axis.semilogx(data["x"], data["rej"], color=COLOURS[corner], label="VREF, %s" % corner)
        axis.semilogx(data["x"], data["vo_rej"], color=COLOURS[corner], ls=":", lw=0.8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("supply rejection (dB)")
    axis.set_title("VREF solid, VO dotted, LEVEL 64", fontsize=9)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    save(figure, out, "psrr.png")


# ------------------------------------------------------------------------------
# Output noise
# ------------------------------------------------------------------------------

NOISE_GROUPS = {"q1": "pnp Q1", "q2": "pnp Q2 array", "pair": "core amplifier pair",
                "resistors": "resistors", "other": "other"}


def noise_groups(run, corner):
    path = os.path.join(run, "noise", corner, "groups_m1.txt")
    if not os.path.isfile(path):
        raise PlotError("missing noise groups %s" % path)
    data = numpy.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 + len(NOISE_GROUPS):
        raise PlotError("%s: %s columns" % (path, data.shape))
    return data


def noise_spectrum(run, out):
    figure, (groups, corners) = plt.subplots(1, 2, figsize=(9.6, 3.4), sharey=True)
    data = noise_groups(run, "tt")
    groups.loglog(data[:, 0], data[:, 1] * 1e6, color="black", lw=1.6, label="VREF")
    for column, name in enumerate(NOISE_GROUPS, 2):
        groups.loglog(data[:, 0], data[:, column] * 1e6, lw=0.9, label=NOISE_GROUPS[name])
    groups.set_title("tt, member 1, by contributor", fontsize=9)
    groups.set_ylabel("noise density (uV/rtHz)")
    for corner in CORNERS:
        data = noise_groups(run, corner)
        corners.loglog(data[:, 0], data[:, 1] * 1e6, color=COLOURS[corner], label=corner)
    corners.set_title("VREF at the load, member 1", fontsize=9)
    for axis in (groups, corners):
        axis.set_xlabel("frequency (Hz)")
        axis.grid(alpha=0.3, which="both")
        axis.legend(fontsize=7)
    save(figure, out, "noise.png")


# ------------------------------------------------------------------------------
# Transients
# ------------------------------------------------------------------------------

WHOLE = ["vref", "load", "m1", "m0", "core_ok", "idd", "p4", "p3", "f4", "f3"]


def startup(run, out):
    figure, (fast, slow) = plt.subplots(1, 2, figsize=(9.6, 3.4))
    for corner in CORNERS:
        data = table(os.path.join(run, "whole", corner, "whole.txt"), WHOLE)
        times = numpy.array(data["x"])
        keep = times <= 120e-6
        fast.plot(times[keep] * 1e6, numpy.array(data["load"])[keep], color=COLOURS[corner], label=corner)
        data = table(os.path.join(run, "slowramp", corner, "slowramp.txt"), ["load", "vdd", "core_ok"])
        slow.plot(numpy.array(data["x"]) * 1e3, data["load"], color=COLOURS[corner], label=corner)
        slow.plot(numpy.array(data["x"]) * 1e3, data["vdd"], color=COLOURS[corner], lw=0.6, ls=":")
    fast.set_title("10 us VDD ramp, whole macro", fontsize=9)
    fast.set_xlabel("time (us)")
    fast.set_ylabel("VREF at the load (V)")
    slow.set_title("1 ms VDD ramp (dotted), without the controller", fontsize=9)
    slow.set_xlabel("time (ms)")
    for axis in (fast, slow):
        axis.grid(alpha=0.3)
        axis.legend(fontsize=8)
    save(figure, out, "startup.png")


def handover(run, out):
    figure, axis = plt.subplots(figsize=SIZE)
    member_axis = axis.twinx()
    data = table(os.path.join(run, "whole", "tt", "whole.txt"), WHOLE)
    times = numpy.array(data["x"])
    keep = times >= 110e-6
    settled = measure.mean_over(data["x"], data["load"], 110e-6, 128e-6)
    vdd = max(data["m1"] + data["m0"])
    member = (2 * (numpy.array(data["m1"])[keep] > vdd / 2)
              + (numpy.array(data["m0"])[keep] > vdd / 2))
    axis.plot(times[keep] * 1e6, (numpy.array(data["load"])[keep] - settled) * 1e3, color="black", lw=0.8)
    member_axis.step(times[keep] * 1e6, member, color="tab:orange", where="post")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("VREF change (mV)")
    member_axis.set_ylabel("MEMBER", color="tab:orange")
    member_axis.set_yticks([0, 1, 2])
    axis.set_title("forced handovers, whole macro at tt", fontsize=9)
    axis.grid(alpha=0.3)
    save(figure, out, "handover.png")


PLOTS = {"temperature": temperature_curves, "drift": drift_histogram, "psrr": psrr_curves,
         "startup": startup, "handover": handover, "noise": noise_spectrum}


def main():
    parser = argparse.ArgumentParser(description="datasheet curves from a sign-off run")
    parser.add_argument("--run", default=os.path.join(ROOT, "build", "signoff", "bgr", "spec"))
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "plots"))
    parser.add_argument("--only", choices=sorted(PLOTS), action="append", help="these plots alone")
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)
    for name in args.only or PLOTS:
        PLOTS[name](args.run, args.out)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (PlotError, measure.MeasureError, KeyError, IndexError) as error:
        print("plots failed: %r" % (error,), file=sys.stderr)
        sys.exit(1)
