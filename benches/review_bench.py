#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# review_bench.py   design review runs of the whole macro and trim
# ------------------------------------------------------------------------------

import argparse
import os
import re
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(1, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import bgrsim                      # noqa: E402
import measure                     # noqa: E402
import trimflow                    # noqa: E402
import whole                       # noqa: E402
from bgrsim import figure          # noqa: E402
from trim import routine           # noqa: E402

# FORCE passes two synchroniser stages and needs two equal samples, so a new
# code reaches the member register at the fifth clock edge.
FORCE_EDGES = 5

# A select or member disagreement shorter than this is a bit skew between
# kit buffers, not a wrong member.
GLITCH = 20e-9

WHOLE_NAMES = ["vref", "load", "clk", "core_ok", "vo", "hot17", "hot52", "m1", "m0",
               "p4", "p3", "p2", "p1", "p0", "f4", "f3", "f2", "f1", "f0"]
WHOLE_VECTORS = ["v(VREF)", "v(load)", "v(CLK)", "v(xdut.core_ok)", "v(xdut.xana.VO)",
                 "v(xdut.hot17)", "v(xdut.hot52)", "v(MEMBER1)", "v(MEMBER0)",
                 "v(xdut.ptat4)", "v(xdut.ptat3)", "v(xdut.ptat2)", "v(xdut.ptat1)",
                 "v(xdut.ptat0)", "v(xdut.fb4)", "v(xdut.fb3)", "v(xdut.fb2)",
                 "v(xdut.fb1)", "v(xdut.fb0)"]


# ==============================================================================
# Bench-side netlist copies
# ==============================================================================

def offset_parent(text, millivolts):
    """bgr_analog with a test offset source in series with the core amplifier's
    non-inverting input (SA).

    The source goes after the last device, so the mismatch draws of the
    blocks are those of the product netlist."""
    lines = text.splitlines()
    found = [k for k, line in enumerate(lines) if line.split()[:1] == ["xacore"]]
    if len(found) != 1:
        raise bgrsim.SimError("offset copy: %d core amplifier lines" % len(found))
    fields = lines[found[0]].split()
    if fields[5:8] != ["SA", "SB", "VO"]:
        raise bgrsim.SimError("offset copy: core amplifier pins %r" % fields[5:8])
    fields[5] = "SA_TEST"
    lines[found[0]] = " ".join(fields)
    ends = [k for k, line in enumerate(lines) if re.match(r"\.ends\s+bgr_analog\b", line, re.I)]
    if len(ends) != 1:
        raise bgrsim.SimError("offset copy: no end of bgr_analog")
    lines.insert(ends[0], "v_offset SA_TEST SA dc %gm" % millivolts)
    return "\n".join(lines) + "\n"


MOS = re.compile(r"sky130_fd_pr__[np]fet_01v8(_lvt)?\b", re.I)


def _block(lines, name):
    """First and last line index of one subcircuit."""
    start = [k for k, l in enumerate(lines) if re.match(r"\.subckt\s+%s\s" % name, l, re.I)]
    if len(start) != 1:
        raise bgrsim.SimError("netlist: %d definitions of %s" % (len(start), name))
    for k in range(start[0], len(lines)):
        if re.match(r"\.ends\b", lines[k], re.I):
            return start[0], k
    raise bgrsim.SimError("netlist: %s has no end" % name)


def _tree_switches(lines, first, last):
    """(line index, drain, gate, source) of every PTAT tree switch in a block."""
    switches = []
    for k in range(first + 1, last):
        fields = lines[k].split()
        if len(fields) < 6 or not MOS.search(lines[k]):
            continue
        nodes = [f.lower() for f in fields[1:4]]
        if any(re.search(r"ptat_n\d+_\d+$", n) for n in nodes):
            switches.append((k, nodes[0], nodes[1], nodes[2], "nfet" in lines[k].lower()))
    return switches


def selected_leaf(switches, prefix, code):
    """Follow the nfets that code turns on, from SB down to the tap."""
    node = "sb"
    for bit in range(4, -1, -1):
        gate = "%sp%d_%s" % (prefix, bit, "t" if (code >> bit) & 1 else "b")
        on = [s for s in switches if s[4] and s[2] == gate and node in (s[1], s[3])]
        ends = {s[1] if s[3] == node else s[3] for s in on}
        if len(ends) != 1:
            raise bgrsim.SimError("PTAT tree: %d paths from %s on %s" % (len(ends), node, gate))
        node = ends.pop()
    return node


def direct_leaf_netlist(text, code):
    """The cell netlist with every PTAT tree switch removed and the tap that
    code selects wired to SB through a 0 V source.

    Works on the schematic (subcircuit bgr_ptat) and on the extracted core
    (bgr_core, flat, nets prefixed xptat_). Capacitors on the removed inner
    nets go too, because those nets would be left without a DC path."""
    lines = text.splitlines()
    names = set(n.lower() for n in re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I))
    block, prefix = ("bgr_ptat", "") if "bgr_ptat" in names else ("bgr_core", "xptat_")
    first, last = _block(lines, block)
    switches = _tree_switches(lines, first, last)
    if len(switches) != 124:
        raise bgrsim.SimError("PTAT tree: %d switches, 124 expected" % len(switches))
    leaf = selected_leaf(switches, prefix, code)
    drop = {s[0] for s in switches}
    for k in range(first + 1, last):
        fields = lines[k].split()
        if fields and fields[0][0] in "cC" and any(re.search(r"ptat_n\d+_\d+$", f.lower())
                                                   for f in fields[1:3]):
            drop.add(k)
    kept = [l for k, l in enumerate(lines) if k not in drop]
    end = last - len([k for k in drop if k < last])
    kept.insert(end, "v_leaf %s SB 0" % leaf)
    return "\n".join(kept) + "\n", leaf


