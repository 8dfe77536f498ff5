import math

import numpy as np
import pytest

from firdac import measure


# bitstream mean

def test_dead_low_at_positive_half_scale():
    assert measure.mean_error_fs(np.zeros(160, int), 0.5) == pytest.approx(1.5)


def test_dead_high_at_negative_half_scale():
    assert measure.mean_error_fs(np.ones(160, int), -0.5) == pytest.approx(1.5)


def stream_with_mean(mean, clocks=160, seed=3):
    """A first-order modulator holds its running mean within one step of the input."""
    bits = np.empty(clocks, int)
    state = 0.0
    for n in range(clocks):
        bits[n] = 1 if state >= 0 else 0
        state += mean - (2 * bits[n] - 1)
    return bits


@pytest.mark.parametrize("offset", [0.02, -0.02])
def test_offset_in_either_sign_gives_its_magnitude(offset):
    bits = stream_with_mean(0.5)
    mean = measure.window_mean(bits)
    assert measure.mean_error_fs(bits, mean - offset) == pytest.approx(0.02)


def test_tracking_stream_reads_its_input():
    for target in (0.5, -0.5, 0.1):
        assert measure.mean_error_fs(stream_with_mean(target), target) < 0.02


def test_window_weights_only_the_last_128_clocks():
    bits = np.zeros(160, int)
    bits[:32] = 1
    assert measure.window_mean(bits) == pytest.approx(-1.0)
    bits = np.ones(160, int)
    bits[32] = 0
    edge = measure.window_mean(bits)
    bits = np.ones(160, int)
    bits[96] = 0
    middle = measure.window_mean(bits)
    assert 1 - edge < 1 - middle


def test_triangular_window_is_symmetric_and_normalised():
    window = measure.triangular_window()
    assert window.sum() == pytest.approx(1.0)
    assert np.allclose(window, window[::-1])
    assert window[63] == window.max()


def test_truncated_bitstream_fails():
    with pytest.raises(measure.MeasurementError, match="159 clocks"):
        measure.mean_error_fs(np.ones(159, int), 0.5)


def test_garbled_bitstream_fails():
    bits = np.ones(160)
    bits[7] = 0.5
    with pytest.raises(measure.MeasurementError):
        measure.window_mean(bits)


def test_never_toggling_stream_fails_the_check():
    with pytest.raises(measure.MeasurementError, match="never toggles"):
        measure.check_toggles(np.ones(160, int))
    measure.check_toggles(stream_with_mean(0.5))


def test_settle_clock_counts_from_one_after_the_last_excursion():
    assert measure.settle_clock([0.3, -0.2, 0.1, 0.05], 0.15) == 3
    assert measure.settle_clock([-0.2, 0.3, 0.1, 0.05], 0.15) == 3
    assert measure.settle_clock([0.1, 0.05], 0.15) == 1


def test_settle_clock_fails_without_samples():
    with pytest.raises(measure.MeasurementError):
        measure.settle_clock([], 0.15)


# SNDR

