#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# whole.py   trimmed macro with its controller, start-up and handover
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

# ------------------------------------------------------------------------------
# Timeline, seconds
# ------------------------------------------------------------------------------
RAMP = 10e-6
SETTLE_AT = RAMP + 60e-6
PERIOD = 1 / 32768.0
# A FORCE code takes effect at the fifth clock edge at the latest (153 us)
FORCES = [(130e-6, 1), (300e-6, 2), (470e-6, 1)]    # FORCE code 01 is member 0
STOP = 640e-6
SETTLED = (110e-6, 128e-6)
EDGE = 5e-9


def expected_member(temp):
    return 0 if temp < 17 else (1 if temp < 52 else 2)


def clock_source(vdd, first_fall):
    """32 kHz clock source whose first falling edge comes at first_fall."""
    if first_fall >= PERIOD / 2:
        return "pulse(0 %g %g %g %g %g %g)" % (vdd, first_fall - PERIOD / 2, EDGE, EDGE,
                                               PERIOD / 2 - EDGE, PERIOD)
    return "pulse(%g 0 %g %g %g %g %g)" % (vdd, first_fall, EDGE, EDGE, PERIOD / 2 - EDGE, PERIOD)


def deck(env, slope, level, step, forces=FORCES, stop=STOP, stem="whole",
         first_fall=PERIOD, en_rise=None, probes=()):
    """Deck of the whole macro. en_rise starts it on EN at full VDD instead of
    on the ramp, and probes are saved after the standard columns."""
    vdd = env["vdd"]
    lines = bgrsim.preamble(env, "whole macro with controller", ["bgr_analog.spice", "bgr_top.spice"])

    # The macro comes first, so its devices take the same mismatch draws as in
    # the trim decks, whose readings set the codes of this die.
    ports = (["VDD", "0", "EN", "CLK", "SENSE", "VREF", "FORCE1", "FORCE0"]
             + ["SLOPE%d" % k for k in range(3, -1, -1)] + ["LEVEL%d" % k for k in range(6, -1, -1)]
             + ["STEP%d_%d" % (m, k) for m in range(3) for k in range(2, -1, -1)]
             + ["MEMBER1", "MEMBER0"])
    lines.append("xdut " + " ".join(ports) + " bgr_top")

    ramp = "dc %g" % vdd if en_rise is not None else "pwl(0 0 %g %g)" % (RAMP, vdd)
    lines += ["v_vdd VDD_S 0 %s" % ramp,
              "r_vdd VDD_S VDD 1"]
    if en_rise is None:
        lines += bgrsim.static_pin("en", "EN", 1)
    else:
        lines += ["v_en EN_S 0 pwl(0 0 %g 0 %g %g)" % (en_rise, en_rise + EDGE, vdd),
                  "r_en EN_S EN_A 1k",
                  "x_en EN_A 0 0 VDD VDD EN sky130_fd_sc_hd__buf_1"]

    # clock through 1 kOhm and a kit buffer
    lines += ["v_clk CLK_S 0 %s" % clock_source(vdd, first_fall),
              "r_clk CLK_S CLK_A 1k",
              "x_clk CLK_A 0 0 VDD VDD CLK sky130_fd_sc_hd__clkbuf_1"]

    # FORCE sequence
    for bit in (1, 0):
        points = ["0 0"]
        state = 0
        for at, code in forces:
            value = (code >> bit) & 1
            points.append("%g %g %g %g" % (at, state * vdd, at + EDGE, value * vdd))
            state = value
        lines += ["v_force%d FORCE%d_S 0 pwl(%s)" % (bit, bit, " ".join(points)),
                  "r_force%d FORCE%d_S FORCE%d_A 1k" % (bit, bit, bit),
                  "x_force%d FORCE%d_A 0 0 VDD VDD FORCE%d sky130_fd_sc_hd__buf_1" % (bit, bit, bit)]

    # static codes
    pins = []
    for name, code, width in (("SLOPE", slope, 4), ("LEVEL", level, 7)):
        for k, value in enumerate(bgrsim.bits(code, width)):
            pins.append(("%s%d" % (name, width - 1 - k), value))
    for member in range(3):
        for k, value in enumerate(bgrsim.bits(step[member], 3)):
            pins.append(("STEP%d_%d" % (member, 2 - k), value))
    for name, value in pins:
        lines += bgrsim.static_pin(name.lower(), name, value)

    lines += bgrsim.load_network()
    lines += ["c_m1 MEMBER1 0 5f", "c_m0 MEMBER0 0 5f"]

    result = os.path.join(env["SIGNOFF_DIR"], stem + ".txt")
    lines += [".control", "set num_threads=1",
              "tran 20n %g 0 100n" % stop,
              "let idd = -i(v_vdd)",
              "wrdata %s v(VREF) v(load) v(MEMBER1) v(MEMBER0) v(xdut.core_ok) idd "
              "v(xdut.ptat4) v(xdut.ptat3) v(xdut.fb4) v(xdut.fb3)%s"
              % (result, "".join(" v(%s)" % node for node in probes)),
              ".endc"]
    return lines, result


