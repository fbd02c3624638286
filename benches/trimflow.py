# ------------------------------------------------------------------------------
# trimflow.py   insertion readings and trimmed sweeps of bgr_analog
# ------------------------------------------------------------------------------

import os

import bgrsim

INSERTIONS = (27.0, 70.0)


def analog_deck(env, title, codes=None):
    """bgr_analog with its selects set by sources through kit buffers."""
    lines = bgrsim.preamble(env, title, ["bgr_analog.spice"])
    lines += [".option klu",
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


# Sweeps of each forced member, 2 C a point.  Member 0 is needed below the
# 17 C trigger and member 2 above the 52 C one, each with margin; member 1 is
# swept over the whole range and down through the 17 C trigger, member 2 down
# through the 52 C one.  Under the kit's compatibility mode every point of a
# temperature sweep restarts with gmin stepping (about 3 s), so the point
# count sets the run time.
SWEEPS = {0: [("up", -21, 35)],
          1: [("up", -21, 85), ("down", 35, 5)],
          2: [("up", 35, 85), ("down", 65, 35)]}
STEP_C = 2


def sweeps(env, slope, level, step, stem="trimmed"):
    """Each member forced with the trimmed codes in its own run."""
    tables = {}
    for member, parts in sorted(SWEEPS.items()):
        codes = bgrsim.select_codes(member, slope, level, step)
        lines = analog_deck(env, "trimmed temperature sweeps, member %d" % member, codes)
        lines += [".control", "set num_threads=1"]
        paths = {}
        for direction, first, last in parts:
            path = os.path.join(env["SIGNOFF_DIR"], "%s_m%d_%s.txt" % (stem, member, direction))
            paths[direction] = path
            lines += ["dc temp %g %g %g" % (first, last, STEP_C if last > first else -STEP_C),
                      "wrdata %s v(VREF) v(HOT17) v(HOT52) v(xdut.VO)" % path]
        lines += [".endc"]
        bgrsim.run(env, "%s_m%d" % (stem, member), lines)
        for direction, path in paths.items():
            tables[(member, direction)] = bgrsim.read_table(path, ["vref", "hot17", "hot52", "vo"])
    return tables
