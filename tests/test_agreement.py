import importlib.util
import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from firdac import agreement
from firdac.measure import MeasurementError
from test_waveform import PERIOD, synthetic_run

ROOT = Path(__file__).resolve().parent.parent
ALTERNATING = np.array([1, 0] * 80)


def known_bits(seed=3):
    bits = np.random.default_rng(seed).integers(0, 2, 160)
    bits[:2] = [0, 1]
    return bits


# transistor side

def test_transistor_record_lines_up_with_the_decisions():
    bits = known_bits()
    trace = synthetic_run(bits)
    trace["v(xdut.y2p)"] = 0.6 + 1e-3 * trace["time"] / PERIOD
    record = agreement.transistor_record(trace)
    assert np.array_equal(record["bits"], bits)

    # clock n decides at the rising edge (2 + n) T, found within a sample step
    edges = (2 + np.arange(1, 161)) * PERIOD
    assert record["decisions"] == pytest.approx(edges, abs=PERIOD / 40)
    decisions = record["decisions"]
    assert record["y2"] == pytest.approx(0.1 + 1e-3 * decisions / PERIOD, abs=1e-9)
    assert record["y1"] == pytest.approx(0.05 * np.sin(decisions / PERIOD), abs=5e-4)


def test_transistor_record_fails_on_a_short_dead_or_doubly_reset_run():
    trace = synthetic_run(known_bits())
    short = {name: values[:values.size // 2] for name, values in trace.items()}
    with pytest.raises(MeasurementError, match="complete clocks"):
        agreement.transistor_record(short)
    with pytest.raises(MeasurementError, match="toggles"):
        agreement.transistor_record(synthetic_run(np.ones(160, int)))
    for column in ("v(rst_n)", "v(xdut.rst_sync_n)"):
        twice = dict(trace)
        twice[column] = np.where((trace["time"] > 10 * PERIOD) & (trace["time"] < 11 * PERIOD), 0.0, trace[column])
        with pytest.raises(MeasurementError, match="release"):
            agreement.transistor_record(twice)


def test_transistor_record_gives_both_reset_releases():
    record = agreement.transistor_record(synthetic_run(known_bits()))
    assert record["reset"] == pytest.approx(0.3 * PERIOD, abs=PERIOD / 40)
    assert record["release"] == pytest.approx(2.5 * PERIOD + 5e-9, abs=PERIOD / 40)


def test_release_check_in_both_orders():
    assert agreement.check_release(255e-9, 250e-9, 100e-9) == pytest.approx(5e-9)
    assert agreement.check_release(250e-9, 255e-9, 100e-9) == pytest.approx(-5e-9)
    for transistors, model in ((350e-9, 250e-9), (250e-9, 350e-9), (math.nan, 250e-9)):
        with pytest.raises(MeasurementError, match="release"):
            agreement.check_release(transistors, model, 100e-9)


def test_records_are_written_a_clock_a_line(tmp_path):
    bits = known_bits()
    y1 = np.linspace(-0.1, 0.1, 160)
    y2 = np.linspace(0.3, -0.3, 160)
    agreement.write_record(tmp_path / "record.txt", bits, y1, y2)
    table = np.loadtxt(tmp_path / "record.txt", skiprows=1)
    assert table[:, 0] == pytest.approx(np.arange(1, 161))
    assert np.array_equal(table[:, 1], bits)
    assert table[:, 3] == pytest.approx(y2, abs=1e-6)


# comparison

def test_mean_difference_known_answers_in_both_orders():
    assert agreement.mean_difference_fs(np.ones(160, int), ALTERNATING) == pytest.approx(1.0)
    assert agreement.mean_difference_fs(ALTERNATING, np.ones(160, int)) == pytest.approx(1.0)

    # one bit flipped at the window's peak weight, 64 of 4160
    flipped = ALTERNATING.copy()
    flipped[95] = 1 - flipped[95]
    assert agreement.mean_difference_fs(flipped, ALTERNATING) == pytest.approx(2 * 64 / 4160, rel=1e-9)
    assert agreement.mean_difference_fs(ALTERNATING, flipped) == pytest.approx(2 * 64 / 4160, rel=1e-9)

    # a flip before the window does not count
    early = ALTERNATING.copy()
    early[10] = 1 - early[10]
    assert agreement.mean_difference_fs(early, ALTERNATING) == 0.0


def test_first_difference_clock_in_both_orders():
    other = ALTERNATING.copy()
    other[[40, 90]] = 1 - other[[40, 90]]
    assert agreement.first_difference_clock(other, ALTERNATING) == 41
    assert agreement.first_difference_clock(ALTERNATING, other) == 41
    assert agreement.first_difference_clock(ALTERNATING, ALTERNATING) == 161


def test_y2_rms_difference_up_to_the_first_differing_clock_in_both_orders():
    model = np.zeros(160)
    transistors = np.where(np.arange(160) < 40, 0.01, 5.0)
    assert agreement.y2_rms_difference_v(model, transistors, 40) == pytest.approx(0.01)
    assert agreement.y2_rms_difference_v(transistors, model, 40) == pytest.approx(0.01)
    assert agreement.y2_rms_difference_v(model, transistors, 41) == pytest.approx(np.sqrt((40 * 1e-4 + 25) / 41))
    swinging = np.where(np.arange(160) % 2 == 0, 0.02, -0.02)
    assert agreement.y2_rms_difference_v(swinging, model, 161) == pytest.approx(0.02)
    assert agreement.y2_rms_difference_v(model, np.full(160, 0.03), 1) == pytest.approx(0.03)


@pytest.mark.parametrize("first, second", [
    (ALTERNATING[:159], ALTERNATING),
    (ALTERNATING, ALTERNATING * 2),
    (ALTERNATING, np.where(ALTERNATING == 1, 1.0, np.nan)),
])
def test_comparisons_refuse_short_or_garbled_bitstreams(first, second):
    for function in (agreement.mean_difference_fs, agreement.first_difference_clock):
        with pytest.raises(MeasurementError):
            function(first, second)
        with pytest.raises(MeasurementError):
            function(second, first)


def test_y2_comparison_refuses_short_or_non_finite_records():
    good = np.zeros(160)
    for bad in (np.zeros(128), np.where(np.arange(160) == 150, np.nan, 0.0)):
        with pytest.raises(MeasurementError):
            agreement.y2_rms_difference_v(good, bad, 161)
        with pytest.raises(MeasurementError):
            agreement.y2_rms_difference_v(bad, good, 161)
    for until in (0, 2.5):
        with pytest.raises(MeasurementError):
            agreement.y2_rms_difference_v(good, good, until)


# A stand-in loop: a first-order modulator whose register takes forced bits
# where asked, as the model's does. y2 is its state at each decision.

def first_order(level, threshold=0.0, step=0.5, forced=None, clocks=160):
    state, bits, y2 = 0.013, [], []
    for clock in range(1, clocks + 1):
        bit = (forced or {}).get(clock, int(state > threshold))
        bits.append(bit)
        y2.append(state)
        state += level - step * (2 * bit - 1)
    return SimpleNamespace(bits=np.array(bits), y1=np.zeros(clocks), y2=np.array(y2))


def stand_in(**options):
    return lambda forced: first_order(forced=forced, **options)


def transistor_side(**options):
    record = first_order(**options)
    return {"bits": record.bits, "y2": record.y2}


def test_follow_ties_a_model_equal_to_the_transistors():
    transistors = transistor_side(level=0.21)
    assert agreement.follow_ties(stand_in(level=0.21), transistors, 0.03) == (161, {})


def test_follow_ties_skips_a_tie_and_the_trajectory_it_starts():
    # the model's threshold sits 4 mV off, so it parts from the transistors
    # only on decisions within 4 mV of zero
    transistors = transistor_side(level=0.21)
    model = stand_in(level=0.21, threshold=0.004)
    free = model({})
    first = agreement.first_difference_clock(free.bits, transistors["bits"])
    assert first < 160 and abs(transistors["y2"][first - 1]) < 0.004
    # counted naively, the next differing clock comes right after the tie
    later = np.nonzero(free.bits[first:] != transistors["bits"][first:])[0]
    assert len(later) and abs(transistors["y2"][first + later[0]]) > 0.03

    clock, forced = agreement.follow_ties(model, transistors, 0.01)
    assert clock == 161
    assert first in forced and forced[first] == transistors["bits"][first - 1]


def test_follow_ties_counts_a_difference_outside_the_margin():
    transistors = transistor_side(level=0.21)
    model = stand_in(level=0.21, threshold=0.004)
    first = agreement.first_difference_clock(model({}).bits, transistors["bits"])
    size = abs(transistors["y2"][first - 1])

    # a margin below the tie's y2 counts it; twice that margin does not
    assert agreement.follow_ties(model, transistors, size / 2) == (first, {})
    assert agreement.follow_ties(model, transistors, 2 * size)[0] > first


def test_follow_ties_needs_both_loops_clear_of_zero_in_either_order():
    transistors = transistor_side(level=0.21)
    model_side = stand_in(level=0.21, threshold=0.004)
    first = agreement.first_difference_clock(model_side({}).bits, transistors["bits"])

    # the transistors near zero and the model not, then the other way round
    for near_model in (False, True):
        def shifted(forced, near_model=near_model):
            record = model_side(forced)
            if not near_model:
                record.y2 = record.y2 + np.where(np.arange(160) == first - 1, 0.5, 0.0)
            return record
        tied = dict(transistors)
        if near_model:
            tied["y2"] = transistors["y2"] + np.where(np.arange(160) == first - 1, 0.5, 0.0)
        assert agreement.follow_ties(shifted, tied, 0.01)[0] > first


def test_follow_ties_finds_a_gross_error_at_once():
    transistors = transistor_side(level=0.21)
    model = stand_in(level=0.21, step=0.3)
    first = agreement.first_difference_clock(model({}).bits, transistors["bits"])
    assert agreement.follow_ties(model, transistors, 0.01) == (first, {})


def test_follow_ties_refuses_garbled_records_or_a_model_that_ignores_the_force():
    transistors = transistor_side(level=0.21)
    short = lambda forced: SimpleNamespace(bits=transistors["bits"][:150], y2=transistors["y2"][:150])
    with pytest.raises(MeasurementError):
        agreement.follow_ties(short, transistors, 0.01)
    broken = dict(transistors, y2=np.where(np.arange(160) == 3, np.nan, transistors["y2"]))
    with pytest.raises(MeasurementError):
        agreement.follow_ties(stand_in(level=0.21), broken, 0.01)
    with pytest.raises(MeasurementError):
        agreement.follow_ties(stand_in(level=0.21), transistors, -0.01)
    deaf = stand_in(level=0.21, threshold=0.004)
    with pytest.raises(MeasurementError, match="forced"):
        agreement.follow_ties(lambda forced: deaf({}), transistors, 0.01)


def test_agreement_figures_compare_a_model_with_the_transistors():
    bits = known_bits()
    swing = np.where(np.arange(160) % 2 == 0, 0.3, -0.3)
    transistors = {"bits": bits, "y2": swing}
    model_bits = bits.copy()
    model_bits[100] = 1 - model_bits[100]
    y2 = np.where(np.arange(160) < 101, swing - 0.03, 1.0)

    def run_model(forced):
        record_bits = model_bits.copy()
        for clock, bit in forced.items():
            record_bits[clock - 1] = bit
        return SimpleNamespace(bits=record_bits, y1=np.zeros(160), y2=y2)

    figures, record = agreement.agreement_figures(run_model, transistors)
    assert np.array_equal(record.bits, model_bits)
    assert figures["first_any_difference_clock"] == 101
    assert figures["first_difference_clock"] == 101
    assert figures["ties_followed"] == 0
    assert figures["mean_difference_fs"] == pytest.approx(2 * 60 / 4160, rel=1e-9)
    assert figures["y2_rms_difference_v"] == pytest.approx(0.03)
    assert figures["y2_margin_v"] == pytest.approx(agreement.MARGIN_FACTOR * 0.03)

    # the same flip on a decision near zero in the transistor run is a tie
    tied = dict(transistors, y2=np.where(np.arange(160) == 100, 0.05, swing))
    y2 = np.where(np.arange(160) == 100, 0.02, y2)
    figures, _ = agreement.agreement_figures(run_model, tied)
    assert figures["first_any_difference_clock"] == 101
    assert figures["first_difference_clock"] == 161
    assert figures["ties_followed"] == 1

    with pytest.raises(MeasurementError):
        agreement.agreement_figures(lambda forced: SimpleNamespace(bits=model_bits[:150], y2=y2), transistors)


# the bench's settings from signoff's environment

def bench_module():
    spec = importlib.util.spec_from_file_location("agreement_bench", ROOT / "benches" / "agreement.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_chop_mode_from_the_environment():
    bench = bench_module()
    assert bench.chop_mode({}) is None
    assert bench.chop_mode({"SIGNOFF_CHOP_EN": "1"}) == 1
    assert bench.chop_mode({"SIGNOFF_CHOP_EN": "0"}) == 0
    for text in ("2", "0.5", "on"):
        with pytest.raises(MeasurementError, match="SIGNOFF_CHOP_EN"):
            bench.chop_mode({"SIGNOFF_CHOP_EN": text})


def test_input_level_from_the_environment():
    bench = bench_module()
    assert bench.input_level({}) == agreement.VIN_FS
    assert bench.input_level({"SIGNOFF_VIN": "-0.5"}) == -0.5
    for text in ("1.5", "half"):
        with pytest.raises(MeasurementError, match="SIGNOFF_VIN"):
            bench.input_level({"SIGNOFF_VIN": text})


def test_chop_start_finds_the_clock_and_the_delay():
    trace = synthetic_run(known_bits())
    time = trace["time"]
    # straight switches open 4 ns after the rising edge of clock 15, at (2 + 15) T
    opening = 17 * PERIOD + 4e-9
    trace["v(xdut.chs)"] = np.where(time < opening, 1.2, 0.0)
    decisions = (2 + np.arange(1, 161)) * PERIOD
    clock, delay = agreement.chop_start(trace, decisions)
    assert clock == 15
    assert delay == pytest.approx(4e-9, abs=PERIOD / 40)


def test_chop_start_fails_without_a_chop_edge():
    trace = synthetic_run(known_bits())
    trace["v(xdut.chs)"] = np.full_like(trace["time"], 1.2)
    with pytest.raises(MeasurementError, match="chop"):
        agreement.chop_start(trace, (2 + np.arange(1, 161)) * PERIOD)
