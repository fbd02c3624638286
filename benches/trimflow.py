# ------------------------------------------------------------------------------
# trimflow.py   insertion readings, trimmed sweeps and trips of bgr_analog
# ------------------------------------------------------------------------------

import os
import re

import bgrsim

INSERTIONS = (27.0, 70.0)


def analog_deck(env, title, codes=None, parent="bgr_analog", includes=None):
    """bgr_analog with its selects set by sources through kit buffers.

    The macro is the first instance of the deck, so its devices take the same
    mismatch draws here as in the whole-macro deck."""
    lines = bgrsim.preamble(env, title, includes or ["bgr_analog.spice"])
    lines += [".option klu",
              "xdut VDD 0 EN SENSE VREF CORE_OK HOT17 HOT52 "
              + " ".join(bgrsim.PTAT_PINS + bgrsim.LEVEL_PINS + bgrsim.FB_PINS) + " " + parent,
              "v_vdd VDD_S 0 {vdd}",
              "r_vdd VDD_S VDD 1",
              "v_en EN_S 0 {vdd}",
              "r_en EN_S EN 1k"]
    for pin, volts in pin_levels(env, codes or bgrsim.select_codes(1, 8, 64, (4, 4, 4))):
        lines += bgrsim.source_pin(pin.lower(), pin, volts)
    lines += bgrsim.load_network()
    lines += ["c_cok CORE_OK 0 2f", "c_h17 HOT17 0 2f", "c_h52 HOT52 0 2f"]
    return lines


def pin_levels(env, codes):
    levels = []
    for pins, code in ((bgrsim.PTAT_PINS, codes["ptat"]), (bgrsim.LEVEL_PINS, codes["level"]),
                       (bgrsim.FB_PINS, codes["fb"])):
        levels += [(pin, value * env["vdd"]) for pin, value in zip(pins, bgrsim.bits(code, len(pins)))]
    return levels


def set_codes(env, codes):
    """Control lines that set the select sources, without a reset."""
    return ["alter v_%s = %g" % (pin.lower(), volts) for pin, volts in pin_levels(env, codes)]


def readings(env, stem="insertion"):
    """VREF at the load at both insertions, each member forced, nominal codes."""
    lines = analog_deck(env, "trim insertion readings")
    lines += [".control", "set num_threads=1"]
    files = []
    for member in range(3):
        codes = bgrsim.select_codes(member, bgrsim.NOMINAL["slope"], bgrsim.NOMINAL["level"],
                                    bgrsim.NOMINAL["step"])
        path = os.path.join(env["SIGNOFF_DIR"], "%s_m%d.txt" % (stem, member))
        files.append(path)
        lines += set_codes(env, codes)
        lines += ["dc temp %g %g %g" % (INSERTIONS[0], INSERTIONS[1], INSERTIONS[1] - INSERTIONS[0]),
                  "wrdata %s v(load)" % path]
    lines += [".endc"]
    bgrsim.run(env, stem, lines)
    result = {}
    for member, path in enumerate(files):
        table = bgrsim.read_table(path, ["vref"])
        if [round(t, 3) for t in table["x"]] != list(INSERTIONS):
            raise bgrsim.SimError("%s: temperatures %r" % (path, table["x"]))
        for temp, volts in zip(table["x"], table["vref"]):
            result["m%d_%d" % (member, int(round(temp)))] = volts
    return result


# ------------------------------------------------------------------------------
# Trimmed sweeps
# ------------------------------------------------------------------------------
# Member 0 is needed below the 17 C trigger and member 2 above the 52 C one,
# each with margin for the trips, and member 1 over the whole range. The
# curves bend by about 0.65 uV/C^2, so a 5 C grid read by linear
# interpolation is off by 4 uV at most.
SWEEPS = {0: (-20, 30), 1: (-20, 85), 2: (40, 85)}
STEP_C = 5
SWEEP_NAMES = ["vref", "va", "vth17", "vth52"]
SWEEP_NODES = "v(load) v(xdut.VA) v(xdut.VTH17) v(xdut.VTH52)"

# Every point of a dc temp sweep of the macro restarts from zero with gmin
# stepping (about 1000 Newton iterations). A sweep is instead cut into
# segments of at most 55 C, each segment is solved once cold at its middle,
# and each point is then an operating point started from nodesets of that
# solution (about 50 iterations). Points further than about 25 C from the
# cold point fell back to gmin stepping. The nodesets must come from the same
# codes. They cover the top level and one level into each block but the
# strings (258 nodes), because ngspice clears the matrix row of every nodeset
# node at each early iteration, and the top level with bgr_startup alone did
# not converge. From nodesets Newton stopped 0.12 mV short of the cold
# solution at the default RELTOL, so the warm decks use 1e-6.
WARM_SPAN = 55.0
WARM_RELTOL = 1e-6
WARM_SKIP = ("xstr",)


