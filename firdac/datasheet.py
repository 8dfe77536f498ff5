"""Datasheet: doc/datasheet.rst and its plots from the last sign-off run and the model."""

import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from firdac import png
from firdac.loop import FS_HZ, OSR
from firdac.measure import MeasurementError, periodic_hann
from firdac.waveform import read_wrdata

GENERATOR = "firdac/datasheet.py"


# sign-off rows and their figures

@dataclass
class Row:
    name: str
    figure: str
    about: str
    unit: str = ""
    low: float | None = None
    high: float | None = None
    stretch: bool = False
    config: str = ""

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    def limit_text(self):
        parts = []
        if self.low is not None:
            parts.append(f"≥ {self.low:g}")
        if self.high is not None:
            parts.append(f"≤ {self.high:g}")
        text = ", ".join(parts)
        return f"{text} (stretch)" if self.stretch else text


def read_rows(config):
    """Every [[spec]] row of a configuration and the files it includes."""
    config = Path(config)
    if not config.is_file():
        raise MeasurementError(f"{config}: no such configuration")
    root = config.resolve().parent.parent
    rows = []
    pending = [config]
    while pending:
        path = pending.pop(0)
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
        include = table.get("include", [])
        for name in [include] if isinstance(include, str) else include:
            pending.append(root / name)
        for spec in table.get("spec", []):
            rows.append(Row(spec["name"], spec["figure"], spec.get("about", ""), spec.get("unit", ""),
                            spec.get("min"), spec.get("max"), spec.get("stretch", False), config.stem))
    if not rows:
        raise MeasurementError(f"{config}: no spec rows")
    return rows


@dataclass
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str


def read_values_csv(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no values, so the sign-off run did not finish")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        expected = ["row", "where", "value", "unit", "netlist"]
        if reader.fieldnames != expected:
            raise MeasurementError(f"{path}: columns {reader.fieldnames}, expected {expected}")
        values = []
        for number, record in enumerate(reader, start=2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise MeasurementError(f"{path}:{number}: value {record['value']!r} is not a number") from None
            if not math.isfinite(value) or not record["row"] or not record["where"]:
                raise MeasurementError(f"{path}:{number}: incomplete line")
            values.append(Value(record["row"], record["where"], value, record["unit"], record["netlist"]))
    if not values:
        raise MeasurementError(f"{path}: no values")
    return values


def margin(row, value):
    """Distance to the nearer limit, negative when the limit is missed."""
    margins = []
    if row.low is not None:
        margins.append(value - row.low)
    if row.high is not None:
        margins.append(row.high - value)
    return min(margins) if margins else 0.0


def worst(row, values):
    """The value of a row with the least margin, and where it was taken."""
    mine = [value for value in values if value.row == row.name]
    if not mine:
        return None
    return min(mine, key=lambda value: margin(row, value.value))


# the drawn blocks in each bench's deck, simulated from their extraction
DRAWN_IN = {
    "modulator": "tap array, comparator and compensating DAC",
    "taps": "tap array",
    "shift_register": "tap array and compensating DAC",
    "comparator": "comparator",
    "comparator_offset": "comparator",
    "startup": "comparator",
    "comp_dac": "compensating DAC",
}
DRAWN_CONFIGS = ("tap_array", "comparator", "comp_dac")

SOURCES = {
    "model": "model",
    "agreement": "transistors and model",
    "edge_shift": "transistors and model",
    "logic": "RTL",
    "flow": "routed layout",
    "decimator": "ideal model and RTL",
}


def source(row, value):
    if row.bench in SOURCES:
        return SOURCES[row.bench]
    if row.config in DRAWN_CONFIGS or value.netlist in ("extracted", "layout"):
        return "extracted"
    if row.bench in DRAWN_IN:
        return f"schematic, extracted {DRAWN_IN[row.bench]}"
    return "schematic"


# plots

def figure_and_axes(height=3.0):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6.0, height), dpi=100)
    axes.grid(True, alpha=0.3)
    return plt, figure, axes


def save(plt, figure, path):
    png.save(plt, figure, path, metadata={"Software": GENERATOR, "Description": f"written by {GENERATOR}"})


