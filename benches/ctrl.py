#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# ctrl.py   controller sequence against the RTL, edge by edge
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import bgrsim                      # noqa: E402
import measure                     # noqa: E402
from bgrsim import figure          # noqa: E402

# ------------------------------------------------------------------------------
# Timeline
# ------------------------------------------------------------------------------
PERIOD = 1 / 32768.0
EDGE = 5e-9
SKEW = 50e-9
EDGES = 120                        # rising edges sampled, 1 to EDGES
SLOPE = 13
STEPS = (3, 6, 1)

RTL = os.path.join(bgrsim.ROOT, "rtl", "bgr_ctrl.sv")

DYNAMIC = ["en", "core_ok", "hot17", "hot52", "force1", "force0"]
OUTPUTS = (["member1", "member0"] + ["ptat%d" % k for k in range(4, -1, -1)]
           + ["fb%d" % k for k in range(4, -1, -1)])


class SequenceError(ValueError):
    pass


def edge_time(k):
    """Start of rising edge k of the clock, seconds."""
    return PERIOD / 2 + k * PERIOD


def sample_time(k):
    return edge_time(k) - PERIOD / 8


def after(k):
    return edge_time(k) + PERIOD / 4


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def stimulus():
    """Input changes as (start of the edge in seconds, pin, new level)."""
    events = []

    def at(time, **pins):
        for pin, value in pins.items():
            events.append((time, pin, value))

    # reset, comparators followed directly
    at(after(0), hot17=1)
    at(after(1), en=1)
    at(after(2), hot52=1)
    at(after(3), hot52=0)

    # CORE_OK, acquisition on edges 5 and 6
    at(after(4), core_ok=1)
    at(after(5), hot52=1)
    at(after(8), hot52=0)

    # debounced handovers and glitches of one to three samples
    at(after(10), hot17=0)
    at(after(20), hot17=1)
    at(after(22), hot17=0)
    at(after(26), hot17=1)
    at(after(29), hot17=0)
    at(after(34), hot17=1)
    at(edge_time(40) + PERIOD / 2, hot52=1)
    at(edge_time(40) + PERIOD / 2 + 2e-6, hot52=0)
    at(after(44), hot52=1)
    at(after(45), hot52=0)
    at(after(48), hot52=1)

    # reversal inside the blanking window after the change at edge 54
    at(after(54), hot52=0)
    at(after(58), hot52=1)

    # FORCE, both bits moving with skew across edges 75 and 83
    at(after(66), force0=1)
    at(edge_time(75) - SKEW, force1=1)
    at(edge_time(75) + SKEW, force0=0)
    at(edge_time(83) - SKEW, force0=1)
    at(edge_time(83) + SKEW, force1=0)
    at(after(90), force1=1)
    at(after(98), force1=0, force0=0)
    at(after(99), hot17=0)

    # CORE_OK low and a second acquisition
    at(after(108), core_ok=0)
    at(after(110), core_ok=1)
    at(after(112), hot17=1)
    return sorted(events)


def waveforms(events):
    """Per pin, the list of (time, old, new) transitions from level 0."""
    state = {pin: 0 for pin in DYNAMIC}
    moves = {pin: [] for pin in DYNAMIC}
    for time, pin, value in events:
        if pin not in state:
            raise SequenceError("unknown pin %s" % pin)
        if value != state[pin]:
            moves[pin].append((time, state[pin], value))
            state[pin] = value
    return moves


def stop_time():
    return edge_time(EDGES) + PERIOD / 4


# ------------------------------------------------------------------------------
# RTL reference
# ------------------------------------------------------------------------------

