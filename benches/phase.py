#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# phase.py   start-up of the trimmed macro at every clock phase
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

# ------------------------------------------------------------------------------
# Timeline, seconds
# ------------------------------------------------------------------------------
# CLK runs free, so its first falling edge can come anywhere in one period.
# Eight phases an eighth of a period apart start at 25 us after the start of
# the ramp and wrap into the period that begins at 10 us.
PHASE_COUNT = 8
PHASE_START = 25e-6
WINDOW = 10e-6
EN_PHASES = 4
# EN rises at full VDD when the ramp would end, so the times of both runs line up
EN_RISE = whole.RAMP
STOP = 130e-6
SETTLED = whole.SETTLED
SETTLE_AT = whole.SETTLE_AT

PROBES = ["xdut.hot17", "xdut.hot52", "xdut.xana.bufen", "xdut.xana.vtap"]
NAMES = whole.NAMES + ["hot17", "hot52", "bufen", "vtap"]


def first_falls(count):
    """First falling edges of count phases spread over one clock period."""
    falls = []
    for k in range(count):
        fall = PHASE_START + k * whole.PERIOD / count
        while fall >= WINDOW + whole.PERIOD:
            fall -= whole.PERIOD
        falls.append(fall)
    return falls


def start(env, codes, stem, first_fall, en_rise=None):
    """One start-up run; prints its figures."""
    vdd = env["vdd"]
    slope, level, step = codes
    lines, path = whole.deck(env, slope, level, step, forces=[], stop=STOP, stem=stem,
                             first_fall=first_fall, en_rise=en_rise, probes=PROBES)
    bgrsim.run(env, stem, lines)
    table = bgrsim.read_table(path, NAMES)
    times = table["x"]

    final = measure.mean_over(times, table["load"], *SETTLED)
    settle = measure.settle_err_pct(times, table["load"], SETTLE_AT, final)
    overshoot = measure.overshoot_pct(times, table["load"], final, 0, SETTLED[1])
    core_ok, _ = measure.last_crossing(times, table["core_ok"], vdd / 2, "rise", "core_ok")
    index = min(k for k, t in enumerate(times) if t >= SETTLE_AT)
    print("%s: first falling edge %.2f us, CORE_OK %.2f us, member %d at %.0f us, "
          "error %.4f%%, overshoot %.4f%%"
          % (stem, first_fall * 1e6, core_ok * 1e6, whole.member_at(table, index, vdd),
             SETTLE_AT * 1e6, settle, overshoot))
    figure("settle_err_pct", settle)
    figure("overshoot_pct", overshoot)
    figure("core_ok_us", core_ok * 1e6)


def main(argv):
    env = bgrsim.environment()
    bgrsim.require_cosim(env)
    if not argv or argv[0] not in ("ramp", "en"):
        raise bgrsim.SimError("usage: phase.py ramp|en [first falling edge in us ...]")
    mode = argv[0]

    # Phases on the command line narrow the sweep while designing.
    falls = [float(a) * 1e-6 for a in argv[1:]]
    falls = falls or first_falls(PHASE_COUNT if mode == "ramp" else EN_PHASES)

    codes = whole.trimmed_codes(env)
    en_rise = EN_RISE if mode == "en" else None
    for k, fall in enumerate(falls):
        start(env, codes, "%s%d" % (mode, k), fall, en_rise)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (bgrsim.SimError, measure.MeasureError, routine.TrimError) as error:
        print("phase bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
