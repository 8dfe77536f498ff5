"""Model against transistors, clock for clock from the same reset."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from firdac.extract import deck_stop_time
from firdac.measure import CLOCKS, WINDOW, MeasurementError, as_levels, window_mean
from firdac.waveform import RESET_COLUMN, clock_bits, falling_edges, read_wrdata, rising_edges

VIN_FS = 0.5

# chop_en = 1 chops OTA1 at fs/24 on transistors, and the model follows.
# The straight switches open first at each chop edge.
CHOP_DIVISOR = 24
CHOP_COLUMN = "v(xdut.chs)"

# A differing decision counts only where both loops' y2 lies more than this
# many times the y2 RMS difference from zero; nearer than that, the two
# decisions part on the loops' own small disagreement, and the model is made
# to follow the transistors' bit.
MARGIN_FACTOR = 3.0
TRACE_COLUMNS = ["time", "v(clk)", "v(rst_n)", RESET_COLUMN, "v(dout)", "v(vdd)",
                 "v(xdut.y1p)", "v(xdut.y1n)", "v(xdut.y2p)", "v(xdut.y2n)"]

# The model's synchronised release must fall on the transistors' falling
# edge; a quarter clock leaves room for the flops and the switch drivers.
RELEASE_TOLERANCE_CLOCKS = 0.25


# transistor side

def transistor_record(trace, clocks=CLOCKS):
    """Bits, y1 and y2 of a transistor run from reset, numbered as the model numbers them.

    Clock n (from 1) is the n-th rising edge after the synchronised reset
    release. Its bit is dout just before the next rising edge, and y1 and y2
    are taken at the edge itself, where the comparator decides. reset is the
    time at which the bench's rst_n rises and release that of the
    synchronised reset."""
    time = trace["time"]
    edges, bits = clock_bits(trace, clocks)
    half = float(np.median(trace["v(vdd)"])) / 2
    resets = rising_edges(time, trace["v(rst_n)"], half)
    releases = rising_edges(time, trace[RESET_COLUMN], half)
    if len(resets) != 1:
        raise MeasurementError(f"expected one release of the bench's rst_n, found {len(resets)}")
    decisions = edges[:clocks]
    y1 = np.interp(decisions, time, trace["v(xdut.y1p)"] - trace["v(xdut.y1n)"])
    y2 = np.interp(decisions, time, trace["v(xdut.y2p)"] - trace["v(xdut.y2n)"])
    return {"bits": bits, "y1": y1, "y2": y2, "decisions": decisions, "reset": float(resets[0]),
            "release": float(releases[0])}


def chop_start(trace, decisions):
    """Clock (from 1) whose rising edge starts the first chop edge, and the
    time from that edge to the straight switches opening."""
    time = trace["time"]
    half = float(np.median(trace["v(vdd)"])) / 2
    opening = falling_edges(time, trace[CHOP_COLUMN], half)
    opening = opening[opening > decisions[0]]
    if not len(opening):
        raise MeasurementError("the straight chop switches never open after the reset release")
    clock = int(np.searchsorted(decisions, opening[0]))
    return clock, float(opening[0] - decisions[clock - 1])


def check_release(transistor_release, model_release, period):
    """Difference of the two synchronised releases in seconds, refused when
    the model does not release on the transistors' falling edge."""
    difference = transistor_release - model_release
    if not abs(difference) < RELEASE_TOLERANCE_CLOCKS * period:
        raise MeasurementError(f"the transistors release the loop {difference * 1e9:+.1f} ns after the model, "
                               f"so the two number their clocks differently")
    return difference


