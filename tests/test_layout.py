"""Common-centroid placement of the drawn tap array, read back from its GDS.

LVS does not see placement, so each string is traced through the drawn metal
from its inverter output to its output rail, and the centroid of its units is
compared with the centre of the row."""

import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
DRAWN = ROOT / "build" / "layout" / "tap_array.gds"
EXCHANGED = ROOT / "tests" / "cases" / "tap_array_halves_exchanged.patch"
TAPS = 12
UNITS = 12
TOLERANCE_UM = 0.002

CONDUCTORS = {"m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0)}
LABELS = {"m1": [(8, 25), (8, 2)], "m2": [(10, 25), (10, 2)], "m3": [(30, 25), (30, 2)]}


class Drawing:
    """Nets of the drawn metal, with the rppd units as edges between the nets of their heads."""

    def __init__(self, path):
        if not Path(path).is_file():
            raise FileNotFoundError(f"no drawing at {path}; make gds draws it")
        self.layout = db.Layout()
        self.layout.read(str(path))
        self.top = self.layout.top_cell()
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        self.layers = {name: self.l2n.make_layer(self.layout.layer(*spec), name)
                       for name, spec in CONDUCTORS.items()}
        for lower, cut, upper in (("m1", "via1", "m2"), ("m2", "via2", "m3")):
            self.l2n.connect(self.layers[lower])
            self.l2n.connect(self.layers[lower], self.layers[cut])
            self.l2n.connect(self.layers[cut], self.layers[upper])
        self.l2n.connect(self.layers["m3"])
        self.l2n.extract_netlist()
        self.units = self._units()
        self.labels = self._labels()

    def net(self, layer, point):
        net = self.l2n.probe_net(self.layers[layer], point)
        return None if net is None else net.cluster_id

    def _units(self):
        """(centre x, net of one head, net of the other) of every rppd unit in the top cell."""
        metal1 = self.layout.layer(*CONDUCTORS["m1"])
        units = []
        for instance in self.top.each_inst():
            cell = instance.cell
            if not cell.name.startswith("rppd"):
                continue
            heads = sorted((shape.dbox for shape in cell.shapes(metal1).each()), key=lambda box: box.center().y)
            if len(heads) < 2:
                raise AssertionError(f"rppd unit at {instance.dtrans} has {len(heads)} heads on Metal1")
            ends = [heads[0], heads[-1]]
            nets = [self.net("m1", instance.dcplx_trans * box.center()) for box in ends]
            body = instance.dbbox()
            units.append((body.center().x, nets[0], nets[1]))
        return units

    def _labels(self):
        labels = {}
        for layer, specs in LABELS.items():
            for spec in specs:
                for shape in self.top.shapes(self.layout.layer(*spec)).each():
                    if shape.is_text():
                        text = shape.dtext
                        labels.setdefault(text.string, self.net(layer, text.position()))
        return labels

    def string(self, start, end):
        """Unit centres along the chain of units from net `start` to net `end`."""
        passed, net, path = set(), self.labels[start], []
        while net != self.labels[end]:
            step = [unit for index, unit in enumerate(self.units)
                    if index not in passed and net in unit[1:]]
            if len(step) != 1:
                raise AssertionError(f"{start}: {len(step)} units leave the net after {len(path)} units")
            index = self.units.index(step[0])
            passed.add(index)
            x, first, second = step[0]
            path.append(x)
            net = second if net == first else first
        return path

    def centre(self):
        positions = [unit[0] for unit in self.units]
        return (min(positions) + max(positions)) / 2


def centroid_offsets(drawing):
    """Offset (um) of every string's centroid from the centre of the row."""
    offsets = {}
    for tap in range(TAPS):
        for side in "pn":
            units = drawing.string(f"drive_{side}{tap}", f"out{side}")
            if len(units) != UNITS:
                raise AssertionError(f"string {side}{tap} has {len(units)} units")
            offsets[f"{side}{tap}"] = sum(units) / len(units) - drawing.centre()
    return offsets


def off_centre(offsets):
    return sorted(name for name, offset in offsets.items() if abs(offset) > TOLERANCE_UM)


def draw(script, output):
    environment = dict(os.environ, KLAYOUT_PATH=str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"))
    subprocess.run(["klayout", "-zz", "-r", str(script), "-rd", f"output={output}"],
                   check=True, env=environment, capture_output=True)


def test_every_string_of_the_drawn_array_is_centred():
    drawing = Drawing(DRAWN)
    assert len(drawing.units) == 2 * TAPS * UNITS + 4
    offsets = centroid_offsets(drawing)
    assert len(offsets) == 2 * TAPS
    assert off_centre(offsets) == []


def test_exchanged_halves_are_found(tmp_path):
    (tmp_path / "layout").mkdir()
    shutil.copy(ROOT / "layout" / "tap_array.py", tmp_path / "layout")
    subprocess.run(["patch", "-p1", "-i", str(EXCHANGED)], cwd=tmp_path, check=True, capture_output=True)
    draw(tmp_path / "layout" / "tap_array.py", tmp_path / "exchanged.gds")

    offsets = centroid_offsets(Drawing(tmp_path / "exchanged.gds"))
    assert off_centre(offsets) == ["p0", "p1"]

    # p0 and p1 are two groups of six units apart: each right half moves by
    # 12 units of 1.4 um, so each centroid by 8.4 um, in opposite directions
    assert offsets["p0"] == pytest.approx(-offsets["p1"])
    assert abs(offsets["p0"]) == pytest.approx(12 * 1.4 / 2, abs=0.01)


def test_a_missing_drawing_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        Drawing(tmp_path / "none.gds")


def test_poly_fill_blockage_covers_every_unit_and_track():
    drawing = Drawing(DRAWN)
    blocked = db.Region(drawing.top.begin_shapes_rec(drawing.layout.layer(5, 23)))
    units = db.Region()
    for instance in drawing.top.each_inst():
        if instance.cell.name.startswith("rppd"):
            units.insert(instance.bbox())
    metal3 = db.Region(drawing.top.begin_shapes_rec(drawing.layout.layer(*CONDUCTORS["m3"])))
    row = units.bbox()
    tracks = metal3 & db.Region(db.Box(row.left, row.top, row.right, metal3.bbox().top))
    assert not units.is_empty() and not tracks.is_empty()

    # the blockage is split once at the centre, where no fill fits
    assert (units - blocked).area() < 0.01 * units.area()
    assert (tracks - blocked).area() < 0.01 * tracks.area()
