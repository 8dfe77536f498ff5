"""Chopped in-band noise estimate from the input-referred density written by benches/int1_noise.sp."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(1, str(Path(__file__).resolve().parent.parent))

from firdac.extract import fit_white_flicker  # noqa: E402
from firdac.measure import MeasurementError  # noqa: E402
from firdac.waveform import read_wrdata  # noqa: E402

DENSITY_FILE = "noise_density.dat"
BAND_HZ = (1.0, 24e3)


def chopped_noise_uvrms(frequency, density):
    """In-band noise with the 1/f part of the fit taken away, as chopping
    moves it out of the band. `density` is in V/sqrt(Hz)."""
    white, corner = fit_white_flicker(frequency, density ** 2)
    return math.sqrt(white * (BAND_HZ[1] - BAND_HZ[0])) * 1e6, corner


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("int1_noise_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        spectrum = read_wrdata(Path(folder) / DENSITY_FILE, ["frequency", "inoise_spectrum"])
        noise, corner = chopped_noise_uvrms(spectrum["frequency"], spectrum["inoise_spectrum"])
    except MeasurementError as error:
        print(f"int1_noise_post: {error}", file=sys.stderr)
        return 1
    print(f"noise_chop_uvrms = {noise:.6g}")
    print(f"noise_corner_hz = {corner:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
