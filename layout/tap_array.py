# FIR DAC tap array, drawn from the IHP SG13G2 PCells (klayout -zz -r, output set with -rd).

import klayout.db as db

TAPS = 12
HALF = 6                        # units in each half of a string
PITCH = 1.4                     # keeps neighbouring SalBlock 0.5 um apart (Sal.b)
DUMMIES = 2                     # at each end of the row
ROW = 2 * TAPS * 2 * HALF + 2 * DUMMIES
UNIT_LENGTH = 98.19

# floorplan heights (um), resistor bodies from y = 0 up
HEAD_BOTTOM = -0.28             # centres of the unit heads' Metal1
HEAD_TOP = UNIT_LENGTH + 0.28
OUT_RAIL = {"p": 99.5, "n": 101.0}
TRACK_BASE = 104.0
TRACK_PITCH = 2.0               # a link track and a vss shield, 0.75 um apart
TOP_TRACK = TRACK_BASE + TRACK_PITCH * (2 * TAPS - 1)
SHIELDS = [TRACK_BASE + TRACK_PITCH * (k - 0.5) for k in range(2 * TAPS + 1)]
RAIL = {"vdd": (-6.7, 1.0), "vrefp": (-9.2, 2.0), "vrefn": (-16.5, 2.0), "vss": (-18.5, 1.0)}
NMOS_Y = -14.0                  # the PMOS stands 2.3 um above it
PORT_Y = -19.5
RING = (-22.0, SHIELDS[-1] + 2.0)   # substrate ring, bottom and top centre lines

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("tap_array")

layers = {
    name: layout.layer(number, datatype)
    for name, (number, datatype) in {
        "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
        "m1": (8, 0), "m1pin": (8, 2),
        "m1text": (8, 25), "via1": (19, 0), "m2": (10, 0), "m2pin": (10, 2), "m2text": (10, 25),
        "via2": (29, 0), "m3": (30, 0), "m3pin": (30, 2), "m3text": (30, 25),
    }.items()
}

# fill blockage, so that no fill lands between the units or among the tracks
# Fill blockage on GatPoly alone. Magic reads the other blockage layers as
# obstruction types: Activ's replaces the rppd bodies, so the resistors vanish
# from the extraction, and each metal's fills the gaps between wires, so their
# sidewall capacitance is lost.
NO_FILL_POLY = layout.layer(5, 23)


