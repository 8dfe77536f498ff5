"""Agreement bench: the model and the transistor modulator from the same reset, at +0.5 FS or the level asked,
chopped when chop_en is 1."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from firdac import model  # noqa: E402
from firdac.agreement import (CHOP_DIVISOR, VIN_FS, agreement_figures, check_release,  # noqa: E402
                              transistor_run, write_record)
from firdac.extract import from_environment  # noqa: E402
from firdac.measure import CLOCKS, MeasurementError  # noqa: E402


def fail(message):
    print(f"agreement: {message}", file=sys.stderr)
    return 1


def setting(environment, name):
    """The number that a --at run sets for NAME, None when it sets none."""
    text = environment.get(f"SIGNOFF_{name}", "")
    if not text:
        return None
    try:
        return float(text)
    except ValueError:
        raise MeasurementError(f"SIGNOFF_{name}={text!r} is not a number") from None


def input_level(environment=os.environ):
    """+0.5 FS, or the level that a --at vin=... run asks for."""
    level = setting(environment, "VIN")
    if level is None:
        return VIN_FS
    if not -1 < level < 1:
        raise MeasurementError(f"SIGNOFF_VIN={environment['SIGNOFF_VIN']!r} lies outside the full scale")
    return level


def chop_mode(environment=os.environ):
    """chop_en of a --at chop_en=... run, None when not asked for."""
    value = setting(environment, "CHOP_EN")
    if value is None:
        return None
    if value not in (0, 1):
        raise MeasurementError(f"SIGNOFF_CHOP_EN={environment['SIGNOFF_CHOP_EN']!r} is neither 0 nor 1")
    return int(value)


def main():
    try:
        vin_fs = input_level()
        chop_en = chop_mode()
        extraction = from_environment()
        params_path = extraction.run()
        transistors = transistor_run(extraction, vin_fs=vin_fs, chop_en=chop_en)
    except MeasurementError as error:
        return fail(str(error))
    write_record(extraction.folder / "transistor_record.txt", transistors["bits"], transistors["y1"],
                 transistors["y2"])

    try:
        params = model.read_params(params_path)
        chop = CHOP_DIVISOR if chop_en else model.CHOP_OFF

        # The model's rst_n rises where the bench's did, and its own
        # synchroniser must release the loop on the transistors' edge.
        period = 1.0 / params["clock_hz"]
        release = model.synchronised_release(transistors["reset"], period)
        release_difference = check_release(transistors["release"], release, period)
        first_chop_clock = model.chop_setting(chop)[1]
        if chop and transistors["chop_clock"] != first_chop_clock:
            raise MeasurementError(f"the transistors chop first at clock {transistors['chop_clock']}, "
                                   f"the model at clock {first_chop_clock}")

        # without noise, as the transistor transient has none
        def run_model(forced):
            return model.run(params, CLOCKS, vin_fs=vin_fs, noise=False, from_reset=True, forced=forced,
                             chop=chop, reset_s=transistors["reset"])

        figures, record = agreement_figures(run_model, transistors)
        figures["release_difference_ns"] = release_difference * 1e9
        if chop:
            figures["chop_delay_ns"] = transistors["chop_delay"] * 1e9
        write_record(extraction.folder / "model_record.txt", record.bits, record.y1, record.y2)
    except (MeasurementError, model.ModelError, ValueError) as error:
        return fail(str(error))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
