"""Common-centroid placement of the drawn tap array, read back from its GDS.

LVS does not see placement, so each string is traced through the drawn metal
from its inverter output to its output rail, and the centroid of its units is
compared with the centre of the row."""

import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from drawn import draw, middle, segments_and_nets, walk

ROOT = Path(__file__).resolve().parent.parent
DRAWN = ROOT / "build" / "layout" / "tap_array.gds"
EXCHANGED = ROOT / "tests" / "cases" / "tap_array_halves_exchanged.patch"
TAPS = 12
UNITS = 12
TOLERANCE_UM = 0.002


def centroid_offsets(segments):
    """Offset (um) of every string's centroid from the centre of the row."""
    offsets = {}
    for tap in range(TAPS):
        for side in "pn":
            units = [x for x, *_ in walk(segments, f"drive_{side}{tap}", f"out{side}", UNITS)]
            if len(units) != UNITS:
                raise AssertionError(f"string {side}{tap} has {len(units)} units")
            offsets[f"{side}{tap}"] = sum(units) / len(units) - middle(segments)
    return offsets


def off_centre(offsets):
    return sorted(name for name, offset in offsets.items() if abs(offset) > TOLERANCE_UM)


def test_every_string_of_the_drawn_array_is_centred():
    segments = segments_and_nets(DRAWN)
    assert len(segments) == 2 * TAPS * UNITS + 4
    offsets = centroid_offsets(segments)
    assert len(offsets) == 2 * TAPS
    assert off_centre(offsets) == []


def test_exchanged_halves_are_found(tmp_path):
    (tmp_path / "layout").mkdir()
    shutil.copy(ROOT / "layout" / "tap_array.py", tmp_path / "layout")
    subprocess.run(["patch", "-p1", "-i", str(EXCHANGED)], cwd=tmp_path, check=True, capture_output=True)
    draw(tmp_path / "layout" / "tap_array.py", tmp_path / "exchanged.gds")

    offsets = centroid_offsets(segments_and_nets(tmp_path / "exchanged.gds"))
    assert off_centre(offsets) == ["p0", "p1"]

    # p0 and p1 are two groups of six units apart: each right half moves by
    # 12 units of 1.4 um, so each centroid by 8.4 um, in opposite directions
    assert offsets["p0"] == pytest.approx(-offsets["p1"])
    assert abs(offsets["p0"]) == pytest.approx(12 * 1.4 / 2, abs=0.01)


def test_a_missing_drawing_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        segments_and_nets(tmp_path / "none.gds")


def test_poly_fill_blockage_covers_every_unit_and_track():
    assert DRAWN.is_file(), f"{DRAWN} is missing; make gds draws it"
    layout = db.Layout()
    layout.read(str(DRAWN))
    top = layout.top_cell()
    blocked = db.Region(top.begin_shapes_rec(layout.layer(5, 23)))
    units = db.Region()
    for instance in top.each_inst():
        if instance.cell.name.startswith("rppd"):
            units.insert(instance.bbox())
    metal3 = db.Region(top.begin_shapes_rec(layout.layer(30, 0)))
    row = units.bbox()
    tracks = metal3 & db.Region(db.Box(row.left, row.top, row.right, metal3.bbox().top))
    assert not units.is_empty() and not tracks.is_empty()

    # the blockage is split once at the centre, where no fill fits
    assert (units - blocked).area() < 0.01 * units.area()
    assert (tracks - blocked).area() < 0.01 * tracks.area()
