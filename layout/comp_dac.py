# Compensating FIR DAC, drawn from the IHP SG13G2 PCells (klayout -zz -r, output set with -rd).

import klayout.db as db

# segments and segment length (um) of each tap, as in the schematic; tap 11 is not built
TAPS = [(1, 231.50), (4, 243.71), (4, 256.61), (4, 304.86), (4, 325.24), (4, 406.72),
        (4, 443.79), (4, 610.68), (4, 697.82), (8, 610.68), (8, 814.49)]
RD_LENGTH = 194.3
WIDTH = 0.5
RD_WIDTH = 1.0
SALBLOCK_SPACE = 0.9            # body to body, so neighbouring SalBlock stays 0.5 um apart (Sal.b)
DUMMIES = 2                     # at each end of the row

# floorplan heights (um); segment bodies start at y = 0 and every string enters and leaves at the bottom
HEAD_BOTTOM = -0.28             # centre of a segment's lower head
OUT_RAIL = {"p": (-1.9, 1.0), "n": (-3.4, 1.0)}
GUARD_TOP = -4.2
TRACK_TOP = -5.0
TRACK_PITCH = 0.8               # link and vss shield take turns
RAIL = {"vdd": (-39.0, 1.0), "vrefp": (-41.5, 2.0), "vrefn": (-48.8, 2.0), "vss": (-50.8, 1.0)}
NMOS_Y = -46.3                  # the PMOS stands 2.3 um above it
PORT_Y = -51.8
RING_WIDTH = 1.0
RING_GAP = 2.0

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("comp_dac")

layers = {
    name: layout.layer(number, datatype)
    for name, (number, datatype) in {
        "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
        "m1": (8, 0), "m1pin": (8, 2), "m1text": (8, 25),
        "via1": (19, 0), "m2": (10, 0), "m2pin": (10, 2), "m2text": (10, 25),
        "via2": (29, 0), "m3": (30, 0), "m3pin": (30, 2), "m3text": (30, 25),
        "m4": (50, 0), "tm1": (126, 0),
    }.items()
}


