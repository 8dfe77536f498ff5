"""One falling clock edge moved, on transistors and in the model, from the same reset."""

import re

import numpy as np

from firdac.measure import MeasurementError

SHIFT_S = 3e-9
CLOCKS = 40
EARLIEST = 20
TAPS = 12

CLOCK_LINE = re.compile(r"^Vclk\s+(\S+)\s+0\s+(pulse\(.*\))\s*$", re.IGNORECASE)


def moved_clock_deck(text, at_s, shift_s):
    """The modulator deck with its clock's falling edge at at_s moved by shift_s.

    A second source in series with the bench clock covers the edge: for a
    late edge it holds the clock high for shift_s after the bench clock falls,
    and for an early one it pulls the clock low shift_s before. Its ramps
    match the bench clock's 100 ps, so the sum stays flat where they cross."""
    if not 0.2e-9 <= abs(shift_s) < 20e-9:
        raise MeasurementError(f"an edge shift of {shift_s * 1e9:g} ns is outside 0.2 to 20 ns")
    lines = text.splitlines()
    matches = [index for index, line in enumerate(lines) if CLOCK_LINE.match(line)]
    if len(matches) != 1:
        raise MeasurementError(f"deck has {len(matches)} 'Vclk NODE 0 pulse(...)' lines, expected one")
    index = matches[0]
    node, pulse = CLOCK_LINE.match(lines[index]).groups()
    level = "{vdd}" if shift_s > 0 else "{-vdd}"
    start = at_s + min(shift_s, 0.0)
    width = abs(shift_s) - 100e-12
    lines[index:index + 1] = [
        f"Vclk clk_bench 0 {pulse}",
        f"Vshift {node} clk_bench pulse(0 {level} {start:.12g} 100p 100p {width:.12g} 1)",
    ]
    return "\n".join(lines) + "\n"


def falling_edge_after(decision_s, period):
    """Source time of the falling edge that follows a decision: the bench
    clock rises at n T and falls at (n + 1/2) T, and the buffered edge seen
    at the decision lags its source by far less than half a clock."""
    return (round(decision_s / period) + 0.5) * period


def pick_clock(bits, earliest=EARLIEST, later=3):
    """First decision (0-based) from `earliest` whose falling edge changes
    both the main DAC's sum (d[n] against d[n - 12]) and tap 0 (d[n] against
    d[n - 1]), with `later` decisions after it."""
    bits = np.asarray(bits)
    for index in range(max(earliest, TAPS), len(bits) - later):
        if bits[index] != bits[index - TAPS] and bits[index] != bits[index - 1]:
            return index
    raise MeasurementError("no decision changes both the main DAC's sum and tap 0")


def disturbance(base, moved, index, later=3):
    """y1 and y2 of the moved run less the base run at the `later` decisions
    after decision `index`, whose falling edge was moved. The runs must take
    the same decisions up to there, or the differences hold more than the
    edge."""
    stop = index + 1 + later
    for record in (base, moved):
        for name in ("bits", "y1", "y2"):
            values = np.asarray(record[name], float)
            if values.shape[0] < stop or not np.all(np.isfinite(values[:stop])):
                raise MeasurementError(f"{name} holds fewer than {stop} finite samples")
    if not np.array_equal(np.asarray(base["bits"])[:stop], np.asarray(moved["bits"])[:stop]):
        raise MeasurementError("the moved edge changed a decision within the compared clocks")
    window = slice(index + 1, stop)
    y1 = np.asarray(moved["y1"], float)[window] - np.asarray(base["y1"], float)[window]
    y2 = np.asarray(moved["y2"], float)[window] - np.asarray(base["y2"], float)[window]
    return y1, y2


def relative_error_pct(model, transistors):
    """|model - transistors| over |transistors|, in percent, at the worst sample."""
    model, transistors = np.asarray(model, float), np.asarray(transistors, float)
    if model.shape != transistors.shape or model.size == 0:
        raise MeasurementError("the two disturbances differ in length")
    scale = np.max(np.abs(transistors))
    if not scale > 0:
        raise MeasurementError("the transistors show no disturbance")
    return float(100 * np.max(np.abs(model - transistors)) / scale)
