#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# flow.py   violations and slack of the routed controller
# ------------------------------------------------------------------------------

import json
import math
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DESIGN = os.path.join(ROOT, "flow", "bgr_ctrl")
FLOW = os.path.join(ROOT, "build", "flow")
STAGE = os.path.join("sky130hd", "bgr_ctrl", "base")

RESULTS = os.path.join(FLOW, "results", STAGE)
REPORTS = os.path.join(FLOW, "reports", STAGE)
LOGS = os.path.join(FLOW, "logs", STAGE)

NETLIST = os.path.join(RESULTS, "6_final.v")
SPEF = os.path.join(RESULTS, "6_final.spef")
ODB = os.path.join(RESULTS, "6_final.odb")
DRC_REPORT = os.path.join(REPORTS, "5_route_drc.rpt")
ROUTE_METRICS = os.path.join(LOGS, "5_2_route.json")
CONFIG = os.path.join(DESIGN, "config.mk")
SDC = os.path.join(DESIGN, "constraint.sdc")
SOURCES = [os.path.join(ROOT, "rtl", "bgr_ctrl.sv"), CONFIG, SDC,
           os.path.join(DESIGN, "pad_tie.tcl")]

CORNERS = ("slow", "fast")
EARLY, LATE = 0.95, 1.05
STA_MINUTES = 5


class FlowError(RuntimeError):
    pass


def read_text(path, what):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError("cannot read the %s %s: %s" % (what, path, error.strerror))


# ------------------------------------------------------------------------------
# Routing violations
# ------------------------------------------------------------------------------
BBOX = re.compile(r"^bbox = \(\s*-?[\d.]+,\s*-?[\d.]+\s*\) - \(\s*-?[\d.]+,\s*-?[\d.]+\s*\) "
                  r"on Layer \S+$")


def drc_count(text):
    """Violations in a detailed-route DRC report, each a type, srcs and bbox line."""
    count = 0
    expect = "type"
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if expect == "type" and re.match(r"^violation type: \S", line):
            expect = "srcs"
        elif expect == "srcs" and line.startswith("srcs:"):
            expect = "bbox"
        elif expect == "bbox" and BBOX.match(line):
            count += 1
            expect = "type"
        else:
            raise FlowError("DRC report line %d: cannot parse %r" % (number, line[:60]))
    if expect != "type":
        raise FlowError("DRC report ends inside a violation")
    return count


def route_metrics(text):
    """DRC count and antenna nets and pins that the detailed route stage recorded."""
    try:
        metrics = json.loads(text)
    except ValueError as error:
        raise FlowError("route metrics are not JSON: %s" % error)
    if not isinstance(metrics, dict):
        raise FlowError("route metrics are not a JSON object")
    figures = {}
    for name, key in (("drc", "detailedroute__route__drc_errors"),
                      ("antenna_nets", "detailedroute__antenna__violating__nets"),
                      ("antenna_pins", "detailedroute__antenna__violating__pins")):
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FlowError("route metric %s is %r, not a count" % (key, value))
        figures[name] = value
    return figures


def violations(report_text, metrics_text):
    """Routing DRC violations plus nets that break the antenna rule."""
    drc = drc_count(report_text)
    metrics = route_metrics(metrics_text)
    if drc != metrics["drc"]:
        raise FlowError("DRC report holds %d violations, route metrics %d"
                        % (drc, metrics["drc"]))
    return {"violations": drc + metrics["antenna_nets"], "drc_violations": drc,
            "antenna_nets": metrics["antenna_nets"], "antenna_pins": metrics["antenna_pins"]}


# ------------------------------------------------------------------------------
# Static timing
# ------------------------------------------------------------------------------

def corner_libraries(config_text, kit_lib_dir):
    """Liberty file of each corner, as the flow settings name them."""
    corners = re.findall(r"^export CORNERS\s*=\s*(.*?)\s*$", config_text, re.M)
    if len(corners) != 1 or tuple(corners[0].split()) != CORNERS:
        raise FlowError("flow settings must set CORNERS = %s once" % " ".join(CORNERS))
    libraries = {}
    for corner in CORNERS:
        found = re.findall(r"^export %s_LIB_FILES\s*=\s*\$\(KIT_LIB_DIR\)/(\S+\.lib)\s*$"
                           % corner.upper(), config_text, re.M)
        if len(found) != 1:
            raise FlowError("flow settings must name one kit Liberty file for %s" % corner)
        libraries[corner] = os.path.join(kit_lib_dir, found[0])
    return libraries


