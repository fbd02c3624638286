#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# trim_bench.py   production trim and trimmed sweeps of bgr_analog
# ------------------------------------------------------------------------------

import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(1, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import bgrsim                      # noqa: E402
import measure                     # noqa: E402
import trimflow                    # noqa: E402
from bgrsim import figure          # noqa: E402
from trim import routine           # noqa: E402

TRIGGERS = {"hot17": 17.0, "hot52": 52.0}

# member active below and above each trigger
BELOW = {"hot17": 0, "hot52": 1}


def difference(table, name):
    return [th - va for th, va in zip(table["vth%s" % name[3:]], table["va"])]


def main():
    env = bgrsim.environment()

    # insertion readings and codes
    readings = trimflow.readings(env)
    figure("vref27_untrimmed_v", readings["m1_27"])
    result = routine.trim(readings)
    slope, level, step = result.slope, result.level, (result.step0, result.step1, result.step2)
    for name, value in (("slope_code", slope), ("level_code", level), ("step0_code", step[0]),
                        ("step1_code", step[1]), ("step2_code", step[2]),
                        ("predicted_drift_ppm", result.drift_ppm)):
        figure(name, value)

    # trimmed sweeps
    tables = trimflow.sweeps(env, slope, level, step)
    curves = [(tables[m]["x"], tables[m]["vref"]) for m in range(3)]

    # trips with the comparator state carried, mapped to temperature through
    # the threshold difference of the member active on each side
    centres = {}
    for name, temp in TRIGGERS.items():
        below = tables[BELOW[name]]
        centres[name] = (temp, BELOW[name],
                         measure.interpolate(below["x"], difference(below, name), temp, name))
    runs = trimflow.trip_runs(env, slope, level, step, centres)
    trips = {}
    for name in TRIGGERS:
        rise, fall = measure.flip_levels(runs[name]["x"], runs[name]["out"], runs[name]["diff"],
                                         env["vdd"], name)
        below, above = tables[BELOW[name]], tables[BELOW[name] + 1]
        trips[name] = (measure.crossing(below["x"], difference(below, name), rise, "rise",
                                        "%s rise" % name),
                       measure.crossing(above["x"], difference(above, name), fall, "rise",
                                        "%s fall" % name))
        figure("trip_%s_rise_c" % name, trips[name][0])
        figure("trip_%s_fall_c" % name, trips[name][1])
        figure("hysteresis_%s_c" % name, trips[name][0] - trips[name][1])
        figure("hysteresis_%s_mv" % name, (rise - fall) * 1e3)

    # drift of the curve the controller follows, heating and cooling
    grid = numpy.arange(-20.0, 85.5, 1.0)
    drift = max(measure.box_ppm(grid, measure.composite_sweeps(grid, curves, low, high))
                for low, high in ((trips["hot17"][0], trips["hot52"][0]),
                                  (trips["hot17"][1], trips["hot52"][1])))
    figure("drift_ppm", drift)

    # steps at the nominal triggers and at every measured trip
    for name, lower in BELOW.items():
        for at in (TRIGGERS[name],) + trips[name]:
            figure("step_mv", measure.step_mv(curves[lower][0], curves[lower][1], curves[lower + 1][1],
                                              at, curves[lower + 1][0]))

    figure("vref27_v", measure.interpolate(*curves[1], 27.0))
    for member in range(3):
        figure("inflection_m%d_c" % member, measure.inflection(*curves[member]))

    # the routine's prediction against the trimmed sweeps
    simulated = measure.composite_sweeps(grid, curves, *TRIGGERS.values())
    predicted = routine.predicted_curves(readings, result, grid)
    chosen = [measure.active_member(t, *TRIGGERS.values()) for t in grid]
    figure("predict_curve_mv", max(abs(predicted[m][k] - simulated[k])
                                   for k, m in enumerate(chosen)) * 1e3)
    for name, lower in BELOW.items():
        at = TRIGGERS[name]
        index = int(numpy.argmin(numpy.abs(grid - at)))
        simulated_step = (measure.interpolate(*curves[lower + 1], at)
                          - measure.interpolate(*curves[lower], at))
        predicted_step = predicted[lower + 1][index] - predicted[lower][index]
        figure("predict_step_mv", abs(predicted_step - simulated_step) * 1e3)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bgrsim.SimError, measure.MeasureError, routine.TrimError) as error:
        print("trim bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