def spectrum_db(bits):
    """Output spectrum in dBFS per bin, Hann window, a full-scale sine at 0 dB."""
    levels = 2.0 * np.asarray(bits, float) - 1.0
    count = len(levels)
    window = periodic_hann(count)
    spectrum = np.abs(np.fft.rfft((levels - levels.mean()) * window)) / (np.sum(window) / 2)
    frequency = np.arange(len(spectrum)) * FS_HZ / count
    return frequency, 20 * np.log10(np.maximum(spectrum, 1e-12))


def plot_spectrum(bits, sndr, path):
    plt, figure, axes = figure_and_axes()
    frequency, level = spectrum_db(bits)
    axes.semilogx(frequency[1:], level[1:], linewidth=0.5)
    axes.axvline(FS_HZ / (2 * OSR), color="gray", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("dBFS")
    axes.set_ylim(-160, 5)
    axes.set_title(f"-3 dBFS tone, SNDR {sndr:.1f} dB", fontsize=10)
    save(plt, figure, path)


def plot_sweep(x, y, xlabel, path, logx=False):
    plt, figure, axes = figure_and_axes()
    (axes.semilogx if logx else axes.plot)(x, y, "o-")
    axes.set_xlabel(xlabel)
    axes.set_ylabel("SNDR (dB)")
    save(plt, figure, path)


def decision_samples(trace, count=160):
    """y1 and y2 (differential) at the rising clock edges after the reset release."""
    time = trace["time"]
    vdd = trace["v(vdd)"]
    clock = trace["v(clk)"] > 0.5 * vdd
    rising = np.nonzero(~clock[:-1] & clock[1:])[0] + 1
    if len(rising) < 8:
        raise MeasurementError("trace has too few clock edges")
    y1 = trace["v(xdut.y1p)"] - trace["v(xdut.y1n)"]
    y2 = trace["v(xdut.y2p)"] - trace["v(xdut.y2n)"]
    return time[rising][:count], y1[rising][:count], y2[rising][:count]


def plot_integrators(trace, path):
    plt, figure, axes = figure_and_axes()
    time = trace["time"] * 1e6
    axes.plot(time, trace["v(xdut.y1p)"] - trace["v(xdut.y1n)"], linewidth=0.6, label="y1")
    axes.plot(time, trace["v(xdut.y2p)"] - trace["v(xdut.y2n)"], linewidth=0.6, label="y2")
    axes.set_xlabel("time (µs)")
    axes.set_ylabel("differential output (V)")
    axes.legend(loc="upper right")
    save(plt, figure, path)


TAP_FIGURE = re.compile(r"^(weight|delay)(\d+)_(ua|ns)\s*=\s*(\S+)\s*$")


def read_tap_figures(path, taps=12):
    """Weights (uA) and delays (ns) that the taps post printed into its log."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no taps post log")
    weights, delays = {}, {}
    for line in path.read_text().splitlines():
        match = TAP_FIGURE.match(line.strip())
        if match:
            kind, tap, _, field = match.groups()
            try:
                number = float(field)
            except ValueError:
                raise MeasurementError(f"{path}: {line.strip()!r} is not a number") from None
            (weights if kind == "weight" else delays)[int(tap)] = number
    if sorted(weights) != list(range(taps)) or sorted(delays) != list(range(taps)):
        raise MeasurementError(f"{path}: expected {taps} weights and delays")
    return np.array([weights[k] for k in range(taps)]), np.array([delays[k] for k in range(taps)])


def fir_response_db(weights, delays_s, frequency):
    """|H(f)| / |H(0)| of the FIR DAC, tap k acting at k T plus its own delay."""
    k = np.arange(len(weights))
    when = k / FS_HZ + np.asarray(delays_s)
    response = np.exp(-2j * np.pi * np.outer(frequency, when)) @ np.asarray(weights)
    return 20 * np.log10(np.maximum(np.abs(response) / abs(np.sum(weights)), 1e-12))


def plot_fir(weights, delays_s, path):
    plt, figure, axes = figure_and_axes()
    frequency = np.linspace(1e3, FS_HZ / 2, 3000)
    axes.plot(frequency / 1e6, fir_response_db(weights, delays_s, frequency), linewidth=0.8)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("|H(f)| / |H(0)| (dB)")
    axes.set_ylim(-90, 5)
    save(plt, figure, path)


# the document

def row_table(rows, values):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Figure", "     - Limit",
             "     - Worst", "     - Where", "     - Source"]
    for row in rows:
        found = worst(row, values)
        if found is None:
            cells = [row.name, row.about, row.limit_text(), "not run", "", ""]
        else:
            unit = f" {row.unit}" if row.unit else ""
            cells = [row.name, row.about, row.limit_text() + unit, f"{found.value:.4g}", found.where,
                     source(row, found)]
        lines.append(f"   * - {cells[0]}")
        lines.extend(f"     - {cell}" for cell in cells[1:])
    return "\n".join(lines)


def model_record(params, amplitude_fs, target_hz, count=1 << 16, seed=1):
    """Bits of a coherent tone on the model, the settling part dropped."""
    from firdac import model
    from firdac.measure import coherent_cycles
    cycles = coherent_cycles(count, FS_HZ, target_hz)
    record = model.run(params, count, tone=(amplitude_fs, cycles, count), seed=seed)
    return np.asarray(record.bits)[-count:], cycles


def sndr_of(params, amplitude_fs, target_hz, seed=1):
    from firdac.measure import sndr_db
    bits, cycles = model_record(params, amplitude_fs, target_hz, seed=seed)
    return sndr_db(2.0 * bits - 1.0, cycles, OSR)


AMPLITUDES_DBFS = [-80, -60, -40, -20, -10, -6, -3, -1]
FREQUENCIES_HZ = [500, 997, 2000, 5000, 10000, 20000]


PREAMBLE = """\
.. Written by firdac/datasheet.py (make datasheet) from the last sign-off run
   and the model; do not edit by hand.

giebel-firdac datasheet
=======================

giebel-firdac is a second-order, single-bit, continuous-time delta-sigma
modulator on IHP SG13G2 for a 24 kHz audio and sensor band. It samples at
6.144 MHz (OSR 128) and feeds its bit back through a 12-tap semi-digital FIR
DAC, so clock jitter costs far less than with an NRZ DAC. Full scale is
0.8 V differential peak around vcm = 0.6 V.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - vdd
     - Temperature
     - Resistors, capacitors
   * - typ
     - tt
     - 1.2 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - fast_hot
     - ff
     - 1.32 V
     - 125 C
     - bcs

Every row also holds where it is marked crossed, at ss and ff with 1.08 V
and 125 C.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Notes
   * - inp, inn
     - analog in
     - vcm ± 0.4 V
     - Full scale is 0.8 V differential peak. A sine is taken up to -1 dBFS, and a 0 dBFS sine overloads the loop.
   * - clk
     - digital in
     - 0 / vdd, 6.144 MHz
     - comparator on the rising edge, shift register on the falling edge
   * - rst_n
     - digital in
     - active low, any timing
     - resets both integrators and loads 1010_1010_1010 into the register; released through a synchroniser
   * - chop_en
     - digital in
     - 0 / vdd, any timing
     - high chops OTA1 at fs/24 = 256 kHz, low holds both choppers straight
   * - dout
     - digital out
     - 0 / vdd
     - the modulator bit, valid after each falling edge
   * - vrefp, vrefn
     - reference
     - 1.0 V, 0.2 V
     - DAC references
   * - vcm
     - reference
     - 0.6 V
     - common mode
   * - ibias
     - bias in
     - 10 µA
     - into the bias mirror
"""


DECIMATOR = """\
Decimator
---------

The digital block ``firdac_digital`` contains the reset synchroniser, the tap
shift register, the chop clock of OTA1 and a sinc-cubed (third-order CIC)
decimator of the modulator bit dout = q[0]. The decimator takes each decision
on the rising clock edge as +1 or -1, runs three integrators at 6.144 MHz and
three combs at 192 kHz, and puts out a 17-bit word every 32 clocks. The final
low-pass filter is left to the microcontroller.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Notes
   * - clk
     - in
     - 1
     - 6.144 MHz, shift register and reset synchroniser on the falling edge, chop clock and decimator on the rising edge
   * - rst_n
     - in
     - 1
     - active low, any timing, asserted at once and released through a two-flop synchroniser
   * - chop_en
     - in
     - 1
     - high chops OTA1 at fs/24 = 256 kHz, low holds both choppers straight, any timing
   * - d
     - in
     - 1
     - comparator decision, taken on the falling edge
   * - q, qn
     - out
     - 12 each
     - tap drives, q[0] is dout, 1010_1010_1010 in reset
   * - rst_sync_n
     - out
     - 1
     - synchronised reset, releases the integrators' reset switches with the register
   * - chop
     - out
     - 1
     - chop state of OTA1 (low is straight), toggles every 12 rising edges while chopping
   * - word
     - out
     - 17
     - decimated word, two's complement
   * - valid
     - out
     - 1
     - high for one clock when a new word appears, from the fourth word after reset

The word is the sum of the last 94 decisions weighted by the sinc-cubed
coefficients, which add up to 32^3 = 32768. A bitstream of all ones reads
+32768 and all zeros -32768, so a DC input of x FS reads 32768 x (+0.5 FS
gives +16384). The word changes on the rising edge that raises valid and
holds for 32 clocks, and it sums the decisions taken up to three rising edges
earlier. The word interface below gives the timing from a reset release to
the first flagged word.

.. list-table::
   :header-rows: 1

   * - Response
     - Value
   * - droop at 24 kHz
     - {droop:.2f} dB
   * - attenuation at 168 kHz, the nearest frequency that folds into the band
     - {alias:.1f} dB
   * - output rate
     - 192 kS/s

The decimator's own sign-off rows are below. The SNDR row runs the ideal loop
of the model at -3 dBFS and feeds its bitstream through the RTL.

{rows}

.. image:: decimator_spectrum.png
   :width: 600

Decimated spectrum of the -3 dBFS tone, 2048 words from 2^16 decisions of the
ideal loop of the model (seed 1), periodic Hann window, from ``make decimate``.
The dashed line is the band edge at 24 kHz.

.. image:: cic_response.png
   :width: 600

Sinc-cubed response, the droop over the band and the folding bands around
multiples of 192 kHz, from ``make decimate``.
"""


CHOPPED = """\
Chopped mode
------------

With chop_en high, OTA1's first stage is chopped at fs/24 = 256 kHz. An input
chopper sits between INT1's summing nodes and the input pair, and an output
chopper between the first stage and the Miller second stage, so the offset
and 1/f noise of the pair, cascodes and loads leave the band while OTA1's
outputs and Miller capacitors never turn over. The chop clock is a
divide-by-24 of clk in the digital block, and a chain of kit delay cells with
break-before-make gates moves the switches after the comparator has decided
and long before the taps move on the falling edge. Each chop edge samples
the virtual ground at multiples of fs/12, which are the nulls of the main FIR
DAC. With chop_en low both choppers stay straight and the modulator is the
unchopped one of the tables above.

{rows}

.. image:: chop_spectrum.png
   :width: 600

Low-frequency bitstream spectrum of a -3 dBFS tone near 997 Hz on the model
at typ without chopping, chopped at fs/24 and chopped at fs/20, from ``make
chop`` on the parameters of ``make model``, with OTA1's input offset set to
0.74 mV to make the chopping visible.
"""


def chopped_section(rows, values):
    table = row_table([row for row in rows if "chop" in row.name], values)
    return CHOPPED.format(rows=table)


def decimator_section(rows, values):
    from firdac import decimator
    table = row_table([row for row in rows if row.name.startswith("decimator")], values)
    return DECIMATOR.format(droop=decimator.droop_db(), alias=decimator.alias_attenuation_db(), rows=table)


WORD_INTERFACE = """\
Word interface
--------------

The digital block releases its reset through a synchroniser, so rst_n may come
from any microcontroller pin or register. Assertion acts at once. The release
takes effect on the second falling clock edge after it, when rst_sync_n rises
and opens the integrators' reset switches together with the shift register. The
loop's first decision is taken on the next rising edge. From there every event
of the word interface falls on a fixed rising edge, counted below from that
first decision (edge 0). All outputs change just after a rising edge.

.. list-table::
   :header-rows: 1

   * - Event
     - Rising edge or duration
     - Notes
   * - first decision
     - 0
     - rst_sync_n rose half a clock earlier, 1 to 2 clocks after rst_n
   * - decimator's first sample
     - 1
     - the first decision, taken from q[0]
   * - new word
     - {ratio} n (n = 1, 2, ...)
     - word changes and valid rises on the same edge
   * - first flagged word
     - {first_edge}
     - the first {partial} words still count the cleared filter, so valid stays low for them
   * - valid high
     - one clock
     - then low for the next {hold_low} clocks
   * - word held
     - {ratio} clocks ({hold_us:.2f} µs)
     - until the next new word

The microcontroller may take the word on the rising edge where it sees valid
high, or at any time in the {hold_low} clocks after it. A new word every
{ratio} clocks gives {rate:.0f} kS/s.

The word is {width}-bit two's complement. The sinc-cubed gain is {ratio}^3 =
{full_scale}, so full scale spans -{full_scale} to +{full_scale}, and +{full_scale}
does not fit a 16-bit signed integer, where it would read -{full_scale}. Bit {sign_bit}
is the sign, and the word must be sign-extended from bit {sign_bit} (for example into a
32-bit integer) before use.

.. list-table::
   :header-rows: 1

   * - Input
     - Word
     - Bits {sign_bit} to 0
{examples}"""

WORD_EXAMPLES = [("all ones (+1 FS)", 1.0), ("+0.5 FS", 0.5), ("0", 0.0), ("-0.5 FS", -0.5), ("all zeros (-1 FS)", -1.0)]


def word_bits(word, width):
    """Two's complement bits of a word, most significant first, in groups of four from the least."""
    if not -(1 << (width - 1)) <= word < 1 << (width - 1):
        raise ValueError(f"{word} does not fit {width} bits")
    bits = format(word & ((1 << width) - 1), f"0{width}b")
    head = width % 4 or 4
    return " ".join([bits[:head]] + [bits[start:start + 4] for start in range(head, width, 4)])


def word_interface_section():
    from firdac import decimator

    # +full scale itself needs one bit above the sign of a power of two
    width = decimator.FULL_SCALE.bit_length() + 1
    examples = []
    for label, level in WORD_EXAMPLES:
        word = round(level * decimator.FULL_SCALE)
        shown = f"{word:+d}" if word else "0"
        examples.append(f"   * - {label}\n     - {shown}\n     - {word_bits(word, width)}\n")
    return WORD_INTERFACE.format(
        ratio=decimator.RATIO, partial=decimator.FIRST_WORD - 1, first_edge=decimator.RATIO * decimator.FIRST_WORD,
        hold_low=decimator.RATIO - 1, hold_us=decimator.RATIO / FS_HZ * 1e6, rate=FS_HZ / decimator.RATIO / 1e3,
        full_scale=decimator.FULL_SCALE, width=width, sign_bit=width - 1, examples="".join(examples))


def write_datasheet(out, rows, values, plots, facts, sections=()):
    text = [PREAMBLE]
    text.append("Sign-off figures\n----------------\n")
    text.append(
        "Each figure is the worst over the three corners, every mismatch sample and every\n"
        f"crossing that its row runs, from ``{facts['signoff_command']}`` at commit\n"
        f"{facts['commit']}. Schematic rows simulate every block from its schematic, and the\n"
        "tap array, the comparator and the compensating DAC from their extracted layouts wherever\n"
        "the bench contains them. Model rows run the real-number model with parameters taken from\n"
        "the block benches at the same corner. Their SNDR counts the noise from 281 Hz, the third bin\n"
        "of the 2^16-decision record, to 24 kHz, so INT1's unchopped 1/f noise below 281 Hz, which the\n"
        "in-band noise row integrates from 1 Hz, is not in it.\n")
    text.append(row_table(rows, values))
    text.append("")
    for title, name, caption in plots:
        text.append(f"{title}\n{'-' * len(title)}\n")
        text.append(f".. image:: {name}\n   :width: 600\n")
        text.append(caption + "\n")
    text.extend(sections)
    Path(out).write_text("\n".join(text))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", default="build/signoff/firdac", help="sign-off run folder of the modulator")
    for block in DRAWN_CONFIGS:
        parser.add_argument(f"--{block.replace('_', '-')}", default=f"build/signoff/{block}",
                            help=f"sign-off run folder of the drawn {block}")
    parser.add_argument("--params", default="build/model/typ/params.txt")
    parser.add_argument("--jitter", default="build/model/jitter.csv")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--commit", required=True, help="commit that the sign-off run was made on")
    arguments = parser.parse_args(argv)

    from firdac import jitter, model
    from firdac.measure import sndr_db

    out = Path(arguments.out)
    signoff = Path(arguments.signoff)
    try:
        rows = read_rows("signoff/firdac.toml")
        values = read_values_csv(signoff / "spec" / "values.csv")
        for block in DRAWN_CONFIGS:
            rows += read_rows(f"signoff/{block}.toml")
            values += read_values_csv(Path(getattr(arguments, block)) / "spec" / "values.csv")
        params = model.read_params(arguments.params)
        jitter_rows = jitter.read_csv(arguments.jitter)
        penalty = jitter.penalty_at(jitter_rows, 1.0)
        trace = read_wrdata(signoff / "spec" / "modulator" / "typ_vin_0.5" / "modulator.dat",
                            ["time", "v(clk)", "v(vdd)", "v(xdut.y1p)", "v(xdut.y1n)",
                             "v(xdut.y2p)", "v(xdut.y2n)"])
        weights, delays = read_tap_figures(signoff / "spec" / "taps" / "typ" / "post.log")
    except (MeasurementError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    bits, cycles = model_record(params, 10 ** (-3 / 20), 997.0)
    sndr = sndr_db(2.0 * bits - 1.0, cycles, OSR)
    plot_spectrum(bits, sndr, out / "spectrum.png")
    plot_sweep(AMPLITUDES_DBFS, [sndr_of(params, 10 ** (a / 20), 997.0) for a in AMPLITUDES_DBFS],
               "input amplitude (dBFS)", out / "sndr_amplitude.png")
    plot_sweep(FREQUENCIES_HZ, [sndr_of(params, 10 ** (-3 / 20), f) for f in FREQUENCIES_HZ],
               "input frequency (Hz)", out / "sndr_frequency.png", logx=True)
    plot_integrators(trace, out / "integrators.png")
    plot_fir(weights * 1e-6, delays * 1e-9, out / "fir_response.png")

    model_run = "the model at typ with parameters from ``make model``"
    plots = [
        ("Output spectrum", "spectrum.png",
         f"Bitstream spectrum of a -3 dBFS tone near 997 Hz, 2^16 decisions, Hann window, on {model_run} "
         f"(seed 1). The dashed line is the band edge at 24 kHz."),
        ("SNDR against input amplitude", "sndr_amplitude.png",
         f"Tone near 997 Hz, one seed a point, on {model_run}."),
        ("SNDR against input frequency", "sndr_frequency.png",
         f"Tones at -3 dBFS, one seed a point, on {model_run}."),
        ("SNDR against clock jitter", "jitter.png",
         "White rms clock jitter, one draw per clock edge shared by every DAC tap, -3 dBFS, eight seeds a point, "
         "from ``make jitter`` on the parameters of ``make model`` at typ. The NRZ loop is the same modulator "
         f"redesigned around a one-tap NRZ DAC with the same NTF. At 1 ns the FIR loop leads by {penalty:.1f} dB."),
        ("Integrator outputs", "integrators.png",
         "Differential y1 and y2 of the transistor modulator from reset at +0.5 FS, 160 clocks, from the "
         "sign-off run's modulator bench at typ (schematic with the extracted tap array)."),
        ("FIR DAC response", "fir_response.png",
         "Response of the main FIR DAC from the tap weights and delays that the taps bench measured on the "
         "extracted tap array at typ in the sign-off run. The nulls sit at multiples of fs/12."),
        ("Tap array layout", "tap_array.png",
         "The tap array as drawn by ``make gds``, rendered by layout/render.py."),
        ("Comparator layout", "comparator.png",
         "The StrongARM comparator and its set-reset latch as drawn by ``make gds``, rendered by layout/render.py."),
        ("Compensating DAC layout", "comp_dac.png",
         "The compensating FIR DAC as drawn by ``make gds``, rendered by layout/render.py up to Metal3, so Cd "
         "and its Metal4 straps do not show."),
    ]
    facts = {"signoff_command": "make signoff", "commit": arguments.commit}
    write_datasheet(out / "datasheet.rst", rows, values, plots, facts,
                    [chopped_section(rows, values), decimator_section(rows, values), word_interface_section()])
    print(f"datasheet: wrote {out / 'datasheet.rst'} and five plots; SNDR {sndr:.1f} dB at typ, seed 1")
    return 0


if __name__ == "__main__":
    sys.exit(main())
