"""Driver of the real-number modulator model, built by Verilator from model/."""

import argparse
import hashlib
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from firdac import loop as loop_design
from firdac import measure, waveform
from firdac.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "model"
BINARY = BUILD / "firdac_model"
STAMP = BUILD / "sources.sha256"

TAPS = 12
COMP_TAPS = 11
STEPS_PER_CLOCK = 8

# The bench's rst_n rises 5 ns after the falling edge at 0.5 T, and the
# digital block's two-flop synchroniser releases the loop on the second
# falling edge after it (2.5 T), which the integrators' reset switches follow
# SYNC_DELAY_S later.
RESET_S = 0.5
RESET_DELAY_S = 5e-9
SYNC_DELAY_S = 5e-9

# chop divisors: off, fch = fs/24 and fs/20
CHOP_OFF = 0
CHOP_FS24 = 24
CHOP_FS20 = 20

# The digital block releases its chop divider on the rising edge of clock 1
# and passes chop_en through two more flops on the rising edge, so the
# divider counts its first half period from clock 3 and the first chop edge
# comes at clock N/2 + 3.
CHOP_START_CLOCKS = 3

NAMES = (
    ["rin_ohm", "c1_f", "rff_ohm", "r2_ohm", "cff_f", "c2_f", "int1_reset_ohm", "int2_reset_ohm",
     "int1_gain_db", "int2_gain_db", "int1_ugb_hz", "int2_ugb_hz", "int1_pm_deg", "int2_pm_deg",
     "int1_swing_v", "int2_swing_v", "int1_offset_v", "int1_noise_white_v2hz", "int1_noise_corner_hz",
     "comparator_offset_v", "comparator_delay_s",
     "int1_chop_charge_rise_c", "int1_chop_charge_fall_c", "chop_delay_s"]
    + [f"main_weight{k}_a" for k in range(TAPS)]
    + [f"main_delay{k}_s" for k in range(TAPS)]
    + [f"main_fall_delay{k}_s" for k in range(TAPS)]
    + [f"comp_weight{k}_a" for k in range(COMP_TAPS)]
    + [f"comp_delay{k}_s" for k in range(COMP_TAPS)]
    + [f"comp_fall_delay{k}_s" for k in range(COMP_TAPS)]
    + ["cd_charge_c", "cd_delay_s", "clock_hz", "full_scale_v"]
)

POSITIVE = ["rin_ohm", "c1_f", "rff_ohm", "r2_ohm", "c2_f", "int1_ugb_hz", "int2_ugb_hz",
            "int1_swing_v", "int2_swing_v", "clock_hz", "full_scale_v"]
NOT_NEGATIVE = (["cff_f", "int1_reset_ohm", "int2_reset_ohm", "int1_noise_white_v2hz", "int1_noise_corner_hz", "comparator_delay_s", "cd_delay_s",
                 "chop_delay_s"]
                + [f"main_delay{k}_s" for k in range(TAPS)] + [f"main_fall_delay{k}_s" for k in range(TAPS)]
                + [f"comp_delay{k}_s" for k in range(COMP_TAPS)]
                + [f"comp_fall_delay{k}_s" for k in range(COMP_TAPS)])

# SNDR record
TONE_DBFS = -3.0
TONE_HZ = 997.0
RECORD = 1 << 16
SETTLE = 4096
SEEDS = tuple(range(1, 9))
WORKERS = 2


class ModelError(RuntimeError):
    pass


# parameters

def check_params(params):
    """Every name present once, finite, and physically possible."""
    missing = [name for name in NAMES if name not in params]
    unknown = [name for name in params if name not in NAMES]
    if missing:
        raise MeasurementError(f"model parameters lack {', '.join(missing)}")
    if unknown:
        raise MeasurementError(f"unknown model parameters {', '.join(unknown)}")
    for name in NAMES:
        value = params[name]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasurementError(f"model parameter {name} is not a finite number: {value!r}")
    for name in POSITIVE:
        if params[name] <= 0:
            raise MeasurementError(f"model parameter {name} must be positive, not {params[name]}")
    for name in NOT_NEGATIVE:
        if params[name] < 0:
            raise MeasurementError(f"model parameter {name} must not be negative, not {params[name]}")
    for stage in ("int1", "int2"):
        if not 0 < params[f"{stage}_pm_deg"] < 180:
            raise MeasurementError(f"{stage}_pm_deg must lie between 0 and 180 degrees")
    if not params["chop_delay_s"] < 0.5 / params["clock_hz"]:
        raise MeasurementError(f"chop_delay_s of {params['chop_delay_s']:.4g} s passes the falling edge")
    return params


