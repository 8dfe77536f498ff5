"""Drawn blocks read back from their GDS: resistor segments and the nets that join them."""

import os
import subprocess
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent

CONDUCTORS = [("cont", 6, 0), ("m1", 8, 0), ("via1", 19, 0), ("m2", 10, 0), ("via2", 29, 0),
              ("m3", 30, 0), ("via3", 49, 0), ("m4", 50, 0), ("via4", 66, 0), ("m5", 67, 0),
              ("topvia1", 125, 0), ("tm1", 126, 0)]
TEXTS = [("m1", 8, 25), ("m2", 10, 25), ("m3", 30, 25)]
RESISTOR_BODY = (128, 0)


def draw(script, output):
    """Runs a layout script as make gds does, into `output`."""
    environment = dict(os.environ)
    environment["KLAYOUT_PATH"] = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
    subprocess.run(["klayout", "-zz", "-r", str(script), "-rd", f"output={output}"],
                   cwd=ROOT, env=environment, check=True, capture_output=True)


def segments_and_nets(path):
    """Each rppd body as (x centre, length, lower net, upper net), nets named by the text labels."""
    if not Path(path).is_file():
        raise FileNotFoundError(f"no drawing at {path}; make gds draws it")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    body = l2n.make_layer(layout.layer(*RESISTOR_BODY), "body")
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


def walk(segments, start, end, limit):
    """The segments in series from net `start` to net `end`; a branch, a dead end or more
    than `limit` segments fails."""
    net, visited = start, []
    while net != end:
        step = [segment for segment in segments if net in segment[2:] and segment not in visited]
        assert len(step) == 1, f"the string from {start} branches or ends at {net}"
        visited.append(step[0])
        _, _, lower, upper = step[0]
        net = upper if net == lower else lower
        assert len(visited) <= limit, f"the string from {start} does not reach {end}"
    return visited


def middle(segments):
    """Centre of the row of segments."""
    positions = [x for x, *_ in segments]
    return (min(positions) + max(positions)) / 2
