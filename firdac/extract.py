"""Model parameters from the block benches, simulated through the netlist that signoff hands over."""

import math
import os
import re
import subprocess
import tomllib
from pathlib import Path

import numpy as np
from scipy.optimize import nnls

from firdac.measure import MeasurementError, step_weight_and_delay, window_average
from firdac.model import COMP_TAPS, DEFAULT_CHOP_DELAY_S, NAMES as PARAMETERS, TAPS as MAIN_TAPS
from firdac.waveform import read_values, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "firdac.toml"
PARAMS_FILE = "params.txt"

# the kit's standard-cell library, whose cells signoff hands over in the netlist
KIT_LIBRARIES = {"sg13g2_stdcell.spice"}


# deck rewriting

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
PARAM = re.compile(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.IGNORECASE)
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*$", re.IGNORECASE)


def listed_schematics(config=CONFIG):
    """Project paths of the schematics of every cell that the configuration lists."""
    with open(config, "rb") as handle:
        cells = tomllib.load(handle).get("cell", [])
    return {os.path.normpath(cell["schematic"]) for cell in cells if "schematic" in cell}


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise MeasurementError(f"{text!r} is not a SPICE number")
    scale = SUFFIXES.get((match.group(2) or "").lower(), 1.0)
    return float(match.group(1)) * scale


def deck_param(text, name):
    """Value of a plain `.param NAME=number` line of a deck."""
    values = [spice_number(match.group(2)) for line in text.splitlines()
              if (match := PARAM.match(line)) and match.group(1).lower() == name.lower()]
    if len(values) != 1:
        raise MeasurementError(f"deck sets .param {name} {len(values)} times, expected once")
    return values[0]


TRAN = re.compile(r"^\s*tran\s+(\S+)\s+(\S+)", re.IGNORECASE)


def deck_stop_time(text):
    """Stop time of the one `tran` analysis of a deck, in seconds."""
    stops = [spice_number(match.group(2)) for line in text.splitlines() if (match := TRAN.match(line))]
    if len(stops) != 1:
        raise MeasurementError(f"deck runs {len(stops)} transient analyses, expected one")
    if not stops[0] > 0:
        raise MeasurementError(f"deck's transient stops at {stops[0]:g} s")
    return stops[0]


