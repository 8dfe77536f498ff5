"""FIR attenuation and inverter on-resistance from the values written by benches/taps.sp."""

import math
import os
import re
import sys
from pathlib import Path

# repository root, so the import also works when started from another folder
sys.path.insert(1, str(Path(__file__).resolve().parent.parent))

from firdac.measure import MeasurementError, fir_attenuation_db, largest  # noqa: E402

VALUES_FILE = "taps_values.txt"
TAPS = 12
LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
WEIGHT = re.compile(r"^weight_(\d+)$")
STRING = re.compile(r"^string_([pn])(\d+)$")
RON = re.compile(r"^ron_(pmos|nmos)_([pn])(\d+)$")


def fail(message):
    print(f"taps_post: {message}", file=sys.stderr)
    sys.exit(1)


def read_values(path):
    if not path.is_file():
        fail(f"{path} is missing, so the taps bench did not finish")
    values = {}
    for number, text in enumerate(path.read_text().splitlines(), start=1):
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        match = LINE.match(text)
        if not match:
            fail(f"{path}:{number} is not of the form 'name = value': {text.strip()!r}")
        name, field = match.groups()
        try:
            value = float(field)
        except ValueError:
            fail(f"{path}:{number} holds a non-numeric value for {name}: {field!r}")
        if not math.isfinite(value):
            fail(f"{path}:{number} holds a non-finite value for {name}")
        if name in values:
            fail(f"{path}:{number} repeats {name}")
        values[name] = value
    return values


def split_values(values):
    weights = {}
    strings = {}
    on_resistances = {}
    for name, value in values.items():
        if match := WEIGHT.match(name):
            weights[int(match.group(1))] = value
        elif match := STRING.match(name):
            strings[(match.group(1), int(match.group(2)))] = value
        elif match := RON.match(name):
            on_resistances[(match.group(1), match.group(2), int(match.group(3)))] = value
        else:
            fail(f"unexpected value {name}")

    if sorted(weights) != list(range(TAPS)):
        fail(f"expected weights of taps 0 to {TAPS - 1}, found {len(weights)}: {sorted(weights)}")
    if not 2 * TAPS <= len(on_resistances) <= 4 * TAPS:
        fail(f"expected {2 * TAPS} to {4 * TAPS} on-resistances, found {len(on_resistances)}")
    return [weights[k] for k in range(TAPS)], strings, on_resistances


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


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("SIGNOFF_DIR is not set")
    weights, strings, on_resistances = split_values(read_values(Path(folder) / VALUES_FILE))
    try:
        attenuation = fir_attenuation_db(weights)
        ratio = largest(on_resistance_ratios(strings, on_resistances))
    except MeasurementError as error:
        fail(str(error))
    for tap, weight in enumerate(weights):
        print(f"weight{tap}_ua = {weight * 1e6:.6f}")
    print(f"attenuation_db = {attenuation:.2f}")
    print(f"ron_ratio_pct = {100 * ratio:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
