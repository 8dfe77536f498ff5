# StrongARM comparator and set-reset latch, drawn from the IHP SG13G2 PCells (klayout -zz -r, output set with -rd).

import math

import klayout.db as db

PITCH = 1.6                     # unit pitch in every row
TRACK_PITCH = 0.5
GROUP_GAP = 0.6                 # between the strip group of one row and the gate group of the next
GATE_TRACK = 0.75               # innermost gate track below the row edge
STRIP_TRACK = 0.45              # innermost strip track above the tallest unit
PAD = (-0.48, -0.18)            # gate contact pad below the row edge
X_MID, X_LATCH, X_VDD = 11.7, 12.3, 12.9
RING_PITCH = 0.34               # contact pitch of the substrate ring's strips

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("comparator")

layers = {
    name: layout.layer(number, datatype)
    for name, (number, datatype) in {
        "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
        "m1": (8, 0), "m1pin": (8, 2), "m1text": (8, 25),
        "via1": (19, 0), "m2": (10, 0), "m2pin": (10, 2), "m2text": (10, 25),
        "via2": (29, 0), "m3": (30, 0), "m3pin": (30, 2), "m3text": (30, 25),
    }.items()
}


def box(layer, x1, y1, x2, y2):
    top.shapes(layers[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def pin(layer, net, x1, y1, x2, y2):
    box(layer + "pin", x1, y1, x2, y2)
    for kind in ("pin", "text"):
        top.shapes(layers[layer + kind]).insert(db.DText(net, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


def pcell(name, **parameters):
    return layout.create_cell(name, "SG13_dev", parameters)


class Device:
    """One PCell transistor, its geometry read back relative to the gate centre."""

    def __init__(self, kind, w, l):
        self.cell = pcell(kind, w=w, l=l, ng="1")
        poly = db.DBox()
        for shape in self.cell.shapes(layout.layer(5, 0)).each():
            poly += shape.dbox
        metal = self.cell.shapes(layers["m1"]).each()
        strips = sorted({(shape.dbox.center().x, shape.dbox.top) for shape in metal})
        self.centre = poly.center().x
        self.length = poly.width()
        self.poly_bottom = poly.bottom
        self.source_x = strips[0][0] - self.centre
        self.drain_x = strips[-1][0] - self.centre
        self.strip_top = strips[0][1]
        active = db.DBox()
        for shape in self.cell.shapes(layout.layer(1, 0)).each():
            active += shape.dbox
        self.height = active.top


PAIR = Device("nmos", "1.5u", "0.5u")
TAIL = Device("nmos", "1.5u", "0.13u")
LATCH_N = Device("nmos", "0.5u", "0.4u")
LATCH_P = Device("pmos", "0.5u", "0.2u")
PRECHARGE = Device("pmos", "0.5u", "0.13u")
LOW_N = Device("nmos", "4u", "0.13u")
LOW_P = Device("pmos", "0.15u", "0.3u")
BUFFER_N = Device("nmos", "0.5u", "0.13u")
BUFFER_P = Device("pmos", "1u", "0.13u")
NAND_N = Device("nmos", "0.8u", "0.13u")
NAND_P = Device("pmos", "1u", "0.13u")

# vias on the metal 2 tracks, (group, label) -> x, and on the metal 3 verticals, (net, x) -> y
track_vias = {}
vertical_vias = {}


def net_of(label):
    return label.split("/")[0]


class Group:
    """Horizontal metal 2 tracks, in levels from the row outwards.

    A level holds one net, or a left and a right net that share its height. A
    second track of one net is labelled vss/2."""

    def __init__(self, name, levels):
        self.name = name
        self.levels = levels
        self.y = []

    def place(self, start, step):
        self.y = [start + step * index for index in range(len(self.levels))]

    def track(self, label):
        for level, y in zip(self.levels, self.y):
            if label in level:
                return y
        raise KeyError(f"{label} has no track in {self.name}")

    def outer(self):
        return self.y[-1]

    def labels(self, net):
        return [label for level in self.levels for label in level if net_of(label) == net]

    def via(self, label, x):
        y = self.track(label)
        box("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        box("m1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        track_vias.setdefault((self, label), []).append(x)


def vertical(net, x, *groups):
    """A metal 3 line at x joining every track of net in the groups."""
    for group in groups:
        for label in group.labels(net):
            y = group.track(label)
            box("via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            track_vias.setdefault((group, label), []).append(x)
            vertical_vias.setdefault((net, x), []).append(y)


class Row:
    """Units side by side at PITCH. Gates drop to the gate group, sources and drains run to the strip group.

    through maps a supply net to the y of its rail, which its strips reach directly."""

    def __init__(self, units, gates, strips, through=None, flip=False):
        self.units = units
        self.gates = gates
        self.strips = strips
        self.through = through or {}
        self.flip = flip
        self.base = 0.0

    def slot_x(self, index):
        return (index - (len(self.units) - 1) / 2) * PITCH

    def draw(self):
        for index, (device, source, gate, drain) in enumerate(self.units):
            x = self.slot_x(index)
            mirror_x = x > 0
            # left half as drawn, right half mirrored, so each matched unit has its mirror image
            if self.flip:
                trans = db.DTrans(2, False, x, self.base) if mirror_x else db.DTrans(0, True, x, self.base)
            else:
                trans = db.DTrans(2 if mirror_x else 0, mirror_x, x, self.base)
            self.unit(trans, device, source, gate, drain)

    def unit(self, trans, device, source, gate, drain):
        top.insert(db.DCellInstArray(device.cell.cell_index(), trans * db.DTrans(-device.centre, 0)))
        inverse = trans.inverted()

        def local_y(y):
            return (inverse * db.DPoint(0, y)).y

        def shape(layer, x1, y1, x2, y2):
            area = trans * db.DBox(x1, y1, x2, y2)
            box(layer, area.left, area.bottom, area.right, area.top)

        def via(group, net, x_local):
            group.via(net, (trans * db.DPoint(x_local, 0)).x)

        def ends(group):
            return sorted(local_y(group.y[index]) for index in (0, -1))

        # gate contact and its drop through the gate group
        half = max(device.length, 0.3) / 2
        if device.poly_bottom > PAD[1]:
            shape("poly", -device.length / 2, PAD[1], device.length / 2, device.poly_bottom)
        shape("poly", -half, PAD[0], half, PAD[1])
        shape("cont", -0.08, -0.41, 0.08, -0.25)
        shape("m1", -0.08, -0.2, 0.08, ends(self.gates)[0] - 0.145)
        via(self.gates, gate, 0)

        # Sources and drains, like the gate drops, run to the far end of their group
        # whatever their own track, so both nets of a pair carry equal metal 1.
        for net, strip_x in ((source, device.source_x), (drain, device.drain_x)):
            if net in self.through:
                end = local_y(self.through[net])
            else:
                end = ends(self.strips)[1] + 0.145
                via(self.strips, net, strip_x)
            shape("m1", strip_x - 0.08, device.strip_top - 0.1, strip_x + 0.08, end)

    def tallest(self):
        return max(device.height for device, *_ in self.units)


# Track groups, innermost level first. Each core group reads the same backwards
# with p and n exchanged, so the two nets of a pair have like neighbours.
gates_input = Group("gates_input", [["vss"], ["inp"], ["clk"], ["inn"], ["vss/2"]])
strips_input = Group("strips_input", [["vss"], ["mid_p"], ["tail"], ["mid_n"], ["vss/2"]])
gates_latch_n = Group("gates_latch_n", [["vss"], ["latch_p"], ["latch_n"], ["vss/2"]])
strips_latch_n = Group("strips_latch_n", [["vss"], ["latch_n"], ["mid_p"], ["mid_n"], ["latch_p"], ["vss/2"]])
gates_latch_p = Group("gates_latch_p", [["vdd"], ["latch_p"], ["clk"], ["latch_n"], ["vdd/2"]])
strips_latch_p = Group("strips_latch_p", [["mid_p"], ["latch_n"], ["latch_p"], ["mid_n"]])
well_tie = Group("well_tie", [["vdd"]])
strips_logic_p = Group("strips_logic_p", [["set", "reset"], ["set_b", "reset_b"], ["d", "dn"]])
gates_logic = Group("gates_logic", [["latch_n", "latch_p"], ["set", "reset"], ["set_b", "reset_b"], ["d"], ["dn"]])
strips_logic_n = Group("strips_logic_n", [["d_stack", "dn_stack"], ["set", "reset"], ["set_b", "reset_b"], ["d", "dn"]])

# Each pair runs A B B A B A A B over its eight units: both halves share one
# centroid, and the right half is the left half mirrored with the sides swapped.
PATTERN = "ABBABAAB"


def pair(device, a, b, dummy):
    return [dummy] + [(device, *(a if side == "A" else b)) for side in PATTERN] + [dummy]


input_row = Row(
    [(TAIL, "vss", "clk", "tail")]
    + pair(PAIR, ("tail", "inp", "mid_p"), ("tail", "inn", "mid_n"), (PAIR, "vss", "vss", "vss"))
    + [(TAIL, "vss", "clk", "tail")],
    gates_input, strips_input)
latch_n_row = Row(
    pair(LATCH_N, ("mid_p", "latch_p", "latch_n"), ("mid_n", "latch_n", "latch_p"), (LATCH_N, "vss", "vss", "vss")),
    gates_latch_n, strips_latch_n)
latch_p_row = Row(
    [(PRECHARGE, "vdd", "clk", "mid_p"), (PRECHARGE, "vdd", "clk", "latch_n")]
    + pair(LATCH_P, ("vdd", "latch_p", "latch_n"), ("vdd", "latch_n", "latch_p"), (LATCH_P, "vdd", "vdd", "vdd"))
    + [(PRECHARGE, "vdd", "clk", "latch_p"), (PRECHARGE, "vdd", "clk", "mid_n")],
    gates_latch_p, strips_latch_p)

# set path on the left, reset path on the right, NAND pair in the middle
logic_p = Row(
    [(LOW_P, "vdd", "latch_n", "set"), (BUFFER_P, "vdd", "set", "set_b"),
     (NAND_P, "vdd", "set_b", "d"), (NAND_P, "vdd", "dn", "d"),
     (NAND_P, "vdd", "d", "dn"), (NAND_P, "vdd", "reset_b", "dn"),
     (BUFFER_P, "vdd", "reset", "reset_b"), (LOW_P, "vdd", "latch_p", "reset")],
    gates_logic, strips_logic_p, flip=True)
logic_n = Row(
    [(LOW_N, "vss", "latch_n", "set"), (BUFFER_N, "vss", "set", "set_b"),
     (NAND_N, "d_stack", "set_b", "d"), (NAND_N, "vss", "dn", "d_stack"),
     (NAND_N, "vss", "d", "dn_stack"), (NAND_N, "dn_stack", "reset_b", "dn"),
     (BUFFER_N, "vss", "reset", "reset_b"), (LOW_N, "vss", "latch_p", "reset")],
    gates_logic, strips_logic_n)

# floorplan, bottom up; the ring's sides are whole contact pitches, so its corners share one grid
ring_width = 1 + RING_PITCH * round((2 * X_VDD + 3.6) / RING_PITCH)
ring_left = -ring_width / 2

gates_input.place(1.4 + TRACK_PITCH * 4, -TRACK_PITCH)
input_row.base = gates_input.y[0] + GATE_TRACK
strips_input.place(input_row.base + input_row.tallest() + STRIP_TRACK, TRACK_PITCH)

gates_latch_n.place(strips_input.outer() + GROUP_GAP + TRACK_PITCH * 3, -TRACK_PITCH)
latch_n_row.base = gates_latch_n.y[0] + GATE_TRACK
strips_latch_n.place(latch_n_row.base + latch_n_row.tallest() + STRIP_TRACK, TRACK_PITCH)

gates_latch_p.place(strips_latch_n.outer() + GROUP_GAP + TRACK_PITCH * 4, -TRACK_PITCH)
latch_p_row.base = gates_latch_p.y[0] + GATE_TRACK
strips_latch_p.place(latch_p_row.base + latch_p_row.tallest() + STRIP_TRACK, TRACK_PITCH)

tie_bottom = strips_latch_p.outer() + 0.4
well_tie.place(tie_bottom + 0.5, 0)
latch_p_row.through = {"vdd": tie_bottom + 0.5}

strips_logic_p.place(tie_bottom + 1.4 + TRACK_PITCH * 2, -TRACK_PITCH)
logic_p.base = strips_logic_p.y[0] + STRIP_TRACK + logic_p.tallest()
logic_p.through = {"vdd": tie_bottom + 0.5}
gates_logic.place(logic_p.base + GATE_TRACK, TRACK_PITCH)
logic_n.base = gates_logic.outer() + GATE_TRACK
strips_logic_n.place(logic_n.base + logic_n.tallest() + STRIP_TRACK, TRACK_PITCH)

ring_height = 1 + RING_PITCH * math.ceil((strips_logic_n.outer() + 0.4) / RING_PITCH)
ring_top = ring_height - 1
logic_n.through = {"vss": ring_top + 0.5}

for row in (input_row, latch_n_row, latch_p_row, logic_p, logic_n):
    row.draw()

# metal 3 between groups
for sign, side, latch, prefix, bit in ((-1, "p", "latch_n", "set", "d"), (1, "n", "latch_p", "reset", "dn")):
    vertical(f"mid_{side}", sign * X_MID, strips_input, strips_latch_n, strips_latch_p)
    vertical(latch, sign * X_LATCH, gates_latch_n, strips_latch_n, gates_latch_p, strips_latch_p, gates_logic)
    vertical("vdd", sign * X_VDD, gates_latch_p, well_tie)
    vertical(prefix, sign * 3 * PITCH, strips_logic_p, gates_logic, strips_logic_n)
    vertical(f"{prefix}_b", sign * 2 * PITCH, strips_logic_p, gates_logic, strips_logic_n)
    vertical(bit, sign * PITCH, strips_logic_p, gates_logic, strips_logic_n)
vertical("clk", 0, gates_input, gates_latch_p)

# well tie, with the vdd rail on it
tie_width = 2 * (X_VDD - 0.3)
top.insert(db.DCellInstArray(pcell("ntap1", w=f"{tie_width:.2f}u", l="1u").cell_index(),
                             db.DTrans(-tie_width / 2, tie_bottom)))
for sign in (-1, 1):
    well_tie.via("vdd", sign * (X_VDD - 0.9))

# substrate ring, four strips overlapping at the corners
bottom = pcell("ptap1", w=f"{ring_width:.2f}u", l="1u")
side = pcell("ptap1", w="1u", l=f"{ring_height:.2f}u")
for cell, x, y in ((bottom, ring_left, 0), (bottom, ring_left, ring_top), (side, ring_left, 0),
                   (side, -ring_left - 1, 0)):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))

# every vss track ends on both sides of the ring
for group in (gates_input, strips_input, gates_latch_n, strips_latch_n):
    for label in group.labels("vss"):
        for x in (ring_left + 0.5, -ring_left - 0.5):
            group.via(label, x)

# inputs reach the sides of the block
for group, label, x in ((gates_input, "inp", ring_left + 1.6), (gates_input, "inn", -ring_left - 1.6)):
    track_vias[(group, label)].append(x)

for (group, label), xs in track_vias.items():
    y = group.track(label)
    box("m2", min(xs) - 0.2, y - 0.1, max(xs) + 0.2, y + 0.1)
for (net, x), ys in vertical_vias.items():
    box("m3", x - 0.1, min(ys) - 0.145, x + 0.1, max(ys) + 0.145)

# n-well over both PMOS rows and the tie
box("nwell", -X_VDD - 0.4, latch_p_row.base - 0.6, X_VDD + 0.4, logic_p.base + 0.6)

# ports
pin("m1", "vss", ring_left + 0.1, 0.1, ring_left + 0.9, 0.9)
pin("m1", "vdd", -tie_width / 2 + 0.5, tie_bottom + 0.2, -tie_width / 2 + 1.3, tie_bottom + 0.8)
for group, net, x in ((gates_input, "inp", ring_left + 1.6), (gates_input, "inn", -ring_left - 1.6),
                      (gates_input, "clk", -PITCH), (strips_logic_n, "d", -PITCH - 0.2),
                      (strips_logic_n, "dn", PITCH + 0.2)):
    y = group.track(net)
    pin("m2", net, x - 0.2, y - 0.1, x + 0.2, y + 0.1)

# inner nodes of the StrongARM, so that benches can probe them on the drawn cell
for group, net in ((strips_input, "tail"), (strips_input, "mid_p"), (strips_input, "mid_n"),
                   (strips_latch_n, "latch_p"), (strips_latch_n, "latch_n")):
    top.shapes(layers["m2text"]).insert(db.DText(net, db.DTrans(track_vias[(group, net)][0], group.track(net))))

options = db.SaveLayoutOptions()
options.gds2_write_timestamps = False
layout.write(output, options)  # noqa: F821 (given with -rd)
