# ------------------------------------------------------------------------------
# bgrsim.py   ngspice runs for the command benches
# ------------------------------------------------------------------------------

import os
import re
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

PTAT_PINS = ["P4", "P3", "P2", "P1", "P0"]
LEVEL_PINS = ["L6", "L5", "L4", "L3", "L2", "L1", "L0"]
FB_PINS = ["F4", "F3", "F2", "F1", "F0"]

NOMINAL = {"slope": 8, "level": 64, "step": (4, 4, 4)}

# Fatal lines of an ngspice log.  A failed operating point is fatal too,
# because ngspice then goes on from a transient one.
FATAL = re.compile(r"^(Error|ERROR)|[Ee]rror:|Timestep too small|singular matrix|"
                   r"no such vector|Transient op started|could not find a valid modelname",
                   re.M)


class SimError(RuntimeError):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
             "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise SimError("not run by signoff: %s unset" % ", ".join(missing))
    env = {n: os.environ[n] for n in names}
    env["vdd"] = float(env["SIGNOFF_VDD"])
    env["temp"] = float(env["SIGNOFF_TEMP"])
    env["seed"] = os.environ.get("SIGNOFF_SEED", "")
    return env


KIT_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"),
                         "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
BENCH_CELLS = ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__clkbuf_1"]


def kit_cells(env, names):
    """Copy the kit cells a deck uses, and the netlist lacks, into the run folder."""
    if not os.path.exists(env["SIGNOFF_NETLIST"]):
        raise SimError("netlist %s not found" % env["SIGNOFF_NETLIST"])
    have = set(re.findall(r"^\.subckt\s+(\S+)", open(env["SIGNOFF_NETLIST"]).read(), re.M | re.I))
    wanted = [n for n in names if n not in have]
    path = os.path.join(env["SIGNOFF_DIR"], "kit_cells.spice")
    if not os.path.exists(KIT_CELLS):
        raise SimError("kit cell netlist %s not found" % KIT_CELLS)
    text = open(KIT_CELLS).read()
    blocks = []
    for name in wanted:
        found = re.search(r"^\.subckt\s+%s\s.*?^\.ends.*?$" % re.escape(name), text, re.M | re.S | re.I)
        if not found:
            raise SimError("kit cell %s not found" % name)
        blocks.append(found.group(0))
    with open(path, "w") as handle:
        handle.write("* kit cells of the bench, copied at run time\n" + "\n".join(blocks) + "\n")
    return path


COSIM_MODEL = "bgr_ctrl_logic"


def require_cosim(env):
    """The bgr_ctrl of the netlist must run its logic in Icarus."""
    text = open(env["SIGNOFF_NETLIST"]).read()
    if not re.search(r"^\.model\s+%s\s+d_cosim" % COSIM_MODEL, text, re.M | re.I):
        raise SimError("netlist has no %s d_cosim model, list build/rtl/bgr_ctrl_cosim.spice"
                       % COSIM_MODEL)


def preamble(env, title, parents):
    lines = [title,
             ".include %s" % env["SIGNOFF_HEADER"],
             ".include %s" % env["SIGNOFF_NETLIST"],
             ".include %s" % kit_cells(env, BENCH_CELLS)]
    lines += [".include %s" % os.path.join(ROOT, "ip", p) for p in parents]
    return lines


def bits(code, width):
    if not 0 <= code < (1 << width):
        raise SimError("code %d does not fit %d bits" % (code, width))
    return [(code >> k) & 1 for k in range(width - 1, -1, -1)]


def select_codes(member, slope, level, step):
    """Tree codes of one member, as the controller forms them."""
    if member not in (0, 1, 2):
        raise SimError("member %r" % member)
    return {"ptat": 8 * member + slope, "level": level, "fb": 8 * member + step[member]}