# The OTAs' compensation zero can lift a measured margin past 90 degrees
# (INT2 at slow_cold), which two poles cannot show. We place the second pole
# from at most this margin, which puts it far past the unity-gain frequency.
PLACED_PM_CEILING_DEG = 89.5


def placed_value(name, value):
    if name.endswith("_pm_deg"):
        return min(value, PLACED_PM_CEILING_DEG)
    return value


def read_params(path):
    values = waveform.read_values(path)
    try:
        return check_params({name: float(value) for name, value in values.items()})
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None


def write_params(params, path, comment="model parameters"):
    check_params(params)
    lines = [f"* {comment}"] + [f"{name} = {params[name]:.10g}" for name in NAMES]
    Path(path).write_text("\n".join(lines) + "\n")


# the ideal FIR loop and its NRZ counterpart

IDEAL_GAIN_DB = 200.0
IDEAL_UGB_HZ = 1e12
IDEAL_PM_DEG = 80.0
IDEAL_SWING_V = 1e3

# The chop switches move some ns after the rising edge: the chopped modulator
# run at typ puts their edges 6.3 to 7.2 ns after it, and we take the middle
# at every corner until the extraction times the chop driver itself.
DEFAULT_CHOP_DELAY_S = 6.8e-9


def ideal_params(loop="fir"):
    """The loop script's design with ideal lines, integrators of very large
    gain and bandwidth that never clip, and no noise, offset or delay."""
    if loop == "nrz":
        return nrz_params(ideal_params("fir"))
    if loop != "fir":
        raise ValueError(f"loop must be 'fir' or 'nrz', not {loop!r}")

    _, _, design, _ = loop_design.design()
    values = loop_design.components(design, loop_design.C1, loop_design.C2)
    full_scale = loop_design.FULL_SCALE_V
    params = {
        "rin_ohm": values["Rin"], "c1_f": values["C1"], "rff_ohm": values["Rff"],
        "r2_ohm": values["R2"], "cff_f": values["Cff"], "c2_f": values["C2"],
        "int1_reset_ohm": 0.0, "int2_reset_ohm": 0.0,
        "int1_offset_v": 0.0, "int1_noise_white_v2hz": 0.0, "int1_noise_corner_hz": 0.0,
        "comparator_offset_v": 0.0, "comparator_delay_s": 0.0,
        "int1_chop_charge_rise_c": 0.0, "int1_chop_charge_fall_c": 0.0, "chop_delay_s": DEFAULT_CHOP_DELAY_S,
        "cd_charge_c": -2.0 * values["Cd"] * full_scale, "cd_delay_s": 0.0,
        "clock_hz": loop_design.FS_HZ, "full_scale_v": full_scale,
    }
    for stage in ("int1", "int2"):
        params.update({f"{stage}_gain_db": IDEAL_GAIN_DB, f"{stage}_ugb_hz": IDEAL_UGB_HZ,
                       f"{stage}_pm_deg": IDEAL_PM_DEG, f"{stage}_swing_v": IDEAL_SWING_V})
    for k in range(TAPS):
        params[f"main_weight{k}_a"] = -2.0 * full_scale / values["main_tap"]
        params[f"main_delay{k}_s"] = 0.0
        params[f"main_fall_delay{k}_s"] = 0.0
    for k in range(COMP_TAPS):
        resistor, sign = values["Rcomp"][k], values["comp_sign"][k]
        params[f"comp_weight{k}_a"] = -2.0 * full_scale * sign / resistor
        params[f"comp_delay{k}_s"] = 0.0
        params[f"comp_fall_delay{k}_s"] = 0.0
    return check_params(params)


