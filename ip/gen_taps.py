#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# gen_taps.py   writes the PTAT section and the two trimmed strings
# ------------------------------------------------------------------------------
"""Type out ip/bgr_ptat.spice and ip/bgr_strings.spice.

Every ratio in the strings is a count of one res_high_po unit, so the taps
carry no temperature coefficient of their own.  Run from the project root:
    python3 ip/gen_taps.py ptat > ip/bgr_ptat.spice
    python3 ip/gen_taps.py strings > ip/bgr_strings.spice
"""

import math
import sys

# ------------------------------------------------------------------------------
# Unit resistor and switches
# ------------------------------------------------------------------------------
UNIT_W = 0.69
UNIT_L = 3.13          # about 2.0 kOhm with both heads
PTAT_UNIT_L = 5.47     # about 3.0 kOhm, so a tap is the same share of 24:1 delta VBE
MEMBER_UNIT_W = 2.76   # four units wide, about 500 Ohm, for a low tap impedance
UNIT_OHM = 2000.0

SWITCH = {
    # name: (nfet, w, l, pfet, w, l)
    # A low-threshold nfet on the PTAT side, because at ss and -20 C a 0.87 V
    # tap leaves normal devices below threshold and the core loop loses phase.
    # The pfet stays normal: low-threshold pfets made DC sweeps converge badly.
    "ptat":   ("nfet_01v8_lvt", 1.0, 0.3, "pfet_01v8", 1.0, 0.3),
    "level":  ("nfet_01v8", 0.42, 0.3, "pfet_01v8", 0.42, 0.3),
    "member": ("nfet_01v8", 8.0, 0.15, "pfet_01v8", 8.0, 0.15),
}

# ------------------------------------------------------------------------------
# PTAT section
# ------------------------------------------------------------------------------
PTAT_TAPS = 32          # 31-unit string across three quarters of a unit

# ------------------------------------------------------------------------------
# Member string on VO, counted in units from VSS
# ------------------------------------------------------------------------------
# Three groups of eight taps, member 2 lowest.  A group is one unit in
# parallel with a seven-unit string, so its taps lie an eighth of a unit
# apart, which is the STEP code.
MEMBER_BOTTOM = 589     # whole units under the member 2 group
MEMBER_GROUP_TAPS = 8
MEMBER_SPACER_21 = 12750.0  # ohms between groups 2 and 1 (gain step at 52 C)
MEMBER_SPACER_10 = 11250.0  # ohms between groups 1 and 0 (gain step at 17 C)
MEMBER_TOP = 71         # whole units above the member 0 group up to VO

# ------------------------------------------------------------------------------
# Level string on SENSE, counted in units from VSS
# ------------------------------------------------------------------------------
# LEVEL 0 takes the highest tap, so a higher code gives a higher VREF.
LEVEL_UNITS = 1193
LEVEL_TOP_TAP = 1151    # LEVEL 0; LEVEL 127 sits on node 1024
LEVEL_TH17 = 716        # threshold nodes, 0.600 and 0.549 of VREF
LEVEL_TH52 = 655

# ------------------------------------------------------------------------------
# VTAP low-pass
# ------------------------------------------------------------------------------
FILTER_UNITS_W = 0.35
FILTER_L = 251          # two of these make 500 kOhm
FILTER_CAP_PF = 5.0
FEEDFORWARD_PF = 1.0    # across the level string, keeps VFB low-impedance at 1 MHz
SELECT_L = 1300         # member select low-pass, about 1.3 MOhm
SELECT_PF = 2.5         # with the resistor, about 3.3 us, the core loop's response
RELEASE_L = 1400        # VTAP release delay, about 1.4 MOhm
RELEASE_PF = 3.0        # with the resistor, about 5 us after BUFEN at ss_cold