def sta_script(liberty, netlist, sdc, spef):
    """OpenSTA session for one corner. A driver without parasitics fails unless
    it drives no net (the tie cell's spare side, a clock-tree dummy load)."""
    return "\n".join([
        "if {[catch {",
        "    read_liberty {%s}" % liberty,
        "    read_verilog {%s}" % netlist,
        "    link_design bgr_ctrl",
        "    read_sdc {%s}" % sdc,
        "    set_propagated_clock [all_clocks]",
        "    set_timing_derate -early %.2f" % EARLY,
        "    set_timing_derate -late %.2f" % LATE,
        "    read_spef {%s}" % spef,
        "",
        "    with_output_to_variable annotation {",
        "        report_parasitic_annotation -report_unannotated",
        "    }",
        "    foreach line [split $annotation \"\\n\"] {",
        "        set name [string trim $line]",
        "        if {$name eq \"\" || [string match \"Found *\" $name]} continue",
        "        set pin [get_pins -quiet [string map {[ \\\\[ ] \\\\] * \\\\* ? \\\\?} $name]]",
        "        if {[llength $pin] != 1} { error \"unannotated driver $name not found\" }",
        "        set net [get_nets -quiet -of_objects $pin]",
        "        if {$net ne \"\" && $net ne \"NULL\"} { puts \"flow_sta: unannotated $name\" }",
        "    }",
        "",
        "    report_worst_slack -max -digits 4",
        "    report_worst_slack -min -digits 4",
        "} message]} {",
        "    puts \"flow_sta: error $message\"",
        "    exit 1",
        "}",
        "puts \"flow_sta: done\"",
        ""])


def parse_sta(text):
    """Worst setup and hold slack, ns, from one corner's OpenSTA log."""
    stopped = re.search(r"^flow_sta: error(.*)$", text, re.M)
    if stopped:
        raise FlowError("STA stopped: %s" % stopped.group(1).strip())
    if re.search(r"^(Error|ERROR)\b", text, re.M):
        raise FlowError("STA reported an error")
    unannotated = re.findall(r"^flow_sta: unannotated (\S+)$", text, re.M)
    if unannotated:
        raise FlowError("nets without parasitics, driven by %s" % ", ".join(unannotated))
    if not re.search(r"^flow_sta: done$", text, re.M):
        raise FlowError("STA log ends early")

    slack = {}
    for check, kind in (("setup", "max"), ("hold", "min")):
        lines = re.findall(r"^worst slack %s (.*)$" % kind, text, re.M)
        if len(lines) != 1:
            raise FlowError("STA log has %d worst %s slack lines" % (len(lines), check))
        try:
            value = float(lines[0])
        except ValueError:
            raise FlowError("worst %s slack %r is not a number" % (check, lines[0]))
        if not math.isfinite(value):
            raise FlowError("worst %s slack is %s, no path was timed" % (check, lines[0]))
        slack[check] = value
    return slack


def worst_slack(slacks):
    """Least slack over corners and checks, from {corner: {check: ns}}."""
    values = [(ns, corner, check) for corner, checks in slacks.items()
              for check, ns in checks.items()]
    if not values:
        raise FlowError("no slack to judge")
    return min(values)[0]


def run_sta(corner, liberty, folder):
    script = os.path.join(folder, "flow_sta_%s.tcl" % corner)
    log = os.path.join(folder, "flow_sta_%s.log" % corner)
    with open(script, "w") as handle:
        handle.write(sta_script(liberty, NETLIST, SDC, SPEF))
    try:
        result = subprocess.run(["sta", "-no_init", "-exit", script], cwd=folder,
                                capture_output=True, text=True, timeout=60 * STA_MINUTES)
    except FileNotFoundError:
        raise FlowError("sta is not on the PATH")
    except subprocess.TimeoutExpired:
        raise FlowError("STA at %s took longer than %d minutes" % (corner, STA_MINUTES))
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError("STA at %s exited with %d (see %s)" % (corner, result.returncode, log))
    return parse_sta(result.stdout + result.stderr)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def stale(sources, product):
    """Sources changed after the flow wrote its product."""
    if not os.path.exists(product):
        raise FlowError("%s is missing, run: make flow" % product)
    built = os.path.getmtime(product)
    return [path for path in sources if os.path.getmtime(path) > built]


def measure(folder):
    for path in (NETLIST, SPEF, SDC, CONFIG):
        if not os.path.isfile(path):
            raise FlowError("%s is missing, run: make flow" % path)
    if changed := stale(SOURCES, ODB):
        raise FlowError("flow outputs are older than %s, run: make flow" % ", ".join(changed))

    figures = violations(read_text(DRC_REPORT, "DRC report"),
                         read_text(ROUTE_METRICS, "route metrics"))

    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise FlowError("PDK_ROOT is not set")
    libraries = corner_libraries(read_text(CONFIG, "flow settings"),
                                 os.path.join(kit, "sky130A/libs.ref/sky130_fd_sc_hd/lib"))
    slacks = {}
    for corner in CORNERS:
        if not os.path.isfile(libraries[corner]):
            raise FlowError("Liberty file %s is missing" % libraries[corner])
        slacks[corner] = run_sta(corner, libraries[corner], folder)

    figures["slack_ns"] = worst_slack(slacks)
    for corner in CORNERS:
        for check in ("setup", "hold"):
            figures["%s_%s_ns" % (check, corner)] = slacks[corner][check]
    return figures


def main():
    folder = os.path.abspath(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="flow_bench_"))
    os.makedirs(folder, exist_ok=True)
    try:
        figures = measure(folder)
    except FlowError as error:
        print("flow: error: %s" % error, file=sys.stderr)
        return 1

    for name in ("violations", "drc_violations", "antenna_nets", "antenna_pins"):
        print("%s = %d" % (name, figures[name]))
    for name in ["slack_ns"] + ["%s_%s_ns" % (check, corner) for corner in CORNERS
                                for check in ("setup", "hold")]:
        print("%s = %.4f" % (name, figures[name]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