# ==============================================================================
# Measurements
# ==============================================================================

def level_or_none(volts, vdd):
    """0 or 1 for a settled logic node, None while it moves."""
    if volts < 0.2 * vdd:
        return 0
    if volts > 0.8 * vdd:
        return 1
    return None


def word(values, vdd):
    """Integer of logic levels, most significant first; None if any moves."""
    bits = [level_or_none(v, vdd) for v in values]
    if None in bits:
        return None
    result = 0
    for bit in bits:
        result = 2 * result + bit
    return result


def select_faults(times, members, ptats, fbs, slope, step, start, glitch=GLITCH):
    """Intervals after start where MEMBER, ptat_sel and fb_sel disagree.

    members, ptats and fbs hold one integer (or None while moving) a time
    point. An interval is reported when it lasts longer than glitch; returns
    a list of (begin, end, member, ptat, fb)."""
    if not len(times) == len(members) == len(ptats) == len(fbs) or len(times) < 2:
        raise measure.MeasureError("selects: traces of unequal length")
    faults = []
    begin = None
    for k, t in enumerate(times):
        if t < start:
            continue
        member, ptat, fb = members[k], ptats[k], fbs[k]
        if None in (member, ptat, fb):
            bad = begin is not None
        else:
            bad = (member not in (0, 1, 2) or ptat != 8 * member + slope
                   or fb != 8 * member + step[member])
        if bad and begin is None:
            begin = k
        elif not bad and begin is not None:
            if t - times[begin] > glitch:
                faults.append((times[begin], t, members[begin], ptats[begin], fbs[begin]))
            begin = None
    if begin is not None and times[-1] - times[begin] > glitch:
        faults.append((times[begin], times[-1], members[begin], ptats[begin], fbs[begin]))
    return faults


def member_changes(times, members):
    """(time, member) at the start and at every settled change."""
    changes = []
    for t, member in zip(times, members):
        if member is None:
            continue
        if not changes or changes[-1][1] != member:
            changes.append((t, member))
    if not changes:
        raise measure.MeasureError("member: never settled")
    return changes


def member_held(changes, member, start, stop):
    """True if the member is the given one over the whole window."""
    current = None
    for t, seen in changes:
        if t <= start:
            current = seen
        elif t < stop and seen != member:
            return False
    return current == member


def clock_edges(times, clock, vdd):
    """Every rising crossing of vdd/2."""
    times, clock = measure._series(times, clock, "clock")
    found = []
    for k in range(len(times) - 1):
        a, b = clock[k] - vdd / 2, clock[k + 1] - vdd / 2
        if a < 0 <= b:
            found.append(times[k] + (times[k + 1] - times[k]) * a / (a - b))
    return found


