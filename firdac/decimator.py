"""Decimator bench: the ideal loop's bitstream through the RTL digital block, its words against an exact
sinc-cubed sum, the SNDR before and after, and the aliasing alone."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from firdac import logic, measure, model, png
from firdac.loop import FS_HZ, OSR
from firdac.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
STREAM = ROOT / "benches" / "firdac_digital_stream.sv"

RATIO = 32
ORDER = 3
FULL_SCALE = RATIO ** ORDER
WORDS = model.RECORD // RATIO
SEED = 1
COMMAND = "make decimate"

# The newest decision in a word is three rising edges older than its strobe, and the first three words
# after the release still hold the cleared state, so the first word flagged valid is the fourth.
LATENCY = 3
FIRST_WORD = ORDER + 1

# The aliased noise adds to the in-band noise bin by bin with random phase, so the aliasing figure
# scatters with the tone phase: 0.15 dB over four phases at 2^18 decisions, 0.05 dB at 2^22.
ALIASING_RECORD = 1 << 22
ALIASING_PHASES = 4


# sinc-cubed response

def cic_response_db(frequency, fs=FS_HZ, ratio=RATIO, order=ORDER):
    """|sin(pi f R / fs) / (R sin(pi f / fs))|^order in dB, 0 dB at DC."""
    x = np.pi * np.asarray(frequency, float) / fs
    with np.errstate(invalid="ignore", divide="ignore"):
        ratio_of_sines = np.where(x == 0, 1.0, np.sin(ratio * x) / (ratio * np.sin(x)))
    return order * 20 * np.log10(np.maximum(np.abs(ratio_of_sines), 1e-300))


def droop_db(fs=FS_HZ, ratio=RATIO):
    """Loss at the band edge, fs/(2 OSR)."""
    return -float(cic_response_db(fs / (2 * OSR), fs, ratio))


def alias_attenuation_db(fs=FS_HZ, ratio=RATIO):
    """Attenuation at the nearest frequency that folds into the band, fs/R less the band edge."""
    return -float(cic_response_db(fs / ratio - fs / (2 * OSR), fs, ratio))


def sinc_cubed_weights(ratio=RATIO, order=ORDER):
    """The 94 integer weights of the sinc-cubed response at fs, which add up to 32768."""
    weights = np.ones(1, dtype=np.int64)
    for _ in range(order):
        weights = np.convolve(weights, np.ones(ratio, dtype=np.int64))
    return weights


def filtered(bits):
    """The bitstream through the sinc-cubed response at fs without decimation, exact in integers:
    sample n sums the decisions n - 93 to n, and decisions before the first count as nothing."""
    levels = measure.as_levels(bits).astype(np.int64)
    return np.convolve(levels, sinc_cubed_weights())[:len(levels)]


def reference_words(bits):
    """The words that the block must flag valid for decisions fed on d from its release. Word m (from 1)
    comes with the rising edge that samples decision 32 m and sums the 94 decisions up to 32 m - 3."""
    samples = filtered(bits)
    strobes = np.arange(FIRST_WORD, len(samples) // RATIO + 1)
    return samples[RATIO * strobes - 1 - LATENCY]


def word_errors(words, bits):
    """Words that differ from the exact sum of the block's own input bits; a missing or extra word counts too."""
    expected = reference_words(bits)
    words = np.asarray(words)
    if words.ndim != 1 or (words.size and not np.issubdtype(words.dtype, np.integer)):
        raise MeasurementError("words must be a one-dimensional list of integers")
    common = min(len(words), len(expected))
    return int(np.count_nonzero(words[:common] != expected[:common])) + abs(len(words) - len(expected))


# aliasing

def aligned_records(bits, words, count):
    """The last `count` flagged words and the fs-rate filtered samples of the same span, 32 for each word
    and ending with the sample that the last word holds."""
    samples = filtered(bits)
    words = np.asarray(words)
    strobes = len(samples) // RATIO
    if len(words) != strobes - FIRST_WORD + 1:
        raise MeasurementError(f"{len(words)} words for {len(samples)} decisions, expected {strobes - FIRST_WORD + 1}")
    if count < 1 or count > len(words):
        raise MeasurementError(f"{len(words)} words, the record needs {count}")
    last = RATIO * strobes - 1 - LATENCY
    return samples[last + 1 - RATIO * count:last + 1].astype(float), words[-count:].astype(float)


def aliasing_loss_db(filtered_record, words_record, cycles, ratio=RATIO):
    """SNDR from the record's third bin to 24 kHz of the filtered bitstream at fs less that of the same
    span decimated. Both carry the same droop, so only what decimation folds into the band is left."""
    filtered_record = np.asarray(filtered_record, float)
    words_record = np.asarray(words_record, float)
    if filtered_record.ndim != 1 or words_record.ndim != 1 or len(filtered_record) != ratio * len(words_record):
        raise MeasurementError(f"{len(filtered_record)} filtered samples do not span {len(words_record)} words")
    return measure.sndr_db(filtered_record, cycles, OSR) - decimated_sndr_db(words_record, cycles, ratio)


