"""Loop filter of the FIR-feedback CIFF-B modulator: NTF, path fit and component values."""

import argparse
import math
import re
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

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

LINE_TERMS = 200
LINE_EARLY = 0.01


def ramp(t):
    return np.clip(t, 0.0, 1.0)


def ramp2(t):
    t = np.asarray(t, float)
    return np.where(t <= 0, 0.0, np.where(t < 1, 0.5 * t * t, t - 0.5))


def line_charge(x, delay):
    """Charge through a distributed RC line into a virtual ground, x clocks
    after a unit step of its drive, per unit of final current. The line's
    delay is RC/6, so once settled the charge is x - delay."""
    x = np.asarray(x, float)
    if delay <= 0:
        return np.maximum(x, 0.0)
    rc = 6.0 * delay
    age = np.maximum(x, 0.0) / rc
    rates = (np.arange(1, LINE_TERMS + 1) * np.pi) ** 2
    modes = np.exp(-np.multiply.outer(age, rates))
    signs = (-1.0) ** np.arange(1, LINE_TERMS + 1)
    charge = rc * (age - 1 / 6 - 2 * modes @ (signs / rates))
    # the series converges slowly at first, where the far end has not yet moved
    return np.where(age < LINE_EARLY, 0.0, charge)


def line_charge2(x, delay):
    """Time integral of line_charge from the step."""
    x = np.asarray(x, float)
    if delay <= 0:
        return 0.5 * np.maximum(x, 0.0) ** 2
    rc = 6.0 * delay
    age = np.maximum(x, 0.0) / rc
    rates = (np.arange(1, LINE_TERMS + 1) * np.pi) ** 2
    modes = np.exp(-np.multiply.outer(age, rates))
    signs = (-1.0) ** np.arange(1, LINE_TERMS + 1)
    charge = rc * rc * (0.5 * age * age - age / 6 + 7 / 360 + 2 * modes @ (signs / rates ** 2))
    return np.where(age < LINE_EARLY, 0.0, charge)


def lumped_charge(x, lag):
    """Charge through a lumped RC into a virtual ground, x clocks after a
    unit step of its drive, per unit of final charge."""
    x = np.asarray(x, float)
    if lag <= 0:
        return (x >= 0).astype(float)
    return np.where(x > 0, -np.expm1(-np.maximum(x, 0.0) / lag), 0.0)


def pulse_charge(t, delay):
    """Charge of a one-clock pulse starting at t = 0 through a line."""
    if delay <= 0:
        return ramp(t)
    return line_charge(t, delay) - line_charge(np.asarray(t) - 1.0, delay)


def pulse_charge2(t, delay):
    if delay <= 0:
        return ramp2(t)
    return line_charge2(t, delay) - line_charge2(np.asarray(t) - 1.0, delay)


@dataclass
class Delays:
    """Line delays in clocks: one for every main tap, one each compensating
    tap, and the time constant of Cd's series resistor."""
    main: float = 0.0
    comp: np.ndarray = None
    direct: float = 0.0

    def __post_init__(self):
        comp = np.zeros(TAPS) if self.comp is None else np.asarray(self.comp, float)
        if comp.shape != (TAPS,) or np.any(comp < 0) or self.main < 0 or self.direct < 0:
            raise ValueError("delays must be non-negative, one a compensating tap")
        self.comp = comp

    def any(self):
        return self.main > 0 or self.direct > 0 or bool(np.any(self.comp > 0))

    def slowest_mode(self):
        """Decay of the slowest line or Cd mode over one clock."""
        longest = max(self.main, float(np.max(self.comp)))
        line = math.exp(-np.pi ** 2 / (6 * longest)) if longest > 0 else 0.0
        return max(line, math.exp(-1.0 / self.direct) if self.direct > 0 else 0.0)


NO_DELAYS = Delays()


def response_length(delays, floor=1e-15):
    """Samples until every line has settled to floor."""
    mode = delays.slowest_mode()
    tail = 0 if mode == 0 else int(math.ceil(math.log(floor) / math.log(mode)))
    return TAPS + 6 + tail


def path_matrix(length, taps=TAPS, delays=NO_DELAYS):
    """Columns: double integral of the main FIR, its single integral, one
    single integral a compensating tap, and the direct term, sampled at n = 0..length-1.
    Tap k drives from (n + 1/2 + k) T and reaches the integrator through its line."""
    n = np.arange(length)[:, None]
    k = np.arange(taps)[None, :]
    delayed = n - 0.5 - k
    double = pulse_charge2(delayed, delays.main).mean(axis=1)
    single = pulse_charge(delayed, delays.main).mean(axis=1)
    compensating = np.column_stack([pulse_charge(delayed[:, tap], delays.comp[tap]) for tap in range(taps)])
    direct = lumped_charge(n[:, 0] - 0.5, delays.direct) - lumped_charge(n[:, 0] - 1.5, delays.direct)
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


