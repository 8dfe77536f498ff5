"""Placement of the drawn compensating DAC, which LVS cannot see: every string
of taps 1 to 10 has its centroid at the middle of the row."""

from pathlib import Path

import pytest

from drawn import draw, middle, segments_and_nets, walk

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "comp_dac.gds"
SCRIPT = ROOT / "layout" / "comp_dac.py"

# segments and segment length (um) of taps 1 to 10 in spice/comp_dac.sp
SEGMENTS = {1: (4, 243.71), 2: (4, 256.61), 3: (4, 304.86), 4: (4, 325.24), 5: (4, 406.72),
            6: (4, 443.79), 7: (4, 610.68), 8: (4, 697.82), 9: (8, 610.68), 10: (8, 814.49)}
TOLERANCE = 0.01                # um, far below one 1.4 um column pitch


def string_centroids(segments):
    """Walk every string from its drive node to its output; centroid, count and lengths of each."""
    result = {}
    for tap in SEGMENTS:
        for side in "pn":
            visited = walk(segments, f"drive_{side}{tap}", f"out{side}", 2 * SEGMENTS[tap][0])
            total = sum(length for _, length, _, _ in visited)
            centroid = sum(x * length for x, length, _, _ in visited) / total
            result[side, tap] = (centroid, [round(length, 3) for _, length, _, _ in visited])
    return result


def check_centroids(path):
    segments = segments_and_nets(path)
    centre = middle(segments)
    problems = []
    for (side, tap), (centroid, lengths) in string_centroids(segments).items():
        count, length = SEGMENTS[tap]
        if lengths != [length] * count:
            problems.append(f"{side}{tap} has segments {lengths}")
        if abs(centroid - centre) > TOLERANCE:
            problems.append(f"{side}{tap} centroid {centroid - centre:+.3f} um from the middle")
    return problems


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