def spread(values):
    """Largest and scatter (largest less least) of a few figures."""
    values = np.asarray(values, float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise MeasurementError("the scatter needs two or more finite figures")
    return float(values.max()), float(values.max() - values.min())


# words

def read_words(path, expected=None):
    """The integers that the stream harness wrote, one a line."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no words")
    words = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            words.append(int(line))
        except ValueError:
            raise MeasurementError(f"{path}:{number}: '{line}' is not a word") from None
    if expected is not None and len(words) != expected:
        raise MeasurementError(f"{path}: {len(words)} words, expected {expected}")
    words = np.array(words, dtype=np.int64)
    if words.size and np.max(np.abs(words)) > FULL_SCALE:
        raise MeasurementError(f"{path}: a word beyond full scale ({FULL_SCALE})")
    return words


def decimated_record(words, count=WORDS):
    """The last `count` words. Their windows cover the bitstream's last count * R decisions, shifted by the
    decimator's delay of under one word."""
    words = np.asarray(words)
    if words.ndim != 1 or len(words) < count:
        raise MeasurementError(f"{words.size} words, the record needs {count}")
    return words[-count:].astype(float)


def decimated_sndr_db(words, cycles, ratio=RATIO):
    """SNDR of the words from the record's third bin to 24 kHz, the tone at the same bin as in the
    bitstream's record."""
    if OSR % ratio:
        raise MeasurementError(f"OSR {OSR} is not a multiple of the decimation {ratio}")
    return measure.sndr_db(words, cycles, OSR // ratio)


# the RTL

def build(folder, rtl=RTL):
    top = STREAM.stem
    build_folder = folder / top
    logic.run(["verilator", "--binary", "--timing", "--no-sched-zero-delay", "-Wall", "--build-jobs", "2",
               "--top-module", top, "-Mdir", build_folder, *logic.sources(rtl, logic.DIGITAL), STREAM],
              folder, f"{top}_verilator.log")
    return build_folder / f"V{top}"


def decimate(bits, folder, binary):
    """Words that the RTL block flags valid for a bitstream of 0 and 1 fed on d from its release."""
    levels = measure.as_levels(bits)
    bits_path = folder / "bits.txt"
    words_path = folder / "words.txt"
    bits_path.write_text("".join("1" if level > 0 else "0" for level in levels) + "\n")
    words_path.unlink(missing_ok=True)
    output = logic.run([binary, f"+bits={bits_path}", f"+words={words_path}"], folder, "stream.log")
    fed = logic.figure(output, "stream_bits")
    if fed != len(levels):
        raise MeasurementError(f"the harness took {fed} decisions of {len(levels)}")
    return read_words(words_path, logic.figure(output, "stream_words"))


# the bench

def loop_bits(params, cycles, record, phase=0.0):
    amplitude = 10 ** (model.TONE_DBFS / 20)
    run = model.run(params, model.SETTLE + record, tone=(amplitude, cycles, record, phase), seed=SEED)
    return np.asarray(run.bits, int)


def figures(folder, rtl=RTL):
    params = model.ideal_params()
    binary = build(folder, rtl)

    # SNDR before and after on the model's own record
    cycles = model.tone_cycles(params)
    bits = loop_bits(params, cycles, model.RECORD)
    words = decimate(bits, folder, binary)
    errors = word_errors(words, bits)
    decimated = decimated_record(words)
    bitstream_sndr = measure.sndr_db(measure.as_levels(bits[model.SETTLE:]), cycles, OSR)
    decimated_sndr = decimated_sndr_db(decimated, cycles)

    # aliasing alone on longer records at evenly spread tone phases
    aliasing_cycles = measure.coherent_cycles(ALIASING_RECORD, params["clock_hz"], model.TONE_HZ)
    losses = []
    for index in range(ALIASING_PHASES):
        phase = 2 * np.pi * index / ALIASING_PHASES
        aliasing_bits = loop_bits(params, aliasing_cycles, ALIASING_RECORD, phase)
        aliasing_words = decimate(aliasing_bits, folder, binary)
        errors += word_errors(aliasing_words, aliasing_bits)
        filtered_record, words_record = aligned_records(aliasing_bits, aliasing_words, ALIASING_RECORD // RATIO)
        losses.append(aliasing_loss_db(filtered_record, words_record, aliasing_cycles))
    aliasing, scatter = spread(losses)

    return {
        "cycles": cycles, "tone_hz": cycles * params["clock_hz"] / model.RECORD, "decisions": len(bits),
        "words": len(words), "decimated": decimated,
        "aliasing_tone_hz": aliasing_cycles * params["clock_hz"] / ALIASING_RECORD, "aliasing_losses_db": losses,
        "word_errors": errors, "bitstream_sndr_db": bitstream_sndr, "decimated_sndr_db": decimated_sndr,
        "sndr_loss_db": bitstream_sndr - decimated_sndr,
        "aliasing_loss_db": aliasing, "aliasing_scatter_db": scatter,
    }


# plots for the datasheet

def figure_and_axes(columns=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(1, columns, figsize=(6.0, 3.0), dpi=100)
    for each in np.atleast_1d(axes):
        each.grid(True, alpha=0.3)
    return plt, figure, axes


def save(plt, figure, path):
    png.save(plt, figure, path, metadata={"Software": f"{COMMAND} (firdac/decimator.py)",
                                          "Description": f"written by {COMMAND}"})


def words_spectrum_db(words):
    """Spectrum of the words in dBFS per bin, periodic Hann window, a full-scale sine at 0 dB."""
    levels = np.asarray(words, float) / FULL_SCALE
    count = len(levels)
    window = measure.periodic_hann(count)
    spectrum = np.abs(np.fft.rfft((levels - levels.mean()) * window)) / (np.sum(window) / 2)
    frequency = np.arange(len(spectrum)) * FS_HZ / RATIO / count
    return frequency, 20 * np.log10(np.maximum(spectrum, 1e-12))


def plot_spectrum(words, sndr, path):
    plt, figure, axes = figure_and_axes()
    frequency, level = words_spectrum_db(words)
    axes.plot(frequency[1:] / 1e3, level[1:], linewidth=0.6)
    axes.axvline(FS_HZ / (2 * OSR) / 1e3, color="gray", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("dBFS")
    axes.set_ylim(-160, 5)
    axes.set_xlim(0, FS_HZ / RATIO / 2e3)
    axes.set_title(f"decimated -3 dBFS tone, {len(words)} words, SNDR {sndr:.1f} dB", fontsize=10)
    save(plt, figure, path)


def plot_response(path):
    plt, figure, (band, wide) = figure_and_axes(2)
    edge = FS_HZ / (2 * OSR)
    frequency = np.linspace(0, edge, 200)
    band.plot(frequency / 1e3, cic_response_db(frequency), linewidth=0.8)
    band.set_xlabel("frequency (kHz)")
    band.set_ylabel("response (dB)")
    band.set_title(f"band, {droop_db():.2f} dB at 24 kHz", fontsize=10)

    frequency = np.linspace(1, 4 * FS_HZ / RATIO, 4000)
    wide.plot(frequency / 1e3, cic_response_db(frequency), linewidth=0.8)
    for k in (1, 2, 3):
        wide.axvspan((k * FS_HZ / RATIO - edge) / 1e3, (k * FS_HZ / RATIO + edge) / 1e3, color="orange", alpha=0.25)
    wide.set_ylim(-140, 5)
    wide.set_xlabel("frequency (kHz)")
    wide.set_title(f"folding bands, {alias_attenuation_db():.1f} dB at 168 kHz", fontsize=10)
    save(plt, figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=RTL, help="folder of the RTL sources")
    parser.add_argument("--out", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "decimator")))
    parser.add_argument("--plots", type=Path, help="folder for decimator_spectrum.png and cic_response.png")
    arguments = parser.parse_args(argv)
    folder = arguments.out.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        values = figures(folder, arguments.rtl.resolve())
    except (logic.LogicError, MeasurementError, model.ModelError, ValueError) as error:
        print(f"decimator: {error}", file=sys.stderr)
        return 1

    print(f"decimator: ideal loop (firdac.model.ideal_params), -3 dBFS at {values['tone_hz']:.1f} Hz, seed {SEED}, "
          f"{values['decisions']} decisions of which {model.SETTLE} settle")
    print(f"decimator: {values['words']} words flagged by the RTL block, the last {WORDS} measured")
    print(f"decimator: sinc-cubed droop {droop_db():.2f} dB at 24 kHz, "
          f"{alias_attenuation_db():.1f} dB at 168 kHz")
    losses = ", ".join(f"{loss:.3f}" for loss in values["aliasing_losses_db"])
    print(f"decimator: aliasing at {values['aliasing_tone_hz']:.1f} Hz, {ALIASING_RECORD} decisions at "
          f"{ALIASING_PHASES} tone phases: {losses} dB")
    print(f"word_errors = {values['word_errors']}")
    for name in ("bitstream_sndr_db", "decimated_sndr_db", "sndr_loss_db", "aliasing_loss_db", "aliasing_scatter_db"):
        print(f"{name} = {values[name]:.3f}")

    if arguments.plots:
        arguments.plots.mkdir(parents=True, exist_ok=True)
        plot_spectrum(values["decimated"], values["decimated_sndr_db"], arguments.plots / "decimator_spectrum.png")
        plot_response(arguments.plots / "cic_response.png")
        print(f"decimator: wrote {arguments.plots / 'decimator_spectrum.png'} and "
              f"{arguments.plots / 'cic_response.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
