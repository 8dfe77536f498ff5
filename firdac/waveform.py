"""Reading transient traces written by ngspice and turning them into modulator figures."""

from pathlib import Path

import math
import re

import numpy as np

from firdac.measure import CLOCKS, WINDOW, MeasurementError, check_toggles, mean_error_fs, settle_clock, window_mean

FULL_SCALE_V = 0.8
Y1_BAND_V = 0.15

# The digital block releases the loop through its reset synchroniser, one
# to two clocks after the bench's rst_n, so the clocks count from this node.
RESET_COLUMN = "v(xdut.rst_sync_n)"


def read_wrdata(path, needed):
    """Columns of a `wrdata` file written with wr_singlescale and wr_vecnames,
    as a dict of arrays; every name in `needed` must be there."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such trace")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasurementError(f"{path}: empty trace")
    names = lines[0].split()
    missing = [name for name in needed if name not in names]
    if missing:
        raise MeasurementError(f"{path}: columns {', '.join(missing)} missing")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number") from None
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two time points")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: non-finite values")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    return {name: table[:, index] for index, name in enumerate(names)}


VALUE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_values(path, needed=()):
    """The 'name = value' lines that a bench prints into its values file, as a
    dict; lines starting with '*' are comments, and every name in `needed`
    must be there."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing, so its bench did not finish")
    values = {}
    for number, text in enumerate(path.read_text().splitlines(), start=1):
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        match = VALUE_LINE.match(text)
        if not match:
            raise MeasurementError(f"{path}:{number} is not of the form 'name = value': {text.strip()!r}")
        name, field = match.groups()
        try:
            value = float(field)
        except ValueError:
            raise MeasurementError(f"{path}:{number} holds a non-numeric value for {name}: {field!r}") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path}:{number} holds a non-finite value for {name}")
        if name in values:
            raise MeasurementError(f"{path}:{number} repeats {name}")
        values[name] = value
    missing = [name for name in needed if name not in values]
    if missing:
        raise MeasurementError(f"{path} lacks {', '.join(missing)}")
    return values


def rising_edges(time, signal, threshold):
    """Times where the signal crosses the threshold upwards, interpolated."""
    above = signal >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    s0, s1 = signal[index], signal[index + 1]
    return t0 + (threshold - s0) * (t1 - t0) / (s1 - s0)


def falling_edges(time, signal, threshold):
    return rising_edges(time, -signal, -threshold)


def supply_power(trace, inside):
    """Power of vdd, vrefp and vrefn over the samples in `inside`, each counted
    as a positive figure. vrefn sinks the tap current, and the buffer behind
    it burns that power instead of giving it back. The bench draws its bias
    current from vdd, so vdd's figure carries it."""
    time = trace["time"][inside]
    total = 0.0
    for source in ("vdd", "vrefp", "vrefn"):
        delivered = -trace[f"v({source})"][inside] * trace[f"i({source})"][inside]
        total += abs(np.trapezoid(delivered, time) / (time[-1] - time[0]))
    return total


def clock_bits(trace, clocks=CLOCKS):
    """Rising clock edges 1..clocks + 1 after the synchronised reset release
    and the bit of clocks 1..clocks. Clock n is the n-th rising edge after the release; its
    bit is dout just before the next rising edge, after the shift register
    took it on the falling edge between."""
    time = trace["time"]
    half = float(np.median(trace["v(vdd)"])) / 2
    rst_release = rising_edges(time, trace[RESET_COLUMN], half)
    if len(rst_release) != 1:
        raise MeasurementError(f"expected one reset release, found {len(rst_release)}")
    edges = rising_edges(time, trace["v(clk)"], half)
    edges = edges[edges > rst_release[0]]
    if len(edges) < clocks + 1:
        raise MeasurementError(f"only {max(len(edges) - 1, 0)} complete clocks after reset, expected {clocks}")
    period = float(np.median(np.diff(edges)))
    dout = np.interp(edges[1:clocks + 1] - 0.05 * period, time, trace["v(dout)"])
    bits = (dout > half).astype(int)
    check_toggles(bits)
    return edges[:clocks + 1], bits