def nrz_params(params):
    """The NRZ loop of the same NTF on the same integrators: one main tap of
    the summed main weight (every main string driven by q[0], so the mean main
    delay of each edge), and the compensating tap 0, Cd and Rff refitted. The
    half clock from decision to DAC update stays, so the direct term is still
    needed."""
    check_params(params)
    period = 1.0 / params["clock_hz"]
    full_scale = params["full_scale_v"]
    c2 = params["c2_f"]
    main = sum(params[f"main_weight{k}_a"] for k in range(TAPS))

    # measured gains in the loop script's units: FS and clocks
    k1 = -main * period / (2.0 * params["c1_f"] * full_scale)
    k2 = period / (params["r2_ohm"] * c2)
    denominator = loop_design.synthesize_ntf(2, loop_design.OSR, loop_design.H_INF)
    y2_scale = k1 * k2 / np.sum(denominator)
    fit = loop_design.fit_loop(denominator, k1 * params["cff_f"] / c2 / y2_scale, taps=1)
    comp = float(fit.comp[0]) * y2_scale
    direct = float(fit.direct) * y2_scale

    nrz = dict(params)
    for k in range(TAPS):
        nrz[f"main_weight{k}_a"] = main if k == 0 else 0.0
    for edge in ("delay", "fall_delay"):
        nrz[f"main_{edge}0_s"] = float(np.mean([params[f"main_{edge}{k}_s"] for k in range(TAPS)]))
        for k in range(1, TAPS):
            nrz[f"main_{edge}{k}_s"] = 0.0
    for k in range(COMP_TAPS):
        nrz[f"comp_weight{k}_a"] = -2.0 * full_scale * c2 * comp / period if k == 0 else 0.0
        if k:
            nrz[f"comp_delay{k}_s"] = 0.0
            nrz[f"comp_fall_delay{k}_s"] = 0.0
    nrz["cd_charge_c"] = -2.0 * c2 * full_scale * direct
    # Rff cancels the compensating DAC's DC at INT2, as in the FIR loop
    nrz["rff_ohm"] = period / (comp * c2)
    return check_params(nrz)


# the Verilated model

def model_sources():
    return sorted([*(ROOT / "model").glob("*.sv"), *(ROOT / "model").glob("*.cpp"), ROOT / "rtl" / "firdac_sr.sv"])


def binary():
    """The model binary, refused when missing or older than its sources."""
    if not BINARY.is_file() or not STAMP.is_file():
        raise ModelError(f"{BINARY} is not built: run 'make model-bin'")
    built = {}
    for line in STAMP.read_text().splitlines():
        digest, _, name = line.partition("  ")
        built[name.strip()] = digest
    current = {str(path.relative_to(ROOT)): hashlib.sha256(path.read_bytes()).hexdigest() for path in model_sources()}
    if built != current:
        changed = sorted(set(built.items()) ^ set(current.items()))
        names = sorted({name for name, _ in changed})
        raise ModelError(f"{BINARY} is stale ({', '.join(names)} changed): run 'make model-bin'")
    return BINARY


@dataclass
class Record:
    bits: np.ndarray
    y1: np.ndarray
    y2: np.ndarray


def settings_text(params, settings, forced=None):
    lines = [f"{name} {float(placed_value(name, params[name]))!r}" for name in NAMES]
    lines += [f"{name} {float(value)!r}" for name, value in settings.items()]
    lines += [f"force {int(clock)} {int(bit)}" for clock, bit in sorted((forced or {}).items())]
    return "\n".join(lines) + "\n"


def call(params, settings, arguments=(), forced=None):
    check_params(params)
    result = subprocess.run([str(binary()), *arguments], input=settings_text(params, settings, forced).encode(),
                            capture_output=True)
    if result.returncode != 0:
        message = result.stderr.decode(errors="replace").strip()
        raise ModelError(f"model run failed: {message or f'exit status {result.returncode}'}")
    return result.stdout


def synchronised_release(reset_s, period, delay_s=SYNC_DELAY_S):
    """The loop's release: the second falling edge, at (n + 1/2) T, strictly
    after the bench's rst_n rises at reset_s, and the delay to the switches."""
    if not (math.isfinite(reset_s) and reset_s >= 0):
        raise ValueError(f"the reset release must be a time after 0, not {reset_s!r}")
    first = math.floor(reset_s / period - 0.5) + 1
    return (first + 1.5) * period + delay_s


