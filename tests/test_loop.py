from pathlib import Path

import numpy as np
import pytest

from firdac import loop

ROOT = Path(__file__).resolve().parent.parent


def test_ntf_has_its_out_of_band_gain():
    denominator = loop.synthesize_ntf(2, 128, 1.7)
    assert 4.0 / abs(np.polyval(denominator, -1.0)) == pytest.approx(1.7, rel=1e-6)


def test_sampled_paths_match_the_prototype_loop():
    denominator, fit, _, _ = loop.design()
    length = 40
    paths = loop.path_matrix(length)
    response = paths @ fit.vector()
    target = loop.target_response(denominator, length)
    assert np.allclose(response[1:], target[1:], atol=1e-9)


def test_nominal_poles_are_the_ntf_poles():
    denominator, fit, _, _ = loop.design()
    assert loop.largest_pole(fit, 1.0) == pytest.approx(max(abs(np.roots(denominator))), rel=1e-6)


def test_input_feedforward_cancels_the_compensating_dc():
    _, _, model, _ = loop.design()
    assert model.rff == pytest.approx(np.sum(model.comp))
    _, y1, _ = loop.simulate(model, np.full(600, 0.5))
    assert abs(np.mean(y1[300:])) < 0.01


@pytest.mark.parametrize("level", [0.5, -0.5, 0.1])
def test_ideal_loop_tracks_dc(level):
    _, _, model, _ = loop.design()
    bits, _, _ = loop.simulate(model, np.full(2000, level))
    assert np.mean(bits[400:]) == pytest.approx(level, abs=0.01)


def test_component_values_follow_the_loop():
    _, _, model, _ = loop.design()
    values = loop.components(model, loop.C1, loop.C2)
    assert values["Rff"] == pytest.approx(loop.RU, rel=1e-6)
    assert values["Rcomp"][0] < values["Rcomp"][1]
    assert values["comp_sign"][-1] == 0


def test_default_start_is_the_reset_word_of_the_shift_register():
    # rtl/firdac_sr.sv loads 1010_1010_1010, so q[0] = 0 and q[1] = 1
    _, _, model, _ = loop.design()
    level = np.full(40, 0.5)
    default, _, _ = loop.simulate(model, level)
    explicit, _, _ = loop.simulate(model, level, start=[-1.0, 1.0] * 6)
    swapped, _, _ = loop.simulate(model, level, start=[1.0, -1.0] * 6)
    assert np.array_equal(default, explicit)
    assert not np.array_equal(default, swapped)
    reset_word = (ROOT / "rtl" / "firdac_sr.sv").read_text()
    assert "12'b1010_1010_1010" in reset_word


# line delays

def half_clock_simulate(model, u):
    """The loop as it was integrated before line delays: an exact state update
    over each half clock, with ideal taps. A known answer for zero delays."""
    g = model.gain
    k1, k2 = g * model.k1, g * model.k2
    comp = g * model.comp
    rff = g * model.rff
    history = np.array([-1.0, 1.0] * 6)
    bits = np.empty(len(u))
    y2_trace = np.empty(len(u))

    def half_clock(y1, y2, level):
        slope1 = k1 * (level - history.mean())
        y2 += (k2 * (y1 * 0.5 + 0.125 * slope1) + model.cff * slope1 * 0.5
               + (rff * level - np.dot(comp, history)) * 0.5)
        return y1 + slope1 * 0.5, y2

    y1, y2 = half_clock(0.0, model.direct * history[0], u[0])
    for n in range(len(u)):
        sample = y2 - model.direct * history[0]
        bits[n] = 1.0 if sample >= 0 else -1.0
        y2_trace[n] = sample
        y1, y2 = half_clock(y1, y2, u[n])
        history = np.roll(history, 1)
        history[0] = bits[n]
        y1, y2 = half_clock(y1, y2, u[n])
    return bits, y2_trace


@pytest.mark.parametrize("gain", [0.81, 1.0, 1.25])
def test_zero_delays_give_the_half_clock_loop_exactly(gain):
    _, fit, model, _ = loop.design()
    u_tone, _ = loop.tone(-3.0, 4096)
    for u in (u_tone, np.full(1000, 0.5), np.full(1000, -0.5)):
        expected, y2_expected = half_clock_simulate(model.scaled(gain), u)
        bits, _, y2 = loop.simulate(model.scaled(gain).delayed(loop.Delays()), u)
        assert np.array_equal(bits, expected)
        assert np.allclose(y2, y2_expected, atol=1e-9)
    assert loop.largest_pole(fit, gain, loop.Delays()) == loop.largest_pole(fit, gain)