def modulator_figures(trace, clocks=CLOCKS, window=WINDOW):
    """Figures of one modulator run from reset, clocks counted as clock_bits counts them."""
    time = trace["time"]
    edges, bits = clock_bits(trace, clocks)

    vin_fs = float(np.median(trace["v(srcp)"] - trace["v(srcn)"])) / FULL_SCALE_V
    y1 = trace["v(xdut.y1p)"] - trace["v(xdut.y1n)"]
    y2 = trace["v(xdut.y2p)"] - trace["v(xdut.y2n)"]
    start = edges[clocks - window]
    stop = edges[clocks]
    inside = (time >= start) & (time <= stop)

    power_w = supply_power(trace, inside)

    # y1 at each decision against its steady band
    y1_sampled = np.interp(edges[:clocks], time, y1)

    return {
        "mean_error_fs": mean_error_fs(bits, vin_fs, clocks, window),
        "mean_fs": window_mean(bits, clocks, window),
        "power_uw": power_w * 1e6,
        "y1_peak_v": float(np.max(np.abs(y1[inside]))),
        "y2_peak_v": float(np.max(np.abs(y2[inside]))),
        "y1_settle_clock": settle_clock(y1_sampled, Y1_BAND_V),
        "vin_fs": vin_fs,
        "bits": bits,
    }


def crossings(time, signal, threshold):
    """Times where the signal crosses the threshold either way, in order."""
    return np.sort(np.concatenate([rising_edges(time, signal, threshold), falling_edges(time, signal, threshold)]))


def since_rising_edge(times, edges, early=0.0):
    """Time from the last rising clock edge before each of `times`, where a
    time up to `early` ahead of an edge counts from that edge."""
    index = np.searchsorted(edges, times + early) - 1
    if np.any(index < 0):
        raise MeasurementError("an edge comes before the first rising clock edge")
    return times - edges[index]


def chop_timing(trace, clocks=CLOCKS):
    """Chopper switch edges and comparator decisions, each timed from its rising clock edge.

    A decision is the comparator's latch output d crossing half the supply;
    it moves only when the bit changes, so the clocks that repeat a bit are
    not timed. The switch edges are every crossing of the straight phase chs
    and the crossed phase chx after the synchronised release. A run without
    switch edges gives no figures."""
    time = trace["time"]
    half = float(np.median(trace["v(vdd)"])) / 2
    edges, _ = clock_bits(trace, clocks)
    period = float(np.median(np.diff(edges)))
    inside = lambda times: times[(times > edges[0]) & (times < edges[-1])]

    switch = inside(np.concatenate([crossings(time, trace[f"v(xdut.{phase})"], half) for phase in ("chs", "chx")]))
    if len(switch) == 0:
        return {}
    decision = inside(crossings(time, trace["v(xdut.d)"], half))
    if len(decision) == 0:
        raise MeasurementError("the comparator output never moves after the release")

    # A fast decision and the clock edge can fall between the same two time
    # points, where interpolation may put d's crossing a little ahead of the
    # clock's. The comparator cannot decide before its edge, so a crossing up
    # to 2 % of a period early belongs to that edge.
    switch_ns = since_rising_edge(switch, edges) * 1e9
    decision_ns = since_rising_edge(decision, edges, early=0.02 * period) * 1e9
    if np.any(decision_ns > period / 2 * 1e9):
        raise MeasurementError("a comparator decision comes after the falling clock edge")
    return {
        "chop_edges": len(switch),
        "chop_edge_first_ns": float(np.min(switch_ns)),
        "chop_edge_last_ns": float(np.max(switch_ns)),
        "decision_ns": float(np.max(decision_ns)),
        "chop_margin_ns": float(np.min(switch_ns) - np.max(decision_ns)),
    }
