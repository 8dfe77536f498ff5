"""Loop filter of the FIR-feedback CIFF-B modulator: NTF, path fit and component values."""

import argparse
import sys
from dataclasses import dataclass, replace

import numpy as np
from scipy.signal import lfilter

from firdac import measure

FS_HZ = 6.144e6
T = 1.0 / FS_HZ
OSR = 128
TAPS = 12
FULL_SCALE_V = 0.8
RU = 50e3


# prototype NTF

def synthesize_ntf(order=2, osr=OSR, h_inf=1.7, iterations=100):
    """Zeros at DC and maximally flat poles, with |NTF(-1)| = h_inf."""
    def poles_for(x):
        me2 = -0.5 * x ** (2.0 / order)
        w = (2 * np.arange(1, order + 1) - 1) * np.pi / order
        mb2 = 1 + me2 * np.exp(1j * w)
        p = mb2 - np.sqrt(mb2 ** 2 - 1)
        p = np.where(np.abs(p) > 1, 1 / p, p)
        return p

    def gain_at_nyquist(x):
        return float(np.abs(2.0 ** order / np.prod(1 + poles_for(x))))

    low, high = 1e-6, 1.0
    for _ in range(iterations):
        middle = 0.5 * (low + high)
        if gain_at_nyquist(middle) > h_inf:
            high = middle
        else:
            low = middle
    poles = poles_for(0.5 * (low + high))
    return np.real(np.poly(poles))


def target_response(denominator, length):
    """Impulse response of L(z) = 1/NTF - 1 = (D - (1 - z^-1)^2) / (1 - z^-1)^2."""
    numerator = np.array(denominator, float)
    numerator[:3] -= [1.0, -2.0, 1.0]
    impulse = np.zeros(length)
    impulse[0] = 1.0
    return lfilter(numerator, [1.0, -2.0, 1.0], impulse)


# sampled pulse responses of the paths

def ramp(t):
    return np.clip(t, 0.0, 1.0)


def ramp2(t):
    t = np.asarray(t, float)
    return np.where(t <= 0, 0.0, np.where(t < 1, 0.5 * t * t, t - 0.5))


def path_matrix(length, taps=TAPS):
    """Columns: double integral of the main FIR, its single integral, one
    single integral a compensating tap, and the direct term, sampled at n = 0..length-1.
    Tap k drives from (n + 1/2 + k) T."""
    n = np.arange(length)[:, None]
    k = np.arange(taps)[None, :]
    delayed = n - 0.5 - k
    double = ramp2(delayed).mean(axis=1)
    single = ramp(delayed).mean(axis=1)
    compensating = ramp(delayed)
    direct = ((n[:, 0] - 0.5 >= 0) & (n[:, 0] - 0.5 < 1)).astype(float)
    return np.column_stack([double, single, compensating, direct])


@dataclass
class Coefficients:
    """Loop coefficients normalised to T and full scale, before the y2 scale."""
    k1k2: float
    k1ff: float
    comp: np.ndarray
    direct: float

    def vector(self):
        return np.concatenate([[self.k1k2, self.k1ff], self.comp, [self.direct]])


def fit_loop(denominator, k1ff):
    """Match the sampled loop exactly for a chosen feedforward k1*Cff/C2.
    Paths settle by n = TAPS + 1, so matching n = 1..TAPS+1 and the slope
    fixes the rest."""
    length = TAPS + 2
    target = target_response(denominator, length)
    paths = path_matrix(length)
    slope = np.sum(denominator)
    rows = paths[1:, :]
    rhs = target[1:] - slope * rows[:, 0] - k1ff * rows[:, 1]
    unknowns = rows[:, 2:]
    solution, *_ = np.linalg.lstsq(unknowns, rhs, rcond=None)
    residual = unknowns @ solution - rhs
    if np.max(np.abs(residual)) > 1e-9:
        raise ValueError("loop fit is inexact")
    return Coefficients(slope, k1ff, solution[:TAPS], solution[TAPS])