def fit_loop(denominator, k1ff, taps=TAPS):
    """Match the sampled loop exactly for a chosen feedforward k1*Cff/C2.
    Paths settle by n = taps + 1, so matching n = 1..taps+1 and the slope
    fixes the rest. One tap is the NRZ loop of the same NTF."""
    length = taps + 2
    target = target_response(denominator, length)
    paths = path_matrix(length, taps)
    slope = np.sum(denominator)
    rows = paths[1:, :]
    rhs = target[1:] - slope * rows[:, 0] - k1ff * rows[:, 1]
    unknowns = rows[:, 2:]
    solution, *_ = np.linalg.lstsq(unknowns, rhs, rcond=None)
    residual = unknowns @ solution - rhs
    if np.max(np.abs(residual)) > 1e-9:
        raise ValueError("loop fit is inexact")
    return Coefficients(slope, k1ff, solution[:taps], solution[taps])


def loop_numerator(coefficients, gain=1.0, delays=NO_DELAYS):
    """(1 - z^-1)^2 L(z) for integrator gains scaled by gain, cut where every line has settled."""
    length = response_length(delays)
    paths = path_matrix(length, delays=delays)
    c = coefficients
    weights = np.concatenate([[c.k1k2 * gain ** 2, c.k1ff * gain], c.comp * gain, [c.direct]])
    response = paths @ weights
    second_difference = np.convolve(response, [1.0, -2.0, 1.0])[:length]
    return second_difference


def line_modes(delays, floor=1e-12):
    """Per-clock decay of every line mode above floor, main taps once."""
    modes = []
    for delay in [delays.main, *delays.comp]:
        rc = 6.0 * delay
        n = 1
        while rc > 0 and math.exp(-(n * np.pi) ** 2 / rc) > floor:
            modes.append(math.exp(-(n * np.pi) ** 2 / rc))
            n += 1
    if delays.direct > 0 and math.exp(-1.0 / delays.direct) > floor:
        modes.append(math.exp(-1.0 / delays.direct))
    return modes


def largest_pole(coefficients, gain=1.0, delays=NO_DELAYS):
    """Largest NTF pole. A line's tail is a sum of decaying modes, so we
    multiply them out of L(z) and the characteristic polynomial stays short
    and exact instead of carrying a long truncated tail."""
    numerator = loop_numerator(coefficients, gain, delays)
    modes = np.poly(line_modes(delays)) if delays.any() else np.ones(1)
    denominator = np.convolve(numerator, modes)
    denominator[:len(modes) + 2] += np.convolve([1.0, -2.0, 1.0], modes)
    scale = np.max(np.abs(denominator))
    significant = np.nonzero(np.abs(denominator) > 1e-12 * scale)[0]
    denominator = denominator[:significant[-1] + 1]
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
    delays: Delays = field(default_factory=Delays)

    def scaled(self, gain):
        return replace(self, gain=gain)

    def delayed(self, delays):
        return replace(self, delays=delays)


def loop_from_fit(coefficients, k1, y2_scale):
    c = coefficients
    k2 = c.k1k2 / k1 * y2_scale
    comp = c.comp * y2_scale
    return Loop(k1=k1, k2=k2, cff=c.k1ff / k1 * y2_scale, comp=comp,
                rff=float(np.sum(comp)), direct=c.direct * y2_scale)


def bit_responses(loop, length):
    """y1 and y2 at n = 0..length-1 for a unit bit decided at n = 0."""
    g = loop.gain
    paths = path_matrix(length, delays=loop.delays)
    k1 = g * loop.k1
    weights = np.concatenate([[k1 * g * loop.k2, loop.cff * k1], g * loop.comp, [loop.direct]])
    return k1 * paths[:, 1], paths @ weights


def input_responses(loop, length):
    """y1 and y2 for a unit input held from n = 0 to n = 1."""
    g = loop.gain
    n = np.arange(length)
    k1 = g * loop.k1
    return k1 * ramp(n), k1 * g * loop.k2 * ramp2(n) + (loop.cff * k1 + g * loop.rff) * ramp(n)


