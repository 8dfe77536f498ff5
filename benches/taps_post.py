"""Tap weights, rising and falling delays, FIR attenuation and inverter on-resistance from benches/taps.sp."""

import os
import re
import sys
from pathlib import Path

import numpy as np

# repository root, so the import also works when started from another folder
sys.path.insert(1, str(Path(__file__).resolve().parent.parent))

from firdac.extract import main_taps  # noqa: E402
from firdac.measure import MeasurementError, fir_attenuation_db, largest  # noqa: E402
from firdac.waveform import read_values, read_wrdata  # noqa: E402

VALUES_FILE = "taps_values.txt"
TRACE_FILE = "taps_trace.dat"
COLUMNS = ["time", "i(voutp)", "i(voutn)"]
TAPS = 12
CLOCK_PERIOD = 1 / 6.144e6
TIMING = ("slot_s", "edge_s")
STRING = re.compile(r"^string_([pn])(\d+)$")
RON = re.compile(r"^ron_(pmos|nmos)_([pn])(\d+)$")


def fail(message):
    print(f"taps_post: {message}", file=sys.stderr)
    sys.exit(1)


def split_values(values):
    timing = {}
    strings = {}
    on_resistances = {}
    for name, value in values.items():
        if name in TIMING:
            timing[name] = value
        elif match := STRING.match(name):
            strings[(match.group(1), int(match.group(2)))] = value
        elif match := RON.match(name):
            on_resistances[(match.group(1), match.group(2), int(match.group(3)))] = value
        else:
            fail(f"unexpected value {name}")

    missing = [name for name in TIMING if name not in timing]
    if missing:
        fail(f"no {', '.join(missing)} in the values")
    if not 2 * TAPS <= len(on_resistances) <= 4 * TAPS:
        fail(f"expected {2 * TAPS} to {4 * TAPS} on-resistances, found {len(on_resistances)}")
    return timing, strings, on_resistances


def on_resistance_ratios(strings, on_resistances):
    ratios = []
    for (device, side, tap), resistance in on_resistances.items():
        string = strings.get((side, tap))
        if string is None:
            fail(f"no string resistance for side {side} of tap {tap}")
        if string <= 0 or resistance <= 0:
            fail(f"side {side} of tap {tap}: non-positive resistance ({device} {resistance}, string {string})")
        ratios.append(resistance / string)
    return ratios


def tap_steps(trace, timing):
    """Weight, rising delay and falling delay of each tap. q[k] rises at the
    start of slot k+1 and lowers the current into outp against outn by the
    tap's weight, so the magnitudes are the signed steps of the model's
    extraction turned over."""
    weights, rise_delays, fall_delays = main_taps(trace, timing["slot_s"], timing["edge_s"])
    return [-weight for weight in weights], rise_delays, fall_delays


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("SIGNOFF_DIR is not set")
    folder = Path(folder)
    try:
        timing, strings, on_resistances = split_values(read_values(folder / VALUES_FILE))
        weights, rise_delays, fall_delays = tap_steps(read_wrdata(folder / TRACE_FILE, COLUMNS), timing)
        attenuation = fir_attenuation_db(weights)

        # The nulls follow the mean of the two edges. Their difference is an
        # error charge at each toggle, which the model carries.
        delays = (np.array(rise_delays) + np.array(fall_delays)) / 2
        timed_attenuation = fir_attenuation_db(weights, delays=delays / CLOCK_PERIOD)
        ratio = largest(on_resistance_ratios(strings, on_resistances))
    except MeasurementError as error:
        fail(str(error))
    for tap, (weight, rise, fall) in enumerate(zip(weights, rise_delays, fall_delays)):
        print(f"weight{tap}_ua = {weight * 1e6:.6f}")
        print(f"delay{tap}_ns = {rise * 1e9:.4f}")
        print(f"delay{tap}_fall_ns = {fall * 1e9:.4f}")
    print(f"attenuation_db = {attenuation:.2f}")
    print(f"timed_attenuation_db = {timed_attenuation:.2f}")
    print(f"ron_ratio_pct = {100 * ratio:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