def loop_numerator(coefficients, gain=1.0):
    """(1 - z^-1)^2 L(z) for integrator gains scaled by gain."""
    length = TAPS + 6
    paths = path_matrix(length)
    c = coefficients
    weights = np.concatenate([[c.k1k2 * gain ** 2, c.k1ff * gain], c.comp * gain, [c.direct]])
    response = paths @ weights
    second_difference = np.convolve(response, [1.0, -2.0, 1.0])[:length]
    return second_difference


def largest_pole(coefficients, gain=1.0):
    numerator = loop_numerator(coefficients, gain)
    denominator = numerator.copy()
    denominator[:3] += [1.0, -2.0, 1.0]
    denominator = np.trim_zeros(denominator, "b")
    return float(np.max(np.abs(np.roots(denominator))))


# time-domain loop

@dataclass
class Loop:
    k1: float
    k2: float
    cff: float          # Cff / C2
    comp: np.ndarray    # T / (Rck C2), signed
    rff: float          # T / (Rff C2)
    direct: float       # Cd / C2
    gain: float = 1.0

    def scaled(self, gain):
        return replace(self, gain=gain)


def loop_from_fit(coefficients, k1, y2_scale):
    c = coefficients
    k2 = c.k1k2 / k1 * y2_scale
    comp = c.comp * y2_scale
    return Loop(k1=k1, k2=k2, cff=c.k1ff / k1 * y2_scale, comp=comp,
                rff=float(np.sum(comp)), direct=c.direct * y2_scale)


