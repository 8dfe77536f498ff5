"""Measurements on bitstreams and tap weights."""

import math

import numpy as np

CLOCKS = 160
WINDOW = 128


class MeasurementError(ValueError):
    pass


# bitstream mean

def triangular_window(length=WINDOW):
    index = np.arange(length)
    weights = np.minimum(index + 1, length - index).astype(float)
    return weights / weights.sum()


def as_levels(bits):
    """0/1 bits as -1/+1 levels; anything else is refused."""
    bits = np.asarray(bits)
    if bits.ndim != 1:
        raise MeasurementError("bitstream must be one-dimensional")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasurementError("bitstream holds values other than 0 and 1")
    return 2.0 * bits - 1.0


def window_mean(bits, clocks=CLOCKS, window=WINDOW):
    """Triangular-window mean, in FS, of the last `window` of exactly `clocks` bits."""
    levels = as_levels(bits)
    if len(levels) != clocks:
        raise MeasurementError(f"bitstream has {len(levels)} clocks, expected {clocks}")
    return float(np.dot(triangular_window(window), levels[clocks - window:]))


def mean_error_fs(bits, vin_fs, clocks=CLOCKS, window=WINDOW):
    """|windowed mean - input| in FS."""
    return abs(window_mean(bits, clocks, window) - vin_fs)


def check_toggles(bits):
    """A modulator that never toggles is dead, whatever its mean says."""
    levels = as_levels(bits)
    if len(levels) < 2 or np.all(levels == levels[0]):
        raise MeasurementError("bitstream never toggles")


def settle_clock(samples, band):
    """First clock (counted from 1) from which |samples| stays within band."""
    samples = np.asarray(samples, float)
    if samples.ndim != 1 or len(samples) == 0:
        raise MeasurementError("no samples to settle")
    outside = np.nonzero(np.abs(samples) > band)[0]
    return int(outside[-1] + 2) if len(outside) else 1


# spectrum

def coherent_cycles(count, sample_rate, target_hz):
    """Odd cycle count (so prime to a power-of-two record) nearest the target."""
    cycles = int(round(target_hz * count / sample_rate))
    if cycles % 2 == 0:
        below, above = cycles - 1, cycles + 1
        cycles = below if abs(below - target_hz * count / sample_rate) <= abs(above - target_hz * count / sample_rate) else above
    return max(cycles, 1)


def periodic_hann(count):
    """Hann window of period `count`. numpy.hanning is the symmetric window, whose
    leakage reads a clean coherent tone on 2048 points as about 74 dB."""
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)


def sndr_db(samples, cycles, osr, signal_bins=1, dc_bins=2):
    """SNDR of a coherent tone at bin `cycles`, in the band up to count/(2 osr).
    A Hann window keeps shaped out-of-band noise from leaking into the band."""
    samples = np.asarray(samples, float)
    count = len(samples)
    if count < 64:
        raise MeasurementError("record too short for a spectrum")
    if not np.all(np.isfinite(samples)):
        raise MeasurementError("record holds non-finite samples")
    band = count // (2 * osr)
    if not (dc_bins < cycles - signal_bins and cycles + signal_bins < band):
        raise MeasurementError("tone is not inside the band")
    window = periodic_hann(count)
    spectrum = np.abs(np.fft.rfft((samples - samples.mean()) * window)) ** 2
    signal_slice = slice(cycles - signal_bins, cycles + signal_bins + 1)
    signal = spectrum[signal_slice].sum()
    in_band = spectrum[dc_bins + 1:band + 1].copy()
    in_band[signal_slice.start - dc_bins - 1:signal_slice.stop - dc_bins - 1] = 0.0
    noise = in_band.sum()
    if noise <= 0 or signal <= 0:
        raise MeasurementError("no signal or no noise in the band")
    return 10 * math.log10(signal / noise)


# FIR attenuation

def null_response_db(weights, taps=12, nulls=range(1, 7), delays=None):
    """|H(k fs/taps)| / |H(0)| in dB for each k, from tap weights and, if
    given, each tap's delay in clocks."""
    weights = np.asarray(weights, float)
    if weights.ndim != 1 or len(weights) != taps:
        raise MeasurementError(f"expected {taps} tap weights, got shape {weights.shape}")
    if not np.all(np.isfinite(weights)) or np.any(weights <= 0):
        raise MeasurementError("tap weights must be finite and positive")
    delays = np.zeros(taps) if delays is None else np.asarray(delays, float)
    if delays.shape != (taps,) or not np.all(np.isfinite(delays)):
        raise MeasurementError(f"expected {taps} finite tap delays, got shape {delays.shape}")
    time = np.arange(taps) + delays
    dc = abs(weights.sum())
    result = []
    for k in nulls:
        response = abs(np.sum(weights * np.exp(-2j * np.pi * k * time / taps)))
        result.append(20 * math.log10(max(response, 1e-300) / dc))
    return result


def least_attenuation_db(responses_db):
    """The worst null: the smallest attenuation, as a positive figure."""
    responses_db = list(responses_db)
    if not responses_db:
        raise MeasurementError("no null responses")
    return -max(responses_db)


def fir_attenuation_db(weights, taps=12, delays=None):
    return least_attenuation_db(null_response_db(weights, taps, delays=delays))


def largest(values):
    """Worst case of a figure where larger is worse."""
    values = list(values)
    if not values:
        raise MeasurementError("no values")
    return max(values)


# tap weight and delay

SETTLED = 1e-3


def window_average(time, signal, start, stop):
    """Time average of a piecewise-linear trace over [start, stop]."""
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(points, time, signal)
    return float(np.trapezoid(values, points) / (stop - start))


def step_weight_and_delay(time, current, start, stop, window):
    """Weight and delay of a current step at `start`, by charge integration.

    The weight is the settled change of current. The delay is the integral of
    1 - (i - i_before) / weight from `start` to `stop`, so a distributed RC
    line reads RC/6 and a single RC pole reads its time constant. The current
    must be flat to SETTLED of the weight over `window` before the step and
    before `stop`, or the slot is too short for the tap."""
    time = np.asarray(time, float)
    current = np.asarray(current, float)
    if time.ndim != 1 or current.shape != time.shape or len(time) < 4:
        raise MeasurementError("trace must be two equal one-dimensional arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise MeasurementError("trace holds non-finite values")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("trace time does not increase")
    if not 0 < window < stop - start:
        raise MeasurementError("settling window must be shorter than the slot")
    span = 1e-9 * (time[-1] - time[0])
    if start - window < time[0] - span or stop > time[-1] + span:
        raise MeasurementError(f"trace covers {time[0]:.4g} to {time[-1]:.4g} s, "
                               f"the step needs {start - window:.4g} to {stop:.4g} s")

    before = window_average(time, current, start - window, start)
    after = window_average(time, current, stop - window, stop)
    weight = after - before
    if weight == 0:
        raise MeasurementError(f"no step at {start:.4g} s")

    # both levels must be flat, or the tail left outside the slot is unknown
    for level, low, high in ((before, start - window, start), (after, stop - window, stop)):
        inside = (time >= low) & (time <= high)
        points = np.concatenate([np.interp([low, high], time, current), current[inside]])
        if np.max(np.abs(points - level)) > SETTLED * abs(weight):
            raise MeasurementError(f"current not settled between {low:.4g} and {high:.4g} s")

    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    shortfall = 1.0 - (np.interp(points, time, current) - before) / weight
    return weight, float(np.trapezoid(shortfall, points))
