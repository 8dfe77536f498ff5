# Placement of the drawn comparator (build/layout/comparator.gds, from make gds), which LVS does not see.

import pathlib
from dataclasses import dataclass, replace

import klayout.db as db
import pytest

GDS = pathlib.Path(__file__).resolve().parents[1] / "build" / "layout" / "comparator.gds"

# nets that change places between the two halves
MIRRORED = {"inp": "inn", "mid_p": "mid_n", "latch_p": "latch_n", "d": "dn"}
MIRRORED.update({b: a for a, b in MIRRORED.items()})

# (kind, gate net, source and drain nets) of each unit of A and of B
PAIRS = {
    "input": ("nmos", ("inp", {"tail", "mid_p"}), ("inn", {"tail", "mid_n"})),
    "latch_nmos": ("nmos", ("latch_p", {"mid_p", "latch_n"}), ("latch_n", {"mid_n", "latch_p"})),
    "latch_pmos": ("pmos", ("latch_p", {"vdd", "latch_n"}), ("latch_n", {"vdd", "latch_p"})),
}


@dataclass(frozen=True)
class Unit:
    kind: str
    x: float
    y: float
    w: float
    l: float
    gate: str
    channel: frozenset


def read_units(path):
    """Every transistor of the flattened layout, with its labelled nets (unlabelled nets read '')."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    top.flatten(True)
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def layer(number, datatype=0):
        return extractor.make_layer(layout.layer(number, datatype))

    active, poly, implant, contact = layer(1), layer(5), layer(14), layer(6)
    metals = [layer(8), layer(19), layer(10), layer(29), layer(30)]
    texts = [extractor.make_text_layer(layout.layer(number, 25)) for number in (8, 10, 30)]
    gate = active & poly
    p_diffusion = (active - poly) & implant
    n_diffusion = (active - poly) - implant
    extractor.register(p_diffusion, "p_diffusion")
    extractor.register(n_diffusion, "n_diffusion")
    for kind, diffusion, channel in (("pmos", p_diffusion, gate & implant), ("nmos", n_diffusion, gate - implant)):
        extractor.extract_devices(db.DeviceExtractorMOS3Transistor(kind), {"SD": diffusion, "G": channel, "P": poly})

    for lower, upper in ((poly, contact), (p_diffusion, contact), (n_diffusion, contact), (contact, metals[0]),
                         *zip(metals, metals[1:])):
        extractor.connect(lower)
        extractor.connect(upper)
        extractor.connect(lower, upper)
    for metal, text in zip(metals[0::2], texts):
        extractor.connect(metal, text)
    extractor.extract_netlist()

    def name(device, terminal):
        net = device.net_for_terminal(terminal)
        return net.name or "" if net else ""

    circuit = next(extractor.netlist().each_circuit_top_down())
    return [Unit(device.device_class().name, round(device.trans.disp.x, 3), round(device.trans.disp.y, 3),
                 round(device.parameter("W"), 3), round(device.parameter("L"), 3), name(device, "G"),
                 frozenset((name(device, "S"), name(device, "D"))))
            for device in circuit.each_device()]


def pair_errors(units, kind, a, b):
    """What keeps pair A/B from a common centroid, mirrored halves and a dummy at each end."""
    members = {side: [u for u in units if u.kind == kind and u.gate == gate and u.channel == channel]
               for side, (gate, channel) in (("a", a), ("b", b))}
    errors = []
    if len(members["a"]) != len(members["b"]) or not members["a"]:
        return [f"{len(members['a'])} units of A against {len(members['b'])} of B"]
    everyone = members["a"] + members["b"]
    if len({(u.w, u.l, u.y) for u in everyone}) != 1:
        errors.append("units differ in size or row")
    for axis in ("x", "y"):
        centres = [sum(getattr(u, axis) for u in members[side]) / len(members[side]) for side in "ab"]
        if abs(centres[0] - centres[1]) > 0.001:
            errors.append(f"centroids differ in {axis}: {centres}")
    for unit in members["a"]:
        if not any(abs(other.x + unit.x) < 0.001 for other in members["b"]):
            errors.append(f"A at x = {unit.x} has no B at its mirror image")

    supply = "vdd" if kind == "pmos" else "vss"
    row = sorted((u for u in units if u.y == everyone[0].y and u.kind == kind), key=lambda u: u.x)
    xs = [u.x for u in row]
    for end in (xs.index(min(u.x for u in everyone)) - 1, xs.index(max(u.x for u in everyone)) + 1):
        dummy = row[end] if 0 <= end < len(row) else None
        size = (everyone[0].w, everyone[0].l)
        if not dummy or dummy.gate != supply or dummy.channel != {supply} or (dummy.w, dummy.l) != size:
            errors.append(f"no dummy of the unit's size next to the pair at x = {dummy.x if dummy else 'edge'}")
    return errors


def mirror_errors(units):
    """Units without an equal unit at the mirrored place, with the nets of the two halves exchanged."""
    errors = []
    for unit in units:
        twin = replace(unit, x=-unit.x, gate=MIRRORED.get(unit.gate, unit.gate),
                       channel=frozenset(MIRRORED.get(net, net) for net in unit.channel))
        if twin not in units:
            errors.append(unit)
    return errors


@pytest.fixture(scope="module")
def units():
    assert GDS.exists(), "make gds draws the comparator first"
    return read_units(GDS)


@pytest.mark.parametrize("pair", PAIRS)
def test_pair_shares_a_centroid_with_dummies(units, pair):
    assert pair_errors(units, *PAIRS[pair]) == []


def test_halves_mirror_each_other(units):
    assert len(units) == 52
    assert mirror_errors(units) == []


def test_exchanged_units_are_found(units):
    kind, a, b = PAIRS["input"]
    first_a = next(u for u in units if u.gate == "inp")
    first_b = next(u for u in units if u.gate == "inn" and u.x != -first_a.x)
    places = {first_a: first_b.x, first_b: first_a.x}
    moved = [replace(u, x=places[u]) if u in places else u for u in units]
    assert pair_errors(moved, kind, a, b)
    assert mirror_errors(moved)


def test_missing_dummy_is_found(units):
    kind, a, b = PAIRS["latch_pmos"]
    dummy = next(u for u in units if u.kind == "pmos" and u.gate == "vdd")
    assert pair_errors([u for u in units if u != dummy], kind, a, b)


def test_pair_one_short_is_found(units):
    kind, a, b = PAIRS["latch_nmos"]
    first_a = next(u for u in units if u.gate == "latch_p" and u.channel == a[1])
    assert pair_errors([u for u in units if u != first_a], kind, a, b)