def test_zero_delays_keep_the_nominal_sqnr():
    _, _, model, _ = loop.design()
    assert loop.sqnr(model) == pytest.approx(86.37, abs=0.005)


def test_sqnr_over_phases_is_the_power_mean_of_its_records():
    _, _, model, _ = loop.design()
    first = loop.record_sqnr(model, 0.0)
    second = loop.record_sqnr(model, np.pi)
    assert first != pytest.approx(second, abs=0.01)
    mean = -10 * np.log10((10 ** (-first / 10) + 10 ** (-second / 10)) / 2)
    assert loop.sqnr(model, phases=2) == pytest.approx(mean, abs=1e-9)
    assert min(first, second) < loop.sqnr(model, phases=2) < max(first, second)


def test_line_charge_against_the_short_time_solution():
    from scipy.special import erfc
    delay = 2.0
    rc = 6 * delay
    for x in (0.3, 1.0, 3.0):
        s = x / rc
        odd = 2 * np.arange(40) + 1
        image = rc * np.sum(2 * (2 * np.sqrt(s / np.pi) * np.exp(-odd ** 2 / (4 * s))
                                 - odd * erfc(odd / (2 * np.sqrt(s)))))
        assert loop.line_charge(x, delay) == pytest.approx(image, rel=1e-9)
    assert loop.line_charge(200.0, delay) == pytest.approx(200.0 - delay, abs=1e-12)


def test_a_delayed_tap_keeps_its_charge_and_lags_by_its_delay():
    delay = 0.8
    length = 80
    delays = loop.Delays(main=0.3, comp=np.where(np.arange(12) == 5, delay, 0.0))
    ideal = loop.path_matrix(length)
    delayed = loop.path_matrix(length, delays=delays)

    # compensating tap 5: the same total charge, and the sampled shortfall adds up to the delay
    column = 2 + 5
    assert delayed[-1, column] == pytest.approx(1.0, abs=1e-12)
    assert np.sum(ideal[:, column] - delayed[:, column]) == pytest.approx(delay, abs=1e-9)
    assert np.array_equal(ideal[:, 2 + 4], delayed[:, 2 + 4])

    # main taps: the double integral settles onto the ideal one shifted by the main delay
    assert delayed[-1, 1] == pytest.approx(ideal[-1, 1], abs=1e-12)
    assert ideal[-1, 0] - delayed[-1, 0] == pytest.approx(0.3, abs=1e-9)


def summed_responses(model, u, bits):
    """y1 and y2 as direct sums over every earlier bit and input, without the running sums."""
    count = len(u)
    bit1, bit2 = loop.bit_responses(model, count)
    step1, step2 = loop.input_responses(model, count)
    reset1, reset2 = loop.reset_responses(model, np.array([-1.0, 1.0] * 6), u[0], count)
    expected1 = np.empty(count)
    expected2 = np.empty(count)
    for n in range(count):
        earlier = np.arange(n)
        expected1[n] = reset1[n] + np.dot(u[:n], step1[n - earlier]) - np.dot(bits[:n], bit1[n - earlier])
        expected2[n] = reset2[n] + np.dot(u[:n], step2[n - earlier]) - np.dot(bits[:n], bit2[n - earlier])
    return expected1, expected2


def test_delayed_simulation_is_the_sum_of_its_responses():
    _, _, model, _ = loop.design()
    delays = loop.Delays(main=0.07, comp=np.linspace(0.0, 2.1, 12) * (np.arange(12) < 11))
    delayed = model.scaled(0.9).delayed(delays)
    count = 120
    u, _ = loop.tone(-3.0, count)
    u = u + 0.3
    bits, y1, y2 = loop.simulate(delayed, u)
    expected1, expected2 = summed_responses(delayed, u, bits)
    for n in range(count):
        assert y1[n] == pytest.approx(expected1[n], abs=1e-9)
        assert y2[n] == pytest.approx(expected2[n], abs=1e-9)


