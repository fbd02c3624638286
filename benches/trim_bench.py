#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# trim_bench.py   production trim and trimmed sweeps of bgr_analog
# ------------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(1, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import bgrsim                      # noqa: E402
import measure                     # noqa: E402
import trimflow                    # noqa: E402
from bgrsim import figure          # noqa: E402
from trim import routine           # noqa: E402


def trips(data, vdd):
    """Comparator trips in every sweep, on the edge that the sweep direction gives."""
    found = {}
    for (member, direction), table in sorted(data.items()):
        edge = "rise" if direction == "up" else "fall"
        for name in ("hot17", "hot52"):
            try:
                found[(name, member, direction)] = measure.crossing(
                    table["x"], table[name], vdd / 2, edge, "%s m%d %s" % (name, member, direction))
            except measure.MeasureError:
                found[(name, member, direction)] = None
    return found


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
    data = trimflow.sweeps(env, slope, level, step)
    up = {m: data[(m, "up")] for m in range(3)}
    temps_up = up[1]["x"]
    members = [(up[m]["x"], up[m]["vref"]) for m in range(3)]

    # trip temperatures; the ones the controller meets must exist
    found = trips(data, env["vdd"])
    for (name, member, direction), value in sorted(found.items()):
        if value is not None:
            figure("%s_m%d_%s_c" % (name, member, direction), value)
    needed = {"rise17": found[("hot17", 0, "up")], "rise52": found[("hot52", 1, "up")],
              "fall52": found[("hot52", 2, "down")], "fall17": found[("hot17", 1, "down")]}
    for name, value in needed.items():
        if value is None:
            raise measure.MeasureError("no %s trip in the trimmed sweeps" % name)
        figure("trip_%s_c" % name, value)

    # drift of the curve the controller follows, both directions; the member
    # curves carry no hysteresis, so the falling case reuses them
    drift = max(measure.box_ppm(temps_up, measure.composite_sweeps(temps_up, members, low, high))
                for low, high in ((needed["rise17"], needed["rise52"]),
                                  (needed["fall17"], needed["fall52"])))
    figure("drift_ppm", drift)

    # steps at the nominal triggers and at every measured trip
    for lower, at in ((0, 17.0), (1, 52.0), (0, needed["rise17"]), (0, needed["fall17"]),
                      (1, needed["rise52"]), (1, needed["fall52"])):
        figure("step_mv", measure.step_mv(up[lower]["x"], up[lower]["vref"], up[lower + 1]["vref"],
                                          at, up[lower + 1]["x"]))

    figure("vref27_v", measure.interpolate(temps_up, up[1]["vref"], 27.0))
    for member in range(3):
        figure("inflection_m%d_c" % member, measure.inflection(up[member]["x"], up[member]["vref"]))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bgrsim.SimError, measure.MeasureError, routine.TrimError) as error:
        print("trim bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