def box(layer, x1, y1, x2, y2):
    top.shapes(layers[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


def via(layer, x, y):
    box(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def wire2(x, y1, y2):
    """Vertical Metal2 from via to via, with end caps over both."""
    box("m2", x - 0.15, min(y1, y2) - 0.155, x + 0.15, max(y1, y2) + 0.155)


def wire2_across(y, x1, x2):
    """Horizontal Metal2 from via to via, with end caps over both."""
    box("m2", min(x1, x2) - 0.155, y - 0.15, max(x1, x2) + 0.155, y + 0.15)


def label(layer, net, x1, y1, x2, y2):
    """Pin shape and text on the pin layer, and the same text on the text layer."""
    box(layer + "pin", x1, y1, x2, y2)
    for purpose in ("pin", "text"):
        top.shapes(layers[layer + purpose]).insert(db.DText(net, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


def rail_centre(net):
    bottom, width = RAIL[net]
    return bottom + width / 2


def pcell(name, **parameters):
    return layout.create_cell(name, "SG13_dev", parameters)


def stack(x, y, bottom, top_layer):
    place(pcell("via_stack", b_layer=bottom, t_layer=top_layer, vn_columns=2, vn_rows=2), x, y)


segment_cells = {}


def segment(length, width=WIDTH):
    key = (length, width)
    if key not in segment_cells:
        segment_cells[key] = pcell("rppd", w=f"{width}u", l=f"{length}u", b="0")
    return segment_cells[key]


nmos = pcell("nmos", w="1.5u", l="0.13u", ng="1")
pmos = pcell("pmos", w="2u", l="0.13u", ng="1")


class Column:
    def __init__(self, length, width=WIDTH):
        self.length = length
        self.width = width
        self.x = 0.0            # centre

    @property
    def head_top(self):
        return self.length + 0.28


# Row, left to right: dummies, the first half of every string from tap 10 in
# to tap 1 (p beside n), Rd and tap 0 of each side about the centre, the
# mirror image of the first half, dummies. Every string of taps 1 to 10 has
# its centroid at the centre of the row, and tap 10, the longest, stands outermost.
strings = {}                    # (tap, side) -> first-half and second-half columns
left = []
for tap in range(len(TAPS) - 1, 0, -1):
    count, length = TAPS[tap]
    for side in "pn":
        half = [Column(length) for _ in range(count // 2)]
        strings[tap, side] = [half, None]
        left.extend(half)
right = []
for tap in range(1, len(TAPS)):
    count, length = TAPS[tap]
    for side in "np":
        half = [Column(length) for _ in range(count // 2)]
        strings[tap, side][1] = half
        right.extend(half)
tap0 = {side: Column(TAPS[0][1]) for side in "pn"}
rd = {side: Column(RD_LENGTH, RD_WIDTH) for side in "pn"}
dummy_length = TAPS[-1][1]
dummies_left = [Column(dummy_length) for _ in range(DUMMIES)]
dummies_right = [Column(dummy_length) for _ in range(DUMMIES)]

# the centre pair of tap 0 stands 2.8 um apart, room for the two output straps
STRAP_GAP = 2.8
row = dummies_left + left + [rd["p"], tap0["p"], tap0["n"], rd["n"]] + right + dummies_right
x = 0.0
for index, column in enumerate(row):
    if index:
        previous = row[index - 1]
        if column is tap0["n"]:
            x += STRAP_GAP
        else:
            x += (previous.width + column.width) / 2 + SALBLOCK_SPACE
    column.x = x
middle = (tap0["p"].x + tap0["n"].x) / 2
for column in row:
    place(segment(column.length, column.width), column.x - column.width / 2, 0)


def join(a, b, at_top):
    """Metal1 between the heads of two neighbouring columns."""
    y_a = a.head_top if at_top else HEAD_BOTTOM
    y_b = b.head_top if at_top else HEAD_BOTTOM
    assert abs(y_a - y_b) < 1e-6
    low, high = sorted((a, b), key=lambda column: column.x)
    box("m1", low.x - low.width / 2 + 0.02, y_a - 0.15, high.x + high.width / 2 - 0.02, y_a + 0.15)


def chain(columns):
    """Columns in series, entering and leaving at the lower heads (an even count)."""
    for index in range(len(columns) - 1):
        join(columns[index], columns[index + 1], at_top=index % 2 == 0)


def inverter(x, gate_net, drive_net):
    """Tap inverter with its drain under x, NMOS on vrefn below and PMOS on vrefp above."""
    left_edge = x - 0.69
    place(nmos, left_edge, NMOS_Y)
    place(pmos, left_edge, NMOS_Y + 2.3)
    gate_y = NMOS_Y + 1.9

    # gate bar, contacted right of the drains
    box("poly", left_edge + 0.34, gate_y - 0.25, left_edge + 1.55, gate_y + 0.25)
    box("cont", left_edge + 1.22, gate_y - 0.08, left_edge + 1.38, gate_y + 0.08)
    box("m1", left_edge + 1.05, gate_y - 0.25, left_edge + 1.55, gate_y + 0.25)
    via("via1", left_edge + 1.3, gate_y)
    wire2(left_edge + 1.3, gate_y, PORT_Y + 0.155)
    label("m2", gate_net, left_edge + 1.15, PORT_Y, left_edge + 1.45, PORT_Y + 0.5)

    # sources to the rails, drains joined
    box("m1", left_edge + 0.07, NMOS_Y, left_edge + 0.23, rail_centre("vrefn"))
    box("m1", left_edge + 0.07, NMOS_Y + 4.3, left_edge + 0.23, rail_centre("vrefp"))
    box("m1", left_edge + 0.58, NMOS_Y, left_edge + 0.74, NMOS_Y + 4.3)
    box("m1", left_edge + 0.54, gate_y - 0.25, left_edge + 0.84, gate_y + 0.25)
    via("via1", x, gate_y)

    # drive up to the string
    wire2(x, gate_y, HEAD_BOTTOM)
    via("via1", x, HEAD_BOTTOM)
    drive_y = RAIL["vdd"][0] + RAIL["vdd"][1] + 0.6
    label("m2", drive_net, x - 0.15, drive_y, x + 0.15, drive_y + 0.5)


def drop(column, y):
    """Metal2 from a column's lower head down to a Metal3 line at y."""
    via("via1", column.x, HEAD_BOTTOM)
    wire2(column.x, HEAD_BOTTOM, y)
    via("via2", column.x, y)


# Taps 1 to 10. Link tracks nest: the inner strings take the tracks nearest
# the row, so no link wire crosses another string's track, and a vss shield
# runs between every two links so that every link sees the same neighbours.
# Each link runs only as far as its own string, because its capacitance
# hangs at the middle of a tap of up to 3.3 MOhm and would delay it.
track = TRACK_TOP
link_order = [(tap, side) for tap in range(1, len(TAPS)) for side in "np"]
shields = [GUARD_TOP]
for tap, side in link_order:
    first, second = strings[tap, side]
    chain(first)
    chain(second)
    inverter(first[0].x, f"q{tap}" if side == "p" else f"qn{tap}", f"drive_{side}{tap}")

    drop(first[-1], track)
    drop(second[0], track)
    box("m3", first[-1].x - 0.16, track - 0.15, second[0].x + 0.16, track + 0.15)

    rail = OUT_RAIL[side]
    drop(second[-1], rail[0] + rail[1] / 2)

    shields.append(track - TRACK_PITCH)
    track -= 2 * TRACK_PITCH

# Tap 0 and Rd share their inverter; both leave at the top, tap 0 into an
# output strap on Metal4 and Rd into the top plate of Cd above the row.
strap_x = {"p": middle - 0.6, "n": middle + 0.6}
for side in "pn":
    join(rd[side], tap0[side], at_top=False)
    inverter(tap0[side].x, "q0" if side == "p" else "qn0", f"drive_{side}0")
    head = tap0[side].head_top
    via("via1", tap0[side].x, head)
    wire2_across(head, tap0[side].x, strap_x[side])
    stack(strap_x[side], head, "Metal2", "Metal4")

# Cd above the short columns, one plate of each side either side of the straps
CD_SIDE = 18.15
cd_left = {"p": middle - 1.0 - CD_SIDE, "n": middle + 1.0}
cd_y = 3.0 + max(column.head_top for column in row if abs(column.x - middle) < CD_SIDE + 3.0)
cap = pcell("cmim", w=f"{CD_SIDE}u", l=f"{CD_SIDE}u")
for side in "pn":
    place(cap, cd_left[side], cd_y)

    # bottom plate (Metal5) to the output, strap from its rail
    rail = OUT_RAIL[side]
    rail_y = rail[0] + rail[1] / 2
    stack(strap_x[side], rail_y, "Metal3", "Metal4")
    plate_x = strap_x[side] + (-2.0 if side == "p" else 2.0)
    box("m4", strap_x[side] - 0.25, rail_y, strap_x[side] + 0.25, cd_y + 3.0)
    box("m4", strap_x[side], cd_y + 2.75, plate_x, cd_y + 3.25)
    stack(plate_x, cd_y + 3.0, "Metal4", "Metal5")

    # top plate (TopMetal1) to Rd, through a stack below the plate
    head = rd[side].head_top
    landing = cd_y - 1.5
    via("via1", rd[side].x, head)
    wire2(rd[side].x, head, landing)
    stack(rd[side].x, landing, "Metal2", "TopMetal1")
    box("tm1", rd[side].x - 0.82, landing - 0.82, rd[side].x + 0.82, cd_y + 2.0)

# Dummies on vss at both ends. The outer one carries the shields and guards
# down to the vss rail, and the top heads meet the substrate ring.
ring_top = max(column.head_top for column in row) + 1.5
for group in (dummies_left, dummies_right):
    for a, b in zip(group, group[1:]):
        join(a, b, at_top=False)
        join(a, b, at_top=True)
    outer = group[0] if group is dummies_left else group[-1]
    via("via1", outer.x, HEAD_BOTTOM)
    wire2(outer.x, HEAD_BOTTOM, rail_centre("vss"))
    via("via1", outer.x, rail_centre("vss"))
    for shield in shields:
        via("via2", outer.x, shield)
    for column in group:
        box("m1", column.x - 0.23, column.head_top - 0.15, column.x + 0.23, ring_top + RING_WIDTH / 2)

# shields and guards across the row
row_left = row[0].x - 0.5
row_right = row[-1].x + 0.5
for shield in shields:
    box("m3", row[0].x - 0.16, shield - 0.15, row[-1].x + 0.16, shield + 0.15)

# inverter rails and output rails
for net, (bottom, width) in RAIL.items():
    box("m1", row_left, bottom, row_right, bottom + width)
    label("m1", net, row_left, bottom, row_left + 1.0, bottom + width)
for side, (bottom, width) in OUT_RAIL.items():
    box("m3", row_left, bottom, row_right, bottom + width)
    label("m3", f"out{side}", row_left, bottom, row_left + 1.0, bottom + width)

# Tap 11 has no weight and is not built; its inputs are pins only.
for index, net in enumerate(("q11", "qn11")):
    x = right[len(right) // 2 + 4 * index].x
    box("m2", x - 0.15, PORT_Y, x + 0.15, PORT_Y + 0.5)
    label("m2", net, x - 0.15, PORT_Y, x + 0.15, PORT_Y + 0.5)

# well and substrate ties along the rails
tie_left = row_left + 0.5
tie_width = f"{round(row_right - row_left - 1.0, 2)}u"
place(pcell("ntap1", w=tie_width, l="1u"), tie_left, RAIL["vdd"][0])
place(pcell("ptap1", w=tie_width, l="1u"), tie_left, RAIL["vss"][0])
box("nwell", tie_left - 0.5, NMOS_Y + 1.99, row_right, RAIL["vdd"][0] + RAIL["vdd"][1] + 0.5)

# Substrate ring on vss. The vss rail runs out to its sides; the corners
# are left open on Activ and closed on Metal1.
ring_left = row_left - RING_GAP - RING_WIDTH
ring_right = row_right + RING_GAP
ring_bottom = PORT_Y - RING_GAP - RING_WIDTH
ring_height = ring_top + RING_WIDTH / 2 - ring_bottom
ring_width = ring_right + RING_WIDTH - ring_left
for y in (ring_bottom, ring_top - RING_WIDTH / 2):
    place(pcell("ptap1", w=f"{round(ring_width - 2 * RING_WIDTH - 1.0, 2)}u", l=f"{RING_WIDTH}u"),
          ring_left + RING_WIDTH + 0.5, y)
for x in (ring_left, ring_right):
    place(pcell("ptap1", w=f"{RING_WIDTH}u", l=f"{round(ring_height, 2)}u"), x, ring_bottom)
box("m1", ring_left, ring_bottom, ring_right + RING_WIDTH, ring_bottom + RING_WIDTH)
box("m1", ring_left, ring_top - RING_WIDTH / 2, ring_right + RING_WIDTH, ring_top + RING_WIDTH / 2)
box("m1", ring_left, RAIL["vss"][0], row_left, RAIL["vss"][0] + RAIL["vss"][1])
box("m1", row_right, RAIL["vss"][0], ring_right + RING_WIDTH, RAIL["vss"][0] + RAIL["vss"][1])

options = db.SaveLayoutOptions()
options.gds2_write_timestamps = False
layout.write(output, options)  # noqa: F821 (given with -rd)
