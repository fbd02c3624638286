#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# hunt.py   start-up near a trigger, member settling
# ------------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(1, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import bgrsim                      # noqa: E402
import measure                     # noqa: E402
import whole                       # noqa: E402
from bgrsim import figure          # noqa: E402
from trim import routine           # noqa: E402

STOP = 400e-6


def main():
    env = bgrsim.environment()
    vdd = env["vdd"]
    bgrsim.require_cosim(env)

    slope, level, step = whole.trimmed_codes(env)
    lines, path = whole.deck(env, slope, level, step, forces=[], stop=STOP, stem="hunt")
    bgrsim.run(env, "hunt", lines)
    table = bgrsim.read_table(path, whole.NAMES)
    times = table["x"]

    # CORE_OK can glitch once while VDD is still ramping; the last rise counts
    core_ok, rises = measure.last_crossing(times, table["core_ok"], vdd / 2, "rise", "core_ok")
    figure("core_ok_rises", rises)

    # member once a clock period, from the end of acquisition to the end
    members = []
    sample = core_ok + 3 * whole.PERIOD
    while sample < STOP:
        index = min(k for k, t in enumerate(times) if t >= sample)
        members.append(whole.member_at(table, index, vdd))
        sample += whole.PERIOD
    figure("core_ok_us", core_ok * 1e6)
    figure("member_changes", measure.count_changes(members))
    figure("member_reversals", measure.count_reversals(members))
    figure("member_final", members[-1])
    final = measure.mean_over(times, table["load"], STOP - 20e-6, STOP)
    figure("vref_v", final)
    figure("settle_err_pct", measure.settle_err_pct(times, table["load"], whole.SETTLE_AT, final))
    figure("overshoot_pct", measure.overshoot_pct(times, table["load"], final))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bgrsim.SimError, measure.MeasureError, routine.TrimError) as error:
        print("hunt bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
