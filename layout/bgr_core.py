#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# bgr_core.py   draws the bandgap core layout in klayout.db
# ------------------------------------------------------------------------------
"""Draw bgr_core from its netlists and write build/layout/bgr_core.gds.

Run from the project root:
    python3 layout/bgr_core.py [-o build/layout/bgr_core.gds]
"""

import argparse
import os

import klayout.db as db

# ------------------------------------------------------------------------------
# Kit layers (GDS layer, datatype)
# ------------------------------------------------------------------------------
LAYER = {
    "nwell":   (64, 20),
    "diff":    (65, 20),
    "tap":     (65, 44),
    "poly":    (66, 20),
    "polyres": (66, 13),
    "licon":   (66, 44),
    "li":      (67, 20),
    "mcon":    (67, 44),
    "met1":    (68, 20),
    "via1":    (68, 44),
    "met2":    (69, 20),
    "via2":    (69, 44),
    "met3":    (70, 20),
    "via3":    (70, 44),
    "met4":    (71, 20),
    "met4lbl": (71, 5),
    "nsdm":    (93, 44),
    "psdm":    (94, 20),
    "npc":     (95, 20),
    "rpm":     (86, 20),
    "lvtn":    (125, 44),
    "bound":   (235, 4),
}

PNP_GDS = "$PDK_ROOT/sky130A/libs.tech/klayout/pymacros/cells/fixed_devices/bjt/pnp/" \
          "sky130_fd_pr__pnp_05v5_W3p40L3p40.gds"
PNP_NAME = "sky130_fd_pr__pnp_05v5_W3p40L3p40"

PORTS = ["VDD", "VSS", "VO", "SA", "SB", "VA", "P4", "P3", "P2", "P1", "P0"]

# ------------------------------------------------------------------------------
# Pitches (um)
# ------------------------------------------------------------------------------
PNP_PITCH   = 6.71      # outer taps 0.27 apart, p+ implant filled across
RES_GAP     = 0.81      # poly to poly between resistor bodies
RES_HEAD    = 2.3       # poly beyond the body at each end
CELL_WIDTH  = 2.0       # switch and inverter cells
STUB_HALF   = 0.14      # metal2 stubs are 0.28 wide
STUB_CLEAR  = 0.42      # closest centres of two metal2 stubs
TRACK_PITCH = 0.7
TRACK_HALF  = 0.17
TRUNK_PITCH = 0.7


def nm(value):
    return int(round(value * 1000))


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
def read_devices(paths):
    """Return {instance: (nets, model, params)} for every x-line, ports first."""
    devices = {}
    for path in paths:
        lines = []
        for raw in open(path):
            raw = raw.split("$")[0].rstrip()
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            elif raw and not raw.startswith("*"):
                lines.append(raw)
        for line in lines:
            words = line.split()
            if not words[0].lower().startswith("x"):
                continue
            params = dict(w.split("=", 1) for w in words if "=" in w)
            plain = [w for w in words[1:] if "=" not in w]
            devices[words[0].lower()] = (plain[:-1], plain[-1], params)
    return devices


def flatten_ptat(devices):
    """Map the bgr_ptat instance onto its parent's nets."""
    sub = devices.pop("xptat")
    formal = ["VDD", "VSS", "SBT", "SBB", "SB", "SAR", "SA", "P4", "P3", "P2", "P1", "P0"]
    mapping = dict(zip(formal, sub[0]))
    for name, (nets, model, params) in list(devices.items()):
        if name.startswith(("xru", "xmn", "xmp")):
            devices[name] = ([mapping.get(n, n) for n in nets], model, params)
    return devices


# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYER[layer])
        self.cell.shapes(index).insert(
            db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def text(self, layer, label, x, y):
        index = self.layout.layer(*LAYER[layer])
        self.cell.shapes(index).insert(db.Text(label, db.Trans(nm(x), nm(y))))


class Row:
    """A row cell with the terminals its devices leave for the channels."""

    def __init__(self, layout, name):
        self.cell = layout.create_cell(name)
        self.canvas = Canvas(layout, self.cell)
        self.terminals = []     # (net, x, y, "up" or "down")
        self.x = 0.0
        self.y = 0.0

    def terminal(self, net, x, y, direction):
        self.terminals.append((net, x, y, direction))

    def bbox(self):
        box = self.cell.bbox()
        return box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000


# ------------------------------------------------------------------------------
# PNP array, 7x7 with a dummy ring
# ------------------------------------------------------------------------------
def draw_pnp_row(layout, devices):
    row = Row(layout, "bgr_core_pnp")
    canvas = row.canvas
    source = db.Layout()
    source.read(os.path.expandvars(PNP_GDS))
    pnp = layout.create_cell(PNP_NAME)
    pnp.copy_tree(source.cell(PNP_NAME))
    size = 6.7
    count = 7
    span = (count - 1) * PNP_PITCH + size

    emitter = {}
    for name, (nets, model, _) in devices.items():
        if model == PNP_NAME:
            emitter.setdefault(nets[2], []).append(name)
    assert len(emitter["VA"]) == 1 and len(emitter["E2"]) == 24

    # Q1 in the centre, Q2 around it
    places = {(3, 3): "VA"}
    for column in range(1, 6):
        for line in range(1, 6):
            places.setdefault((column, line), "E2")

    for column in range(count):
        for line in range(count):
            x0 = column * PNP_PITCH
            y0 = line * PNP_PITCH
            row.cell.insert(db.CellInstArray(pnp.cell_index(), db.Trans(nm(x0), nm(y0))))

            # collector and base rings to the ground strap
            for y in (1.6, 2.4, 3.2, 4.0, 4.8):
                canvas.box("mcon", x0 + 0.29, y0 + y, x0 + 0.46, y0 + y + 0.17)
                canvas.box("mcon", x0 + 1.04, y0 + y, x0 + 1.21, y0 + y + 0.17)

            net = places.get((column, line))
            centre = x0 + size / 2
            if net is None:
                canvas.box("met1", x0 + 1.2, y0 + 3.2, x0 + 1.9, y0 + 3.5)
            else:
                row.terminal(net, centre + 0.46 * (line - 3), y0 + size / 2, "up")

    # ground straps and the bar that joins them
    top = span + 0.2
    for column in range(count):
        x0 = column * PNP_PITCH
        canvas.box("met1", x0 + 0.23, 0.2, x0 + 1.27, top + 0.5)
    canvas.box("met1", 0.23, top, (count - 1) * PNP_PITCH + 1.27, top + 0.5)
    row.terminal("VSS", 0.75, top + 0.25, "up")

    # p+ implant across the gaps between the cells
    for index in range(1, count):
        edge = index * PNP_PITCH
        canvas.box("psdm", edge - 0.21, 0, edge + 0.2, span)
        canvas.box("psdm", 0, edge - 0.21, span, edge + 0.2)
    return row


# ------------------------------------------------------------------------------
# Poly resistors, vertical, all with the same heads
# ------------------------------------------------------------------------------
def draw_resistor(row, centre, bottom, width, length, bottom_net, top_net, bottom_direction):
    canvas = row.canvas
    half = width / 2
    canvas.box("poly", centre - half, bottom - RES_HEAD, centre + half, bottom + length + RES_HEAD)
    canvas.box("polyres", centre - half, bottom, centre + half, bottom + length)

    # one contact slot per 0.36 um of width, as the kit's device counts them
    slots = max(int(0.5 + (width - 0.33) / 0.36), 1)
    xs = [centre + 0.36 * (k - (slots - 1) / 2) for k in range(slots)]
    for sign, start in ((-1, bottom), (1, bottom + length)):
        near = start + sign * 0.2
        far = start + sign * 2.2
        for x in xs:
            canvas.box("licon", x - 0.095, near, x + 0.095, far)
            for step in range(5):
                y = min(near, far) + 0.05 + 0.4 * step
                canvas.box("mcon", x - 0.085, y, x + 0.085, y + 0.17)
        canvas.box("li", xs[0] - 0.175, start + sign * 0.12, xs[-1] + 0.175, start + sign * 2.28)
        canvas.box("met1", xs[0] - 0.4, start + sign * 0.12, xs[-1] + 0.4, start + sign * 2.28)

    row.terminal(bottom_net, centre - 0.23, bottom - 1.2, bottom_direction)
    row.terminal(top_net, centre + 0.23, bottom + length + 1.2, "up")
    return bottom - RES_HEAD, bottom + length + RES_HEAD


def draw_resistor_row(layout, name, devices, order, bottom_direction, dummy):
    """order: (instance, flipped) or None for a dummy tied to VSS."""
    row = Row(layout, name)
    bottom = RES_HEAD + 0.4
    low, high = None, None
    _, _, dummy_params = devices[dummy]
    left, centre, previous = None, None, None
    for item in order:
        if item is None:
            params, nets = dummy_params, ["VSS", "VSS"]
        else:
            instance, flipped = item
            nets, _, params = devices[instance]
            nets = nets[:2][::-1] if flipped else nets[:2]
        width, length = float(params["w"]), float(params["l"])
        centre = 0.8 if centre is None else centre + (previous + width) / 2 + RES_GAP
        left = centre - width / 2 if left is None else left
        previous = width
        y1, y2 = draw_resistor(row, centre, bottom, width, length, nets[0], nets[1], bottom_direction)
        low = y1 if low is None else min(low, y1)
        high = y2 if high is None else max(high, y2)

    # implants over the whole array
    right = centre + previous / 2
    row.canvas.box("rpm", left - 0.3, low - 0.3, right + 0.3, high + 0.3)
    row.canvas.box("psdm", left - 0.11, low - 0.11, right + 0.11, high + 0.11)
    row.canvas.box("npc", left - 0.095, low - 0.095, right + 0.095, high + 0.095)
    return row


# ------------------------------------------------------------------------------
# Switch and inverter cells on shared tap rails
# ------------------------------------------------------------------------------
N_BOTTOM, P_BOTTOM = 1.4, 2.95
WELL_BOTTOM, WELL_TOP = 2.75, 5.47


def draw_switch(row, x0, nets, directions):
    """Transmission gate: nfet below, pfet above, both sides joined in metal1."""
    side_a, side_b, gate_n, gate_p = nets
    canvas = row.canvas
    canvas.box("diff", x0 + 0.56, N_BOTTOM, x0 + 1.44, N_BOTTOM + 1.0)
    canvas.box("diff", x0 + 0.56, P_BOTTOM, x0 + 1.44, P_BOTTOM + 1.0)
    canvas.box("poly", x0 + 0.85, 0.75, x0 + 1.15, N_BOTTOM + 1.13)
    canvas.box("poly", x0 + 0.85, P_BOTTOM - 0.13, x0 + 1.15, 4.60)

    # gate contacts, n below and p above
    for y in (0.85, 4.33):
        canvas.box("licon", x0 + 0.915, y, x0 + 1.085, y + 0.17)
        canvas.box("mcon", x0 + 0.915, y, x0 + 1.085, y + 0.17)
        canvas.box("npc", x0 + 0.815, y - 0.1, x0 + 1.185, y + 0.27)
        canvas.box("li", x0 + 0.915, y - 0.08, x0 + 1.085, y + 0.25)
    canvas.box("met1", x0 + 0.085, 0.775, x0 + 1.145, 1.095)
    canvas.box("met1", x0 + 0.855, 4.255, x0 + 1.915, 4.575)

    # source and drain columns
    for left in (0.62, 1.21):
        canvas.box("li", x0 + left, 1.38, x0 + left + 0.17, 3.98)
        grow_left, grow_right = (0.075, 0.045) if left < 1 else (0.045, 0.075)
        canvas.box("met1", x0 + left - grow_left, 1.40, x0 + left + 0.17 + grow_right, 3.96)
        for y in (1.46, 1.82, 2.18, 3.01, 3.37, 3.73):
            canvas.box("licon", x0 + left, y, x0 + left + 0.17, y + 0.17)
            canvas.box("mcon", x0 + left, y, x0 + left + 0.17, y + 0.17)

    column_y = {"up": 3.55, "down": 1.65}
    row.terminal(side_a, x0 + 0.705, column_y[directions[0]], directions[0])
    row.terminal(side_b, x0 + 1.295, column_y[directions[1]], directions[1])
    row.terminal(gate_n, x0 + 0.245, 0.935, directions[2])
    row.terminal(gate_p, x0 + 1.755, 4.415, directions[3])


def draw_inverter(row, x0, net_in, net_out, direction):
    canvas = row.canvas
    canvas.box("diff", x0 + 0.56, N_BOTTOM, x0 + 1.29, N_BOTTOM + 0.42)
    canvas.box("diff", x0 + 0.56, P_BOTTOM, x0 + 1.29, P_BOTTOM + 0.84)
    canvas.box("poly", x0 + 0.85, 0.75, x0 + 1.0, P_BOTTOM + 0.84 + 0.13)
    canvas.box("poly", x0 + 0.85, 0.75, x0 + 1.485, 1.12)

    # gate contact
    canvas.box("licon", x0 + 1.215, 0.85, x0 + 1.385, 1.02)
    canvas.box("mcon", x0 + 1.215, 0.85, x0 + 1.385, 1.02)
    canvas.box("npc", x0 + 1.115, 0.75, x0 + 1.485, 1.12)
    canvas.box("li", x0 + 1.215, 0.77, x0 + 1.385, 1.10)
    canvas.box("met1", x0 + 1.155, 0.775, x0 + 1.915, 1.095)

    # sources straight to the tap rails in li
    canvas.box("licon", x0 + 0.62, 1.525, x0 + 0.79, 1.695)
    canvas.box("li", x0 + 0.62, 0.13, x0 + 0.79, 1.775)
    for y in (3.035, 3.495):
        canvas.box("licon", x0 + 0.62, y, x0 + 0.79, y + 0.17)
    canvas.box("li", x0 + 0.62, 2.955, x0 + 0.79, 5.29)

    # output column
    canvas.box("li", x0 + 1.06, 1.445, x0 + 1.23, 3.745)
    canvas.box("met1", x0 + 1.015, 1.465, x0 + 1.305, 3.725)
    for y in (1.525, 3.035, 3.495):
        canvas.box("licon", x0 + 1.06, y, x0 + 1.23, y + 0.17)
        canvas.box("mcon", x0 + 1.06, y, x0 + 1.23, y + 0.17)

    row.terminal(net_out, x0 + 1.145, 2.6, direction)
    row.terminal(net_in, x0 + 1.755, 0.935, direction)


def draw_rails(row, width, lvt_spans, directions):
    """Tap rails, implants and the n-well along a row of cells."""
    canvas = row.canvas
    canvas.box("tap", 0.13, 0.13, width - 0.13, 0.47)
    canvas.box("psdm", 0.005, 0.005, width - 0.005, 0.595)
    canvas.box("tap", 0.13, 4.95, width - 0.13, 5.29)
    canvas.box("nsdm", 0.005, 4.825, width - 0.005, 5.415)
    canvas.box("nsdm", 0, 1.275, width, WELL_BOTTOM)
    canvas.box("psdm", 0, WELL_BOTTOM, width, 4.1)
    canvas.box("nwell", -0.2, WELL_BOTTOM, width + 1.2, WELL_TOP)
    for x1, x2 in lvt_spans:
        canvas.box("lvtn", x1, 1.22, x2, 2.58)

    for bottom in (0.13, 4.95):
        canvas.box("li", 0.13, bottom, width - 0.13, bottom + 0.34)
        canvas.box("met1", 0.13, bottom + 0.01, width + 1.0, bottom + 0.33)
        x = 0.25
        while x + 0.17 < width - 0.13:
            canvas.box("licon", x, bottom + 0.085, x + 0.17, bottom + 0.255)
            canvas.box("mcon", x, bottom + 0.085, x + 0.17, bottom + 0.255)
            x += 0.5
    row.terminal("VSS", width + 0.3, 0.3, directions[0])
    row.terminal("VDD", width + 0.75, 5.12, directions[1])


def switch_nets(devices, index):
    n_nets = devices["xmn%d" % index][0]
    p_nets = devices["xmp%d" % index][0]
    assert {n_nets[0], n_nets[2]} == {p_nets[0], p_nets[2]}
    return [n_nets[0], n_nets[2], n_nets[1], p_nets[1]]


def draw_switch_rows(layout, devices):
    switches, inverters = [], []
    index = 1
    while "xmn%d" % index in devices:
        n_nets, n_model, _ = devices["xmn%d" % index]
        p_nets = devices["xmp%d" % index][0]
        if n_nets[2] == "VSS" and p_nets[2] == "VDD":
            inverters.append((n_nets[1], n_nets[0]))
        else:
            switches.append(switch_nets(devices, index))
        index += 1

    taps = {"SBT", "SBB"} | {"pt_%d" % k for k in range(1, 31)}
    leaves = [s for s in switches if s[0] in taps]
    upper = [s for s in switches if s[0] not in taps]
    assert len(leaves) == 32

    # leaves: tap side down to the PTAT row, the rest up
    lower_row = Row(layout, "bgr_core_leaves")
    for slot, nets in enumerate(leaves):
        draw_switch(lower_row, slot * CELL_WIDTH, nets, ("down", "up", "up", "up"))
    width = len(leaves) * CELL_WIDTH
    draw_rails(lower_row, width, [(0, width)], ("down", "up"))

    # upper levels, dummy path, a spacer and the select inverters
    upper_row = Row(layout, "bgr_core_tree")
    for slot, nets in enumerate(upper):
        draw_switch(upper_row, slot * CELL_WIDTH, nets, ("down",) * 4)
    lvt_end = len(upper) * CELL_WIDTH
    start = lvt_end + CELL_WIDTH
    for slot, (net_in, net_out) in enumerate(inverters):
        draw_inverter(upper_row, start + slot * CELL_WIDTH, net_in, net_out, "down")
    width = start + len(inverters) * CELL_WIDTH
    draw_rails(upper_row, width, [(0, lvt_end)], ("down", "down"))
    return lower_row, upper_row


# ------------------------------------------------------------------------------
# Channels: metal2 stubs, metal3 tracks, metal4 trunks
# ------------------------------------------------------------------------------
def assign_tracks(intervals, below_of):
    """Left-edge packing under the rule that a net fed from below sits under a
    net fed from above at the same column.  Returns {net: track}."""
    track = {}
    pending = set(intervals)
    level = 0
    while pending:
        ready = sorted((n for n in pending if below_of.get(n, set()) <= set(track)),
                       key=lambda n: intervals[n][0])
        if not ready:
            raise RuntimeError("cyclic channel constraints: %s" % sorted(pending))
        end = None
        for net in ready:
            if end is None or intervals[net][0] > end + 0.35:
                track[net] = level
                end = intervals[net][1]
                pending.discard(net)
        level += 1
    return track


def route(top, rows, ports, report):
    canvas = Canvas(top.layout(), top)

    # channel membership of every stub
    channel_stubs = [[] for _ in range(len(rows) - 1)]
    for index, row in enumerate(rows):
        for net, x, y, direction in row.terminals:
            channel = index if direction == "up" else index - 1
            side = "below" if direction == "up" else "above"
            channel_stubs[channel].append((net, x, y, side))

    channels_of = {}
    for channel, stubs in enumerate(channel_stubs):
        for net, *_ in stubs:
            channels_of.setdefault(net, set()).add(channel)
    trunk_nets = sorted((n for n in channels_of if len(channels_of[n]) > 1 or n in ports),
                        key=lambda n: (n not in ports, PORTS.index(n) if n in ports else 0, n))
    right = max(row.bbox()[2] for row in rows) + 1.5
    trunk_x = {net: right + TRUNK_PITCH * k for k, net in enumerate(trunk_nets)}

    # stack rows and channels from the bottom
    y = 0.0
    track_y = []
    for channel, stubs in enumerate(channel_stubs):
        row = rows[channel]
        row.y = y - row.bbox()[1]
        row_top = row.y + row.bbox()[3]

        intervals = {}
        for net, x, _, _ in stubs:
            low, high = intervals.get(net, (x, x))
            intervals[net] = (min(low, x), max(high, x))
        for net, (x1, x2) in intervals.items():
            x2 = trunk_x[net] + 0.25 if net in trunk_x else x2 + 0.3
            intervals[net] = (x1 - 0.3, max(x2, x1 + 0.7))
        below_of = {}
        for net_b, x_b, _, side_b in stubs:
            for net_t, x_t, _, side_t in stubs:
                if side_b == "below" and side_t == "above" and net_b != net_t \
                        and abs(x_b - x_t) < STUB_CLEAR:
                    below_of.setdefault(net_t, set()).add(net_b)
        tracks = assign_tracks(intervals, below_of)
        count = max(tracks.values()) + 1
        base = row_top + 0.8
        track_y.append({net: base + TRACK_PITCH * t for net, t in tracks.items()})
        report.append("channel %d: %d nets on %d tracks" % (channel, len(tracks), count))

        for net, (x1, x2) in intervals.items():
            ty = track_y[-1][net]
            canvas.box("met3", x1, ty - TRACK_HALF, x2, ty + TRACK_HALF)
        y = base + TRACK_PITCH * (count - 1) + 1.0
    rows[-1].y = y - rows[-1].bbox()[1]

    # stubs, now that the rows have their places
    for channel, stubs in enumerate(channel_stubs):
        upper_row, lower_row = rows[channel + 1], rows[channel]
        landed = {}
        for net, x, y_local, side in sorted(stubs, key=lambda stub: stub[1]):
            row = lower_row if side == "below" else upper_row
            ty = track_y[channel][net]
            ax, ay = row.x + x, row.y + y_local
            canvas.square("via1", ax, ay, 0.15)

            # two stubs of one net too close for two via2 share one
            near = [v for v in landed.get(net, []) if abs(v - ax) < STUB_CLEAR]
            if near:
                canvas.box("met2", near[0] - STUB_HALF, ty - 0.185, ax + STUB_HALF, ty + 0.185)
            else:
                canvas.square("via2", ax, ty, 0.2)
                landed.setdefault(net, []).append(ax)
            if ay < ty:
                canvas.box("met2", ax - STUB_HALF, ay - 0.16, ax + STUB_HALF, ty + 0.185)
            else:
                canvas.box("met2", ax - STUB_HALF, ty - 0.185, ax + STUB_HALF, ay + 0.16)

    # trunks
    for net, x in trunk_x.items():
        ys = [track_y[c][net] for c in sorted(channels_of[net])]
        for ty in ys:
            canvas.square("via3", x, ty, 0.2)
        canvas.box("met4", x - TRACK_HALF, min(ys) - 0.5, x + TRACK_HALF, max(ys) + 0.5)
        if net in ports:
            canvas.text("met4lbl", net, x, max(ys))
    missing = [p for p in ports if p not in trunk_x]
    assert not missing, missing

    for row in rows:
        top.insert(db.CellInstArray(row.cell.cell_index(), db.Trans(nm(row.x), nm(row.y))))


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
def long_order():
    """R1A and R1B in ABBA pairs, the lift, R3, two dummies at each end.

    R3 is longer than the other segments, because its length sets the
    inflection point; it keeps the same width and heads.
    """
    order = [None, None]
    for k in range(1, 10):
        a = ("xr1a%d" % k, k % 2 == 0)
        b = ("xr1b%d" % k, k % 2 == 0)
        order += [a, b] if k % 2 else [b, a]
    order += [("xrsa1", True), ("xrsa2", False)]
    order += [("xr3a", True), ("xr3b", False), ("xr3c", True)]
    return order + [None, None]


def ptat_order():
    """Units in tap order, then the parallel unit and its three-unit string."""
    order = [None, None]
    order += [("xru%d" % k, False) for k in range(35, 0, -1)]
    return order + [None, None]


def build(out_path):
    devices = flatten_ptat(read_devices(["ip/bgr_core.spice", "ip/bgr_ptat.spice"]))
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("bgr_core")

    pnp_row = draw_pnp_row(layout, devices)
    long_row = draw_resistor_row(layout, "bgr_core_r1r3", devices, long_order(), "down", "xrd1")
    ptat_row = draw_resistor_row(layout, "bgr_core_ptat", devices, ptat_order(), "up", "xrud1")
    leaf_row, tree_row = draw_switch_rows(layout, devices)

    report = []
    route(top, [pnp_row, long_row, ptat_row, leaf_row, tree_row], PORTS, report)

    box = top.bbox()
    Canvas(layout, top).box("bound", box.left / 1000, box.bottom / 1000,
                            box.right / 1000, box.top / 1000)
    os.makedirs(os.path.dirname(out_path), exist_ok=True)
    layout.write(out_path)
    report.append("%s: %.2f x %.2f um" % (out_path, box.width() / 1000, box.height() / 1000))
    print("\n".join(report))


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("-o", "--output", default="build/layout/bgr_core.gds")
    build(parser.parse_args().output)