def box(layer, x1, y1, x2, y2):
    top.shapes(layers[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


def via(layer, x, y):
    box(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def wire2(x, y1, y2):
    """Vertical Metal2 from via to via, with end caps over both."""
    box("m2", x - 0.15, min(y1, y2) - 0.155, x + 0.15, max(y1, y2) + 0.155)


def pin(layer, net, x1, y1, x2, y2):
    """A port: pin shape and label, and the label on the text layer too, which the kit's LVS deck reads."""
    box(layer + "pin", x1, y1, x2, y2)
    for purpose in ("pin", "text"):
        top.shapes(layers[layer + purpose]).insert(db.DText(net, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


def rail_centre(net):
    bottom, width = RAIL[net]
    return bottom + width / 2


def pcell(name, **parameters):
    return layout.create_cell(name, "SG13_dev", parameters)


unit = pcell("rppd", w="0.5u", l="98.19u", b="0")
nmos = pcell("nmos", w="1.5u", l="0.13u", ng="1")
pmos = pcell("pmos", w="2u", l="0.13u", ng="1")
ntap = pcell("ntap1", w="1u", l="1u")
ptap = pcell("ptap1", w="1u", l="1u")


def unit_x(position):
    return position * PITCH


def centre(position):
    return unit_x(position) + 0.25


def chain(positions, enter):
    """Units in series in the given order, entering at one end; returns the end where it leaves."""
    end = enter
    for index, position in enumerate(positions):
        place(unit, unit_x(position), 0)
        end = "top" if end == "bottom" else "bottom"
        if index + 1 < len(positions):
            y = HEAD_TOP if end == "top" else HEAD_BOTTOM
            low, high = sorted((position, positions[index + 1]))
            box("m1", unit_x(low) + 0.02, y - 0.15, unit_x(high) + 0.48, y + 0.15)
    return end


def inverter(x, gate_net, drive_net):
    """Tap inverter with its drain under x, NMOS on vrefn below and PMOS on vrefp above."""
    left = x - 0.69
    place(nmos, left, NMOS_Y)
    place(pmos, left, NMOS_Y + 2.3)
    gate_y = NMOS_Y + 1.9

    # gate bar, contacted right of the drains
    box("poly", left + 0.34, gate_y - 0.25, left + 1.55, gate_y + 0.25)
    box("cont", left + 1.22, gate_y - 0.08, left + 1.38, gate_y + 0.08)
    box("m1", left + 1.05, gate_y - 0.25, left + 1.55, gate_y + 0.25)
    via("via1", left + 1.3, gate_y)
    wire2(left + 1.3, gate_y, PORT_Y + 0.155)
    pin("m2", gate_net, left + 1.15, PORT_Y, left + 1.45, PORT_Y + 0.5)

    # sources to the rails, drains joined
    box("m1", left + 0.07, NMOS_Y, left + 0.23, rail_centre("vrefn"))
    box("m1", left + 0.07, NMOS_Y + 4.3, left + 0.23, rail_centre("vrefp"))
    box("m1", left + 0.58, NMOS_Y, left + 0.74, NMOS_Y + 4.3)
    box("m1", left + 0.54, gate_y - 0.25, left + 0.84, gate_y + 0.25)
    via("via1", x, gate_y)

    # drive up to the string
    wire2(x, gate_y, HEAD_BOTTOM)
    via("via1", x, HEAD_BOTTOM)
    top.shapes(layers["m2text"]).insert(db.DText(drive_net, db.DTrans(x, -2.0)))

    # well and substrate ties
    place(ntap, left + 3.0, RAIL["vdd"][0])
    place(ptap, left + 3.0, RAIL["vss"][0])


# The left half of the row holds the first six units of every string, tap 0
# outermost and p beside n, and the right half is its mirror image, so every
# string has its centroid at the centre of the row.
last = ROW - 1
for tap in range(TAPS):
    for side_index, side in enumerate("pn"):
        group = 2 * tap + side_index
        left = [DUMMIES + HALF * group + j for j in range(HALF)]
        right = [last - position for position in reversed(left)]

        # drive, left half outside in, right half inside out
        inverter(centre(left[0]), f"q{tap}" if side == "p" else f"qn{tap}", f"drive_{side}{tap}")
        assert chain(left, "bottom") == "bottom"
        assert chain(right, "top") == "top"

        # Link the halves on Metal3 above the output rails. Inner strings take
        # the lower tracks, so no link wire crosses another string's track.
        # Every track runs the full width of the outermost link between two
        # vss shields, because the link's capacitance sits at the middle of
        # its string and delays the tap by about 150 kOhm times that
        # capacitance. At their own lengths the taps differed by up to 17 ns,
        # and with neighbouring tracks unshielded the outermost two, which
        # alone saw vss, ran 2.2 to 2.9 ns early.
        track = TRACK_BASE + TRACK_PITCH * (2 * TAPS - 1 - group)
        # Both climbs run up to the highest track whatever the string's own
        # track, so every link carries the same Metal2; at their own lengths
        # the outermost links carried 9 fF more and their taps ran 1.3 ns late.
        via("via1", centre(left[-1]), HEAD_BOTTOM)
        wire2(centre(left[-1]), HEAD_BOTTOM, TOP_TRACK)
        via("via2", centre(left[-1]), track)
        box("m3", centre(DUMMIES + HALF - 1) - 0.16, track - 0.15, centre(last - DUMMIES - HALF + 1) + 0.16, track + 0.15)
        via("via2", centre(right[0]), track)
        wire2(centre(right[0]), HEAD_TOP, TOP_TRACK)
        via("via1", centre(right[0]), HEAD_TOP)

        # string end to its output rail
        rail = OUT_RAIL[side] + 0.5
        via("via1", centre(right[-1]), HEAD_TOP)
        wire2(centre(right[-1]), HEAD_TOP, rail)
        via("via2", centre(right[-1]), rail)

# Two dummies at each end, all heads on vss. The outer dummies' vss wires
# also carry the shields, one on each side of every link track. Without the
# outermost shields the outermost links coupled straight into the output
# rails and their taps ran 4 to 7 ns early.
for outer, inner in ((0, 1), (last, last - 1)):
    for position in (outer, inner):
        place(unit, unit_x(position), 0)
    for y in (HEAD_TOP, HEAD_BOTTOM):
        low, high = sorted((outer, inner))
        box("m1", unit_x(low) + 0.02, y - 0.15, unit_x(high) + 0.48, y + 0.15)
        via("via1", centre(outer), y)
    via("via1", centre(outer), rail_centre("vss"))
    wire2(centre(outer), rail_centre("vss"), SHIELDS[-1])
    for shield in SHIELDS:
        via("via2", centre(outer), shield)
for shield in SHIELDS:
    box("m3", centre(0) - 0.16, shield - 0.1, centre(last) + 0.16, shield + 0.1)

# rails along the row
row_left = unit_x(0) - 0.2
row_right = unit_x(last) + 0.7
for net, (bottom, width) in RAIL.items():
    box("m1", row_left, bottom, row_right, bottom + width)
    pin("m1", net, row_left, bottom, row_left + 1.0, bottom + width)
for side, bottom in OUT_RAIL.items():
    box("m3", row_left, bottom, row_right, bottom + 1.0)
    pin("m3", f"out{side}", row_left, bottom, row_left + 1.0, bottom + 1.0)

# one n-well under every PMOS and n-tap
box("nwell", centre(DUMMIES) - 1.0, NMOS_Y + 1.99, centre(DUMMIES + HALF * (2 * TAPS - 1)) + 4.5, RAIL["vdd"][0] + 1.5)

# Substrate ring on vss, strips of p-tap under a Metal1 ring, joined to the
# vss rail at both ends. The side strips stop short of the others, so that no
# two contact rows meet at a corner.
ring_left, ring_right = row_left - 2.0, row_right + 2.0
ring_bottom, ring_top = RING
for y in (ring_bottom, ring_top):
    strip = pcell("ptap1", w="1u", l=f"{ring_right - ring_left + 1.0:.2f}u")
    top.insert(db.DCellInstArray(strip.cell_index(), db.DTrans(1, False, ring_right + 0.5, y - 0.5)))
for x in (ring_left, ring_right):
    strip = pcell("ptap1", w="1u", l=f"{ring_top - ring_bottom - 2.0:.2f}u")
    place(strip, x - 0.5, ring_bottom + 1.0)
for y in (ring_bottom, ring_top):
    box("m1", ring_left - 0.5, y - 0.5, ring_right + 0.5, y + 0.5)
for x in (ring_left, ring_right):
    box("m1", x - 0.5, ring_bottom, x + 0.5, ring_top)
bottom, width = RAIL["vss"]
box("m1", ring_left, bottom, row_left, bottom + width)
box("m1", row_right, bottom, ring_right, bottom + width)

# Poly fill blockage over the resistor row and its tracks, at most 400 um
# wide, so it is split at the centre, where no fill fits between the units.
blocked = db.DBox(row_left - 0.5, HEAD_BOTTOM - 1.0, row_right + 0.5, SHIELDS[-1] + 0.5)
middle = blocked.center().x
top.shapes(NO_FILL_POLY).insert(db.DBox(blocked.left, blocked.bottom, middle - 0.5, blocked.top))
top.shapes(NO_FILL_POLY).insert(db.DBox(middle + 0.5, blocked.bottom, blocked.right, blocked.top))

options = db.SaveLayoutOptions()
options.gds2_write_timestamps = False
layout.write(output, options)  # noqa: F821 (given with -rd)
