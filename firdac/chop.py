"""Low-frequency spectrum of the model's bitstream without chopping, chopped at fs/24 and at fs/20."""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

from firdac import loop as loop_design
from firdac import measure, model
from firdac import png
from firdac.measure import MeasurementError

# the unchopped OTA1's mismatch offset, so that chopping has an offset to remove
OFFSET_V = 0.74e-3
RECORD = 1 << 18
SETTLE = 4096
SEEDS = (1, 2, 3, 4)
TOP_HZ = 50e3
MODES = (("off", model.CHOP_OFF), ("fs24", model.CHOP_FS24), ("fs20", model.CHOP_FS20))
COLUMNS = ("frequency_hz", "off_dbfs", "fs24_dbfs", "fs20_dbfs")


def spectrum_dbfs(levels):
    """Power in each bin of a periodic-Hann spectrum of a +-1 record, in dBFS,
    so that a full-scale sine reads 0 dBFS at its bin."""
    levels = np.asarray(levels, float)
    if levels.ndim != 1 or levels.size < 64:
        raise MeasurementError("record too short for a spectrum")
    if not np.all(np.isfinite(levels)):
        raise MeasurementError("record holds non-finite samples")
    window = measure.periodic_hann(levels.size)
    power = np.abs(np.fft.rfft(levels * window)) ** 2 / (window.sum() / 2) ** 2
    return 10 * np.log10(np.maximum(power, 1e-30))


def mode_spectrum(params, chop, seeds=SEEDS, record=RECORD):
    """Mean power spectrum over the seeds, each seed with its own noise and tone phase."""
    cycles = measure.coherent_cycles(record, params["clock_hz"], model.TONE_HZ)
    amplitude = 10 ** (model.TONE_DBFS / 20)
    power = np.zeros(record // 2 + 1)
    figures = []
    for index, seed in enumerate(seeds):
        phase = 2 * np.pi * index / len(seeds)
        run = model.run(params, SETTLE + record, tone=(amplitude, cycles, record, phase), seed=seed, chop=chop)
        levels = 2.0 * run.bits[SETTLE:] - 1.0
        power += 10 ** (spectrum_dbfs(levels) / 10)
        figures.append(measure.sndr_db(levels, cycles, loop_design.OSR))
    return 10 * np.log10(power / len(seeds)), model.power_mean_db(figures)


def spectra(params, seeds=SEEDS, record=RECORD):
    frequency = np.fft.rfftfreq(record, 1.0 / params["clock_hz"])
    keep = frequency <= TOP_HZ
    columns, sndr = {}, {}
    for name, chop in MODES:
        density, sndr[name] = mode_spectrum(params, chop, seeds, record)
        columns[name] = density[keep]
    return frequency[keep], columns, sndr


def write_csv(frequency, columns, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(COLUMNS)
        for row in zip(frequency, *(columns[name] for name, _ in MODES)):
            writer.writerow([f"{row[0]:.3f}"] + [f"{value:.2f}" for value in row[1:]])


def plot(frequency, columns, sndr, path, note):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    labels = {"off": "not chopped", "fs24": "chopped at fs/24 (256 kHz)", "fs20": "chopped at fs/20 (307 kHz)"}
    figure, axes = plt.subplots(figsize=(6.0, 3.8), dpi=110)
    for name, _ in MODES:
        axes.semilogx(frequency[1:], columns[name][1:], linewidth=0.6,
                      label=f"{labels[name]}, SNDR {sndr[name]:.1f} dB")
    axes.set_xlim(frequency[1], TOP_HZ)
    axes.set_ylim(-170, 0)
    axes.axvline(24e3, color="0.5", linewidth=0.6, linestyle="--")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel(f"power per {frequency[1]:.1f} Hz bin (dBFS)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="upper left", fontsize=7)
    png.save(plt, figure, path, note=note)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True, help="parameter file, 'name = value' lines")
    parser.add_argument("--out", required=True, help="PNG to write")
    parser.add_argument("--csv", default=str(model.BUILD / "chop.csv"), help="CSV of the spectra")
    args = parser.parse_args(argv)
    try:
        params = dict(model.read_params(args.params), int1_offset_v=OFFSET_V)
        frequency, columns, sndr = spectra(params)
    except (MeasurementError, model.ModelError, ValueError) as error:
        print(f"chop: {error}", file=sys.stderr)
        return 1

    for name, _ in MODES:
        print(f"sndr_{name}_db = {sndr[name]:.2f}")
    write_csv(frequency, columns, args.csv)
    note = (f"make chop, {Path(args.params).name} with OTA1's offset set to {OFFSET_V * 1e3:.2f} mV, "
            f"mean of {len(SEEDS)} seeds of 2^{RECORD.bit_length() - 1} decisions")
    plot(frequency, columns, sndr, args.out, note)
    return 0


if __name__ == "__main__":
    sys.exit(main())
