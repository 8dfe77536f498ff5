"""Placement of the drawn compensating DAC, which LVS cannot see: every string
of taps 1 to 10 has its centroid at the middle of the row."""

import os
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "comp_dac.gds"
SCRIPT = ROOT / "layout" / "comp_dac.py"

# segments and segment length (um) of taps 1 to 10 in spice/comp_dac.sp
SEGMENTS = {1: (4, 243.71), 2: (4, 256.61), 3: (4, 304.86), 4: (4, 325.24), 5: (4, 406.72),
            6: (4, 443.79), 7: (4, 610.68), 8: (4, 697.82), 9: (8, 610.68), 10: (8, 814.49)}
TOLERANCE = 0.01                # um, far below one 1.4 um column pitch

CONDUCTORS = [("cont", 6, 0), ("m1", 8, 0), ("via1", 19, 0), ("m2", 10, 0), ("via2", 29, 0),
              ("m3", 30, 0), ("via3", 49, 0), ("m4", 50, 0), ("via4", 66, 0), ("m5", 67, 0),
              ("topvia1", 125, 0), ("tm1", 126, 0)]
TEXTS = [("m1", 8, 25), ("m2", 10, 25), ("m3", 30, 25)]


def segments_and_nets(path):
    """Each rppd body as (x centre, length, lower net, upper net), nets named by the text labels."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    body = l2n.make_layer(layout.layer(128, 0), "body")
    poly = l2n.make_layer(layout.layer(5, 0), "poly")
    heads = poly - body
    l2n.register(heads, "heads")
    layers = {name: l2n.make_layer(layout.layer(number, datatype), name)
              for name, number, datatype in CONDUCTORS}
    chain = [heads] + [layers[name] for name, _, _ in CONDUCTORS]
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(lower)
        l2n.connect(lower, upper)
    for name, number, datatype in TEXTS:
        text = l2n.make_text_layer(layout.layer(number, datatype), f"{name}_text")
        l2n.connect(layers[name], text)
    l2n.extract_netlist()

    def net_at(x, y):
        net = l2n.probe_net(heads, db.DPoint(x, y))
        return net.expanded_name() if net else None

    found = []
    for shape in body.each():
        box = shape.bbox().to_dtype(layout.dbu)
        x = box.center().x
        found.append((x, box.height(), net_at(x, box.bottom - 0.2), net_at(x, box.top + 0.2)))
    return found


def string_centroids(segments):
    """Walk every string from its drive node to its output; centroid, count and lengths of each."""
    result = {}
    for tap in SEGMENTS:
        for side in "pn":
            net, visited = f"drive_{side}{tap}", []
            while net != f"out{side}":
                step = [segment for segment in segments if net in segment[2:] and segment not in visited]
                assert len(step) == 1, f"string {side}{tap} branches or ends at {net}"
                visited.append(step[0])
                x, length, lower, upper = step[0]
                net = upper if net == lower else lower
                assert len(visited) <= 2 * SEGMENTS[tap][0], f"string {side}{tap} does not reach out{side}"
            total = sum(length for _, length, _, _ in visited)
            centroid = sum(x * length for x, length, _, _ in visited) / total
            result[side, tap] = (centroid, [round(length, 3) for _, length, _, _ in visited])
    return result


def check_centroids(path):
    segments = segments_and_nets(path)
    middle = (min(x for x, *_ in segments) + max(x for x, *_ in segments)) / 2
    problems = []
    for (side, tap), (centroid, lengths) in string_centroids(segments).items():
        count, length = SEGMENTS[tap]
        if lengths != [length] * count:
            problems.append(f"{side}{tap} has segments {lengths}")
        if abs(centroid - middle) > TOLERANCE:
            problems.append(f"{side}{tap} centroid {centroid - middle:+.3f} um from the middle")
    return problems


def draw(script, output):
    environment = dict(os.environ)
    environment["KLAYOUT_PATH"] = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
    subprocess.run(["klayout", "-zz", "-r", str(script), "-rd", f"output={output}"],
                   cwd=ROOT, env=environment, check=True, capture_output=True)


def test_drawn_strings_are_centred():
    assert GDS.is_file(), f"{GDS} is missing; make gds draws it"
    assert check_centroids(GDS) == []


def test_exchanged_halves_are_found(tmp_path):
    # the p and n second halves exchanged, which passes LVS
    text = SCRIPT.read_text()
    swapped = text.replace('    for side in "np":\n        half = [Column(length)',
                           '    for side in "pn":\n        half = [Column(length)')
    assert swapped != text
    script = tmp_path / "comp_dac.py"
    script.write_text(swapped)
    output = tmp_path / "comp_dac.gds"
    draw(script, output)
    problems = check_centroids(output)
    assert len(problems) == 20 and all("centroid" in problem for problem in problems)


def test_a_missing_drawing_fails(tmp_path):
    with pytest.raises(Exception):
        check_centroids(tmp_path / "none.gds")