def chop_setting(chop, first_clock=None):
    """The chop divisor (0 off, or an even count of clocks a chop period) and
    the clock whose rising edge starts the first chop edge, by default that
    of the digital block."""
    if int(chop) != chop or chop < 0 or chop % 2:
        raise ValueError(f"chop must be 0 (off) or an even number of clocks, not {chop!r}")
    if first_clock is None:
        first_clock = int(chop) // 2 + CHOP_START_CLOCKS
    if int(first_clock) != first_clock or first_clock < 1:
        raise ValueError(f"the first chop clock must be a positive whole number, not {first_clock!r}")
    return int(chop), int(first_clock)


def run_settings(params, clocks, vin_fs=None, tone=None, seed=1, jitter_s=0.0, noise=True, from_reset=True,
                 steps_per_clock=STEPS_PER_CLOCK, edge_shift=None, chop=CHOP_OFF, chop_first_clock=None,
                 reset_s=None):
    if int(clocks) != clocks or clocks < 1:
        raise ValueError(f"clocks must be a positive whole number, not {clocks!r}")
    if int(seed) != seed or seed < 0:
        raise ValueError(f"seed must be a whole number, not {seed!r}")
    if not math.isfinite(jitter_s) or jitter_s < 0:
        raise ValueError(f"jitter must be finite and not negative, not {jitter_s!r}")
    period = 1.0 / params["clock_hz"]
    tone_fs, tone_hz, phase = 0.0, 0.0, 0.0
    if tone is not None:
        amplitude, cycles, record = tone[:3]
        phase = tone[3] if len(tone) > 3 else 0.0
        if record <= 0 or cycles <= 0:
            raise ValueError("tone needs a positive cycle count and record length")
        tone_fs, tone_hz = float(amplitude), cycles / (record * period)
    chop, chop_first_clock = chop_setting(chop, chop_first_clock)
    if reset_s is None:
        reset_s = RESET_S * period + RESET_DELAY_S
    release = synchronised_release(reset_s, period) if from_reset else 0.0

    # falling edge n lies at (n + 1/2) T, and the first decision is the first rise after the release
    shift_fall, shift_s = -1, 0.0
    if edge_shift is not None:
        clock, shift_s = edge_shift
        shift_fall = math.floor(release / period) + 1 + int(clock)
    return {
        "clocks": int(clocks), "seed": int(seed), "steps_per_clock": int(steps_per_clock),
        "jitter_s": float(jitter_s), "noise": 1 if noise else 0, "release_s": release,
        "dc_fs": float(vin_fs or 0.0), "tone_fs": tone_fs, "tone_hz": tone_hz, "tone_phase": float(phase),
        "shift_fall": shift_fall, "shift_s": float(shift_s),
        "chop": chop, "chop_first_clock": chop_first_clock,
    }


def run(params, clocks, vin_fs=None, tone=None, seed=1, jitter_s=0.0, noise=True, from_reset=True,
        steps_per_clock=STEPS_PER_CLOCK, edge_shift=None, forced=None, chop=CHOP_OFF, chop_first_clock=None,
        reset_s=None):
    """Decisions from the first rising edge after the synchronised reset
    release, with y1 and y2 in volts at each decision instant. tone is
    (amplitude_fs, cycles, record_clocks), optionally with a start phase in
    radians. edge_shift (clock, seconds) moves the falling edge that takes
    that clock's decision. forced maps clocks (from 1) to the bit that the
    register takes there in place of the comparator's. chop is the chop
    divisor (0 off, 24 for fs/24), and reset_s the time at which the bench's
    rst_n rises."""
    for clock, bit in (forced or {}).items():
        if int(clock) != clock or not 1 <= clock <= clocks or bit not in (0, 1):
            raise ValueError(f"cannot force clock {clock!r} to {bit!r}")
    settings = run_settings(params, clocks, vin_fs, tone, seed, jitter_s, noise, from_reset, steps_per_clock,
                            edge_shift, chop, chop_first_clock, reset_s)
    samples = np.frombuffer(call(params, settings, forced=forced), dtype=np.float64)
    if samples.size != 3 * clocks:
        raise ModelError(f"model returned {samples.size // 3} clocks, expected {clocks}")
    samples = samples.reshape(clocks, 3)
    return Record(bits=samples[:, 0].astype(np.int8), y1=samples[:, 1].copy(), y2=samples[:, 2].copy())