def replace_control(lines, control):
    """The deck with its one .control ... .endc block replaced."""
    marks = [line.strip().lower() for line in lines]
    starts = [index for index, mark in enumerate(marks) if mark == ".control"]
    ends = [index for index, mark in enumerate(marks) if mark == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise MeasurementError("deck must hold exactly one .control block")
    return lines[:starts[0]] + control.strip("\n").splitlines() + lines[ends[0] + 1:]


def rewrite_deck(text, header, netlist, listed, root=ROOT, control=None, params=None):
    """A bench deck set up to run through the sign-off header and netlist.

    The title line stays first, then the header and the netlist, then the
    bench body without its includes of listed cells, which the netlist holds.
    Other includes point into the project. `control` replaces the bench's
    control block and `params` its .param lines of those names."""
    lines = text.splitlines()
    if not lines or not lines[0].strip():
        raise MeasurementError("deck has no title line")
    body = lines[1:]
    if control is not None:
        body = replace_control(body, control)
    pending = dict(params or {})

    deck = [lines[0], f".include {header}", f".include {netlist}"]
    for line in body:
        if match := INCLUDE.match(line):
            target = match.group(1).strip("\"'")
            if Path(target).name in KIT_LIBRARIES or os.path.normpath(target) in listed:
                continue
            if not os.path.isabs(target):
                line = f".include {Path(root) / target}"
        elif (match := PARAM.match(line)) and match.group(1) in pending:
            line = f".param {match.group(1)}={pending.pop(match.group(1))}"
        deck.append(line.replace("$ROOT", str(root)))
    if pending:
        raise MeasurementError(f"deck has no .param line for {', '.join(pending)}")
    return "\n".join(deck) + "\n"


# running a deck

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def run_deck(folder, name, text):
    """Run a deck with ngspice in batch mode in its own folder; returns the log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    if result.returncode != 0:
        raise MeasurementError(f"{deck}: ngspice exited with status {result.returncode}, see {log}")

    # ngspice exits 0 after errors in the control block, so its log is read too
    errors = [line.strip() for line in output.splitlines() if ERROR_LINE.match(line)]
    if errors:
        raise MeasurementError(f"{deck}: {errors[0]} (see {log})")
    return output


def log_figures(output, names, source="log"):
    """The figures `names` that a run printed as 'name = number', each exactly once."""
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, field = match.groups()
        if name in figures:
            raise MeasurementError(f"{source}: {name} printed twice")
        try:
            value = float(field)
        except ValueError:
            raise MeasurementError(f"{source}: {name} = {field!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{source}: {name} is not finite")
        figures[name] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasurementError(f"{source}: no {', '.join(missing)}")
    return figures


# noise

def fit_white_flicker(frequency, density):
    """White level and 1/f corner of a density S(f) = white (1 + corner / f),
    by least squares on the relative error, both terms kept non-negative."""
    frequency = np.asarray(frequency, float)
    density = np.asarray(density, float)
    if frequency.ndim != 1 or density.shape != frequency.shape or len(frequency) < 3:
        raise MeasurementError("noise fit needs at least three frequencies and as many densities")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasurementError("noise density holds non-finite values")
    if np.any(frequency <= 0) or np.any(density <= 0):
        raise MeasurementError("noise frequencies and densities must be positive")
    basis = np.column_stack([1 / density, 1 / (frequency * density)])
    (white, flicker), _ = nnls(basis, np.ones_like(density))
    if white <= 0:
        raise MeasurementError("noise density has no white part")
    fitted = white + flicker / frequency
    worst = float(np.max(np.abs(np.log(fitted / density))))
    if worst > math.log(1.5):
        raise MeasurementError(f"white plus 1/f misses the noise density by a factor {math.exp(worst):.2f}")
    return float(white), float(flicker / white)


# tap steps

# The held virtual grounds keep each tap apart from the others' states, so a
# tap's falling step matches its rising step far closer than this.
EDGE_STEP_TOLERANCE = 0.01


def undone_step(tap, first, second):
    """The second step of a tap must take back its first, or an edge is missing."""
    if not abs(first + second) <= EDGE_STEP_TOLERANCE * abs(first):
        raise MeasurementError(f"tap {tap}: its second edge moves the current by {second:+.4g} A "
                               f"against {first:+.4g} A at its first, so an edge is missing or misplaced")


def main_taps(trace, slot, edge):
    """Signed weight, rising delay and falling delay of each main tap. q[k]
    rises at the start of slot k + 1 and falls at the start of slot k + 13,
    and the weight is the change of i(outp) - i(outn) as it rises."""
    time = trace["time"]
    difference = trace["i(voutp)"] - trace["i(voutn)"]
    window = 0.2 * slot
    weights, rise_delays, fall_delays = [], [], []
    for tap in range(MAIN_TAPS):
        rise = (tap + 1) * slot
        fall = (tap + 1 + MAIN_TAPS) * slot
        weight, rise_delay = step_weight_and_delay(time, difference, rise, rise + slot, window)
        back, fall_delay = step_weight_and_delay(time, difference, fall, fall + slot, window)
        undone_step(tap, weight, back)
        weights.append(weight)
        rise_delays.append(rise_delay - 0.5 * edge)
        fall_delays.append(fall_delay - 0.5 * edge)
    return weights, rise_delays, fall_delays


def comp_taps(trace, slot, edge, cd_p_f, cd_n_f):
    """Signed weights, rising and falling delays of the compensating taps,
    and Cd's charge.

    Slot k + 1 flips q[k], up for q0 and down for the others, and slot k + 12
    flips it back, so the steps of taps 1 to 10 are negated. Cd's charge
    lands with tap 0's steps and is taken out of tap 0's delays. cd_p_f and
    cd_n_f are the signed charges into outp minus outn per volt at the tap 0
    drivers, so an exchanged output pair turns every weight and Cd's charge
    over together. The charge returned is that of q0's rise."""
    time = trace["time"]
    difference = trace["i(voutp)"] - trace["i(voutn)"]
    window = 0.1 * slot
    weights, rise_delays, fall_delays = [], [], []
    cd_charge = 0.0
    for tap in range(COMP_TAPS):
        steps, delays = [], []
        for start in ((tap + 1) * slot, (tap + 1 + COMP_TAPS) * slot):
            stop = start + slot
            step, delay = step_weight_and_delay(time, difference, start, stop, window)
            if tap == 0:
                charge = 0.0
                for capacitance, drive in ((cd_p_f, "v(xdut.drive_p0)"), (cd_n_f, "v(xdut.drive_n0)")):
                    swing = (window_average(time, trace[drive], stop - window, stop)
                             - window_average(time, trace[drive], start - window, start))
                    charge += capacitance * swing
                delay += charge / step
                if not steps:
                    cd_charge = charge
            steps.append(step)
            delays.append(delay - 0.5 * edge)
        undone_step(tap, *steps)
        if tap == 0:
            weights.append(steps[0])
            rise_delays.append(delays[0])
            fall_delays.append(delays[1])
        else:
            weights.append(-steps[0])
            rise_delays.append(delays[1])
            fall_delays.append(delays[0])
    return weights, rise_delays, fall_delays, cd_charge


def check_main_polarity(weights, rin_ohm):
    """A positive input drives current into sump against sumn, and every main
    tap must take it away when its bit is 1, or the loop cannot close."""
    if rin_ohm <= 0:
        raise MeasurementError(f"Rin reads {rin_ohm:.4g} ohm, so the input does not drive INT1")
    wrong = [tap for tap, weight in enumerate(weights) if weight >= 0]
    if wrong:
        raise MeasurementError(
            f"main taps {', '.join(map(str, wrong))} add to a positive input instead of opposing it "
            f"(weight{wrong[0]} = {weights[wrong[0]]:+.4g} A): the main DAC is wired or read with the wrong sign")


# parameter file

def write_params(path, groups):
    """Write (bench, how, {name: value}) groups as the model's parameter file;
    every parameter exactly once, each group under its source."""
    seen = {}
    for bench, _, values in groups:
        for name, value in values.items():
            if name not in PARAMETERS:
                raise MeasurementError(f"{bench} gives {name}, which is no model parameter")
            if name in seen:
                raise MeasurementError(f"{name} comes from both {seen[name]} and {bench}")
            if not math.isfinite(value):
                raise MeasurementError(f"{bench} gives a non-finite {name}")
            seen[name] = bench
    missing = [name for name in PARAMETERS if name not in seen]
    if missing:
        raise MeasurementError(f"no value for {', '.join(missing)}")

    lines = []
    for bench, how, values in groups:
        lines.append(f"* from {bench}: {how}")
        lines.extend(f"{name} = {value:.9g}" for name, value in values.items())
    Path(path).write_text("\n".join(lines) + "\n")


# the benches

NOISE_CONTROL = """
.control
set num_threads=1
op
let y1p_dc = v(y1p)
let y1n_dc = v(y1n)
if y1p_dc < 0.4 or y1p_dc > 0.8 or y1n_dc < 0.4 or y1n_dc > 0.8
  echo "error: no valid operating point (outputs at $&y1p_dc and $&y1n_dc V)"
  quit 1
end
noise v(y1p,y1n) Vin dec 5 1 24k
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_density.dat inoise_spectrum
.endc
"""

# The comp_dac bench's own control block refuses a wrong polarity, which
# would hide an exchanged output pair from the model, so the extraction brings
# its own. The test sources reach Cd through each tap 0 driver, which holds
# the slot 0 state in the ac analyses.
COMP_DAC_CONTROL = """
Icd_p 0 xdut.drive_p0 dc 0 ac 0
Icd_n 0 xdut.drive_n0 dc 0 ac 0

.control
set num_threads=1
set numdgt=12
tran 10n {stop} 0 20n
set wr_singlescale
set wr_vecnames
wrdata comp_trace.dat i(voutp) i(voutn) v(xdut.drive_p0) v(xdut.drive_n0)

* signed admittance from each tap 0 driver into outp - outn: Cd at 10 kHz,
* and its lag from the real part added by 5 MHz
alter Icd_p acmag=1
ac lin 1 10k 10k
let admittance = (i(voutp) - i(voutn))/v(xdut.drive_p0)
let value = imag(admittance)/(2*pi*10e3)
set cd_p_f = $&value
let value = real(admittance)
set conductance = $&value
ac lin 1 5meg 5meg
let admittance = (i(voutp) - i(voutn))/v(xdut.drive_p0)
let value = (real(admittance) - $conductance)/(2*pi*5e6*imag(admittance))
set cd_lag_p_s = $&value
alter Icd_p acmag=0

alter Icd_n acmag=1
ac lin 1 10k 10k
let admittance = (i(voutp) - i(voutn))/v(xdut.drive_n0)
let value = imag(admittance)/(2*pi*10e3)
set cd_n_f = $&value
let value = real(admittance)
set conductance = $&value
ac lin 1 5meg 5meg
let admittance = (i(voutp) - i(voutn))/v(xdut.drive_n0)
let value = (real(admittance) - $conductance)/(2*pi*5e6*imag(admittance))
set cd_lag_n_s = $&value
alter Icd_n acmag=0

echo "* signed Cd charge per volt at each tap 0 driver, and its lag" > comp_values.txt
echo "cd_p_f = $cd_p_f" >> comp_values.txt
echo "cd_n_f = $cd_n_f" >> comp_values.txt
echo "cd_lag_p_s = $cd_lag_p_s" >> comp_values.txt
echo "cd_lag_n_s = $cd_lag_n_s" >> comp_values.txt
.endc
"""


class Extraction:
    """The block benches run one after another, each in its own folder."""

    def __init__(self, folder, header, netlist, root=ROOT, config=CONFIG):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.root = Path(root)
        self.listed = listed_schematics(config)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise MeasurementError(f"{path} is missing")

    def bench_text(self, bench):
        path = self.root / "benches" / f"{bench}.sp"
        if not path.is_file():
            raise MeasurementError(f"{path} is missing")
        return path.read_text()

    def simulate(self, bench, control=None, params=None):
        text = rewrite_deck(self.bench_text(bench), self.header, self.netlist, self.listed,
                            self.root, control, params)
        folder = self.folder / bench
        return folder, run_deck(folder, bench, text)

    def figures(self, bench, names):
        folder, output = self.simulate(bench)
        return log_figures(output, names, f"{folder / bench}.log")

    def passives(self):
        parts = (("rin", "ohm"), ("c1", "f"), ("rff", "ohm"), ("r2", "ohm"), ("cff", "f"), ("c2", "f"),
                 ("int1_reset", "ohm"), ("int2_reset", "ohm"))
        names = [f"{part}_{side}_{unit}" for part, unit in parts for side in "pn"]
        found = self.figures("model_passives", names)
        values = {}
        for part, unit in parts:
            values[f"{part}_{unit}"] = (found[f"{part}_p_{unit}"] + found[f"{part}_n_{unit}"]) / 2
        return ("model_passives", "resistors and the closed reset switches from a 100 mV step, capacitors "
                "from the admittance at 100 kHz, mean of both sides; Cff carries R2's line lag", values)

    def integrator(self, number):
        found = self.figures(f"int{number}_loop", ["dc_gain_db", "ugb_mhz", "pm_diff_deg", "out_swing_v"])
        values = {
            f"int{number}_gain_db": found["dc_gain_db"],
            f"int{number}_ugb_hz": found["ugb_mhz"] * 1e6,
            f"int{number}_pm_deg": found["pm_diff_deg"],
            f"int{number}_swing_v": found["out_swing_v"],
        }
        return (f"int{number}_loop", "dc_gain_db, ugb_mhz, pm_diff_deg and out_swing_v", values)

    def offset(self):
        found = self.figures("int1_offset", ["offset_signed_mv"])
        return ("int1_offset", "offset_signed_mv, y1 held in reset; in the loop sump - sumn sits at "
                "minus this offset", {"int1_offset_v": found["offset_signed_mv"] * 1e-3})

    def noise(self):
        folder, _ = self.simulate("int1_noise", control=NOISE_CONTROL)
        spectrum = read_wrdata(folder / "noise_density.dat", ["frequency", "inoise_spectrum"])
        white, corner = fit_white_flicker(spectrum["frequency"], spectrum["inoise_spectrum"] ** 2)
        frequency = spectrum["frequency"]
        return ("int1_noise", f".noise of its circuit referred to the input at {len(frequency)} frequencies "
                f"from {frequency[0]:g} Hz to {frequency[-1] / 1e3:.3g} kHz, fitted to white (1 + corner/f)",
                {"int1_noise_white_v2hz": white, "int1_noise_corner_hz": corner})

    def chop(self):
        found = self.figures("int1_chop", ["edge_charge_rise_fc", "edge_charge_fall_fc"])
        return ("int1_chop", "edge_charge_rise_fc and edge_charge_fall_fc, the step of y1p - y1n times C1 at "
                "each straight-to-crossed and crossed-to-straight chop edge",
                {"int1_chop_charge_rise_c": found["edge_charge_rise_fc"] * 1e-15,
                 "int1_chop_charge_fall_c": found["edge_charge_fall_fc"] * 1e-15})

    @staticmethod
    def chop_timing():
        return ("the chop driver", f"switch edges {DEFAULT_CHOP_DELAY_S * 1e9:g} ns after the rising clock edge, "
                "as the chopped modulator run at typ gives them, not simulated at this corner",
                {"chop_delay_s": DEFAULT_CHOP_DELAY_S})

    def comparator(self):
        delay = self.figures("comparator", ["delay_ns"])["delay_ns"]
        offset = self.figures("comparator_offset", ["offset_signed_mv"])["offset_signed_mv"]
        return ("comparator and comparator_offset", "delay_ns at 1 mV overdrive and offset_signed_mv; "
                "d = 1 when y2 is above the offset",
                {"comparator_offset_v": offset * 1e-3, "comparator_delay_s": delay * 1e-9})

    def taps(self, rin_ohm):
        folder, _ = self.simulate("taps")
        timing = read_values(folder / "taps_values.txt", ("slot_s", "edge_s"))
        trace = read_wrdata(folder / "taps_trace.dat", ["time", "i(voutp)", "i(voutn)"])
        weights, rise_delays, fall_delays = main_taps(trace, timing["slot_s"], timing["edge_s"])
        check_main_polarity(weights, rin_ohm)
        values = {f"main_weight{k}_a": weight for k, weight in enumerate(weights)}
        values.update({f"main_delay{k}_s": delay for k, delay in enumerate(rise_delays)})
        values.update({f"main_fall_delay{k}_s": delay for k, delay in enumerate(fall_delays)})
        return ("taps", "change of i(outp) - i(outn) as q[k] rises, by charge integration; "
                "delays as q[k] rises and as it falls, less half the edge", values)

    def comp_dac(self):
        text = self.bench_text("comp_dac")
        slot, edge = deck_param(text, "slot"), deck_param(text, "edge")
        control = COMP_DAC_CONTROL.replace("{stop}", f"{(2 * COMP_TAPS + 1) * slot:.6g}")
        folder, _ = self.simulate("comp_dac", control=control)
        cd = read_values(folder / "comp_values.txt", ("cd_p_f", "cd_n_f", "cd_lag_p_s", "cd_lag_n_s"))
        trace = read_wrdata(folder / "comp_trace.dat",
                            ["time", "i(voutp)", "i(voutn)", "v(xdut.drive_p0)", "v(xdut.drive_n0)"])
        weights, rise_delays, fall_delays, charge = comp_taps(trace, slot, edge, cd["cd_p_f"], cd["cd_n_f"])
        lag = (cd["cd_lag_p_s"] + cd["cd_lag_n_s"]) / 2
        if not lag > 0:
            raise MeasurementError(f"Cd's path shows no lag ({lag:.4g} s)")
        values = {f"comp_weight{k}_a": weight for k, weight in enumerate(weights)}
        values.update({f"comp_delay{k}_s": delay for k, delay in enumerate(rise_delays)})
        values.update({f"comp_fall_delay{k}_s": delay for k, delay in enumerate(fall_delays)})
        values.update({"cd_charge_c": charge, "cd_delay_s": lag})
        return ("comp_dac", "signed steps and both delays as for the main taps; Cd's charge from its signed admittance "
                "at 10 kHz and the drivers' swing, its lag at 5 MHz", values)

    def modulator(self):
        """Clock and full scale as the modulator bench applies them, read from its deck."""
        text = self.bench_text("modulator")
        period, full_scale = deck_param(text, "tclk"), deck_param(text, "full_scale")
        if not period > 0 or not full_scale > 0:
            raise MeasurementError(f"modulator deck sets tclk = {period:g} and full_scale = {full_scale:g}")
        return ("modulator", ".param tclk and full_scale of its deck, not simulated",
                {"clock_hz": 1.0 / period, "full_scale_v": full_scale})

    def run(self):
        """Every group of parameters, written to params.txt; returns its path."""
        passives = self.passives()
        groups = [
            passives,
            self.integrator(1),
            self.integrator(2),
            self.offset(),
            self.noise(),
            self.chop(),
            self.chop_timing(),
            self.comparator(),
            self.taps(passives[2]["rin_ohm"]),
            self.comp_dac(),
            self.modulator(),
        ]
        path = self.folder / PARAMS_FILE
        write_params(path, groups)
        return path


def from_environment(environment=os.environ):
    """The extraction of a command bench, from the variables that signoff sets."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not environment.get(name)]
    if missing:
        raise MeasurementError(f"{', '.join(missing)} not set")
    return Extraction(environment["SIGNOFF_DIR"], environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"])