def reset_responses(loop, history, first_level, length):
    """y1 and y2 at n = 0..length-1 after the reset release at n = -1/2.
    Tap k holds history[k] until T/2, then the reset word shifts through it
    (history[k - i] from (i - 1/2) T) until the first bit arrives. The first
    input level acts on the half clock before the first decision."""
    g = loop.gain
    k1 = g * loop.k1
    n = np.arange(length)
    since = n + 0.5

    def charges(tap, delay):
        held = history[tap] * (since - line_charge(n - 0.5, delay))
        held2 = history[tap] * (0.5 * since ** 2 - line_charge2(n - 0.5, delay))
        for shift in range(1, tap + 1):
            held = held + history[tap - shift] * pulse_charge(n - shift + 0.5, delay)
            held2 = held2 + history[tap - shift] * pulse_charge2(n - shift + 0.5, delay)
        return held, held2

    main = np.zeros(length)
    main2 = np.zeros(length)
    comp = np.zeros(length)
    for tap in range(TAPS):
        single, double = charges(tap, loop.delays.main)
        main += single / TAPS
        main2 += double / TAPS
        comp += loop.comp[tap] * charges(tap, loop.delays.comp[tap])[0]

    y1 = k1 * (0.5 * first_level - main)
    y2 = (k1 * g * loop.k2 * ((0.125 + 0.5 * n) * first_level - main2) + loop.cff * y1
          + g * (0.5 * loop.rff * first_level - comp)
          + loop.direct * history[0] * lumped_charge(n - 0.5, loop.delays.direct))
    return y1, y2


def differences(sequence, order, length):
    """order-th backward difference of a sequence that starts from zero, cut to length."""
    result = np.asarray(sequence, float)
    for _ in range(order):
        result = np.diff(result, prepend=0.0)
    if len(result) < length:
        result = np.concatenate([result, np.zeros(length - len(result))])
    return result[:length]


