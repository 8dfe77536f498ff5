import numpy as np
import pytest

from firdac import measure, waveform

PERIOD = 162.76e-9
COLUMNS = ["time", "v(clk)", "v(rst_n)", "v(xdut.rst_sync_n)", "v(dout)", "v(vdd)", "v(vrefp)", "v(vrefn)", "v(srcp)", "v(srcn)",
           "v(xdut.y1p)", "v(xdut.y1n)", "v(xdut.y2p)", "v(xdut.y2n)", "i(vdd)", "i(vrefp)", "i(vrefn)"]


def synthetic_run(bits, vin_fs=0.5, vdd=1.2, vdd_current=-200e-6, steps=40):
    """A clean trace: clock rising at n T, the bench's reset released at 0.3 T and
    the synchronised one after 2.5 T, each bit placed on dout at the falling
    edge after its decision."""
    clocks = len(bits)
    time = np.arange(0, (clocks + 4) * PERIOD, PERIOD / steps)
    phase = (time / PERIOD) % 1.0
    clk = np.where((time >= PERIOD) & (phase < 0.5), vdd, 0.0)
    rst_n = np.where(time > 0.3 * PERIOD, vdd, 0.0)
    rst_sync_n = np.where(time > 2.5 * PERIOD + 5e-9, vdd, 0.0)
    dout = np.zeros_like(time)
    for n, bit in enumerate(bits, start=1):
        decision = (2 + n) * PERIOD
        dout[(time >= decision + 0.5 * PERIOD) & (time < decision + 1.5 * PERIOD)] = bit * vdd
    trace = {
        "time": time, "v(clk)": clk, "v(rst_n)": rst_n, "v(xdut.rst_sync_n)": rst_sync_n, "v(dout)": dout,
        "v(vdd)": np.full_like(time, vdd), "v(vrefp)": np.full_like(time, 1.0), "v(vrefn)": np.full_like(time, 0.2),
        "v(srcp)": np.full_like(time, 0.6 + 0.4 * vin_fs), "v(srcn)": np.full_like(time, 0.6 - 0.4 * vin_fs),
        "v(xdut.y1p)": 0.6 + 0.05 * np.sin(time / PERIOD), "v(xdut.y1n)": np.full_like(time, 0.6),
        "v(xdut.y2p)": np.full_like(time, 0.7), "v(xdut.y2n)": np.full_like(time, 0.5),
        "i(vdd)": np.full_like(time, vdd_current), "i(vrefp)": np.full_like(time, -10e-6),
        "i(vrefn)": np.full_like(time, 10e-6),
    }
    return trace


def write(path, trace):
    names = list(trace)
    with open(path, "w") as out:
        out.write(" ".join(names) + "\n")
        for row in zip(*(trace[name] for name in names)):
            out.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def pattern(clocks=160, ones_every=4):
    return np.array([1 if n % ones_every else 0 for n in range(clocks)])


def test_bits_mean_and_power_of_a_known_run(tmp_path):
    bits = pattern()
    path = tmp_path / "modulator.dat"
    write(path, synthetic_run(bits))
    figures = waveform.modulator_figures(waveform.read_wrdata(path, COLUMNS))
    assert list(figures["bits"]) == list(bits)
    assert figures["mean_fs"] == pytest.approx(measure.window_mean(bits))
    assert figures["mean_error_fs"] == pytest.approx(abs(measure.window_mean(bits) - 0.5))
    # 1.2 V x 200 uA + 1.0 V x 10 uA + 0.2 V x 10 uA, the current that vrefn sinks included
    assert figures["power_uw"] == pytest.approx(252.0, rel=1e-3)
    assert figures["y1_peak_v"] == pytest.approx(0.05, rel=1e-2)
    assert figures["y2_peak_v"] == pytest.approx(0.2)


def test_current_sunk_by_vrefn_raises_the_power(tmp_path):
    trace = synthetic_run(pattern())
    figures = []
    for sunk in (10e-6, 30e-6):
        trace["i(vrefn)"] = np.full_like(trace["time"], sunk)
        path = tmp_path / "modulator.dat"
        write(path, trace)
        figures.append(waveform.modulator_figures(waveform.read_wrdata(path, COLUMNS))["power_uw"])
    assert figures[1] - figures[0] == pytest.approx(0.2 * 20.0, rel=1e-3)