def test_multiplied_out_modes_keep_the_largest_pole():
    _, fit, _, _ = loop.design()
    delays = loop.Delays(main=0.07, comp=np.append(np.linspace(0.0, 2.1, 11), 0.0))
    numerator = loop.loop_numerator(fit, 1.0, delays)
    plain = numerator.copy()
    plain[:3] += [1.0, -2.0, 1.0]
    # the plain truncated tail adds roots near the slowest line mode, below the NTF poles
    assert loop.largest_pole(fit, 1.0, delays) == pytest.approx(np.max(np.abs(np.roots(plain))), rel=1e-6)
    assert loop.largest_pole(fit, 1.0, delays) > loop.largest_pole(fit, 1.0)


def test_cd_lag_keeps_its_charge_and_decays_as_its_pole():
    lag = 0.15
    length = 40
    ideal = loop.path_matrix(length)
    lagged = loop.path_matrix(length, delays=loop.Delays(direct=lag))
    assert np.array_equal(ideal[:, :-1], lagged[:, :-1])
    assert np.sum(lagged[:, -1]) == pytest.approx(1.0, abs=1e-12)
    assert lagged[1, -1] == pytest.approx(1 - np.exp(-0.5 / lag), rel=1e-12)
    assert lagged[3, -1] / lagged[2, -1] == pytest.approx(np.exp(-1 / lag), rel=1e-9)
    assert np.array_equal(ideal[:, -1], [0.0, 1.0] + [0.0] * (length - 2))


def test_cd_lag_in_the_simulation_and_the_poles():
    _, fit, model, _ = loop.design()
    delays = loop.Delays(direct=0.15)
    lagged = model.delayed(delays)
    count = 100
    u = np.full(count, 0.3)
    bits, _, y2 = loop.simulate(lagged, u)
    _, expected2 = summed_responses(lagged, u, bits)
    for n in range(count):
        assert y2[n] == pytest.approx(expected2[n], abs=1e-9)
    assert loop.largest_pole(fit, 1.0, delays) != loop.largest_pole(fit, 1.0)
    assert loop.largest_pole(fit, 1.0, delays) < 0.7


def write_figures(path, main_ns, comp_ns, cd_ns=25.0):
    lines = [f"delay{tap}_ns = {main_ns[tap]}" for tap in range(12)]
    lines += [f"comp_delay{tap}_ns = {comp_ns[tap]}" for tap in range(11)]
    lines += [f"cd_delay_ns = {cd_ns}"]
    path.write_text("\n".join(lines) + "\n")


def test_measured_delays_are_read_in_clocks(tmp_path):
    main_ns = [11.0] * 6 + [12.0] * 6
    comp_ns = [1.0 + 30 * tap for tap in range(11)]
    write_figures(tmp_path / "figures.txt", main_ns, comp_ns)
    delays = loop.measured_delays(loop.read_figures([tmp_path / "figures.txt"]))
    assert delays.main == pytest.approx(11.5e-9 * loop.FS_HZ)
    assert delays.comp[10] == pytest.approx(301e-9 * loop.FS_HZ)
    assert delays.comp[11] == 0.0
    assert delays.direct == pytest.approx(25e-9 * loop.FS_HZ)


def test_missing_or_garbled_delays_fail(tmp_path):
    path = tmp_path / "figures.txt"
    write_figures(path, [11.0] * 12, [5.0] * 11)
    path.write_text(path.read_text().replace("comp_delay10_ns = 5.0\n", ""))
    with pytest.raises(ValueError, match="comp_delay10_ns"):
        loop.measured_delays(loop.read_figures([path]))
    write_figures(path, [11.0] * 12, [5.0] * 11)
    path.write_text(path.read_text().replace("delay3_ns = 11.0", "delay3_ns = 1x"))
    with pytest.raises(ValueError, match="not a number"):
        loop.read_figures([path])
    write_figures(path, [11.0] * 12, [-5.0] + [5.0] * 10)
    with pytest.raises(ValueError, match="not negative"):
        loop.measured_delays(loop.read_figures([path]))
    write_figures(path, [11.0] * 12, [5.0] * 11)
    path.write_text(path.read_text().replace("cd_delay_ns = 25.0\n", ""))
    with pytest.raises(ValueError, match="cd_delay_ns"):
        loop.measured_delays(loop.read_figures([path]))
    with pytest.raises(ValueError, match="no such file"):
        loop.read_figures([tmp_path / "absent.txt"])