class Netlist:
    def __init__(self, unit_w=UNIT_W, unit_l=UNIT_L):
        self.lines = []
        self.count = {}
        self.unit_w = unit_w
        self.unit_l = unit_l

    def name(self, prefix):
        self.count[prefix] = self.count.get(prefix, 0) + 1
        return "%s%d" % (prefix, self.count[prefix])

    def unit(self, a, b):
        self.lines.append("x%s %s %s VSS sky130_fd_pr__res_high_po w=%g l=%g"
                          % (self.name("ru"), a, b, self.unit_w, self.unit_l))

    def string(self, top, bottom, units, stem, named=None):
        """A series string; returns its nodes from the bottom up."""
        named = named or {}
        nodes = [bottom] + [named.get(k, "%s_%d" % (stem, k)) for k in range(1, units)] + [top]
        for k in range(units):
            self.unit(nodes[k + 1], nodes[k])
        return nodes

    def spacer(self, top, bottom, ohms, stem):
        """Whole units, then a parallel pair, quad and or octet, to an eighth."""
        whole, eighths = divmod(int(round(ohms / (UNIT_OHM / 8))), 8)
        groups = [parallel for bit, parallel in ((4, 2), (2, 4), (1, 8)) if eighths & bit]
        stages = [1] * whole + groups
        node = bottom
        for k, parallel in enumerate(stages):
            upper = top if k == len(stages) - 1 else "%s_%d" % (stem, k + 1)
            for _ in range(parallel):
                self.unit(upper, node)
            node = upper

    def switch(self, kind, a, b, on_n, on_p):
        nmos, wn, ln, pmos, wp, lp = SWITCH[kind]
        self.lines.append(
            "x%s %s %s %s VSS sky130_fd_pr__%s w=%g l=%g nf=1 ad=%.3g as=%.3g pd=%.3g ps=%.3g"
            % (self.name("mn"), a, on_n, b, nmos, wn, ln, 0.29 * wn, 0.29 * wn,
               2 * (wn + 0.29), 2 * (wn + 0.29)))
        self.lines.append(
            "x%s %s %s %s VDD sky130_fd_pr__%s w=%g l=%g nf=1 ad=%.3g as=%.3g pd=%.3g ps=%.3g"
            % (self.name("mp"), a, on_p, b, pmos, wp, lp, 0.29 * wp, 0.29 * wp,
               2 * (wp + 0.29), 2 * (wp + 0.29)))

    def inverter(self, a, y):
        self.lines.append(
            "x%s %s %s VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42"
            % (self.name("mn"), y, a))
        self.lines.append(
            "x%s %s %s VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26"
            % (self.name("mp"), y, a))

    def slow(self, a, y):
        """Low-pass on a select line, so its switches turn over gradually."""
        self.lines.append("x%s %s %s VSS sky130_fd_pr__res_high_po w=0.35 l=%g"
                          % (self.name("rs"), a, y, SELECT_L))
        side = math.sqrt(SELECT_PF * 500)
        self.lines.append("x%s %s VSS sky130_fd_pr__cap_mim_m3_1 w=%.2f l=%.2f"
                          % (self.name("cs"), y, side, side))

    def tree(self, kind, leaves, bits, out, slow=False):
        """Binary transmission-gate tree, bit 0 at the leaves."""
        level = list(leaves)
        for k, bit in enumerate(bits):
            true, comp = "%s_t" % bit, "%s_b" % bit
            self.inverter(bit, comp + "d" if slow else comp)
            self.inverter(comp + "d" if slow else comp, true + "d" if slow else true)
            if slow:
                self.slow(comp + "d", comp)
                self.slow(true + "d", true)
            merged = []
            for pair in range(len(level) // 2):
                node = out if len(level) == 2 else "%s_n%d_%d" % (kind, k + 1, pair)
                self.switch(kind, level[2 * pair], node, comp, true)
                self.switch(kind, level[2 * pair + 1], node, true, comp)
                merged.append(node)
            level = merged


def pins(stem, width):
    return ["%s%d" % (stem, k) for k in range(width - 1, -1, -1)]


def ptat():
    net = Netlist(UNIT_W, PTAT_UNIT_L)
    body = net.lines
    body.append("* PTAT section, tap 0 at SBT and tap 31 at SBB")
    body.append("* One unit in parallel with three in series sets 72 ohm a tap.")
    net.unit("SBT", "SBB")
    net.string("SBT", "SBB", 3, "pq")
    nodes = net.string("SBT", "SBB", PTAT_TAPS - 1, "pt")[::-1]
    body.append("")
    body.append("* PTAT tree")
    net.tree("ptat", nodes, pins("P", 5)[::-1], "SB")
    body.append("")
    body.append("* Dummy path on the A input, always on, same depth as the tree")
    node = "SAR"
    for k in range(5):
        nxt = "SA" if k == 4 else "da_%d" % (k + 1)
        net.switch("ptat", node, nxt, "VDD", "VSS")
        node = nxt
    ports = ["VDD", "VSS", "SBT", "SBB", "SB", "SAR", "SA"] + pins("P", 5)
    return "bgr_ptat", "PTAT tap section, tree and dummy path", ports, body


def strings():
    net = Netlist(MEMBER_UNIT_W)
    body = net.lines

    body.append("* Member string on VO")
    net.string("mb_g2b", "VSS", MEMBER_BOTTOM, "mb")
    groups = {}
    base = "mb_g2b"
    for member, spacer in ((2, MEMBER_SPACER_21), (1, MEMBER_SPACER_10), (0, None)):
        top = "mb_g%dt" % member
        body.append("* Member %d group" % member)
        net.unit(top, base)
        groups[member] = net.string(top, base, MEMBER_GROUP_TAPS - 1, "mb_g%d" % member)
        if spacer is not None:
            nxt = "mb_g%db" % (member - 1)
            body.append("* Spacer")
            net.spacer(nxt, top, spacer, "mb_s%d" % member)
            base = nxt
    body.append("* Top part")
    net.string("VO", "mb_g0t", MEMBER_TOP, "mb_top")
    body.append("")
    body.append("* Member tree, member 3 leaves repeat member 2. Its select lines turn")
    body.append("* over in about 3.3 us, as VO does through the core loop when the PTAT")
    body.append("* tap changes, so the two halves of a handover reach the filter together.")
    leaves = groups[0] + groups[1] + groups[2] + groups[2]
    net.tree("member", leaves, pins("F", 5)[::-1], "VMT", slow=True)

    body.append("")
    body.append("* VTAP low-pass, 500 kOhm fixed ahead of the MIM")
    body.append("xrf1 VMT vf_1 VSS sky130_fd_pr__res_high_po w=%g l=%g" % (FILTER_UNITS_W, FILTER_L))
    body.append("xrf2 vf_1 VTAP VSS sky130_fd_pr__res_high_po w=%g l=%g" % (FILTER_UNITS_W, FILTER_L))
    side = math.sqrt(FILTER_CAP_PF * 500)
    body.append("xcf VTAP VSS sky130_fd_pr__cap_mim_m3_1 w=%.2f l=%.2f" % (side, side))
    body.append("")
    body.append("* VTAP is held at VSS until the buffer is enabled, so that it then rises")
    body.append("* through the filter and the buffer follows it without slewing.")
    body.append("* The clamp lets go about 5 us after BUFEN, once the buffer's input")
    body.append("* cascode gate has charged from VSS, because a VTAP released at once ran")
    body.append("* ahead of that gate and VREF overshot. BUFEN falling sets it at once.")
    body.append("x%s bufen_b BUFEN bufen_r VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 "
                "ad=0.122 as=0.122 pd=1.42 ps=1.42" % net.name("mn"))
    body.append("x%s bufen_b BUFEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 "
                "ad=0.244 as=0.244 pd=2.26 ps=2.26" % net.name("mp"))
    body.append("xrdly bufen_r VSS VSS sky130_fd_pr__res_high_po w=0.35 l=%g" % RELEASE_L)
    side = math.sqrt(RELEASE_PF * 500)
    body.append("xcdly bufen_b VSS sky130_fd_pr__cap_mim_m3_1 w=%.2f l=%.2f" % (side, side))
    body.append("xmclamp VTAP bufen_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 "
                "ad=0.29 as=0.29 pd=2.58 ps=2.58")
    body.append("")
    body.append("")
    body.append("* Level string on SENSE with the threshold taps")
    net.unit_w = UNIT_W
    nodes = net.string("SENSE", "VSS", LEVEL_UNITS, "lv", {LEVEL_TH17: "VTH17", LEVEL_TH52: "VTH52"})
    body.append("")
    body.append("* Level tree")
    leaves = [nodes[LEVEL_TOP_TAP - code] for code in range(128)]
    net.tree("level", leaves, pins("L", 7)[::-1], "VFB")
    body.append("")
    body.append("* The tree's wells couple VDD into VFB, whose tap sits behind several")
    body.append("* hundred kOhm, so a MIM from SENSE holds VFB at high frequency.")
    side = math.sqrt(FEEDFORWARD_PF * 500)
    body.append("xcff SENSE VFB sky130_fd_pr__cap_mim_m3_1 w=%.2f l=%.2f" % (side, side))

    ports = (["VDD", "VSS", "VO", "SENSE", "BUFEN", "VTAP", "VFB", "VTH17", "VTH52"]
             + pins("L", 7) + pins("F", 5))
    return "bgr_strings", "member and level strings, trees and VTAP filter", ports, body


def main(argv):
    makers = {"ptat": ptat, "strings": strings}
    if len(argv) != 2 or argv[1] not in makers:
        sys.stderr.write("usage: gen_taps.py ptat|strings\n")
        return 2
    name, what, ports, body = makers[argv[1]]()
    out = sys.stdout
    out.write("* " + "-" * 78 + "\n")
    out.write("* %s.spice   %s\n" % (name, what))
    out.write("* " + "-" * 78 + "\n")
    out.write("* Generated by ip/gen_taps.py; edit the script, not this file.\n\n")
    out.write(".subckt %s %s\n" % (name, " ".join(ports)))
    out.write("\n".join(body) + "\n")
    out.write(".ends %s\n" % name)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
