import numpy as np
import pytest

from firdac import edge_shift, extract
from firdac.measure import MeasurementError
from firdac.waveform import falling_edges, read_wrdata

PERIOD = 100e-9

CLOCK_DECK = """clock with one moved edge
.param vdd=1.2
.param tclk=100n
Vclk clk 0 pulse(0 {vdd} {tclk} 100p 100p {tclk/2 - 100p} {tclk})
Rload clk 0 10k
.control
set num_threads=1
tran 10p 600n
set wr_singlescale
set wr_vecnames
wrdata clock.dat v(clk)
.endc
.end
"""


def falls(tmp_path, shift_s, at_s=350e-9):
    deck = edge_shift.moved_clock_deck(CLOCK_DECK, at_s, shift_s)
    extract.run_deck(tmp_path, "clock", deck)
    trace = read_wrdata(tmp_path / "clock.dat", ["time", "v(clk)"])
    return falling_edges(trace["time"], trace["v(clk)"], 0.6)


@pytest.mark.parametrize("shift_s", [3e-9, -3e-9])
def test_moved_clock_moves_one_falling_edge_alone(tmp_path, shift_s):
    plain = (np.arange(1, 6) + 0.5) * PERIOD + 50e-12
    edges = falls(tmp_path, shift_s)
    assert len(edges) == 5
    expected = plain + np.where(np.arange(1, 6) == 3, shift_s, 0.0)
    assert edges == pytest.approx(expected, abs=20e-12)


def test_moved_clock_keeps_the_clock_flat_where_the_ramps_cross(tmp_path):
    deck = edge_shift.moved_clock_deck(CLOCK_DECK, 350e-9, 3e-9)
    extract.run_deck(tmp_path, "clock", deck)
    trace = read_wrdata(tmp_path / "clock.dat", ["time", "v(clk)"])
    inside = (trace["time"] > 349e-9) & (trace["time"] < 352.9e-9)
    assert np.min(trace["v(clk)"][inside]) > 1.19


@pytest.mark.parametrize("text, shift_s", [
    (CLOCK_DECK.replace("Vclk clk", "Vsrc clk"), 3e-9),
    (CLOCK_DECK.replace("Rload", "Vclk clk2 0 pulse(0 1 1n 1n 1n 1n 1n)\nRload"), 3e-9),
    (CLOCK_DECK, 0.0),
    (CLOCK_DECK, 50e-9),
])
def test_moved_clock_refuses_a_deck_without_one_clock_or_an_odd_shift(text, shift_s):
    with pytest.raises(MeasurementError):
        edge_shift.moved_clock_deck(text, 350e-9, shift_s)


def test_falling_edge_after_a_buffered_decision():
    assert edge_shift.falling_edge_after(7 * PERIOD + 80e-12, PERIOD) == pytest.approx(7.5 * PERIOD)
    assert edge_shift.falling_edge_after(7 * PERIOD - 80e-12, PERIOD) == pytest.approx(7.5 * PERIOD)


def test_pick_clock_needs_both_dac_changes():
    bits = np.zeros(40, int)
    bits[[22, 23, 25]] = 1
    assert edge_shift.pick_clock(bits) == 22
    # d[24] differs from d[23] only, and d[25] from both d[24] and d[13]
    assert edge_shift.pick_clock(bits, earliest=24) == 25
    # an earlier change of both
    bits[21] = 1
    assert edge_shift.pick_clock(bits) == 21
    with pytest.raises(MeasurementError):
        edge_shift.pick_clock(np.zeros(40, int))


def record(bits, y1, y2):
    return {"bits": np.asarray(bits), "y1": np.asarray(y1, float), "y2": np.asarray(y2, float)}


def test_disturbance_after_the_moved_edge():
    bits = np.tile([1, 0], 15)
    base = record(bits, np.zeros(30), np.linspace(-0.1, 0.1, 30))
    moved = record(bits, np.where(np.arange(30) > 20, 2e-3, 0.0), base["y2"] + np.where(np.arange(30) > 20, -5e-3, 0))
    y1, y2 = edge_shift.disturbance(base, moved, 20)
    assert y1 == pytest.approx([2e-3] * 3)
    assert y2 == pytest.approx([-5e-3] * 3)


def test_disturbance_refuses_a_changed_decision_or_a_short_record():
    bits = np.tile([1, 0], 15)
    base = record(bits, np.zeros(30), np.zeros(30))
    flipped = bits.copy()
    flipped[22] = 1 - flipped[22]
    with pytest.raises(MeasurementError, match="decision"):
        edge_shift.disturbance(base, record(flipped, np.zeros(30), np.zeros(30)), 20)
    with pytest.raises(MeasurementError):
        edge_shift.disturbance(base, record(bits[:22], np.zeros(22), np.zeros(22)), 20)
    with pytest.raises(MeasurementError):
        edge_shift.disturbance(base, record(bits, np.full(30, np.nan), np.zeros(30)), 20)


def test_relative_error_takes_the_worst_sample_in_either_place():
    assert edge_shift.relative_error_pct([1.1, 2.0], [1.0, 2.0]) == pytest.approx(5.0)
    assert edge_shift.relative_error_pct([2.0, 1.1], [2.0, 1.0]) == pytest.approx(5.0)
    assert edge_shift.relative_error_pct([-2.0, 0.0], [-1.0, 0.5]) == pytest.approx(100.0)
    with pytest.raises(MeasurementError):
        edge_shift.relative_error_pct([1.0], [0.0])
    with pytest.raises(MeasurementError):
        edge_shift.relative_error_pct([1.0, 2.0], [1.0])
