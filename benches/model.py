"""Model bench: parameters from the block benches at this corner, then the model's figures."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from firdac import model  # noqa: E402
from firdac.extract import from_environment  # noqa: E402
from firdac.measure import MeasurementError  # noqa: E402


def fail(message):
    print(f"model: {message}", file=sys.stderr)
    return 1


def main():
    try:
        params_path = from_environment().run()
    except MeasurementError as error:
        return fail(str(error))

    try:
        model.figures(model.read_params(params_path), sys.stdout)
    except (MeasurementError, model.ModelError, ValueError) as error:
        return fail(str(error))
    return 0


if __name__ == "__main__":
    sys.exit(main())
