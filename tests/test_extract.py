import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from firdac import extract
from firdac.measure import MeasurementError
from firdac.waveform import read_values
from test_posts import step_grid

ROOT = Path(__file__).resolve().parent.parent
LISTED = {"spice/ota.sp", "spice/comp_dac.sp"}


# deck rewriting

BENCH = """Loop bench of the first integrator

.include spice/ota.sp
.include spice/int1.sp
.include sg13g2_stdcell.spice
.param vin=0.5
Xdut a b int1
.control
shell ln -sf $ROOT/build/x x
echo "gain_db = 70"
.endc
.end
"""


def rewrite(text=BENCH, **options):
    return extract.rewrite_deck(text, "/run/header.spice", "/run/cells.spice", LISTED, Path("/project"),
                                **options).splitlines()


def test_rewrite_puts_the_title_header_and_netlist_first():
    lines = rewrite()
    assert lines[:3] == ["Loop bench of the first integrator", ".include /run/header.spice",
                         ".include /run/cells.spice"]


def test_rewrite_drops_listed_cells_and_keeps_other_includes():
    lines = rewrite()
    includes = [line for line in lines if line.startswith(".include")]
    assert includes == [".include /run/header.spice", ".include /run/cells.spice",
                        ".include /project/spice/int1.sp"]
    assert "shell ln -sf /project/build/x x" in lines
    assert "Xdut a b int1" in lines and lines[-1] == ".end"


def test_rewrite_reads_the_listed_cells_from_the_configuration():
    listed = extract.listed_schematics()
    assert {"spice/comp_dac.sp", "spice/tap_array.sp", "spice/comparator.sp"} <= listed
    assert "spice/int1.sp" not in listed and "spice/firdac.sp" not in listed


def test_rewrite_replaces_the_control_block_and_params():
    lines = rewrite(control="Itest 0 a dc 0\n.control\nrun\n.endc\n", params={"vin": "-0.5"})
    assert ".param vin=-0.5" in lines and ".param vin=0.5" not in lines
    start = lines.index(".control")
    assert lines[start - 1] == "Itest 0 a dc 0"
    assert lines[start:start + 3] == [".control", "run", ".endc"]
    assert not any("gain_db" in line for line in lines)


def test_rewrite_refuses_a_missing_param_or_a_broken_control_block():
    with pytest.raises(MeasurementError, match="tclk"):
        rewrite(params={"tclk": "1n"})
    with pytest.raises(MeasurementError, match="control"):
        rewrite(BENCH.replace(".endc\n", ""), control=".control\n.endc")
    with pytest.raises(MeasurementError, match="title"):
        rewrite("\n.end\n")


def test_spice_numbers_and_deck_params():
    assert extract.spice_number("4u") == pytest.approx(4e-6)
    assert extract.spice_number("162.7604n") == pytest.approx(162.7604e-9)
    assert extract.spice_number("1meg") == pytest.approx(1e6)
    assert extract.spice_number("100p") == pytest.approx(1e-10)
    assert extract.deck_param(".param slot=4u\n.param edge=100p\n", "edge") == pytest.approx(1e-10)
    with pytest.raises(MeasurementError):
        extract.spice_number("{2*slot}")
    with pytest.raises(MeasurementError):
        extract.deck_param(".param slot=4u\n.param slot=2u\n", "slot")


# running a deck and reading its figures

def test_log_figures_reads_each_figure_once():
    output = "Circuit: x\ndelay_ns = 1.25\noffset_mv = -3e-1\nnoise = 2\n"
    assert extract.log_figures(output, ["delay_ns", "offset_mv"]) == {"delay_ns": 1.25, "offset_mv": -0.3}


@pytest.mark.parametrize("output, message", [
    ("delay_ns = 1.25\n", "offset_mv"),
    ("delay_ns = 1.25\noffset_mv = 1e\n", "not a number"),
    ("delay_ns = 1.25\noffset_mv = nan\n", "not finite"),
    ("delay_ns = 1.25\ndelay_ns = 1.5\noffset_mv = 1\n", "twice"),
])
def test_log_figures_refuses_missing_garbled_or_repeated_figures(output, message):
    with pytest.raises(MeasurementError, match=message):
        extract.log_figures(output, ["delay_ns", "offset_mv"])


def test_run_deck_returns_the_log(tmp_path):
    output = extract.run_deck(tmp_path, "plain", "plain\nR1 a 0 1k\nI1 0 a 1m\n.control\nop\n"
                                                 "let value = v(a)\necho \"va = $&value\"\n.endc\n.end\n")
    assert extract.log_figures(output, ["va"])["va"] == pytest.approx(1.0)
    assert (tmp_path / "plain.log").is_file()


