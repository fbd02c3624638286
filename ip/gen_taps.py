#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# gen_taps.py   writes bgr_taps.spice, the unit strings and trees
# ------------------------------------------------------------------------------
"""Type out ip/bgr_taps.spice.

Every ratio in the strings is a count of one res_high_po unit, so the taps
carry no temperature coefficient of their own.  Run from the project root:
    python3 ip/gen_taps.py > ip/bgr_taps.spice
"""

import sys

# ------------------------------------------------------------------------------
# Unit resistor and switches
# ------------------------------------------------------------------------------
UNIT_W = 0.69
UNIT_L = 3.13          # about 2.0 kOhm with both heads
UNIT_OHM = 2000.0

SWITCH = {
    # name: (nfet, w, l, pfet, w, l)
    # A low-threshold nfet on the PTAT side, because at ss and -20 C a 0.87 V
    # tap leaves normal devices below threshold and the core loop loses phase.
    # The pfet stays normal: low-threshold pfets made DC sweeps converge badly.
    "ptat":  ("nfet_01v8_lvt", 1.0, 0.3, "pfet_01v8", 1.0, 0.3),
    "level": ("nfet_01v8", 0.42, 0.3, "pfet_01v8", 0.42, 0.3),
    "fb":    ("nfet_01v8", 2.0, 0.15, "pfet_01v8", 2.0, 0.15),
}

# ------------------------------------------------------------------------------
# String plan
# ------------------------------------------------------------------------------
PTAT_TAPS = 32          # 31-unit string across three quarters of a unit
LEVEL_UNITS = 1212      # 1.1 mV of VREF per tap at 1.2 V
LEVEL_BOTTOM = 1028     # taps 0..127 sit on nodes 1028..1155 (LEVEL 64 at 0.90)
FB_GROUP_TAPS = 8       # one unit in parallel with a 7-unit string
FB_BOTTOM = 589         # whole units under group 0
FB_SPACER_01 = 10000.0  # ohms between groups 0 and 1 (member gain step at 17 C)
FB_SPACER_12 = 12000.0  # ohms between groups 1 and 2 (member gain step at 52 C)
FB_TOP = 44             # whole units above group 2 up to SENSE
FB_TH17 = 388           # threshold nodes, counted from VSS
FB_TH52 = 355


class Netlist:
    def __init__(self):
        self.lines = []
        self.count = {}

    def name(self, prefix):
        self.count[prefix] = self.count.get(prefix, 0) + 1
        return "%s%d" % (prefix, self.count[prefix])

    def unit(self, a, b):
        self.lines.append("x%s %s %s VSS sky130_fd_pr__res_high_po w=%g l=%g"
                          % (self.name("ru"), a, b, UNIT_W, UNIT_L))

    def string(self, top, bottom, units, stem, named=None):
        """A series string; returns its nodes from the bottom up."""
        named = named or {}
        nodes = [bottom] + [named.get(k, "%s_%d" % (stem, k)) for k in range(1, units)] + [top]
        for k in range(units):
            self.unit(nodes[k + 1], nodes[k])
        return nodes

    def spacer(self, top, bottom, ohms, stem):
        """Whole units, then a parallel pair and or quad, to a quarter unit."""
        whole, quarters = divmod(int(round(ohms / (UNIT_OHM / 4))), 4)
        groups = {0: [], 1: [4], 2: [2], 3: [2, 4]}[quarters]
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

    def tree(self, kind, leaves, bits, out):
        """Binary transmission-gate tree, bit 0 at the leaves."""
        level = list(leaves)
        for k, bit in enumerate(bits):
            true, comp = "%s_t" % bit, "%s_b" % bit
            self.inverter(bit, comp)
            self.inverter(comp, true)
            merged = []
            for pair in range(len(level) // 2):
                node = out if len(level) == 2 else "%s_n%d_%d" % (kind, k + 1, pair)
                self.switch(kind, level[2 * pair], node, comp, true)
                self.switch(kind, level[2 * pair + 1], node, true, comp)
                merged.append(node)
            level = merged


def main():
    net = Netlist()
    ptat = ["P%d" % k for k in range(4, -1, -1)]
    level = ["L%d" % k for k in range(6, -1, -1)]
    fb = ["F%d" % k for k in range(4, -1, -1)]
    ports = ["VDD", "VSS", "SBT", "SBB", "SB", "SAR", "SA", "VO", "VLT",
             "SENSE", "VFB", "VTH17", "VTH52"] + ptat + level + fb

    body = net.lines
    body.append("* PTAT section, tap 0 at SBT and tap 31 at SBB")
    body.append("* One unit in parallel with three in series sets 47 ohm a tap.")
    net.unit("SBT", "SBB")
    net.string("SBT", "SBB", 3, "pq")
    ptat_nodes = net.string("SBT", "SBB", PTAT_TAPS - 1, "pt")[::-1]
    body.append("")
    body.append("* PTAT tree")
    net.tree("ptat", ptat_nodes, ptat[::-1], "SB")
    body.append("")
    body.append("* Dummy path on the A input, always on, same depth as the tree")
    node = "SAR"
    for k in range(5):
        nxt = "SA" if k == 4 else "da_%d" % (k + 1)
        net.switch("ptat", node, nxt, "VDD", "VSS")
        node = nxt

    body.append("")
    body.append("* Level string on VO")
    level_nodes = net.string("VO", "VSS", LEVEL_UNITS, "lv")
    body.append("")
    body.append("* Level tree")
    net.tree("level", level_nodes[LEVEL_BOTTOM:LEVEL_BOTTOM + 128], level[::-1], "VLT")

    body.append("")
    body.append("* Feedback divider on SENSE, bottom part with the thresholds")
    net.string("fb_g0b", "VSS", FB_BOTTOM, "fb", {FB_TH17: "VTH17", FB_TH52: "VTH52"})
    groups = []
    base = "fb_g0b"
    for g in range(3):
        top = "fb_g%dt" % g
        body.append("* Member %d group" % g)
        net.unit(top, base)
        groups.append(net.string(top, base, FB_GROUP_TAPS - 1, "fb_g%d" % g))
        if g < 2:
            nxt = "fb_g%db" % (g + 1)
            body.append("* Spacer")
            net.spacer(nxt, top, FB_SPACER_01 if g == 0 else FB_SPACER_12, "fb_s%d" % g)
            base = nxt
    body.append("* Top part")
    net.string("SENSE", "fb_g2t", FB_TOP, "fb_top")
    body.append("")
    body.append("* Feedback tree, member 3 leaves repeat member 2")
    leaves = groups[0] + groups[1] + groups[2] + groups[2]
    net.tree("fb", leaves, fb[::-1], "VFB")

    text = "\n".join(body)

    out = sys.stdout
    out.write("* " + "-" * 78 + "\n")
    out.write("* bgr_taps.spice   unit strings and tap switch trees\n")
    out.write("* " + "-" * 78 + "\n")
    out.write("* Generated by ip/gen_taps.py; edit the script, not this file.\n\n")
    out.write(".subckt bgr_taps " + " ".join(ports) + "\n")
    out.write(text + "\n")
    out.write(".ends bgr_taps\n")


if __name__ == "__main__":
    main()
