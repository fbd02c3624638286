# ------------------------------------------------------------------------------
# trimflow.py   insertion readings and trimmed sweeps of bgr_analog
# ------------------------------------------------------------------------------

import os

import bgrsim

INSERTIONS = (27.0, 70.0)
SWEEP = (-20, 85)


def analog_deck(env, title, codes=None):
    """bgr_analog with its selects set by sources through kit buffers."""
    lines = bgrsim.preamble(env, title, ["bgr_analog.spice"])
    # Sweep points need up to a few hundred iterations; at the default limit of
    # 50 every point falls back to gmin stepping, ten times slower.
    lines += [".option klu itl2=400",
              "v_vdd VDD_S 0 {vdd}",
              "r_vdd VDD_S VDD 1",
              "v_en EN_S 0 {vdd}",
              "r_en EN_S EN 1k"]
    for pin, volts in pin_levels(env, codes or bgrsim.select_codes(1, 8, 64, (4, 4, 4))):
        lines += bgrsim.source_pin(pin.lower(), pin, volts)
    lines += ["xdut VDD 0 EN SENSE VREF CORE_OK HOT17 HOT52 "
              + " ".join(bgrsim.PTAT_PINS + bgrsim.LEVEL_PINS + bgrsim.FB_PINS) + " bgr_analog"]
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
    """VREF at both insertions with each member forced and nominal codes."""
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
                  "wrdata %s v(VREF)" % path]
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


# Sweep segments, each started from its own operating point.  Their ends lie
# well away from the trigger temperatures, so the comparators start each
# segment in a definite state.
UP = [(-20, 5), (5, 35), (35, 65), (65, 85)]
DOWN = {1: [(35, 5)], 2: [(65, 35)]}


def sweeps(env, slope, level, step, stem="trimmed"):
    """Each member forced with the trimmed codes, swept up over the range.

    Member 1 is also swept down through the 17 C trigger and member 2 down
    through the 52 C trigger, where those members are active.  Each member is
    its own run with the codes in the netlist, and each sweep is cut into
    segments, because ngspice falls back to gmin stepping at every later point
    of a long sweep or of a sweep after an alter."""
    tables = {}
    for member in range(3):
        codes = bgrsim.select_codes(member, slope, level, step)
        lines = analog_deck(env, "trimmed temperature sweeps, member %d" % member, codes)
        lines += [".control", "set num_threads=1"]
        parts = [("up", segment) for segment in UP] + [("down", s) for s in DOWN.get(member, [])]
        paths = []
        for k, (direction, (first, last)) in enumerate(parts):
            path = os.path.join(env["SIGNOFF_DIR"], "%s_m%d_%d.txt" % (stem, member, k))
            paths.append((direction, path))
            lines += ["dc temp %g %g %g" % (first, last, 1 if last > first else -1),
                      "wrdata %s v(VREF) v(HOT17) v(HOT52) v(xdut.VO)" % path]
        lines += [".endc"]
        bgrsim.run(env, "%s_m%d" % (stem, member), lines)
        for direction in ("up", "down"):
            pieces = [bgrsim.read_table(path, ["vref", "hot17", "hot52", "vo"])
                      for kind, path in paths if kind == direction]
            if pieces:
                tables[(member, direction)] = join(pieces)
    return tables


def join(pieces):
    """Segments in sweep order, the shared end point taken once."""
    table = {name: list(values) for name, values in pieces[0].items()}
    for piece in pieces[1:]:
        skip = 1 if abs(piece["x"][0] - table["x"][-1]) < 1e-9 else 0
        for name in table:
            table[name] += piece[name][skip:]
    return table