@pytest.mark.parametrize("control", ['echo "error: no operating point"', "let value = v(nowhere)"])
def test_run_deck_fails_on_an_error_in_the_log(tmp_path, control):
    with pytest.raises(MeasurementError, match="rror"):
        extract.run_deck(tmp_path, "broken", f"broken\nR1 a 0 1k\n.control\nop\n{control}\n.endc\n.end\n")


def test_extraction_needs_its_header_and_netlist(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        extract.Extraction(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
    with pytest.raises(MeasurementError, match="SIGNOFF_HEADER"):
        extract.from_environment({"SIGNOFF_DIR": str(tmp_path)})


def bare_extraction(tmp_path, modulator):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "modulator.sp").write_text(modulator)
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    return extract.Extraction(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", root=tmp_path)


def test_clock_and_full_scale_come_from_the_modulator_deck(tmp_path):
    deck = "title\n.param vin=0.5\n.param tclk=100n\n.param full_scale=0.6\n.end\n"
    bench, _, values = bare_extraction(tmp_path, deck).modulator()
    assert bench == "modulator"
    assert values == {"clock_hz": pytest.approx(10e6), "full_scale_v": pytest.approx(0.6)}


def test_the_project_modulator_deck_gives_the_design_clock_and_full_scale():
    text = (ROOT / "benches" / "modulator.sp").read_text()
    assert 1 / extract.deck_param(text, "tclk") == pytest.approx(6.144e6, rel=1e-6)
    assert extract.deck_param(text, "full_scale") == pytest.approx(0.8)


@pytest.mark.parametrize("deck", [
    "title\n.param tclk=100n\n.end\n",
    "title\n.param tclk=100n\n.param full_scale=0\n.end\n",
    "title\n.param tclk=100n\n.param tclk=50n\n.param full_scale=0.8\n.end\n",
])
def test_a_modulator_deck_without_one_clock_and_full_scale_fails(tmp_path, deck):
    with pytest.raises(MeasurementError):
        bare_extraction(tmp_path, deck).modulator()


def test_the_project_modulator_deck_gives_its_run_length():
    text = (ROOT / "benches" / "modulator.sp").read_text()
    period = extract.deck_param(text, "tclk")
    # three clocks past the 163.7 clocks that the run took before the reset synchroniser
    assert extract.deck_stop_time(text) > 166.5 * period


@pytest.mark.parametrize("deck, stop", [
    ("t\n.control\ntran 1n 26.65u 0 8n\n.endc\n", 26.65e-6),
    ("t\n.control\n  TRAN 1n 3.2m\n.endc\n", 3.2e-3),
])
def test_deck_stop_time(deck, stop):
    assert extract.deck_stop_time(deck) == pytest.approx(stop)


@pytest.mark.parametrize("deck", [
    "t\n.control\nop\n.endc\n",
    "t\n.control\ntran 1n 2u\ntran 1n 3u\n.endc\n",
    "t\n.control\ntran 1n later\n.endc\n",
])
def test_deck_without_one_transient_fails(deck):
    with pytest.raises(MeasurementError):
        extract.deck_stop_time(deck)


# chop edge charges from the chopped INT1 bench, here a stand-in deck that prints them

def chop_extraction(tmp_path, lines):
    extraction = bare_extraction(tmp_path, "title\n.end\n")
    body = "\n".join(f'echo "{line}"' for line in lines)
    (tmp_path / "benches" / "int1_chop.sp").write_text(f"stand-in chopped INT1 bench\nR1 a 0 1k\n.control\nop\n{body}\n.endc\n.end\n")
    return extraction


def test_chop_edge_charges_come_in_coulombs(tmp_path):
    extraction = chop_extraction(tmp_path, ["edge_charge_rise_fc = 0.25", "edge_charge_fall_fc = -0.75"])
    bench, _, values = extraction.chop()
    assert bench == "int1_chop"
    assert values == {"int1_chop_charge_rise_c": pytest.approx(0.25e-15),
                      "int1_chop_charge_fall_c": pytest.approx(-0.75e-15)}


@pytest.mark.parametrize("lines, message", [
    (["edge_charge_rise_fc = 0.25"], "edge_charge_fall_fc"),
    (["edge_charge_rise_fc = 0.25", "edge_charge_fall_fc = nan"], "finite"),
    (["edge_charge_rise_fc = 0.25", "edge_charge_fall_fc = -0.75fC"], "not a number"),
    (["edge_charge_rise_fc = 0.25", "edge_charge_rise_fc = 0.3", "edge_charge_fall_fc = -0.75"], "twice"),
])
def test_missing_or_garbled_chop_edge_charges_fail(tmp_path, lines, message):
    with pytest.raises(MeasurementError, match=message):
        chop_extraction(tmp_path, lines).chop()


def test_missing_chop_bench_fails(tmp_path):
    with pytest.raises(MeasurementError, match="int1_chop"):
        bare_extraction(tmp_path, "title\n.end\n").chop()


def test_chop_timing_is_a_parameter():
    bench, how, values = extract.Extraction.chop_timing()
    assert values == {"chop_delay_s": pytest.approx(6.8e-9)}
    assert "not simulated" in how


def test_model_bench_fails_without_its_environment():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py")], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


# signed tap weights

SLOT = 1e-6
COMP_SLOT = 4e-6
EDGE = 100e-12


def main_trace(weights, taus, fall_taus=None, falls=None):
    """q[k] rises at the start of slot k + 1 and moves i(outp) - i(outn) by
    its signed weight, and falls at the start of slot k + 13 and moves it
    back, each edge settling as a single pole. falls scales each falling step."""
    fall_taus = taus if fall_taus is None else fall_taus
    falls = [1.0] * len(weights) if falls is None else falls
    rises = [(k + 1) * SLOT for k in range(len(weights))]
    drops = [(k + 1 + len(weights)) * SLOT for k in range(len(weights))]
    time = step_grid(rises + drops, SLOT)
    difference = np.full_like(time, 1e-7)
    for rise, drop, weight, tau, fall_tau, fall in zip(rises, drops, weights, taus, fall_taus, falls):
        difference += weight * (1 - np.exp(-np.maximum(time - rise, 0.0) / tau)) * (time > rise)
        difference -= fall * weight * (1 - np.exp(-np.maximum(time - drop, 0.0) / fall_tau)) * (time > drop)
    return {"time": time, "i(voutp)": difference / 2, "i(voutn)": -difference / 2}


def comp_trace(weights, taus, cd_charge, swing=0.8, fall_taus=None, backs=None):
    """Slot k + 1 flips q[k], up for q0 and down for the others, which move
    the difference by minus their weights, and slot k + 12 flips it back.
    Cd's charge arrives with tap 0's edges over a few nanoseconds, and tap
    0's drivers swing by -swing (p) and +swing (n) as q0 rises. backs
    scales each tap's step back."""
    fall_taus = taus if fall_taus is None else fall_taus
    backs = [1.0] * len(weights) if backs is None else backs
    count = len(weights)
    firsts = [(k + 1) * COMP_SLOT for k in range(count)]
    seconds = [(k + 1 + count) * COMP_SLOT for k in range(count)]
    time = step_grid(firsts + seconds, COMP_SLOT)
    difference = np.full_like(time, 2e-6)
    for tap, (first, second, weight, back) in enumerate(zip(firsts, seconds, weights, backs)):
        sign = 1 if tap == 0 else -1
        first_tau, second_tau = (taus[tap], fall_taus[tap]) if tap == 0 else (fall_taus[tap], taus[tap])
        difference += sign * weight * (1 - np.exp(-np.maximum(time - first, 0.0) / first_tau)) * (time > first)
        difference -= back * sign * weight * (1 - np.exp(-np.maximum(time - second, 0.0) / second_tau)) * (time > second)
    drive_p = np.full_like(time, 0.6 + swing / 2)
    for edge, direction in ((firsts[0], 1), (seconds[0], -1)):
        age = np.maximum(time - edge, 0.0)
        difference += direction * cd_charge * (np.exp(-age / 3e-9) - np.exp(-age / 0.3e-9)) / 2.7e-9
        drive_p = drive_p - direction * swing * (time > edge)
    return {"time": time, "i(voutp)": difference / 2, "i(voutn)": -difference / 2,
            "v(xdut.drive_p0)": drive_p, "v(xdut.drive_n0)": 1.2 - drive_p}


def test_main_weights_carry_their_sign_and_delay():
    weights = [-2.66e-6] * 12
    weights[4] = -2.9e-6
    taus = [30e-9 + 1e-9 * k for k in range(12)]
    found, rises, falls = extract.main_taps(main_trace(weights, taus), SLOT, EDGE)
    assert found == pytest.approx(weights, rel=1e-4)
    assert rises == pytest.approx([tau - EDGE / 2 for tau in taus], abs=0.05e-9)
    assert falls == pytest.approx(rises, abs=0.05e-9)
    extract.check_main_polarity(found, 50e3)


def test_main_rise_and_fall_delays_keep_their_edges():
    taus = [30e-9] * 12
    fall_taus = [30e-9] * 12
    taus[1], fall_taus[1] = 40e-9, 25e-9
    taus[8], fall_taus[8] = 25e-9, 40e-9
    _, rises, falls = extract.main_taps(main_trace([-2.66e-6] * 12, taus, fall_taus), SLOT, EDGE)
    assert rises == pytest.approx([tau - EDGE / 2 for tau in taus], abs=0.05e-9)
    assert falls == pytest.approx([tau - EDGE / 2 for tau in fall_taus], abs=0.05e-9)


def test_a_misplaced_main_falling_step_fails():
    # tap 2 falls with tap 3, so slot 15 sees a double step and slot 16 none
    falls = [1.0] * 12
    falls[2], falls[3] = 2.0, 0.0
    with pytest.raises(MeasurementError, match="tap 2: .* edge is missing"):
        extract.main_taps(main_trace([-2.66e-6] * 12, [30e-9] * 12, falls=falls), SLOT, EDGE)


def test_a_main_tap_that_adds_to_the_input_fails():
    weights = [-2.66e-6] * 12
    weights[7] = 2.66e-6
    found, _, _ = extract.main_taps(main_trace(weights, [30e-9] * 12), SLOT, EDGE)
    assert found[7] == pytest.approx(2.66e-6, rel=1e-4)
    with pytest.raises(MeasurementError, match="main taps 7 "):
        extract.check_main_polarity(found, 50e3)
    with pytest.raises(MeasurementError, match="wrong sign"):
        extract.check_main_polarity([-weight for weight in found[:7]] + found[7:], 50e3)
    with pytest.raises(MeasurementError, match="Rin"):
        extract.check_main_polarity([-2.66e-6] * 12, -50e3)


COMP_WEIGHTS = [-13.5e-6] + [-3.2e-6 / k for k in range(1, 11)]
COMP_TAUS = [0.6e-9] + [3e-9 * k * k for k in range(1, 11)]
CD = 497e-15


def test_comp_weights_delays_and_cd_charge():
    # Cd's 0.8 pC would read as -59 ns on tap 0 if it were left in
    charge = -2 * CD * 0.8
    weights, rises, falls, found = extract.comp_taps(comp_trace(COMP_WEIGHTS, COMP_TAUS, charge), COMP_SLOT,
                                                     EDGE, CD, -CD)
    assert weights == pytest.approx(COMP_WEIGHTS, rel=1e-4)
    assert rises == pytest.approx([tau - EDGE / 2 for tau in COMP_TAUS], abs=0.05e-9)
    assert falls == pytest.approx(rises, abs=0.05e-9)
    assert found == pytest.approx(charge, rel=1e-6)


def test_comp_rise_and_fall_delays_keep_their_edges():
    # tap 0 rises first and tap 6 falls first, each slower on the other edge
    taus, fall_taus = list(COMP_TAUS), list(COMP_TAUS)
    taus[0], fall_taus[0] = 2e-9, 0.4e-9
    taus[6], fall_taus[6] = 80e-9, 130e-9
    charge = -2 * CD * 0.8
    _, rises, falls, _ = extract.comp_taps(comp_trace(COMP_WEIGHTS, taus, charge, fall_taus=fall_taus),
                                           COMP_SLOT, EDGE, CD, -CD)
    assert rises == pytest.approx([tau - EDGE / 2 for tau in taus], abs=0.05e-9)
    assert falls == pytest.approx([tau - EDGE / 2 for tau in fall_taus], abs=0.05e-9)


def test_a_misplaced_comp_step_back_fails():
    # tap 5 flips back with tap 6, so slot 17 sees a double step and slot 18 none
    backs = [1.0] * 11
    backs[5], backs[6] = 2.0, 0.0
    with pytest.raises(MeasurementError, match="tap 5: .* edge is missing"):
        extract.comp_taps(comp_trace(COMP_WEIGHTS, COMP_TAUS, 0.0, backs=backs), COMP_SLOT, EDGE, CD, -CD)


def test_one_flipped_comp_tap_flips_its_weight_alone():
    flipped = list(COMP_WEIGHTS)
    flipped[3] = -flipped[3]
    charge = -2 * CD * 0.8
    weights, _, _, found = extract.comp_taps(comp_trace(flipped, COMP_TAUS, charge), COMP_SLOT, EDGE, CD, -CD)
    assert weights[3] == pytest.approx(-COMP_WEIGHTS[3], rel=1e-4)
    assert weights[:3] + weights[4:] == pytest.approx(COMP_WEIGHTS[:3] + COMP_WEIGHTS[4:], rel=1e-4)
    assert found == pytest.approx(charge, rel=1e-6)


def test_exchanged_comp_outputs_turn_every_weight_and_cd_over():
    charge = 2 * CD * 0.8
    weights, rises, falls, found = extract.comp_taps(
        comp_trace([-weight for weight in COMP_WEIGHTS], COMP_TAUS, charge), COMP_SLOT, EDGE, -CD, CD)
    assert weights == pytest.approx([-weight for weight in COMP_WEIGHTS], rel=1e-4)
    assert rises[0] == pytest.approx(COMP_TAUS[0] - EDGE / 2, abs=0.05e-9)
    assert falls[0] == pytest.approx(COMP_TAUS[0] - EDGE / 2, abs=0.05e-9)
    assert found == pytest.approx(charge, rel=1e-6)


def test_comp_taps_refuse_a_short_trace():
    trace = comp_trace(COMP_WEIGHTS, COMP_TAUS, 0.0)
    short = {name: values[values.size // 2:] for name, values in trace.items()}
    with pytest.raises(MeasurementError, match="covers"):
        extract.comp_taps(short, COMP_SLOT, EDGE, CD, -CD)


# noise fit

FREQUENCIES = np.geomspace(1, 24e3, 22)


def test_noise_fit_recovers_white_and_corner():
    white, corner = extract.fit_white_flicker(FREQUENCIES, 4e-15 * (1 + 1500 / FREQUENCIES))
    assert white == pytest.approx(4e-15, rel=1e-6)
    assert corner == pytest.approx(1500, rel=1e-6)
    white, corner = extract.fit_white_flicker(FREQUENCIES, np.full_like(FREQUENCIES, 2e-15))
    assert white == pytest.approx(2e-15, rel=1e-6)
    assert corner == pytest.approx(0, abs=1e-6)


def test_noise_fit_refuses_a_wrong_shape_or_garbled_density():
    with pytest.raises(MeasurementError, match="misses"):
        extract.fit_white_flicker(FREQUENCIES, 4e-15 * (1 + (1500 / FREQUENCIES) ** 2))
    density = 4e-15 * (1 + 1500 / FREQUENCIES)
    for bad in (np.where(FREQUENCIES > 100, np.nan, density), -density, density[:2]):
        with pytest.raises(MeasurementError):
            extract.fit_white_flicker(FREQUENCIES[:len(bad)], bad)


# parameter file

def full_groups():
    values = {name: (index + 1) * 1.234567891e-7 * (-1) ** index for index, name in enumerate(extract.PARAMETERS)}
    names = list(values)
    return [("taps", "main weights", {name: values[name] for name in names[:40]}),
            ("comp_dac", "the rest", {name: values[name] for name in names[40:]})], values


def test_parameter_file_round_trips(tmp_path):
    groups, values = full_groups()
    extract.write_params(tmp_path / "params.txt", groups)
    assert read_values(tmp_path / "params.txt", extract.PARAMETERS) == pytest.approx(values, rel=1e-8)
    comments = [line for line in (tmp_path / "params.txt").read_text().splitlines() if line.startswith("*")]
    assert comments == ["* from taps: main weights", "* from comp_dac: the rest"]


def test_parameter_file_refuses_missing_repeated_unknown_or_non_finite_values(tmp_path):
    groups, _ = full_groups()
    path = tmp_path / "params.txt"
    missing = [groups[0], ("comp_dac", "", {name: value for name, value in groups[1][2].items()
                                            if name != "cd_charge_c"})]
    with pytest.raises(MeasurementError, match="cd_charge_c"):
        extract.write_params(path, missing)
    with pytest.raises(MeasurementError, match="both"):
        extract.write_params(path, groups + [("int1_loop", "", {"int1_gain_db": 80.0})])
    with pytest.raises(MeasurementError, match="no model parameter"):
        extract.write_params(path, groups + [("int1_loop", "", {"int1_gain": 80.0})])
    groups[0][2]["c2_f"] = math.inf
    with pytest.raises(MeasurementError, match="non-finite"):
        extract.write_params(path, groups)
    assert not path.exists()