def simulate(loop, u, start=None):
    """Exact state update over each clock; the input is held over the clock.
    Returns bits, and y1 and y2 (FS units) sampled at every rising edge.
    The default start is the reset word, q[0] = 0, q[1] = 1 and so on,
    released just after a falling edge as in the benches."""
    g = loop.gain
    k1, k2 = g * loop.k1, g * loop.k2
    comp = g * loop.comp
    rff = g * loop.rff
    cff, direct = loop.cff, loop.direct
    count = len(u)
    history = np.array([-1.0, 1.0] * (TAPS // 2)) if start is None else np.array(start, float)
    y1 = 0.0
    y2 = 0.0
    bits = np.empty(count)
    y1_trace = np.empty(count)
    y2_trace = np.empty(count)

    def half_clock(y1, y2, level):
        slope1 = k1 * (level - history.mean())
        half = 0.5
        y2 += (k2 * (y1 * half + 0.5 * slope1 * half * half) + cff * slope1 * half
               + (rff * level - np.dot(comp, history)) * half)
        return y1 + slope1 * half, y2

    # Reset clears C2 with tap 0 at its reset level, so Cd adds nothing until
    # tap 0 first moves. Reset is released half a clock before the first decision.
    y2 = direct * history[0]
    y1, y2 = half_clock(y1, y2, u[0])

    for n in range(count):
        sample = y2 - direct * history[0]
        bit = 1.0 if sample >= 0 else -1.0
        bits[n] = bit
        y1_trace[n] = y1
        y2_trace[n] = sample

        # the taps hold the previous word until the falling edge
        y1, y2 = half_clock(y1, y2, u[n])
        history = np.roll(history, 1)
        history[0] = bit
        y1, y2 = half_clock(y1, y2, u[n])
    return bits, y1_trace, y2_trace


def tone(amplitude_db, count, target_hz=997.0):
    cycles = measure.coherent_cycles(count, FS_HZ, target_hz)
    n = np.arange(count)
    amplitude = 10 ** (amplitude_db / 20)
    return amplitude * np.sin(2 * np.pi * cycles * (n + 0.5) / count), cycles


def sqnr(loop, count=1 << 16, amplitude_db=-3.0, settle=2048):
    u_record, cycles = tone(amplitude_db, count)
    bits, _, _ = simulate(loop, np.concatenate([u_record[-settle:], u_record]))
    return measure.sndr_db(bits[settle:], cycles, OSR)


def peaks(loop, u, skip=200):
    _, y1, y2 = simulate(loop, u)
    return float(np.max(np.abs(y1[skip:]))), float(np.max(np.abs(y2[skip:])))


# components

def components(loop, c1, c2):
    """Per-side values for Rin = Ru and the main taps at 12 Ru."""
    return {
        "Rin": RU,
        "main_tap": TAPS * RU,
        "C1": c1,
        "R2": T / (loop.k2 * c2),
        "C2": c2,
        "Cff": loop.cff * c2,
        "Rff": T / (loop.rff * c2),
        "Cd": loop.direct * c2,
        "Rcomp": [T / (abs(w) * c2) if w else float("inf") for w in loop.comp],
        "comp_sign": [int(np.sign(w)) for w in loop.comp],
    }


# design point

H_INF = 1.7
C1 = 6.5e-12
C2 = 8.0e-12
RFF = RU


def design():
    """Cff alone adds the same weight to every compensating tap, so we spend
    that freedom on nulling the last tap. The y2 scale then makes Rff = Ru."""
    denominator = synthesize_ntf(2, OSR, H_INF)
    free = fit_loop(denominator, 0.0)
    fit = fit_loop(denominator, free.comp[-1] * TAPS)
    fit.comp[-1] = 0.0
    k1 = T / (RU * C1)
    y2_scale = T / (RFF * C2) / np.sum(fit.comp)
    return denominator, fit, loop_from_fit(fit, k1, y2_scale), y2_scale


def report(out=sys.stdout, count=1 << 16):
    denominator, fit, loop, y2_scale = design()
    print(f"NTF denominator: {np.array2string(denominator, precision=4)}", file=out)
    print(f"k1*k2 = {fit.k1k2:.4f}  k1*Cff/C2 = {fit.k1ff:.4f}  direct = {fit.direct:.4f}", file=out)
    print("compensating weights: " + " ".join(f"{w:.4f}" for w in fit.comp)
          + f"  (sum {np.sum(fit.comp):.4f})", file=out)
    print(f"k1 = {loop.k1:.4f}  k2 = {loop.k2:.4f}  y2 scale {y2_scale:.4f}", file=out)

    values = components(loop, C1, C2)
    print("components per side:", file=out)
    for name in ("Rin", "main_tap", "C1", "R2", "C2", "Cff", "Rff", "Cd"):
        print(f"  {name:9s} {values[name]:.4g}", file=out)
    for index, (resistor, sign) in enumerate(zip(values["Rcomp"], values["comp_sign"])):
        print(f"  Rcomp{index:<4d} {resistor:.4g}  sign {sign:+d}", file=out)

    for level in (0.5, -0.5):
        _, y1, _ = simulate(loop, np.full(160, level))
        settle = measure.settle_clock(y1 * FULL_SCALE_V, 0.15)
        print(f"from reset at {level:+.1f} FS: y1 peak {np.max(np.abs(y1)) * FULL_SCALE_V:.3f} V, "
              f"within 0.15 V from clock {settle}", file=out)

    print("gain  pole_radius  sqnr_db  y1_peak_v(+0.5,-0.5,-3dB)  y2_peak_v(+0.5,-0.5,-3dB)", file=out)
    for gain in (0.81, 0.9, 1.0, 1.1, 1.25):
        scaled = loop.scaled(gain)
        radius = largest_pole(fit, gain)
        snr = sqnr(scaled, count)
        u_tone, _ = tone(-3.0, 4096)
        swings = [peaks(scaled, np.full(2048, level)) for level in (0.5, -0.5)]
        swings.append(peaks(scaled, u_tone))
        y1 = ", ".join(f"{s[0] * FULL_SCALE_V:.3f}" for s in swings)
        y2 = ", ".join(f"{s[1] * FULL_SCALE_V:.3f}" for s in swings)
        print(f"{gain:4.2f}  {radius:11.4f}  {snr:7.2f}  {y1:26s}  {y2}", file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--points", type=int, default=1 << 16, help="samples in each SQNR record")
    args = parser.parse_args(argv)
    report(count=args.points)
    return 0


if __name__ == "__main__":
    sys.exit(main())