def wrong_member_time(changes, member, start, stop):
    """Time within the window during which another member is active."""
    if not start < stop:
        raise measure.MeasureError("member: window %g..%g" % (start, stop))
    total = 0.0
    for k, (t, seen) in enumerate(changes):
        until = changes[k + 1][0] if k + 1 < len(changes) else stop
        begin, end = max(t, start), min(until, stop)
        if seen != member and end > begin:
            total += end - begin
    return total


def edges_after(times, clock, vdd, after, count):
    """The first count rising crossings of vdd/2 after a time."""
    found = [t for t in clock_edges(times, clock, vdd) if t >= after]
    if len(found) < count:
        raise measure.MeasureError("clock: %d rising edges after %g s" % (len(found), after))
    return found[:count]


def nearest_edge(times, clock, vdd, at):
    """The rising clock edge closest to a time."""
    found = clock_edges(times, clock, vdd)
    if not found:
        raise measure.MeasureError("clock: no rising edge")
    return min(found, key=lambda t: abs(t - at))


def force_latency(edges, forces, count):
    """Longest time from a FORCE change to its count-th clock edge."""
    delays = []
    for at, _ in forces:
        later = [e for e in edges if e > at]
        if len(later) >= count:
            delays.append(later[count - 1] - at)
    if not delays:
        raise measure.MeasureError("clock: no FORCE change reaches edge %d" % count)
    return max(delays)


def force_windows(edges, forces, stop, count):
    """(start, member) of each FORCE code, from the count-th clock edge after
    the code changes; codes that take effect after stop are left out."""
    windows = []
    for at, code in forces:
        later = [e for e in edges if e > at]
        if len(later) >= count and later[count - 1] < stop:
            windows.append((later[count - 1], code - 1))
    return windows


def clock_delay(core_ok, skew, lag, period, edge=whole.EDGE):
    """Delay of the clock source that puts a CLK pin edge skew after core_ok.

    lag is the pin crossing's delay behind the source's mid-edge. Whole
    periods are taken off while an earlier edge still fits."""
    delay = core_ok + skew - lag - edge / 2
    if delay < 0:
        raise measure.MeasureError("clock: edge %g s before the start" % delay)
    while delay >= period:
        delay -= period
    return delay


def curve_difference(first, second):
    """second minus first at the temperatures both were swept at."""
    temps_a, volts_a = measure._series(*first, "first curve")
    temps_b, volts_b = measure._series(*second, "second curve")
    common = [(t, v) for t, v in zip(temps_a, volts_a)
              if any(abs(t - u) < 1e-6 for u in temps_b)]
    if len(common) < 2:
        raise measure.MeasureError("difference: fewer than two common temperatures")
    return [(t, measure.interpolate(temps_b, volts_b, t) - v) for t, v in common]


# ==============================================================================
# Runs
# ==============================================================================

REVERSAL = re.compile(r"^Error: time reversal \(([-+.\deE]+)->([-+.\deE]+)\) in Icarus Shim VPI!\s*$",
                      re.M)


def run(env, stem, lines):
    """bgrsim.run that lets d_cosim time reversals pass, and reports them.

    When ngspice rejects a step after Icarus has already advanced, the shim
    logs a time reversal and goes on. Every other fatal line still fails."""
    try:
        return bgrsim.run(env, stem, lines)
    except bgrsim.SimError as error:
        log = os.path.join(env["SIGNOFF_DIR"], stem + ".log")
        text = open(log).read() if os.path.exists(log) else ""
        found = REVERSAL.findall(text)
        if not found or "(exit" in str(error) or bgrsim.FATAL.search(REVERSAL.sub("", text)):
            raise
        figure("cosim_reversals", len(found))
        figure("cosim_reversal_ns", max(float(a) - float(b) for a, b in found) * 1e9)
        return text


# ==============================================================================
# Trim readings of a changed die
# ==============================================================================