def static_pin(name, node, value, supply="VDD"):
    """A static input tied high or low through 10 kOhm and a kit buffer."""
    return ["r_%s %s_a %s 10k" % (name, node, supply if value else "0"),
            "x_%s %s_a 0 0 %s %s %s sky130_fd_sc_hd__buf_1" % (name, node, supply, supply, node)]


def source_pin(name, node, volts=0.0, supply="VDD"):
    """An input set by its own source, through 1 kOhm and a kit buffer."""
    return ["v_%s %s_s 0 dc %g" % (name, node, volts),
            "r_%s %s_s %s_a 1k" % (name, node, node),
            "x_%s %s_a 0 0 %s %s %s sky130_fd_sc_hd__buf_1" % (name, node, supply, supply, node)]


def load_network(vref="VREF", sense="SENSE", ground="0"):
    """Routing to the 20 pF MIM at the load and the sense line back."""
    lines = ["r_route %s load sky130_fd_pr__res_generic_m3 w=1 l=2000" % vref,
             "cw_route %s %s 0.5p" % (vref, ground)]
    for k in range(4):
        lines.append("xcload%d load %s sky130_fd_pr__cap_mim_m3_1 w=50 l=50" % (k, ground))
    lines += ["r_sense load %s sky130_fd_pr__res_generic_m3 w=1 l=1000" % sense,
              "cw_sense %s %s 8p" % (sense, ground)]
    return lines


# Processor seconds of every ngspice run of a bench, one "stem seconds" line a
# run, read by scripts/bench_times.py. signoff records only wall time.
CPU_FILE = "ngspice_cpu.txt"


def run(env, stem, deck_lines):
    """Write and run one deck in the bench folder; returns the log text."""
    folder = env["SIGNOFF_DIR"]
    deck = os.path.join(folder, stem + ".sp")
    log = os.path.join(folder, stem + ".log")
    with open(deck, "w") as handle:
        handle.write("\n".join(deck_lines) + "\n.end\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    with open(os.path.join(folder, CPU_FILE), "a") as handle:
        handle.write("%s %.2f\n" % (stem, cpu))
    text = open(log).read()
    fatal = FATAL.search(text)
    if result.returncode != 0 or fatal:
        where = fatal.group(0) if fatal else "exit %d" % result.returncode
        raise SimError("%s: ngspice failed (%s), see %s" % (stem, where, log))
    return text


def read_table(path, names):
    """Columns of a wrdata file written with one vector a name."""
    if not os.path.exists(path):
        raise SimError("missing result %s" % path)
    rows = []
    for line in open(path):
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(f) for f in fields])
        except ValueError:
            raise SimError("%s: unreadable line %r" % (path, line.strip()))
    if not rows or any(len(r) != 2 * len(names) for r in rows):
        raise SimError("%s: expected %d columns" % (path, 2 * len(names)))
    table = {"x": [r[0] for r in rows]}
    for k, name in enumerate(names):
        table[name] = [r[2 * k + 1] for r in rows]
    return table


def read_raw(path):
    """Variable names and points of an ascii rawfile written by ngspice."""
    if not os.path.exists(path):
        raise SimError("missing result %s" % path)
    lines = open(path).read().split("\n")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:")
        names = [lines[start + 1 + k].split()[1] for k in range(count)]
        tokens = " ".join(lines[lines.index("Values:") + 1:]).split()
    except (StopIteration, ValueError, IndexError):
        raise SimError("%s: not an ascii rawfile" % path)
    if count < 1 or not tokens or len(tokens) % (count + 1):
        raise SimError("%s: %d values do not fill points of %d variables" % (path, len(tokens), count))
    points = []
    for first in range(0, len(tokens), count + 1):
        try:
            points.append([float(t) for t in tokens[first + 1:first + 1 + count]])
        except ValueError:
            raise SimError("%s: unreadable value in point %d" % (path, len(points)))
    return names, points


def figure(name, value, unit=""):
    print("%s = %.6g" % (name, value))
    sys.stdout.flush()
