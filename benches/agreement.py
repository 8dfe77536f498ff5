"""Agreement bench: the model and the transistor modulator from the same reset, at +0.5 FS or the level asked."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from firdac import model  # noqa: E402
from firdac.agreement import VIN_FS, agreement_figures, transistor_run, write_record  # noqa: E402
from firdac.extract import from_environment  # noqa: E402
from firdac.measure import CLOCKS, MeasurementError  # noqa: E402


def fail(message):
    print(f"agreement: {message}", file=sys.stderr)
    return 1


def input_level(environment=os.environ):
    """+0.5 FS, or the level that a --at vin=... run asks for."""
    text = environment.get("SIGNOFF_VIN", "")
    if not text:
        return VIN_FS
    try:
        level = float(text)
    except ValueError:
        raise MeasurementError(f"SIGNOFF_VIN={text!r} is not a number") from None
    if not -1 < level < 1:
        raise MeasurementError(f"SIGNOFF_VIN={text!r} lies outside the full scale")
    return level


def main():
    try:
        vin_fs = input_level()
        extraction = from_environment()
        params_path = extraction.run()
        transistors = transistor_run(extraction, vin_fs=vin_fs)
    except MeasurementError as error:
        return fail(str(error))
    write_record(extraction.folder / "transistor_record.txt", transistors["bits"], transistors["y1"],
                 transistors["y2"])

    try:
        params = model.read_params(params_path)

        # without noise, as the transistor transient has none
        def run_model(forced):
            return model.run(params, CLOCKS, vin_fs=vin_fs, noise=False, from_reset=True, forced=forced)

        figures, record = agreement_figures(run_model, transistors)
        write_record(extraction.folder / "model_record.txt", record.bits, record.y1, record.y2)
    except (MeasurementError, model.ModelError, ValueError) as error:
        return fail(str(error))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