def readings(env_of, includes=None, stem="insertion"):
    """trimflow.readings with each member in its own deck, so that each can
    use a netlist of its own (env_of(member)) and a changed bgr_analog."""
    result = {}
    for member in range(3):
        env = env_of(member)
        codes = bgrsim.select_codes(member, bgrsim.NOMINAL["slope"], bgrsim.NOMINAL["level"],
                                    bgrsim.NOMINAL["step"])
        lines = trimflow.analog_deck(env, "trim insertion reading, member %d" % member, codes,
                                     includes=includes)
        path = os.path.join(env["SIGNOFF_DIR"], "%s_m%d.txt" % (stem, member))
        first, second = trimflow.INSERTIONS
        lines += [".control", "set num_threads=1",
                  "dc temp %g %g %g" % (first, second, second - first),
                  "wrdata %s v(load)" % path, ".endc"]
        run(env, "%s_m%d" % (stem, member), lines)
        table = bgrsim.read_table(path, ["vref"])
        if [round(t, 3) for t in table["x"]] != list(trimflow.INSERTIONS):
            raise bgrsim.SimError("%s: temperatures %r" % (path, table["x"]))
        for temp, volts in zip(table["x"], table["vref"]):
            result["m%d_%d" % (member, int(round(temp)))] = volts
    return result


def trim_codes(found):
    result = routine.trim(found)
    return result.slope, result.level, (result.step0, result.step1, result.step2)


def print_codes(prefix, slope, level, step):
    figure("%sslope_code" % prefix, slope)
    figure("%slevel_code" % prefix, level)
    for member in range(3):
        figure("%sstep%d_code" % (prefix, member), step[member])


# ==============================================================================
# Whole macro
# ==============================================================================

def whole_deck(env, slope, level, step, analog=None, delay=None, stop=whole.STOP, stem="whole"):
    """The whole bench's deck, with a changed bgr_analog, clock delay, stop
    time and the traces that these runs check."""
    lines, _ = whole.deck(env, slope, level, step)
    result = os.path.join(env["SIGNOFF_DIR"], "%s.txt" % stem)
    original = ".include %s" % os.path.join(bgrsim.ROOT, "ip", "bgr_analog.spice")
    edits = {"include": analog is None, "clock": delay is None, "tran": False, "wrdata": False}
    for k, line in enumerate(lines):
        if analog is not None and line == original:
            lines[k] = ".include %s" % analog
            edits["include"] = True
        elif delay is not None and line.startswith("v_clk "):
            lines[k] = ("v_clk CLK_S 0 pulse(0 %g %g %g %g %g %g)"
                        % (env["vdd"], delay, whole.EDGE, whole.EDGE,
                           whole.PERIOD / 2 - whole.EDGE, whole.PERIOD))
            edits["clock"] = True
        elif line.startswith("tran "):
            lines[k] = "tran 20n %g 0 100n" % stop
            edits["tran"] = True
        elif line.startswith("wrdata "):
            lines[k] = "wrdata %s %s" % (result, " ".join(WHOLE_VECTORS))
            edits["wrdata"] = True
    missing = [name for name, done in edits.items() if not done]
    if missing:
        raise bgrsim.SimError("whole deck: no %s line to change" % ", ".join(missing))
    return lines, result