def temperatures(first, last, step=STEP_C):
    count = int(round((last - first) / step))
    return [first + k * step for k in range(count + 1)]


def segments(temps, span=WARM_SPAN):
    """Ascending temperatures cut into the fewest runs of equal count that span at most span."""
    ordered = sorted(temps)
    count = 1
    while True:
        size = -(-len(ordered) // count)
        cut = [ordered[k:k + size] for k in range(0, len(ordered), size)]
        if all(part[-1] - part[0] <= span + 1e-9 for part in cut):
            return cut
        count += 1


def middle(temps):
    return (min(temps) + max(temps)) / 2.0


def warm_nodes(names):
    """Node voltages worth a nodeset: the top level and one level into every block but the strings."""
    kept = []
    for name in names:
        if not name.startswith("v(") or "#" in name:
            continue
        parts = name[2:-1].split(".")
        if len(parts) > 3 or (len(parts) == 3 and parts[1] in WARM_SKIP):
            continue
        kept.append(name)
    return kept


def seed_points(env, jobs, stem="seed"):
    """One cold operating point a job {key: (codes, temperature)}; returns {key: (nodesets, voltages)}."""
    lines = analog_deck(env, "cold operating points for the warm sweeps")
    lines += [".option noopiter", ".control", "set num_threads=1", "set filetype=ascii"]
    paths = {}
    for key, (codes, temp) in sorted(jobs.items()):
        paths[key] = os.path.join(env["SIGNOFF_DIR"], "%s_%s.raw" % (stem, key))
        lines += set_codes(env, codes)
        lines += ["option temp=%g" % temp, "op", "write %s" % paths[key]]
    lines += [".endc"]
    bgrsim.run(env, stem, lines)
    result = {}
    for key, path in paths.items():
        names, points = bgrsim.read_raw(path)
        if len(points) != 1:
            raise bgrsim.SimError("%s: %d points, expected one" % (path, len(points)))
        values = dict(zip(names, points[0]))
        kept = warm_nodes(names)
        if not kept:
            raise bgrsim.SimError("%s: no node voltages to start from" % path)
        result[key] = ([".nodeset %s=%.12g" % (name, values[name]) for name in kept], values)
    return result


def warm_sweep(env, title, codes, parts, path, names=SWEEP_NAMES, nodes=SWEEP_NODES, stem="warm"):
    """One deck a segment [(nodesets, temps)], one operating point a temperature, in one table."""
    if os.path.exists(path):
        os.remove(path)
    for index, (nodesets, temps) in enumerate(parts):
        lines = analog_deck(env, title, codes)
        lines += [".option reltol=%g" % WARM_RELTOL] + nodesets
        lines += [".control", "set num_threads=1", "set appendwrite"]
        for temp in temps:
            lines += ["option temp=%g" % temp, "op",
                      "let temperature = %g" % temp, "setscale temperature",
                      "wrdata %s %s" % (path, nodes)]
        lines += [".endc"]
        bgrsim.run(env, stem if len(parts) == 1 else "%s_%d" % (stem, index), lines)
    table = bgrsim.read_table(path, names)
    expected = [round(t, 3) for _, temps in parts for t in temps]
    if [round(t, 3) for t in table["x"]] != expected:
        raise bgrsim.SimError("%s: temperatures %r" % (path, table["x"]))
    return table


def warm_sweeps(env, sweeps, stem, cold=None, names=SWEEP_NAMES, nodes=SWEEP_NODES):
    """Warm sweeps {key: (title, codes, temperatures)}, their cold points and the extra cold
    points {key: (codes, temperature)} in one deck; returns the tables, in ascending
    temperature, and the voltages of the extra points."""
    jobs, parts = dict(cold or {}), {}
    for key, (title, codes, temps) in sweeps.items():
        parts[key] = segments(temps)
        for index, part in enumerate(parts[key]):
            jobs["%s_%d" % (key, index)] = (codes, middle(part))
    if len(jobs) != len(cold or {}) + sum(len(p) for p in parts.values()):
        raise bgrsim.SimError("cold point names clash: %s" % ", ".join(sorted(cold)))
    seeds = seed_points(env, jobs, "%s_seed" % stem)
    tables = {}
    for key, (title, codes, temps) in sorted(sweeps.items()):
        path = os.path.join(env["SIGNOFF_DIR"], "%s_%s.txt" % (stem, key))
        warm = [(seeds["%s_%d" % (key, index)][0], part) for index, part in enumerate(parts[key])]
        tables[key] = warm_sweep(env, title, codes, warm, path, names, nodes, "%s_%s" % (stem, key))
    return tables, {key: seeds[key][1] for key in (cold or {})}


def sweeps(env, slope, level, step, stem="trimmed"):
    """Each member forced with the trimmed codes."""
    runs = {}
    for member, (first, last) in SWEEPS.items():
        runs["m%d" % member] = ("trimmed temperature sweep, member %d" % member,
                                bgrsim.select_codes(member, slope, level, step), temperatures(first, last))
    tables, _ = warm_sweeps(env, runs, stem)
    return {member: tables["m%d" % member] for member in SWEEPS}


# ------------------------------------------------------------------------------
# Comparator trips with their state carried
# ------------------------------------------------------------------------------
# A temperature sweep restarts every point, so it shows no hysteresis. Each
# comparator is instead run in one transient at a fixed temperature near its
# trigger, with a slow triangle added to the VA it sees, and the threshold
# difference VTH - VA at each flip is read. A copy of bgr_analog carries the
# triangle source after its last device, so the mismatch draws are unchanged.
TRIP_SPAN = 0.012       # triangle half-span around the difference at T0, V
TRIP_RAMP = 400e-6      # each direction, s
TRIP_HOLD = 10e-6


def trip_parent(name):
    """bgr_analog with the VA input of both comparators behind a triangle source."""
    text = open(os.path.join(bgrsim.ROOT, "ip", "bgr_analog.spice")).read()
    text = re.sub(r"^\.subckt\s+bgr_analog\b", ".subckt %s" % name, text, flags=re.M | re.I)
    text = re.sub(r"^\.ends\s+bgr_analog\b", ".ends %s" % name, text, flags=re.M | re.I)
    count = 0
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[-1] == "bgr_cmp":
            fields = [("VA_C" if f == "VA" else f) for f in fields]
            count += 1
            line = " ".join(fields)
        lines.append(line)
    if count != 2:
        raise bgrsim.SimError("trip copy: %d comparators found in bgr_analog" % count)
    text = "\n".join(lines) + "\n"
    return text


def trip_runs(env, slope, level, step, centres, stem="trip"):
    """Transients at each trigger; returns {name: table of time, out, vth - va_c}."""
    tables = {}
    for name, (temp, member, centre) in sorted(centres.items()):
        parent = "bgr_analog_%s" % name
        text = trip_parent(parent)
        high, low = centre + TRIP_SPAN, centre - TRIP_SPAN
        ramp = ("pwl(0 {h} {a} {h} {b} {l} {c} {h})"
                .format(h=high, l=low, a=TRIP_HOLD, b=TRIP_HOLD + TRIP_RAMP, c=TRIP_HOLD + 2 * TRIP_RAMP))
        text = text.replace(".ends %s" % parent, "v_trip VA_C VA %s\n.ends %s" % (ramp, parent))
        path_parent = os.path.join(env["SIGNOFF_DIR"], "%s_%s.spice" % (stem, name))
        with open(path_parent, "w") as handle:
            handle.write("* bgr_analog with a trip triangle, written by the trim bench\n" + text)
        codes = bgrsim.select_codes(member, slope, level, step)
        lines = analog_deck(env, "comparator trips near %g C" % temp, codes, parent, ["bgr_analog.spice"])
        lines.insert(3, ".include %s" % path_parent)
        lines.insert(4, ".temp %g" % temp)
        path = os.path.join(env["SIGNOFF_DIR"], "%s_%s.txt" % (stem, name))
        out = "HOT17" if name == "hot17" else "HOT52"
        vth = "VTH17" if name == "hot17" else "VTH52"
        lines += [".control", "set num_threads=1",
                  "tran 1u %g 0 1u" % (TRIP_HOLD + 2 * TRIP_RAMP),
                  "let diff = v(xdut.%s) - v(xdut.VA_C)" % vth,
                  "wrdata %s v(%s) diff" % (path, out),
                  ".endc"]
        bgrsim.run(env, "%s_%s" % (stem, name), lines)
        tables[name] = bgrsim.read_table(path, ["out", "diff"])
    return tables
