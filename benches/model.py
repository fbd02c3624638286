#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model.py   model fit at the corner and agreement with transistors
# ------------------------------------------------------------------------------

import json
import os
import subprocess
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(1, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import bgrsim                      # noqa: E402
import measure                     # noqa: E402
import modelfit                    # noqa: E402
import trimflow                    # noqa: E402
from bgrsim import figure          # noqa: E402
from trim import routine           # noqa: E402

RTL = [os.path.join(bgrsim.ROOT, "rtl", name) for name in ("bgr_ctrl.sv", "bgr_model.sv")]

# ------------------------------------------------------------------------------
# Temperatures
# ------------------------------------------------------------------------------
# The model is fitted on a 10.5 C grid and compared half a grid step away,
# at temperatures it was not fitted on, plus both ends of the range: 33
# nominal, 5 code and 21 trimmed points. The sweeps start from nodesets of
# one cold point a member, as the trimmed sweeps of the trim bench do.
FIT_GRID = (-20.0, 85.0, 10.5)
CODE_TEMP = 32.5
COMPARE = {0: [(-14.75, 27.25, 10.5)],
           1: [(-14.75, 79.75, 10.5), (-20.0, 85.0, 105.0)],
           2: [(48.25, 79.75, 10.5)]}
STEP_PROBE = 7
LEVEL_PROBES = (127, 0)

TRIGGERS = {"hot17": (17.0, 0), "hot52": (52.0, 1)}


def points(first, last, step):
    return [round(t, 3) for t in numpy.arange(first, last + step / 2, step)]


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------

def nominal_runs(env):
    """Each member over the fit grid and the code probes, at nominal codes."""
    nominal = bgrsim.NOMINAL
    grid = points(*FIT_GRID)
    runs, probes = {}, {}
    for member in range(3):
        runs["m%d" % member] = ("model fit, member %d" % member,
                                bgrsim.select_codes(member, nominal["slope"], nominal["level"],
                                                    nominal["step"]), grid)
        step = list(nominal["step"])
        step[member] = STEP_PROBE
        probes["step%d" % member] = (bgrsim.select_codes(member, nominal["slope"], nominal["level"], step),
                                     CODE_TEMP)
    for level in LEVEL_PROBES:
        probes["level%d" % level] = (bgrsim.select_codes(1, nominal["slope"], level, nominal["step"]),
                                     CODE_TEMP)
    tables, probed = trimflow.warm_sweeps(env, runs, "fit", probes)
    for name, values in probed.items():
        if "v(load)" not in values:
            raise bgrsim.SimError("code probe %s: no v(load)" % name)
    return ({m: tables["m%d" % m] for m in range(3)},
            {name: values["v(load)"] for name, values in probed.items()})


def trimmed_runs(env, codes):
    """Each member forced with the die's trimmed codes, at the comparison points."""
    slope, level, step = codes
    runs = {}
    for member, ranges in sorted(COMPARE.items()):
        runs["m%d" % member] = ("model comparison, trimmed member %d" % member,
                                bgrsim.select_codes(member, slope, level, step),
                                sum((points(*span) for span in ranges), []))
    tables, _ = trimflow.warm_sweeps(env, runs, "compare", names=["vref"], nodes="v(load)")
    result = {}
    for member in COMPARE:
        table = tables["m%d" % member]
        for temp, volts in zip(table["x"], table["vref"]):
            result[(member, round(temp, 3))] = volts
    return result


def comparator_levels(env, tables):
    """VTH - VA at the rising and falling flip of each comparator in the macro."""
    centres = {}
    for name, (temp, member) in TRIGGERS.items():
        table = tables[member]
        difference = [th - va for th, va in zip(table["vth%s" % name[3:]], table["va"])]
        centres[name] = (temp, member, measure.interpolate(table["x"], difference, temp, name))
    nominal = bgrsim.NOMINAL
    runs = trimflow.trip_runs(env, nominal["slope"], nominal["level"], nominal["step"], centres,
                              stem="fit_trip")
    return {name: measure.flip_levels(runs[name]["x"], runs[name]["out"], runs[name]["diff"],
                                      env["vdd"], name)
            for name in TRIGGERS}


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def fit(tables, probed, flips):
    parameters = {}
    residuals = {}
    for member, table in tables.items():
        coefficients, residual = modelfit.polynomial(table["x"], table["vref"],
                                                     modelfit.MEMBER_ORDER, "member %d" % member)
        residuals["member%d" % member] = residual
        for order in range(modelfit.MEMBER_ORDER + 1):
            parameters["MEMBER%d_A%d" % (member, order)] = coefficients[order]

    centre = tables[1]
    coefficients, residual = modelfit.polynomial(centre["x"], centre["va"], modelfit.VBE_ORDER, "VA")
    residuals["va"] = residual
    for order in range(modelfit.VBE_ORDER + 1):
        parameters["VBE_A%d" % order] = coefficients[order]
    per_tap = (numpy.array(tables[2]["va"]) - numpy.array(tables[0]["va"])) / 16.0
    parameters["VBE_PER_TAP"] = float(numpy.mean(per_tap))

    index = [round(t, 3) for t in centre["x"]].index(CODE_TEMP)
    for member in range(3):
        parameters["MEMBER_EIGHTHS%d" % member] = modelfit.member_eighths(
            tables[member]["vref"][index], probed["step%d" % member], STEP_PROBE)
    taps = [modelfit.level_taps(centre["vref"][index], probed["level%d" % level], level)
            for level in LEVEL_PROBES]
    parameters["LEVEL_TAPS"] = float(numpy.mean(taps))

    vref = sum((tables[m]["vref"] for m in range(3)), [])
    for name in ("17", "52"):
        vth = sum((tables[m]["vth%s" % name] for m in range(3)), [])
        parameters["THRESHOLD%s" % name] = modelfit.threshold(vth, vref, "VTH%s" % name)
        parameters["TRIP%s_RISE" % name], parameters["TRIP%s_FALL" % name] = flips["hot%s" % name]
    return parameters, residuals, taps


def readings(parameters):
    """The six insertion readings of the die, from its fitted member curves."""
    result = {}
    for member in range(3):
        coefficients = [parameters["MEMBER%d_A%d" % (member, k)]
                        for k in range(modelfit.MEMBER_ORDER + 1)]
        for temp in trimflow.INSERTIONS:
            result["m%d_%d" % (member, int(temp))] = float(modelfit.evaluate(coefficients, temp))
    return result


# ------------------------------------------------------------------------------
# Model run in Icarus
# ------------------------------------------------------------------------------

HALF_PERIOD_NS = 1e9 / 32768.0 / 2
RAMP = (0.0, 70.0, 0.01, 1000)          # from C, to C, C a step, ns a step


def testbench(env, parameters, codes):
    slope, level, step = codes
    overrides = ",\n".join("        .%s(%.12e)" % (name, value) for name, value in sorted(parameters.items()))
    body = []
    for member, ranges in sorted(COMPARE.items()):
        body += ["        force_sel = 2'd%d;" % (member + 1),
                 "        repeat (8) @(posedge clk);",
                 "        #1000;",
                 "        if (member !== 2'd%d) begin" % member,
                 "            $display(\"error: member %%0d while member %d is forced\", member);" % member,
                 "            $finish;",
                 "        end"]
        for span in ranges:
            for temp in points(*span):
                body += ["        dut.temperature = %.3f; #50000;" % temp,
                         "        $display(\"vref %d %.3f %%.9f\", vref);" % (member, temp)]
    first, last, step_c, dwell = RAMP
    lines = [
        "// model_tb.sv   written by the model bench",
        "`timescale 1ns / 1ps",
        "module model_tb;",
        "    real vdd = %.4f, vss = 0.0, vref;" % env["vdd"],
        "    logic en = 1'bx, clk = 1'b0, ramping = 1'b0;",
        "    logic [1:0] force_sel = 2'd0, member;",
        "    bgr_model #(",
        overrides,
        "    ) dut (",
        "        .VDD(vdd), .VSS(vss), .EN(en), .CLK(clk), .SENSE(vref), .FORCE(force_sel),",
        "        .SLOPE(4'd%d), .LEVEL(7'd%d), .STEP0(3'd%d), .STEP1(3'd%d), .STEP2(3'd%d),"
        % (slope, level, step[0], step[1], step[2]),
        "        .VREF(vref), .MEMBER(member));",
        "    always #%.4f clk = ~clk;" % HALF_PERIOD_NS,
        "    always @(dut.hot17) if (ramping) $display(\"trip hot17 %s %.4f\", "
        "dut.hot17 ? \"rise\" : \"fall\", dut.temperature);",
        "    always @(dut.hot52) if (ramping) $display(\"trip hot52 %s %.4f\", "
        "dut.hot52 ? \"rise\" : \"fall\", dut.temperature);",
        "    real t;",
        "    initial begin",
        "        dut.temperature = %.3f;" % first,
        "        #100 en = 1'b0;",
        "        #1000 en = 1'b1;",
        "        wait (dut.core_ok);",
        "        repeat (4) @(posedge clk);",
    ] + body + [
        "        force_sel = 2'd0;",
        "        dut.temperature = %.3f;" % first,
        "        repeat (8) @(posedge clk);",
        "        ramping = 1'b1;",
        "        for (t = %.3f; t <= %.3f; t = t + %g) begin dut.temperature = t; #%d; end"
        % (first, last, step_c, dwell),
        "        for (t = %.3f; t >= %.3f; t = t - %g) begin dut.temperature = t; #%d; end"
        % (last, first, step_c, dwell),
        "        ramping = 1'b0;",
        "        $display(\"model run done\");",
        "        $finish;",
        "    end",
        "endmodule",
    ]
    return "\n".join(lines) + "\n"


def run_model(env, parameters, codes):
    folder = env["SIGNOFF_DIR"]
    bench = os.path.join(folder, "model_tb.sv")
    binary = os.path.join(folder, "model_tb.vvp")
    with open(bench, "w") as handle:
        handle.write(testbench(env, parameters, codes))
    for command in (["iverilog", "-g2012", "-o", binary] + RTL + [bench], ["vvp", "-n", binary]):
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        log = result.stdout + result.stderr
        with open(os.path.join(folder, "model_%s.log" % os.path.basename(command[0])), "w") as handle:
            handle.write(log)
        if result.returncode != 0 or "error" in log.lower():
            raise bgrsim.SimError("%s failed, see the model logs in %s" % (command[0], folder))
    return modelfit.parse_output(log)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    env = bgrsim.environment()

    tables, probed = nominal_runs(env)
    flips = comparator_levels(env, tables)
    parameters, residuals, taps = fit(tables, probed, flips)
    figure("fit_residual_uv", max(residuals["member%d" % m] for m in range(3)) * 1e6)
    figure("va_residual_uv", residuals["va"] * 1e6)
    figure("level_taps_high", taps[0])
    figure("level_taps_low", taps[1])
    for name in ("MEMBER_EIGHTHS0", "MEMBER_EIGHTHS1", "MEMBER_EIGHTHS2", "THRESHOLD17",
                 "THRESHOLD52", "TRIP17_RISE", "TRIP17_FALL", "TRIP52_RISE", "TRIP52_FALL"):
        figure(name.lower(), parameters[name])

    # one die's codes from its own readings
    result = routine.trim(readings(parameters))
    codes = (result.slope, result.level, (result.step0, result.step1, result.step2))
    for name, value in result.codes.items():
        figure("%s_code" % name.lower(), value)

    # for the model runs outside sign-off
    with open(os.path.join(env["SIGNOFF_DIR"], "model_parameters.json"), "w") as handle:
        json.dump({"corner": env["SIGNOFF_CORNER"], "vdd": env["vdd"], "parameters": parameters,
                   "codes": result.codes}, handle, indent=1, sort_keys=True)

    transistors = trimmed_runs(env, codes)
    curves, trips = run_model(env, parameters, codes)

    for member in range(3):
        figure("agree_m%d_mv" % member, modelfit.worst_difference(
            {k: v for k, v in curves.items() if k[0] == member},
            {k: v for k, v in transistors.items() if k[0] == member}) * 1e3)
    figure("agree_mv", modelfit.worst_difference(curves, transistors) * 1e3)

    for name, label in (("hot17", "trip17_c"), ("hot52", "trip52_c")):
        for edge in ("rise", "fall"):
            temp = modelfit.single_trip(trips, name, edge)
            figure("%s_%s" % (label[:-2], edge + "_c"), temp)
            figure(label, temp)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bgrsim.SimError, measure.MeasureError, modelfit.FitError, routine.TrimError) as error:
        print("model bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