def whole_checks(env, table, slope, step, check_from):
    """Start-up figures and member checks of one whole run."""
    vdd = env["vdd"]
    times = table["x"]
    final = measure.mean_over(times, table["load"], *whole.SETTLED)
    figure("vref_v", final)
    figure("vref70_v", measure.interpolate(times, table["load"], whole.SETTLE_AT))
    figure("settle_err_pct", measure.settle_err_pct(times, table["load"], whole.SETTLE_AT, final))
    figure("overshoot_pct", measure.overshoot_pct(times, table["load"], final, 0, whole.SETTLED[1]))
    core_ok = measure.crossing(times, table["core_ok"], vdd / 2, "rise", "core_ok")
    figure("core_ok_us", core_ok * 1e6)
    figure("vo_v", measure.mean_over(times, table["vo"], *whole.SETTLED))

    members = [word((table["m1"][k], table["m0"][k]), vdd) for k in range(len(times))]
    ptats = [word([table["p%d" % b][k] for b in range(4, -1, -1)], vdd) for k in range(len(times))]
    fbs = [word([table["f%d" % b][k] for b in range(4, -1, -1)], vdd) for k in range(len(times))]
    changes = member_changes(times, members)
    print("member sequence: " + ", ".join("%d at %.2f us" % (m, t * 1e6) for t, m in changes),
          file=sys.stderr)

    ok = 1
    faults = select_faults(times, members, ptats, fbs, slope, step, core_ok)
    for begin, end, member, ptat, fb in faults:
        print("selects disagree %.3f to %.3f us: member %s, ptat %s, fb %s"
              % (begin * 1e6, end * 1e6, member, ptat, fb), file=sys.stderr)
        ok = 0
    figure("select_faults", len(faults))

    expected = whole.expected_member(env["temp"])
    acquired = [m for t, m in changes if t <= whole.SETTLED[1]][-1]
    figure("acquired_member", acquired)
    edges = clock_edges(times, table["clk"], vdd)
    windows = force_windows(edges, whole.FORCES, whole.STOP, FORCE_EDGES)
    figure("force_latency_us", force_latency(edges, whole.FORCES, FORCE_EDGES) * 1e6)
    register = edges_after(times, table["clk"], vdd, core_ok - SKEW_TOLERANCE, 1)[0]
    figure("wrong_member_us", wrong_member_time(changes, expected, register, windows[0][0]) * 1e6)
    if not member_held(changes, expected, check_from, windows[0][0]):
        print("member %d not held from %.2f to %.2f us"
              % (expected, check_from * 1e6, windows[0][0] * 1e6), file=sys.stderr)
        ok = 0
    for k, (start, member) in enumerate(windows):
        until = windows[k + 1][0] if k + 1 < len(windows) else whole.STOP
        if not member_held(changes, member, start + 1e-6, until):
            print("member %d not held from %.2f us" % (member, start * 1e6), file=sys.stderr)
            ok = 0
    figure("member_ok", ok)

    # forced handovers, as in the whole bench
    moves = []
    for k, (start, member) in enumerate(windows):
        until = windows[k + 1][0] if k + 1 < len(windows) else whole.STOP
        moved = [t for t, m in changes if start - 1e-6 <= t < until and m == member]
        if moved and moved[0] > start - 1e-6 and (k == 0 and expected != member
                                                   or k > 0 and windows[k - 1][1] != member):
            moves.append(moved[0])
    for k, edge in enumerate(moves):
        until = moves[k + 1] if k + 1 < len(moves) else whole.STOP
        settled = measure.mean_over(times, table["load"], until - 10e-6, until - 1e-6)
        figure("handover_mv", measure.peak_deviation(times, table["load"], edge, edge + 50e-6,
                                                     settled) * 1e3)
    return core_ok


def run_offset(env, millivolts):
    """Start-up and FORCE sequence with a test offset at the core amplifier."""
    source = open(os.path.join(bgrsim.ROOT, "ip", "bgr_analog.spice")).read()
    analog = os.path.join(env["SIGNOFF_DIR"], "bgr_analog_offset.spice")
    with open(analog, "w") as handle:
        handle.write("* bgr_analog with a %g mV test offset, written by the review bench\n"
                     % millivolts + offset_parent(source, millivolts))
    figure("offset_mv", millivolts)

    # codes of this die
    slope, level, step = trim_codes(readings(lambda member: env, [analog]))
    print_codes("", slope, level, step)

    lines, path = whole_deck(env, slope, level, step, analog=analog)
    run(env, "whole", lines)
    table = bgrsim.read_table(path, WHOLE_NAMES)
    core_ok = measure.crossing(table["x"], table["core_ok"], env["vdd"] / 2, "rise", "core_ok")
    acquired = edges_after(table["x"], table["clk"], env["vdd"], core_ok, 3)[-1]
    whole_checks(env, table, slope, step, acquired + 1e-6)


# CORE_OK follows the reference delay, up to about 80 us after the ramp starts
PROBE_STOP = 100e-6
PROBE_TRIES = 12
SKEW_TOLERANCE = 2e-9