def reference_bench(events):
    """Icarus testbench that applies the stimulus to the RTL and prints samples."""
    actions = []
    for k in range(EDGES + 1):
        actions.append((edge_time(k) + EDGE / 2, "clk = 1;"))
        actions.append((edge_time(k) + PERIOD / 2 + EDGE / 2, "clk = 0;"))
    for time, pin, value in events:
        name = {"force1": "force_sel[1]", "force0": "force_sel[0]"}.get(pin, pin)
        actions.append((time + EDGE / 2, "%s = 1'b%d;" % (name, value)))
    for k in range(1, EDGES + 1):
        actions.append((sample_time(k),
                        '$display("sample %d %%b %%b %%b", member, ptat_sel, fb_sel);' % k))

    lines = ["`timescale 1ps / 1ps",
             "module ctrl_reference;",
             "    logic clk = 0, en = 0, core_ok = 0, hot17 = 0, hot52 = 0;",
             "    logic [1:0] force_sel = 2'b00;",
             "    wire [4:0] ptat_sel, fb_sel;",
             "    wire [1:0] member;",
             "    bgr_ctrl dut (.clk(clk), .en(en), .core_ok(core_ok), .hot17(hot17),",
             "        .hot52(hot52), .force_sel(force_sel), .slope(4'd%d), .step0(3'd%d),"
             % (SLOPE, STEPS[0]),
             "        .step1(3'd%d), .step2(3'd%d), .ptat_sel(ptat_sel), .fb_sel(fb_sel),"
             % STEPS[1:],
             "        .member(member));",
             "    initial begin"]
    now = 0
    for time, action in sorted(actions, key=lambda item: item[0]):
        stamp = int(round(time * 1e12))
        if stamp > now:
            lines.append("        #%d;" % (stamp - now))
            now = stamp
        lines.append("        " + action)
    lines += ["        $finish;", "    end", "endmodule"]
    return "\n".join(lines) + "\n"