def transistor_run(extraction, vin_fs=VIN_FS, clocks=CLOCKS, chop_en=None):
    """The 160-clock modulator bench through the sign-off header and netlist,
    checked by its own post script, as a record. chop_en, when given, sets the
    deck's chop_en, and with chopping the record holds the first chop edge;
    the trace must reach the deck's own stop time."""
    params = {"vin": f"{vin_fs:g}"}
    if chop_en is not None:
        params["chop_en"] = f"{int(chop_en)}"
    stop = deck_stop_time(extraction.bench_text("modulator"))
    folder, _ = extraction.simulate("modulator", params=params)
    post = extraction.root / "benches" / "modulator_post.py"
    with open(folder / "post.log", "w") as out:
        result = subprocess.run([sys.executable, str(post)], cwd=extraction.root, stdout=out,
                                stderr=subprocess.STDOUT, env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    if result.returncode != 0:
        raise MeasurementError(f"modulator post failed, see {folder / 'post.log'}")
    trace = read_wrdata(folder / "modulator.dat", TRACE_COLUMNS + ([CHOP_COLUMN] if chop_en else []))
    if trace["time"][-1] < stop * (1 - 1e-6):
        raise MeasurementError(f"the modulator run ends at {trace['time'][-1] * 1e6:.4g} us, before its deck's "
                               f"{stop * 1e6:.4g} us")
    record = transistor_record(trace, clocks)
    if chop_en:
        record["chop_clock"], record["chop_delay"] = chop_start(trace, record["decisions"])
    return record


def write_record(path, bits, y1, y2):
    """One line a clock, counted from 1: bit, y1 and y2 in volts at the decision."""
    lines = ["clock bit y1_v y2_v"]
    for clock, (bit, first, second) in enumerate(zip(bits, y1, y2), start=1):
        lines.append(f"{clock} {int(bit)} {first:.6e} {second:.6e}")
    Path(path).write_text("\n".join(lines) + "\n")


# comparison

def paired_bits(first, second, clocks):
    first, second = as_levels(first), as_levels(second)
    for bits in (first, second):
        if len(bits) != clocks:
            raise MeasurementError(f"bitstream has {len(bits)} clocks, expected {clocks}")
    return first, second


def mean_difference_fs(first, second, clocks=CLOCKS, window=WINDOW):
    """|difference| of the two triangular-window means, in FS."""
    paired_bits(first, second, clocks)
    return abs(window_mean(first, clocks, window) - window_mean(second, clocks, window))


def first_difference_clock(first, second, clocks=CLOCKS):
    """First clock (from 1) at which the bitstreams differ; clocks + 1 if none does."""
    first, second = paired_bits(first, second, clocks)
    differing = np.nonzero(first != second)[0]
    return int(differing[0] + 1) if len(differing) else clocks + 1


def y2_rms_difference_v(first, second, until, clocks=CLOCKS):
    """RMS difference of y2 at the decisions of clocks 1 to `until`. Up to the
    first differing clock both loops have fed back the same bits, so the
    difference is that of their loop filters alone; after it the two
    trajectories part whatever the filters do."""
    first, second = np.asarray(first, float), np.asarray(second, float)
    for samples in (first, second):
        if samples.shape != (clocks,):
            raise MeasurementError(f"y2 holds {samples.shape} samples, expected {clocks}")
        if not np.all(np.isfinite(samples)):
            raise MeasurementError("y2 holds non-finite samples")
    if int(until) != until or until < 1:
        raise MeasurementError(f"no clocks to compare y2 over (until {until})")
    stop = min(int(until), clocks)
    difference = first[:stop] - second[:stop]
    return float(np.sqrt(np.mean(difference ** 2)))


def follow_ties(run_model, transistors, margin_v, clocks=CLOCKS):
    """First clock (from 1) at which the model clearly takes another decision
    than the transistors, and the clocks that it was made to follow.

    run_model(forced) returns a model record whose register takes the bits of
    `forced` (clock to bit) in place of its comparator's. Where the first
    difference is a tie, with either loop's y2 within margin_v of zero, the
    model is run again with the transistors' bit forced there, so a tie and
    the different trajectory it starts never count. clocks + 1 if no clear
    difference is left."""
    bits = transistors["bits"]
    y2 = np.asarray(transistors["y2"], float)
    if y2.shape != (clocks,) or not np.all(np.isfinite(y2)):
        raise MeasurementError(f"transistor y2 must hold {clocks} finite samples")
    if not margin_v >= 0:
        raise MeasurementError(f"margin {margin_v} V is not a voltage")
    forced = {}
    for _ in range(clocks + 1):
        record = run_model(dict(forced))
        model_y2 = np.asarray(record.y2, float)
        if model_y2.shape != (clocks,) or not np.all(np.isfinite(model_y2)):
            raise MeasurementError(f"model y2 must hold {clocks} finite samples")
        clock = first_difference_clock(record.bits, bits, clocks)
        if clock > clocks:
            return clock, forced
        index = clock - 1
        if abs(model_y2[index]) > margin_v and abs(y2[index]) > margin_v:
            return clock, forced
        if clock in forced:
            raise MeasurementError(f"the model did not take the bit forced at clock {clock}")
        forced[clock] = int(bits[index])
    raise MeasurementError("ties did not end")


def agreement_figures(run_model, transistors, clocks=CLOCKS, window=WINDOW):
    """The agreement bench's figures from a model and a transistor record.

    run_model(forced) runs the model, as for follow_ties. The means and y2 are
    those of the free model run. y2 is compared up to the first clock at which
    the bits differ at all, and that RMS difference sets the margin within
    which a differing decision is taken as a tie."""
    record = run_model({})
    first_any = first_difference_clock(record.bits, transistors["bits"], clocks)
    y2_rms = y2_rms_difference_v(record.y2, transistors["y2"], first_any, clocks)
    margin = MARGIN_FACTOR * y2_rms
    first_clear, forced = follow_ties(run_model, transistors, margin, clocks)
    figures = {
        "mean_difference_fs": mean_difference_fs(record.bits, transistors["bits"], clocks, window),
        "first_any_difference_clock": first_any,
        "y2_rms_difference_v": y2_rms,
        "y2_margin_v": margin,
        "ties_followed": len(forced),
        "first_difference_clock": first_clear,
    }
    return figures, record
