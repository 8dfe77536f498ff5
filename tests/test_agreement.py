from types import SimpleNamespace

import numpy as np
import pytest

from firdac import agreement
from firdac.measure import MeasurementError
from test_waveform import PERIOD, synthetic_run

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
    trace["v(rst_n)"] = np.where((trace["time"] > 10 * PERIOD) & (trace["time"] < 11 * PERIOD), 0.0,
                                 trace["v(rst_n)"])
    with pytest.raises(MeasurementError, match="reset release"):
        agreement.transistor_record(trace)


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


def test_first_clear_difference_skips_near_zero_ties_in_both_orders():
    other = ALTERNATING.copy()
    other[[40, 90]] = 1 - other[[40, 90]]
    y2 = np.full(160, 0.2)
    near = y2.copy()
    near[40] = 0.01
    assert agreement.first_clear_difference_clock(other, ALTERNATING, y2, y2, 0.03) == 41
    assert agreement.first_clear_difference_clock(other, ALTERNATING, near, y2, 0.03) == 91
    assert agreement.first_clear_difference_clock(ALTERNATING, other, y2, near, 0.03) == 91
    assert agreement.first_clear_difference_clock(ALTERNATING, ALTERNATING, near, near, 0.03) == 161


def test_first_clear_difference_margin_is_a_bound_on_either_side():
    other = ALTERNATING.copy()
    other[40] = 1 - other[40]
    y2 = np.full(160, 0.2)
    for value, expected in ((0.025, 161), (-0.025, 161), (0.035, 41), (-0.035, 41)):
        tied = y2.copy()
        tied[40] = value
        assert agreement.first_clear_difference_clock(other, ALTERNATING, tied, y2, 0.03) == expected
        assert agreement.first_clear_difference_clock(ALTERNATING, other, y2, tied, 0.03) == expected
    # half the margin counts the same decision
    tied = y2.copy()
    tied[40] = 0.025
    assert agreement.first_clear_difference_clock(other, ALTERNATING, tied, y2, 0.015) == 41


def test_first_clear_difference_refuses_garbled_records():
    y2 = np.full(160, 0.2)
    with pytest.raises(MeasurementError):
        agreement.first_clear_difference_clock(ALTERNATING, ALTERNATING, y2[:150], y2, 0.03)
    with pytest.raises(MeasurementError):
        agreement.first_clear_difference_clock(ALTERNATING, ALTERNATING, y2, np.where(y2 > 0, np.nan, 0), 0.03)
    with pytest.raises(MeasurementError):
        agreement.first_clear_difference_clock(ALTERNATING, ALTERNATING, y2, y2, -0.01)
    with pytest.raises(MeasurementError):
        agreement.first_clear_difference_clock(ALTERNATING[:150], ALTERNATING, y2, y2, 0.03)


def test_agreement_figures_compare_a_model_record_with_the_transistors():
    bits = known_bits()
    swing = np.where(np.arange(160) % 2 == 0, 0.3, -0.3)
    transistors = {"bits": bits, "y2": swing}
    model_bits = bits.copy()
    model_bits[100] = 1 - model_bits[100]
    y2 = np.where(np.arange(160) < 101, swing - 0.03, 1.0)
    record = SimpleNamespace(bits=model_bits, y1=np.zeros(160), y2=y2)
    figures = agreement.agreement_figures(record, transistors)
    assert figures["first_any_difference_clock"] == 101
    assert figures["first_difference_clock"] == 101
    assert figures["mean_difference_fs"] == pytest.approx(2 * 60 / 4160, rel=1e-9)
    assert figures["y2_rms_difference_v"] == pytest.approx(0.03)
    assert figures["y2_margin_v"] == pytest.approx(agreement.MARGIN_FACTOR * 0.03)

    # the same flip on a decision near zero in the transistor run is a tie
    tied = dict(transistors, y2=np.where(np.arange(160) == 100, 0.05, swing))
    record.y2 = np.where(np.arange(160) == 100, 0.02, y2)
    figures = agreement.agreement_figures(record, tied)
    assert figures["first_any_difference_clock"] == 101
    assert figures["first_difference_clock"] == 161

    with pytest.raises(MeasurementError):
        agreement.agreement_figures(SimpleNamespace(bits=model_bits[:150], y2=record.y2), transistors)