def run_skew(env, skew_ns):
    """Whole bench with the first clock edge skew_ns after CORE_OK."""
    vdd = env["vdd"]
    target = skew_ns * 1e-9
    slope, level, step = trim_codes(trimflow.readings(env))
    print_codes("", slope, level, step)

    # An edge near CORE_OK moves CORE_OK by tens of nanoseconds, so the clock
    # delay is found by short runs that repeat the start of the full one.
    lines, path = whole_deck(env, slope, level, step, stop=PROBE_STOP, stem="probe")
    run(env, "probe", lines)
    probe = bgrsim.read_table(path, WHOLE_NAMES)
    core_ok = measure.crossing(probe["x"], probe["core_ok"], vdd / 2, "rise", "core_ok")
    figure("free_core_ok_us", core_ok * 1e6)
    # The edge itself delays CORE_OK when it falls on the crossing, so the
    # search bisects once the target is bracketed and settles for the
    # nearest skew above it.
    delay = clock_delay(core_ok, target, 0, whole.PERIOD)
    early, late = None, None
    for attempt in range(PROBE_TRIES):
        stem = "probe%d" % (attempt + 1)
        lines, path = whole_deck(env, slope, level, step, delay=delay, stop=PROBE_STOP, stem=stem)
        run(env, stem, lines)
        probe = bgrsim.read_table(path, WHOLE_NAMES)
        core_ok = measure.crossing(probe["x"], probe["core_ok"], vdd / 2, "rise", "core_ok")
        skew = nearest_edge(probe["x"], probe["clk"], vdd, core_ok) - core_ok
        print("probe %d: delay %.3f ns, skew %.2f ns" % (attempt + 1, delay * 1e9, skew * 1e9),
              file=sys.stderr)
        if abs(skew - target) < SKEW_TOLERANCE:
            break
        if skew < target:
            early = delay
        else:
            late = (delay, skew)
        if late is not None and early is not None and late[0] - early < SKEW_TOLERANCE:
            delay = late[0]
            break
        if late is not None and early is not None:
            delay = (early + late[0]) / 2
        else:
            delay += target - skew
    else:
        raise measure.MeasureError("clock: skew %.1f ns after %d runs" % (skew * 1e9, PROBE_TRIES))

    lines, path = whole_deck(env, slope, level, step, delay=delay)
    run(env, "whole", lines)
    table = bgrsim.read_table(path, WHOLE_NAMES)
    core_ok = measure.crossing(table["x"], table["core_ok"], vdd / 2, "rise", "core_ok")
    first = nearest_edge(table["x"], table["clk"], vdd, core_ok)
    figure("skew_ns", (first - core_ok) * 1e9)
    acquired = edges_after(table["x"], table["clk"], vdd, first, 3)[-1]
    whole_checks(env, table, slope, step, acquired + 1e-6)


# ==============================================================================
# Direct PTAT leaf
# ==============================================================================

def direct_env(env, code, cache):
    """An environment whose netlist has the PTAT tree replaced by one leaf."""
    if code not in cache:
        text = open(env["SIGNOFF_NETLIST"]).read()
        changed, leaf = direct_leaf_netlist(text, code)
        path = os.path.join(env["SIGNOFF_DIR"], "cells_leaf%d.spice" % code)
        with open(path, "w") as handle:
            handle.write("* cells with PTAT leaf %d (%s) wired to SB, written by the review bench\n"
                         % (code, leaf) + changed)
        print("ptat code %d: leaf %s" % (code, leaf), file=sys.stderr)
        cache[code] = dict(env, SIGNOFF_NETLIST=path)
    return cache[code]


def sweep_member(env, member, slope, level, step, stem):
    first, last = trimflow.SWEEPS[member]
    codes = bgrsim.select_codes(member, slope, level, step)
    lines = trimflow.analog_deck(env, "trimmed temperature sweep, member %d" % member, codes)
    path = os.path.join(env["SIGNOFF_DIR"], "%s_m%d.txt" % (stem, member))
    lines += [".control", "set num_threads=1",
              "dc temp %g %g %g" % (first, last, trimflow.STEP_C),
              "wrdata %s v(load) v(xdut.VA) v(xdut.VTH17) v(xdut.VTH52)" % path, ".endc"]
    run(env, "%s_m%d" % (stem, member), lines)
    return bgrsim.read_table(path, trimflow.SWEEP_NAMES)


