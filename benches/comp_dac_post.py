"""Weight, rising and falling delay of each compensating tap from the trace written by benches/comp_dac.sp."""

import os
import sys
from pathlib import Path

sys.path.insert(1, str(Path(__file__).resolve().parent.parent))

from firdac.extract import EDGE_STEP_TOLERANCE  # noqa: E402
from firdac.measure import MeasurementError, step_weight_and_delay, window_average  # noqa: E402
from firdac.waveform import read_values, read_wrdata  # noqa: E402

VALUES_FILE = "comp_values.txt"
TRACE_FILE = "comp_trace.dat"
TAPS = 11
NEEDED = ("slot_s", "edge_s", "cd_p_ff", "cd_n_ff", "cd_delay_ns")
COLUMNS = ["time", "i(voutp)", "i(voutn)", "v(xdut.drive_p0)", "v(xdut.drive_n0)"]


def fail(message):
    print(f"comp_dac_post: {message}", file=sys.stderr)
    sys.exit(1)


def tap_steps(trace, values):
    """Weight, rising delay and falling delay of each tap. Slot k+1 flips tap
    k, q0 up and the others down, and slot k+12 flips it back.

    Tap 0's steps also carry Cd's charge, which lands within the inverter
    edge. We take that charge out, from Cd and the swing of the tap 0
    drivers, so tap 0's delays are its line's alone."""
    slot, edge = values["slot_s"], values["edge_s"]
    time = trace["time"]
    difference = trace["i(voutp)"] - trace["i(voutn)"]
    window = 0.1 * slot
    weights, rise_delays, fall_delays = [], [], []
    for tap in range(TAPS):
        steps, delays = [], []
        for start in ((tap + 1) * slot, (tap + 1 + TAPS) * slot):
            stop = start + slot
            step, delay = step_weight_and_delay(time, difference, start, stop, window)
            if tap == 0:
                charge = 0.0
                for side, capacitance in (("p", values["cd_p_ff"]), ("n", values["cd_n_ff"])):
                    drive = trace[f"v(xdut.drive_{side}0)"]
                    swing = (window_average(time, drive, stop - window, stop)
                             - window_average(time, drive, start - window, start))
                    charge += (1 if side == "p" else -1) * capacitance * 1e-15 * swing
                delay += charge / step
            steps.append(step)
            delays.append(delay - 0.5 * edge)

        # q0 rises first and the other taps fall, so a working tap 0 first
        # lowers the difference and the others raise it
        if (steps[0] > 0) == (tap == 0):
            fail(f"tap {tap} has the wrong polarity")
        if not abs(steps[0] + steps[1]) <= EDGE_STEP_TOLERANCE * abs(steps[0]):
            fail(f"tap {tap}: the step back of {steps[1]:+.4g} A does not undo {steps[0]:+.4g} A, "
                 f"so an edge is missing")
        weights.append(abs(steps[0]))
        rise, fall = (delays[0], delays[1]) if tap == 0 else (delays[1], delays[0])
        rise_delays.append(rise)
        fall_delays.append(fall)
    return weights, rise_delays, fall_delays


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("SIGNOFF_DIR is not set")
    folder = Path(folder)
    try:
        values = read_values(folder / VALUES_FILE, NEEDED)
        weights, rise_delays, fall_delays = tap_steps(read_wrdata(folder / TRACE_FILE, COLUMNS), values)
    except MeasurementError as error:
        fail(str(error))
    for tap, (weight, rise, fall) in enumerate(zip(weights, rise_delays, fall_delays)):
        print(f"comp_weight{tap}_ua = {weight * 1e6:.6f}")
        print(f"comp_delay{tap}_ns = {rise * 1e9:.4f}")
        print(f"comp_delay{tap}_fall_ns = {fall * 1e9:.4f}")
    print(f"cd_delay_ns = {values['cd_delay_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