def test_sndr_of_tone_with_known_noise():
    count, osr = 1 << 16, 128
    cycles = measure.coherent_cycles(count, 6.144e6, 997.0)
    n = np.arange(count)
    amplitude = 0.5
    signal = amplitude * np.sin(2 * np.pi * cycles * n / count)
    expected_db = 60.0
    band_share = (count // (2 * osr)) / (count / 2)
    noise_power = (amplitude ** 2 / 2) / 10 ** (expected_db / 10) / band_share
    noise = np.random.default_rng(11).normal(0.0, math.sqrt(noise_power), count)
    result = measure.sndr_db(signal + noise, cycles, osr)
    # a factor of 2 in noise power is 3 dB
    assert result == pytest.approx(expected_db, abs=0.5)


def test_clean_coherent_tone_on_2048_points_reads_above_100_db():
    # a symmetric Hann window reads this record as about 74 dB
    count, osr = 2048, 4
    cycles = measure.coherent_cycles(count, 192e3, 997.0)
    signal = 0.7 * np.sin(2 * np.pi * cycles * np.arange(count) / count + 0.3)
    assert measure.sndr_db(signal, cycles, osr) > 100


def test_tone_with_flat_noise_of_known_sndr_on_2048_points():
    count, osr, amplitude, expected_db = 2048, 4, 0.7, 70.0
    cycles = measure.coherent_cycles(count, 192e3, 997.0)
    band = count // (2 * osr)

    # equal power in every in-band bin that the measurement counts as noise
    bins = [k for k in range(3, band + 1) if abs(k - cycles) > 1]
    noise_power = (amplitude ** 2 / 2) / 10 ** (expected_db / 10)
    phases = np.random.default_rng(5).uniform(0, 2 * np.pi, len(bins))
    spectrum = np.zeros(count // 2 + 1, complex)
    spectrum[bins] = np.sqrt(noise_power / len(bins)) * count / np.sqrt(2) * np.exp(1j * phases)
    noise = np.fft.irfft(spectrum, count)
    assert np.mean(noise ** 2) == pytest.approx(noise_power, rel=1e-9)

    signal = amplitude * np.sin(2 * np.pi * cycles * np.arange(count) / count)
    assert measure.sndr_db(signal + noise, cycles, osr) == pytest.approx(expected_db, abs=0.3)


def test_periodic_hann_has_the_period_of_the_record():
    window = measure.periodic_hann(8)
    assert window[0] == 0 and window[4] == pytest.approx(1.0)
    assert window[1] == pytest.approx(window[7]) and window[-1] > 0


def test_sndr_counts_a_harmonic_as_distortion():
    count, osr = 1 << 16, 128
    cycles = measure.coherent_cycles(count, 6.144e6, 997.0)
    n = np.arange(count)
    signal = np.sin(2 * np.pi * cycles * n / count) + 1e-3 * np.sin(2 * np.pi * 3 * cycles * n / count)
    assert measure.sndr_db(signal, cycles, osr) == pytest.approx(60.0, abs=0.2)


def test_sndr_refuses_tone_outside_band():
    with pytest.raises(measure.MeasurementError):
        measure.sndr_db(np.ones(4096) + np.arange(4096) % 2, 100, 128)


def test_sndr_refuses_short_or_broken_record():
    with pytest.raises(measure.MeasurementError):
        measure.sndr_db(np.ones(10), 1, 128)
    record = np.sin(np.arange(1 << 16))
    record[5] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.sndr_db(record, 11, 128)


def test_coherent_cycles_is_odd_and_near_target():
    cycles = measure.coherent_cycles(1 << 16, 6.144e6, 997.0)
    assert cycles % 2 == 1
    assert abs(cycles * 6.144e6 / (1 << 16) - 997.0) < 6.144e6 / (1 << 16)


# FIR attenuation

def test_one_tap_ten_percent_high_gives_41_6_db_at_every_null():
    weights = np.ones(12)
    weights[4] = 1.1
    responses = measure.null_response_db(weights)
    assert len(responses) == 6
    for value in responses:
        assert value == pytest.approx(-41.6, abs=0.1)
    assert measure.fir_attenuation_db(weights) == pytest.approx(41.6, abs=0.1)


def test_equal_taps_null_deeply():
    assert measure.fir_attenuation_db(np.ones(12)) > 200


def test_four_units_short_string_misses_40_db():
    # one string of a pair at 8 Ru instead of 12 Ru: the tap's differential weight rises 25%
    weights = np.ones(12)
    weights[3] = (12 / 8 + 1) / 2
    assert measure.fir_attenuation_db(weights) == pytest.approx(33.8, abs=0.05)


def test_tap_delays_fill_the_nulls():
    # one tap late by 0.05 clock: |exp(-j 2 pi k 0.05 / 12) - 1| / 12 at null k
    delays = np.zeros(12)
    delays[7] = 0.05
    responses = measure.null_response_db(np.ones(12), delays=delays)
    for k, value in zip(range(1, 7), responses):
        assert value == pytest.approx(20 * np.log10(2 * np.sin(np.pi * k * 0.05 / 12) / 12), abs=1e-6)
    assert measure.fir_attenuation_db(np.ones(12), delays=delays) == pytest.approx(-max(responses), abs=1e-9)

    # equal delays are a pure delay and leave the nulls alone
    assert measure.fir_attenuation_db(np.ones(12), delays=np.full(12, 0.2)) > 200


def test_tap_delays_against_a_direct_sum_and_their_sign():
    weights = np.linspace(1.0, 1.05, 12)
    delays = np.linspace(0.0, 0.1, 12) ** 2
    k = 2
    direct = abs(sum(w * np.exp(-2j * np.pi * k * (n + d) / 12) for n, (w, d) in enumerate(zip(weights, delays))))
    expected = 20 * np.log10(direct / weights.sum())
    assert measure.null_response_db(weights, delays=delays)[k - 1] == pytest.approx(expected, abs=1e-9)
    # an advance instead of a delay gives another answer, so a swapped sign shows
    assert measure.null_response_db(weights, delays=-delays)[k - 1] != pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("delays", [np.zeros(11), [0.0] * 11 + [float("nan")]])
def test_bad_delay_sets_fail(delays):
    with pytest.raises(measure.MeasurementError):
        measure.fir_attenuation_db(np.ones(12), delays=delays)


def test_worst_null_is_picked_in_either_order():
    assert measure.least_attenuation_db([-50.0, -45.0]) == pytest.approx(45.0)
    assert measure.least_attenuation_db([-45.0, -50.0]) == pytest.approx(45.0)


def test_largest_in_either_order():
    assert measure.largest([0.3, 0.9]) == 0.9
    assert measure.largest([0.9, 0.3]) == 0.9


@pytest.mark.parametrize("weights", [np.ones(11), np.ones(13), [1] * 11 + [float("nan")], [1] * 11 + [-1]])
def test_bad_tap_sets_fail(weights):
    with pytest.raises(measure.MeasurementError):
        measure.fir_attenuation_db(weights)


def test_empty_worst_fails():
    with pytest.raises(measure.MeasurementError):
        measure.least_attenuation_db([])
    with pytest.raises(measure.MeasurementError):
        measure.largest([])


# tap weight and delay

def line_current(time, start, before, weight, rc, terms=400):
    """Closed-form step response of a distributed RC line into a short."""
    age = np.maximum(time - start, 0.0)
    n = np.arange(1, terms + 1)[:, None]
    share = 1 + 2 * np.sum((-1.0) ** n * np.exp(-(n * np.pi) ** 2 * age[None, :] / rc), axis=0)
    share = np.where(age > 0.005 * rc, share, 0.0)
    return before + weight * share


def simulator_grid(start, stop, finest):
    """Time points as a simulator places them: fine after the step, coarse later."""
    after = start + np.geomspace(finest, stop - start, 400)
    return np.unique(np.concatenate([np.linspace(0.0, start, 50), [start], after]))


@pytest.mark.parametrize("weight", [2.66e-6, -0.35e-6])
def test_distributed_line_reads_its_weight_and_rc_over_six(weight):
    rc = 2.0e-6
    start, stop = 1.0e-6, 6.0e-6
    time = simulator_grid(start, stop, 1e-10)
    current = line_current(time, start, 0.4e-6, weight, rc)
    measured, delay = measure.step_weight_and_delay(time, current, start, stop, 0.4e-6)
    assert measured == pytest.approx(weight, rel=1e-3)
    assert delay == pytest.approx(rc / 6, rel=2e-3)


def test_lumped_pole_reads_its_time_constant():
    tau = 15e-9
    start, stop = 1e-6, 2e-6
    time = simulator_grid(start, stop, 1e-11)
    current = 1e-6 + 2e-6 * np.where(time > start, 1 - np.exp(-(time - start) / tau), 0.0)
    weight, delay = measure.step_weight_and_delay(time, current, start, stop, 0.2e-6)
    assert weight == pytest.approx(2e-6, rel=1e-4)
    assert delay == pytest.approx(tau, rel=1e-3)


def test_slot_too_short_for_the_line_fails():
    rc = 2.0e-6
    start, stop = 1.0e-6, 2.0e-6
    time = simulator_grid(start, stop, 1e-10)
    current = line_current(time, start, 0.0, 1e-6, rc)
    with pytest.raises(measure.MeasurementError, match="not settled"):
        measure.step_weight_and_delay(time, current, start, stop, 0.2e-6)


def test_truncated_or_garbled_trace_fails():
    start, stop = 1e-6, 2e-6
    time = simulator_grid(start, stop, 1e-11)
    current = np.where(time > start, 1e-6, 0.0)
    keep = time < 1.5e-6
    with pytest.raises(measure.MeasurementError, match="covers"):
        measure.step_weight_and_delay(time[keep], current[keep], start, stop, 0.2e-6)
    broken = current.copy()
    broken[300] = np.nan
    with pytest.raises(measure.MeasurementError, match="non-finite"):
        measure.step_weight_and_delay(time, broken, start, stop, 0.2e-6)
    with pytest.raises(measure.MeasurementError, match="no step"):
        measure.step_weight_and_delay(time, np.zeros_like(time), start, stop, 0.2e-6)