def composite_drift(tables, trips):
    grid = numpy.arange(-20.0, 85.5, 1.0)
    curves = [(tables[m]["x"], tables[m]["vref"]) for m in range(3)]
    return max(measure.box_ppm(grid, measure.composite_sweeps(grid, curves, low, high))
               for low, high in trips)


def trip_pairs(env, tables, slope, level, step):
    """Measured (rising, falling) trips of both comparators, as in the trim bench."""
    below = {"hot17": 0, "hot52": 1}
    nominal = {"hot17": 17.0, "hot52": 52.0}
    centres = {}
    for name, temp in nominal.items():
        table = tables[below[name]]
        difference = [th - va for th, va in zip(table["vth%s" % name[3:]], table["va"])]
        centres[name] = (temp, below[name], measure.interpolate(table["x"], difference, temp, name))
    runs = trimflow.trip_runs(env, slope, level, step, centres)
    trips = {}
    for name in nominal:
        rise, fall = measure.flip_levels(runs[name]["x"], runs[name]["out"], runs[name]["diff"],
                                         env["vdd"], name)
        result = []
        for level_at, table in ((rise, tables[below[name]]), (fall, tables[below[name] + 1])):
            difference = [th - va for th, va in zip(table["vth%s" % name[3:]], table["va"])]
            result.append(measure.crossing(table["x"], difference, level_at, "rise", name))
        trips[name] = tuple(result)
    return [(trips["hot17"][0], trips["hot52"][0]), (trips["hot17"][1], trips["hot52"][1])]


def run_direct(env):
    """Trim and sweeps with the tree, then with each selected leaf wired direct."""
    cache = {}

    # normal die
    slope, level, step = trim_codes(trimflow.readings(env))
    print_codes("", slope, level, step)
    tree = {m: sweep_member(env, m, slope, level, step, "tree") for m in range(3)}
    trips = trip_pairs(env, tree, slope, level, step)
    figure("drift_ppm", composite_drift(tree, trips))

    # leaf wired direct, same codes
    direct = {m: sweep_member(direct_env(env, 8 * m + slope, cache), m, slope, level, step, "leaf")
              for m in range(3)}
    figure("leaf_drift_ppm", composite_drift(direct, trips))
    for member in range(3):
        difference = curve_difference((tree[member]["x"], tree[member]["vref"]),
                                      (direct[member]["x"], direct[member]["vref"]))
        for temp, volts in difference:
            print("member %d at %g C: leaf minus tree %+.1f uV" % (member, temp, volts * 1e6),
                  file=sys.stderr)
        figure("leaf_minus_tree_m%d_hot_uv" % member, difference[-1][1] * 1e6)
        figure("leaf_minus_tree_m%d_peak_uv" % member, max((v for t, v in difference), key=abs) * 1e6)

    # leaf wired direct, trimmed on its own readings
    own = trim_codes(readings(lambda member: direct_env(env, 8 * member + bgrsim.NOMINAL["slope"],
                                                         cache), stem="leaf_insertion"))
    print_codes("leaf_", *own)
    if own != (slope, level, step):
        retrimmed = {m: sweep_member(direct_env(env, 8 * m + own[0], cache), m, *own, "leaf_own")
                     for m in range(3)}
        figure("leaf_own_trim_drift_ppm", composite_drift(retrimmed, trips))
    else:
        figure("leaf_own_trim_drift_ppm", composite_drift(direct, trips))


# ==============================================================================
# Command line
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="design review runs")
    sub = parser.add_subparsers(dest="run", required=True)
    sub.add_parser("offset").add_argument("millivolts", type=float)
    sub.add_parser("skew").add_argument("nanoseconds", type=float)
    sub.add_parser("direct")
    args = parser.parse_args(argv)

    env = bgrsim.environment()
    if args.run == "offset":
        bgrsim.require_cosim(env)
        run_offset(env, args.millivolts)
    elif args.run == "skew":
        bgrsim.require_cosim(env)
        run_skew(env, args.nanoseconds)
    else:
        run_direct(env)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bgrsim.SimError, measure.MeasureError, routine.TrimError) as error:
        print("review bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