NAMES = ["vref", "load", "m1", "m0", "core_ok", "idd", "p4", "p3", "f4", "f3"]


def member_at(table, index, vdd):
    return 2 * measure.logic_level(table["m1"][index], vdd) + measure.logic_level(table["m0"][index], vdd)


def trimmed_codes(env):
    """Codes of this die from its own insertion readings."""
    result = routine.trim(trimflow.readings(env))
    return result.slope, result.level, (result.step0, result.step1, result.step2)


def main():
    env = bgrsim.environment()
    vdd = env["vdd"]
    bgrsim.require_cosim(env)

    slope, level, step = trimmed_codes(env)
    lines, path = deck(env, slope, level, step)
    bgrsim.run(env, "whole", lines)
    table = bgrsim.read_table(path, NAMES)
    times = table["x"]

    # start-up
    final = measure.mean_over(times, table["load"], *SETTLED)
    figure("vref_v", final)
    figure("settle_err_pct", measure.settle_err_pct(times, table["load"], SETTLE_AT, final))
    figure("overshoot_pct", measure.overshoot_pct(times, table["load"], final, 0, SETTLED[1]))
    figure("idd_ua", measure.mean_over(times, table["idd"], *SETTLED) * 1e6)
    # CORE_OK can glitch once while VDD is still ramping; the last rise counts
    core_ok, rises = measure.last_crossing(times, table["core_ok"], vdd / 2, "rise", "core_ok")
    figure("core_ok_rises", rises)
    figure("core_ok_us", core_ok * 1e6)

    # member checks, once a clock period in the middle of the low phase
    ok = 1
    expected = [(SETTLED[1], expected_member(env["temp"]))]
    expected += [(FORCES[k + 1][0] if k + 1 < len(FORCES) else STOP, code - 1)
                 for k, (at, code) in enumerate(FORCES)]
    for at, member in expected:
        index = max(k for k, t in enumerate(times) if t <= at - 2e-6)
        seen = member_at(table, index, vdd)
        if seen != member:
            print("member %d at %.1f us, %d expected" % (seen, at * 1e6, member), file=sys.stderr)
            ok = 0
    sample = core_ok + 3 * PERIOD
    while sample < STOP:
        index = min(k for k, t in enumerate(times) if t >= sample)
        member = member_at(table, index, vdd)
        ptat_high = 2 * measure.logic_level(table["p4"][index], vdd) + measure.logic_level(table["p3"][index], vdd)
        fb_high = 2 * measure.logic_level(table["f4"][index], vdd) + measure.logic_level(table["f3"][index], vdd)
        if member == 3 or fb_high != member or ptat_high != member + (slope >> 3):
            print("selects disagree at %.1f us" % (sample * 1e6), file=sys.stderr)
            ok = 0
        sample += PERIOD
    figure("member_ok", ok)

    # forced handovers, peak VREF deviation in the 50 us after the edge
    edges = []
    previous = expected_member(env["temp"])
    for k, (at, code) in enumerate(FORCES):
        member = code - 1
        if member != previous:
            stop = FORCES[k + 1][0] if k + 1 < len(FORCES) else STOP
            bit = 0 if (member ^ previous) & 1 else 1
            trace = table["m%d" % bit]
            window = [j for j, t in enumerate(times) if at <= t <= stop]
            edge = measure.crossing([times[j] for j in window], [trace[j] for j in window], vdd / 2,
                                    "rise" if (member >> bit) & 1 else "fall", "member bit %d" % bit)
            edges.append(edge)
        previous = member
    # The members differ by a steady step away from their trigger, so only the
    # excursion beyond both settled levels counts as handover transient.
    for k, edge in enumerate(edges):
        until = edges[k + 1] if k + 1 < len(edges) else STOP
        before = measure.mean_over(times, table["load"], edge - 10e-6, edge - 1e-6)
        after = measure.mean_over(times, table["load"], until - 10e-6, until - 1e-6)
        figure("handover_step_mv", (after - before) * 1e3)
        figure("handover_mv", measure.excursion(times, table["load"], edge, edge + 50e-6,
                                                before, after) * 1e3)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bgrsim.SimError, measure.MeasureError, routine.TrimError) as error:
        print("whole bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
