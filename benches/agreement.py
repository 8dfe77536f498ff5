"""Agreement bench: the model and the transistor modulator from the same reset at +0.5 FS."""

import importlib
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from firdac.agreement import VIN_FS, agreement_figures, transistor_run, write_record  # noqa: E402
from firdac.extract import from_environment  # noqa: E402
from firdac.measure import CLOCKS, MeasurementError  # noqa: E402


def fail(message):
    print(f"agreement: {message}", file=sys.stderr)
    return 1


def main():
    try:
        extraction = from_environment()
        params_path = extraction.run()
        transistors = transistor_run(extraction)
    except MeasurementError as error:
        return fail(str(error))
    write_record(extraction.folder / "transistor_record.txt", transistors["bits"], transistors["y1"],
                 transistors["y2"])

    try:
        model = importlib.import_module("firdac.model")
    except ModuleNotFoundError as error:
        if error.name != "firdac.model":
            raise
        return fail("model not built; the transistor record is in transistor_record.txt")

    try:
        record = model.run(model.read_params(params_path), CLOCKS, vin_fs=VIN_FS, from_reset=True)
        write_record(extraction.folder / "model_record.txt", record.bits, record.y1, record.y2)
        figures = agreement_figures(record, transistors)
    except MeasurementError as error:
        return fail(str(error))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
