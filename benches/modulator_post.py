"""Figures of the modulator bench from its trace."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from firdac.measure import MeasurementError  # noqa: E402
from firdac.waveform import chop_timing, modulator_figures, read_wrdata  # noqa: E402

COLUMNS = ["time", "v(clk)", "v(rst_n)", "v(xdut.rst_sync_n)", "v(dout)", "v(xdut.d)", "v(xdut.chs)", "v(xdut.chx)", "v(vdd)", "v(vrefp)", "v(vrefn)", "v(srcp)", "v(srcn)",
           "v(xdut.y1p)", "v(xdut.y1n)", "v(xdut.y2p)", "v(xdut.y2n)", "i(vdd)", "i(vrefp)", "i(vrefn)"]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("modulator_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        trace = read_wrdata(Path(folder) / "modulator.dat", COLUMNS)
        figures = modulator_figures(trace)
        timing = chop_timing(trace)
    except MeasurementError as error:
        print(f"modulator_post: {error}", file=sys.stderr)
        return 1
    for name in ("mean_error_fs", "mean_fs", "power_uw", "y1_peak_v", "y2_peak_v", "y1_settle_clock"):
        print(f"{name} = {figures[name]:.6g}")
    for name, value in timing.items():
        print(f"{name} = {value:.6g}")
    print("bitstream " + "".join(str(bit) for bit in figures["bits"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