def ota_poles(params):
    """The two OTA poles (Hz) that the model places for each integrator."""
    settings = run_settings(params, 1)
    return parse_values(call(params, settings, ["--describe"]).decode())


def chop_edges(params, clocks, chop, chop_first_clock=None, jitter_s=0.0, seed=1):
    """Chop edges over a run from reset, as (clock, delay after its rising
    edge in seconds, chop sign after the edge) rows."""
    settings = run_settings(params, clocks, seed=seed, jitter_s=jitter_s, chop=chop,
                            chop_first_clock=chop_first_clock)
    rows = []
    for line in call(params, settings, ["--chop-edges"]).decode().splitlines():
        clock, delay, sign = line.split()
        rows.append((int(clock), float(delay), float(sign)))
    return rows


def parse_values(text):
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition("=")
        values[name.strip()] = float(value)
    return values


# SNDR

def tone_cycles(params):
    return measure.coherent_cycles(RECORD, params["clock_hz"], TONE_HZ)


# A loop that has latched up holds one bit for the whole record and carries
# no signal, so its SNDR is minus infinity. We report it as this floor, so
# that an unstable loop fails the SNDR rows on its figure instead of a crash.
LATCHED_SNDR_DB = -100.0


def record_sndr(params, seed, phase, jitter_s, chop=CHOP_OFF):
    cycles = tone_cycles(params)
    amplitude = 10 ** (TONE_DBFS / 20)
    record = run(params, SETTLE + RECORD, tone=(amplitude, cycles, RECORD, phase), seed=seed, jitter_s=jitter_s,
                 chop=chop)
    bits = record.bits[SETTLE:]
    if bits.size and np.all(bits == bits[0]):
        return LATCHED_SNDR_DB
    return measure.sndr_db(2.0 * bits - 1.0, cycles, loop_design.OSR)


def sndr_db(params, jitter_s=0.0, seeds=SEEDS, loop="fir", chop=CHOP_OFF):
    """SNDR at -3 dBFS and the coherent tone nearest 997 Hz, as the power mean
    over the seeds. Each seed draws its own jitter and noise and starts the
    tone at its own phase, spread evenly, because one record scatters by about
    1 dB with the phase."""
    if loop == "nrz":
        params = nrz_params(params)
    elif loop != "fir":
        raise ValueError(f"loop must be 'fir' or 'nrz', not {loop!r}")
    seeds = list(seeds)
    if not seeds:
        raise ValueError("no seeds")
    phases = [2 * np.pi * index / len(seeds) for index in range(len(seeds))]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        figures = list(pool.map(lambda pair: record_sndr(params, pair[0], pair[1], jitter_s, chop),
                                zip(seeds, phases)))
    return power_mean_db(figures)


def power_mean_db(figures):
    figures = np.asarray(figures, float)
    if figures.size == 0 or not np.all(np.isfinite(figures)):
        raise MeasurementError("no finite SNDR figures to average")
    return float(-10 * np.log10(np.mean(10 ** (-figures / 10))))


def figures(params, out=sys.stdout):
    fir = sndr_db(params)
    fir_1ns = sndr_db(params, jitter_s=1e-9)
    fir_2ns = sndr_db(params, jitter_s=2e-9)
    nrz_1ns = sndr_db(params, jitter_s=1e-9, loop="nrz")
    chopped = sndr_db(params, chop=CHOP_FS24)
    chopped_fs20 = sndr_db(params, chop=CHOP_FS20)
    values = {"sndr_db": fir, "sndr_jitter_1ns_db": fir_1ns, "sndr_jitter_2ns_db": fir_2ns,
              "nrz_penalty_db": fir_1ns - nrz_1ns, "sndr_chop_db": chopped, "sndr_chop_fs20_db": chopped_fs20}
    for name, value in values.items():
        print(f"{name} = {value:.2f}", file=out)
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    figures_command = commands.add_parser("figures", help="SNDR, jitter and NRZ figures of a parameter file")
    figures_command.add_argument("--params", required=True, help="parameter file, 'name = value' lines")
    args = parser.parse_args(argv)
    try:
        figures(read_params(args.params))
    except (MeasurementError, ModelError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