def test_every_source_counts_its_own_power_whatever_its_sign():
    time = np.linspace(0.0, 1e-6, 11)
    trace = {"time": time}
    for source, volts, amperes in (("vdd", 1.2, -100e-6), ("vrefp", 1.0, 20e-6), ("vrefn", 0.2, 30e-6)):
        trace[f"v({source})"] = np.full_like(time, volts)
        trace[f"i({source})"] = np.full_like(time, amperes)
    inside = np.ones_like(time, bool)
    assert waveform.supply_power(trace, inside) == pytest.approx(120e-6 + 20e-6 + 6e-6)
    trace["i(vdd)"] = -trace["i(vdd)"]
    assert waveform.supply_power(trace, inside) == pytest.approx(120e-6 + 20e-6 + 6e-6)


def test_settle_clock_is_the_first_clock_after_y1_leaves_its_band(tmp_path):
    trace = synthetic_run(pattern())
    time = trace["time"]
    # y1 outside 0.15 V until 20.5 clocks after the first decision at 3 T
    trace["v(xdut.y1p)"] = np.where(time < (3 + 19.5) * PERIOD, 0.9, 0.65)
    path = tmp_path / "modulator.dat"
    write(path, trace)
    figures = waveform.modulator_figures(waveform.read_wrdata(path, COLUMNS))
    assert figures["y1_settle_clock"] == 21


def test_negative_input_is_read_with_its_sign(tmp_path):
    bits = 1 - pattern()
    path = tmp_path / "modulator.dat"
    write(path, synthetic_run(bits, vin_fs=-0.5))
    figures = waveform.modulator_figures(waveform.read_wrdata(path, COLUMNS))
    assert figures["mean_error_fs"] == pytest.approx(0.0, abs=0.02)


def test_dead_modulator_fails(tmp_path):
    path = tmp_path / "modulator.dat"
    write(path, synthetic_run(np.zeros(160, int)))
    with pytest.raises(measure.MeasurementError, match="never toggles"):
        waveform.modulator_figures(waveform.read_wrdata(path, COLUMNS))


def test_short_run_fails(tmp_path):
    path = tmp_path / "modulator.dat"
    write(path, synthetic_run(pattern(150)))
    with pytest.raises(measure.MeasurementError, match="complete clocks"):
        waveform.modulator_figures(waveform.read_wrdata(path, COLUMNS))


def test_missing_trace_fails(tmp_path):
    with pytest.raises(measure.MeasurementError, match="no such trace"):
        waveform.read_wrdata(tmp_path / "modulator.dat", COLUMNS)


def test_missing_column_fails(tmp_path):
    trace = synthetic_run(pattern())
    del trace["i(vrefn)"]
    path = tmp_path / "modulator.dat"
    write(path, trace)
    with pytest.raises(measure.MeasurementError, match="missing"):
        waveform.read_wrdata(path, COLUMNS)


def test_garbled_trace_fails(tmp_path):
    path = tmp_path / "modulator.dat"
    write(path, synthetic_run(pattern()))
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasurementError, match="not a number"):
        waveform.read_wrdata(path, COLUMNS)


def test_edges_are_found_in_the_right_direction():
    time = np.linspace(0, 10, 1001)
    signal = np.where((time > 2) & (time < 6), 1.0, 0.0)
    assert waveform.rising_edges(time, signal, 0.5) == pytest.approx([2.005], abs=0.01)
    assert waveform.falling_edges(time, signal, 0.5) == pytest.approx([5.995], abs=0.01)