def simulate(loop, u, start=None):
    """The sampled loop, exactly, from its pulse responses: y1 and y2 at each
    decision are sums of bit, input and reset responses, and their first and
    second differences are short, so two running sums carry them.
    The input is held over each clock. Returns bits, and y1 and y2 (FS units)
    sampled at every rising edge. The default start is the reset word,
    q[0] = 0, q[1] = 1 and so on, released just after a falling edge as in
    the benches."""
    u = np.asarray(u, float)
    count = len(u)
    history = np.array([-1.0, 1.0] * (TAPS // 2)) if start is None else np.array(start, float)
    length = response_length(loop.delays)

    bit1, bit2 = bit_responses(loop, length)
    step1, step2 = input_responses(loop, length)
    reset1, reset2 = reset_responses(loop, history, u[0], length)
    if max(abs(reset1[-1] - reset1[-2]), abs(reset2[-1] - 2 * reset2[-2] + reset2[-3])) > 1e-12:
        raise ValueError("reset response has not settled within the response length")

    # input and reset drive, as first and second differences of y1 and y2
    drive1 = np.convolve(u, differences(step1, 1, length))[:count] + differences(reset1, 1, count)
    drive2 = np.convolve(u, differences(step2, 2, length))[:count] + differences(reset2, 2, count)

    # bit feedback, newest bit last to match the history slice below
    feedback = np.vstack([differences(bit1, 1, length)[1:], differences(bit2, 2, length)[1:]])[:, ::-1].copy()
    taps = length - 1
    bits = np.zeros(count + taps)
    y1_trace = np.empty(count)
    y2_trace = np.empty(count)
    y1 = slope2 = y2 = 0.0
    for n in range(count):
        change1, change2 = feedback @ bits[n:n + taps]
        y1 += drive1[n] - change1
        slope2 += drive2[n] - change2
        y2 += slope2
        bits[n + taps] = 1.0 if y2 >= 0 else -1.0
        y1_trace[n] = y1
        y2_trace[n] = y2
    return bits[taps:], y1_trace, y2_trace


def tone(amplitude_db, count, target_hz=997.0, phase=0.0):
    cycles = measure.coherent_cycles(count, FS_HZ, target_hz)
    n = np.arange(count)
    amplitude = 10 ** (amplitude_db / 20)
    return amplitude * np.sin(2 * np.pi * cycles * (n + 0.5) / count + phase), cycles


def record_sqnr(loop, phase=0.0, count=1 << 16, amplitude_db=-3.0, settle=2048):
    u_record, cycles = tone(amplitude_db, count, phase=phase)
    bits, _, _ = simulate(loop, np.concatenate([u_record[-settle:], u_record]))
    return measure.sndr_db(bits[settle:], cycles, OSR)


def sqnr(loop, count=1 << 16, amplitude_db=-3.0, settle=2048, phases=1):
    """SQNR of one record, or the power mean over records whose tone starts
    at evenly spread phases. One record scatters by about 1 dB with the phase."""
    noise = [10 ** (-record_sqnr(loop, phase, count, amplitude_db, settle) / 10)
             for phase in np.arange(phases) * 2 * np.pi / phases]
    return float(-10 * np.log10(np.mean(noise)))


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


# measured delays

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_figures(paths):
    """Every 'name = value' line of the given files, as printed by the bench posts."""
    figures = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise ValueError(f"{path}: no such file")
        for text in path.read_text().splitlines():
            match = FIGURE.match(text)
            if not match:
                continue
            name, word = match.groups()
            try:
                value = float(word)
            except ValueError:
                raise ValueError(f"{path}: {name} is not a number: {word!r}") from None
            if name in figures and figures[name] != value:
                raise ValueError(f"{path}: {name} given twice")
            figures[name] = value
    return figures


def measured_delays(figures):
    """Main delay as the mean of the twelve main taps, each compensating
    tap's own, and the time constant of Cd's path, in clocks."""
    def needed(names):
        missing = [name for name in names if name not in figures]
        if missing:
            raise ValueError(f"delays missing: {', '.join(missing)}")
        values = np.array([figures[name] for name in names]) * 1e-9 / T
        if not np.all(np.isfinite(values)) or np.any(values < 0):
            raise ValueError(f"delays must be finite and not negative: {', '.join(names)}")
        return values

    main = needed([f"delay{tap}_ns" for tap in range(TAPS)])
    comp = needed([f"comp_delay{tap}_ns" for tap in range(TAPS - 1)])
    direct = needed(["cd_delay_ns"])
    return Delays(main=float(np.mean(main)), comp=np.append(comp, 0.0), direct=float(direct[0]))


PHASES = 8


def report_table(fit, loop, count, out):
    delays = loop.delays
    for level in (0.5, -0.5):
        _, y1, _ = simulate(loop, np.full(160, level))
        settle = measure.settle_clock(y1 * FULL_SCALE_V, 0.15)
        print(f"from reset at {level:+.1f} FS: y1 peak {np.max(np.abs(y1)) * FULL_SCALE_V:.3f} V, "
              f"within 0.15 V from clock {settle}", file=out)

    print(f"gain  pole_radius  sqnr_db({PHASES} phases)  y1_peak_v(+0.5,-0.5,-3dB)  y2_peak_v(+0.5,-0.5,-3dB)", file=out)
    for gain in (0.81, 0.9, 1.0, 1.1, 1.25):
        scaled = loop.scaled(gain)
        radius = largest_pole(fit, gain, delays)
        snr = sqnr(scaled, count, phases=PHASES)
        u_tone, _ = tone(-3.0, 4096)
        swings = [peaks(scaled, np.full(2048, level)) for level in (0.5, -0.5)]
        swings.append(peaks(scaled, u_tone))
        y1 = ", ".join(f"{s[0] * FULL_SCALE_V:.3f}" for s in swings)
        y2 = ", ".join(f"{s[1] * FULL_SCALE_V:.3f}" for s in swings)
        print(f"{gain:4.2f}  {radius:11.4f}  {snr:17.2f}  {y1:26s}  {y2}", file=out)


def report(out=sys.stdout, count=1 << 16, delays=None):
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

    print("ideal lines:", file=out)
    report_table(fit, loop, count, out)
    if delays is not None:
        print(f"measured lines, delays in clocks: main {delays.main:.4f}, Cd {delays.direct:.4f}, compensating "
              + " ".join(f"{delay:.4f}" for delay in delays.comp[:TAPS - 1]), file=out)
        report_table(fit, loop.delayed(delays), count, out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--points", type=int, default=1 << 16, help="samples in each SQNR record")
    parser.add_argument("--figures", nargs="+", metavar="FILE",
                        help="outputs of the taps and comp_dac posts, for the measured line delays")
    args = parser.parse_args(argv)
    delays = None
    if args.figures:
        try:
            delays = measured_delays(read_figures(args.figures))
        except ValueError as error:
            print(f"loop: {error}", file=sys.stderr)
            return 1
    report(count=args.points, delays=delays)
    return 0


if __name__ == "__main__":
    sys.exit(main())
