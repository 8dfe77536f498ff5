"""Edge-shift bench: one falling clock edge moved on transistors and in the model, and the y1 and y2 disturbance compared."""

import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from firdac import edge_shift, model  # noqa: E402
from firdac.agreement import TRACE_COLUMNS, transistor_record  # noqa: E402
from firdac.extract import deck_param, from_environment, replace_control, rewrite_deck, run_deck  # noqa: E402
from firdac.measure import MeasurementError  # noqa: E402
from firdac.waveform import read_wrdata  # noqa: E402

VIN_FS = 0.5

CONTROL = """
.control
set num_threads=1
option method=gear xtrtol=7
shell ln -sf $ROOT/build/cosim/firdac_sr_cosim.vvp firdac_sr_cosim.vvp
tran 1n {stop} 0 8n
set wr_singlescale
set wr_vecnames
wrdata edge_shift.dat v(clk) v(rst_n) v(xdut.rst_sync_n) v(dout) v(vdd) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
.endc
"""


def fail(message):
    print(f"edge_shift: {message}", file=sys.stderr)
    return 1


def transistor_run(extraction, name, text, clocks):
    deck = rewrite_deck(text, extraction.header, extraction.netlist, extraction.listed, extraction.root,
                        params={"vin": f"{VIN_FS:g}"})
    folder = extraction.folder / name
    run_deck(folder, name, deck)
    return transistor_record(read_wrdata(folder / "edge_shift.dat", TRACE_COLUMNS), clocks)


def main():
    clocks = edge_shift.CLOCKS
    try:
        extraction = from_environment()
        params = model.read_params(extraction.run())
        text = extraction.bench_text("modulator")
        period = deck_param(text, "tclk")

        # the deck's rst_n comes within three clocks, and the synchroniser adds up to 2.5
        control = CONTROL.replace("{stop}", f"{(clocks + 8) * period:.6g}")
        lines = text.splitlines()
        base_text = "\n".join([lines[0]] + replace_control(lines[1:], control)) + "\n"
        base = transistor_run(extraction, "edge_base", base_text, clocks)
        index = edge_shift.pick_clock(base["bits"])
        at = edge_shift.falling_edge_after(base["decisions"][index], period)
        moved = transistor_run(extraction, "edge_moved", edge_shift.moved_clock_deck(base_text, at, edge_shift.SHIFT_S),
                               clocks)
        transistor_y1, transistor_y2 = edge_shift.disturbance(base, moved, index)

        # the model takes the transistors' bits, so that its DAC moves as theirs at the edge
        forced = {clock: int(bit) for clock, bit in enumerate(base["bits"], start=1)}

        def run_model(shift):
            record = model.run(params, clocks, vin_fs=VIN_FS, noise=False, forced=forced, reset_s=base["reset"],
                               edge_shift=shift)
            return {"bits": record.bits, "y1": record.y1, "y2": record.y2}

        model_y1, model_y2 = edge_shift.disturbance(run_model(None), run_model((index, edge_shift.SHIFT_S)), index)
        figures = {
            "shifted_clock": index + 1,
            "y1_step_transistor_mv": transistor_y1[0] * 1e3,
            "y1_step_model_mv": model_y1[0] * 1e3,
            "y2_step_transistor_mv": transistor_y2[0] * 1e3,
            "y2_step_model_mv": model_y2[0] * 1e3,
            "y1_step_error_pct": edge_shift.relative_error_pct(model_y1, transistor_y1),
            "y2_step_error_pct": edge_shift.relative_error_pct(model_y2, transistor_y2),
        }
    except (MeasurementError, model.ModelError, ValueError, subprocess.SubprocessError) as error:
        return fail(str(error))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