def test_values_file_is_read_and_checked(tmp_path):
    path = tmp_path / "values.txt"
    path.write_text("* bench values\nslot_s = 4e-06\n\ncd_ff = 497.0\n")
    assert waveform.read_values(path, ("slot_s",)) == {"slot_s": 4e-6, "cd_ff": 497.0}
    with pytest.raises(measure.MeasurementError, match="lacks edge_s"):
        waveform.read_values(path, ("slot_s", "edge_s"))
    for text, message in (("slot_s 4e-06\n", "not of the form"), ("slot_s = 4x\n", "non-numeric"),
                          ("slot_s = nan\n", "non-finite"), ("slot_s = 1\nslot_s = 2\n", "repeats")):
        path.write_text(text)
        with pytest.raises(measure.MeasurementError, match=message):
            waveform.read_values(path)
    with pytest.raises(measure.MeasurementError, match="missing"):
        waveform.read_values(tmp_path / "absent.txt")


def chopped_run(decision_delays, switch_delay=6e-9, vdd=1.2):
    """A clean run whose d moves decision_delays after the rising edges of the
    clocks that change the bit, in turn, and whose chopper phases move
    switch_delay after every twelfth rising edge."""
    bits = pattern()
    trace = synthetic_run(bits, steps=1628)
    time = trace["time"]
    d = np.zeros_like(time)
    changes = [n for n in range(1, len(bits)) if bits[n] != bits[n - 1]]
    level = bits[0]
    d[time >= 3 * PERIOD] = level * vdd
    for count, n in enumerate(changes):
        moved = (3 + n) * PERIOD + decision_delays[count % len(decision_delays)]
        d[time >= moved] = bits[n] * vdd
    crossed = np.zeros_like(time)
    for start in np.arange(3 + 12, 3 + len(bits), 24) * PERIOD:
        crossed[(time >= start + switch_delay) & (time < start + 12 * PERIOD + switch_delay)] = vdd
    trace["v(xdut.d)"] = d
    trace["v(xdut.chx)"] = crossed
    trace["v(xdut.chs)"] = vdd - crossed
    return trace


def test_chop_timing_reads_switch_edges_and_the_slowest_decision():
    for delays in ((1.5e-9, 2.5e-9), (2.5e-9, 1.5e-9)):
        timing = waveform.chop_timing(chopped_run(delays))
        assert timing["decision_ns"] == pytest.approx(2.5, abs=0.15)
        assert timing["chop_edge_first_ns"] == pytest.approx(6.0, abs=0.15)
        assert timing["chop_edge_last_ns"] == pytest.approx(6.0, abs=0.15)
        assert timing["chop_margin_ns"] == pytest.approx(3.5, abs=0.15)
        # 160 clocks from clock 12 on: 13 changes of state, two phases each
        assert timing["chop_edges"] == 26


def test_chop_edge_before_the_decision_gives_a_negative_margin():
    timing = waveform.chop_timing(chopped_run((4e-9,), switch_delay=1e-9))
    assert timing["chop_margin_ns"] == pytest.approx(-3.0, abs=0.15)


def test_unchopped_run_gives_no_chop_figures():
    trace = chopped_run((2e-9,))
    trace["v(xdut.chx)"] = np.zeros_like(trace["time"])
    trace["v(xdut.chs)"] = np.full_like(trace["time"], 1.2)
    assert waveform.chop_timing(trace) == {}


def test_decision_interpolated_just_ahead_of_its_edge_counts_from_that_edge():
    trace = chopped_run((2e-9,))
    time = trace["time"]
    # d crossing 0.3 ns before the rising edge of a clock that changes the bit
    moved = (3 + 1) * PERIOD
    d = trace["v(xdut.d)"]
    d[(time >= moved - 0.3e-9) & (time < moved + 2e-9)] = 1.2 - d[(time >= moved - 0.3e-9) & (time < moved + 2e-9)]
    timing = waveform.chop_timing(trace)
    assert timing["decision_ns"] == pytest.approx(2.0, abs=0.15)


def test_decision_after_the_falling_edge_fails():
    with pytest.raises(measure.MeasurementError, match="after the falling"):
        waveform.chop_timing(chopped_run((90e-9,)))


def test_chop_timing_needs_the_comparator_and_phase_columns():
    trace = chopped_run((2e-9,))
    del trace["v(xdut.chs)"]
    with pytest.raises(KeyError):
        waveform.chop_timing(trace)