def run_reference(folder, events):
    bench = os.path.join(folder, "ctrl_reference.sv")
    compiled = os.path.join(folder, "ctrl_reference.vvp")
    result = os.path.join(folder, "ctrl_reference.txt")
    with open(bench, "w") as handle:
        handle.write(reference_bench(events))
    build = subprocess.run(["iverilog", "-g2012", "-o", compiled, RTL, bench],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise bgrsim.SimError("RTL reference does not compile: %s" % build.stderr.strip())
    with open(result, "w") as handle:
        run = subprocess.run(["vvp", "-n", compiled], stdout=handle, stderr=subprocess.STDOUT)
    if run.returncode != 0:
        raise bgrsim.SimError("RTL reference failed, see %s" % result)
    return result


SAMPLE = re.compile(r"^sample (\d+) (\S+) (\S+) (\S+)$")


def read_reference(path, count):
    """Member, ptat_sel and fb_sel of every sampled edge, in edge order."""
    if not os.path.exists(path):
        raise SequenceError("missing reference %s" % path)
    samples = []
    for line in open(path):
        found = SAMPLE.match(line.strip())
        if not found:
            continue
        index = int(found.group(1))
        if index != len(samples) + 1:
            raise SequenceError("%s: sample %d out of order" % (path, index))
        fields = found.group(2, 3, 4)
        widths = (2, 5, 5)
        if any(len(f) != w or not set(f) <= {"0", "1"} for f, w in zip(fields, widths)):
            raise SequenceError("%s: sample %d is not a defined level: %s"
                                % (path, index, " ".join(fields)))
        samples.append(tuple(int(f, 2) for f in fields))
    if len(samples) != count:
        raise SequenceError("%s: %d samples, %d expected" % (path, len(samples), count))
    return samples


# ------------------------------------------------------------------------------
# Transistor-level run
# ------------------------------------------------------------------------------

def pin_lines(pin, moves, vdd):
    node = pin.upper()
    points = ["0 0"]
    for time, old, new in moves:
        points.append("%.12g %g %.12g %g" % (time, old * vdd, time + EDGE, new * vdd))
    return ["v_%s %s_s 0 pwl(%s)" % (pin, node, " ".join(points)),
            "r_%s %s_s %s_a 1k" % (pin, node, node),
            "x_%s %s_a 0 0 VDD VDD %s sky130_fd_sc_hd__buf_1" % (pin, node, node)]


def deck(env, events):
    vdd = env["vdd"]
    lines = bgrsim.preamble(env, "controller sequence through d_cosim", [])
    lines += ["v_vdd VDD_S 0 dc %g" % vdd,
              "r_vdd VDD_S VDD 1"]

    # clock through 1 kOhm and a kit clock buffer
    lines += ["v_clk CLK_S 0 pulse(0 %g %.12g %g %g %.12g %.12g)"
              % (vdd, edge_time(0), EDGE, EDGE, PERIOD / 2 - EDGE, PERIOD),
              "r_clk CLK_S CLK_A 1k",
              "x_clk CLK_A 0 0 VDD VDD CLK sky130_fd_sc_hd__clkbuf_1"]

    # stimulus and static codes
    moves = waveforms(events)
    for pin in DYNAMIC:
        lines += pin_lines(pin, moves[pin], vdd)
    pins = [("SLOPE%d" % (3 - k), v) for k, v in enumerate(bgrsim.bits(SLOPE, 4))]
    for member in range(3):
        pins += [("STEP%d_%d" % (member, 2 - k), v) for k, v in enumerate(bgrsim.bits(STEPS[member], 3))]
    for name, value in pins:
        lines += bgrsim.static_pin(name.lower(), name, value)

    ports = (["VDD", "0", "CLK", "EN", "CORE_OK", "HOT17", "HOT52", "FORCE1", "FORCE0"]
             + ["SLOPE%d" % k for k in range(3, -1, -1)]
             + ["STEP%d_%d" % (m, k) for m in range(3) for k in range(2, -1, -1)]
             + [name.upper() for name in OUTPUTS[2:]] + ["MEMBER1", "MEMBER0"])
    lines.append("xdut " + " ".join(ports) + " bgr_ctrl")
    lines += ["c_%s %s 0 10f" % (name, name.upper()) for name in OUTPUTS]

    result = os.path.join(env["SIGNOFF_DIR"], "ctrl.txt")
    probes = " ".join("v(%s)" % name.upper() for name in OUTPUTS)
    lines += [".control", "set num_threads=1",
              "save %s" % probes,
              "tran 50n %.12g 0 500n" % stop_time(),
              "wrdata %s %s" % (result, probes),
              ".endc"]
    return lines, result


def last_at_each_time(times, values, what):
    """Keep the last of the points that share a time.

    Event iterations of the XSPICE bridges repeat a timepoint, and the last
    point of such a run holds the settled value.
    """
    if len(times) != len(values) or not times:
        raise SequenceError("%s: %d times and %d values" % (what, len(times), len(values)))
    kept_times, kept_values = [], []
    for time, value in zip(times, values):
        if kept_times and time < kept_times[-1]:
            raise SequenceError("%s: time runs backwards at %g" % (what, time))
        if kept_times and time == kept_times[-1]:
            kept_values[-1] = value
        else:
            kept_times.append(time)
            kept_values.append(value)
    return kept_times, kept_values


def read_samples(table, vdd, count):
    """Member, ptat_sel and fb_sel read at every sample time."""
    missing = [name for name in ["x"] + OUTPUTS if name not in table]
    if missing:
        raise SequenceError("result lacks %s" % ", ".join(missing))
    series = {name: last_at_each_time(table["x"], table[name], name) for name in OUTPUTS}
    samples = []
    for k in range(1, count + 1):
        at = sample_time(k)
        bits = {}
        for name in OUTPUTS:
            volts = measure.interpolate(series[name][0], series[name][1], at, name)
            bits[name] = measure.logic_level(volts, vdd)
        member = 2 * bits["member1"] + bits["member0"]
        ptat = sum(bits["ptat%d" % j] << j for j in range(5))
        fb = sum(bits["fb%d" % j] << j for j in range(5))
        samples.append((member, ptat, fb))
    return samples


def count_errors(expected, seen):
    """Sampled edges where any select differs from the reference."""
    if not expected:
        raise SequenceError("no reference samples")
    if len(seen) != len(expected):
        raise SequenceError("%d samples against %d in the reference" % (len(seen), len(expected)))
    errors = []
    for k, (want, got) in enumerate(zip(expected, seen), start=1):
        if want != got:
            errors.append((k, want, got))
    return errors


def main():
    env = bgrsim.environment()
    bgrsim.require_cosim(env)
    events = stimulus()

    reference = read_reference(run_reference(env["SIGNOFF_DIR"], events), EDGES)

    lines, path = deck(env, events)
    bgrsim.run(env, "ctrl", lines)
    table = bgrsim.read_table(path, OUTPUTS)
    seen = read_samples(table, env["vdd"], EDGES)

    errors = count_errors(reference, seen)
    for k, want, got in errors:
        print("edge %d: member %d ptat %d fb %d, RTL member %d ptat %d fb %d"
              % ((k,) + got + want), file=sys.stderr)
    figure("sequence_errors", len(errors))
    figure("edges", len(seen))
    figure("member_changes", sum(1 for a, b in zip(reference, reference[1:]) if a[0] != b[0]))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bgrsim.SimError, measure.MeasureError, SequenceError) as error:
        print("ctrl bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
