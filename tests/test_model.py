import math
from pathlib import Path

import numpy as np
import pytest

from firdac import loop, measure, model
from firdac.measure import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"
DESIGN = CASES / "design_typ_params.txt"


@pytest.fixture(scope="module")
def ideal():
    model.binary()
    return model.ideal_params()


@pytest.fixture(scope="module")
def design():
    return model.read_params(DESIGN)


def flipped_compensation(params):
    flipped = dict(params)
    for k in range(model.COMP_TAPS):
        flipped[f"comp_weight{k}_a"] = -params[f"comp_weight{k}_a"]
    flipped["cd_charge_c"] = -params["cd_charge_c"]
    return flipped


# one displaced falling edge

def y1_step_of_shifted_edge(params, clock, shift_s, later=1, vin_fs=0.3):
    """y1 at a decision after the falling edge that takes decision `clock`,
    with that edge moved by shift_s, minus y1 without the shift."""
    base = model.run(params, clock + later + 1, vin_fs=vin_fs)
    moved = model.run(params, clock + later + 1, vin_fs=vin_fs, edge_shift=(clock, shift_s))
    assert np.array_equal(base.bits, moved.bits), "the shift changed a decision"
    assert moved.y1[clock] == base.y1[clock]
    return moved.y1[clock + later] - base.y1[clock + later], base.bits


def main_dac_full_scale(params):
    """Charge of the whole main DAC over one clock, bits 0 to 1, over C1, in volts."""
    weight = sum(params[f"main_weight{k}_a"] for k in range(model.TAPS))
    return weight / params["clock_hz"] / params["c1_f"]


@pytest.mark.parametrize("shift_s", [2e-9, -3e-9])
def test_twelve_main_taps_share_one_jittered_edge(ideal, shift_s):
    # A late edge leaves the old DAC level on for shift_s longer, so y1 gains
    # -dt/T * (d[n] - d[n-12]) / 12 of the DAC's full-scale charge.
    period = 1 / ideal["clock_hz"]
    _, bits = y1_step_of_shifted_edge(ideal, 30, 0.0, later=10)
    changes = [n for n in range(14, 30) if bits[n] != bits[n - 12]]
    assert {int(bits[n]) - int(bits[n - 12]) for n in changes} == {-1, 1}
    for clock in changes[:4]:
        change, bits = y1_step_of_shifted_edge(ideal, clock, shift_s)
        expected = -shift_s / period * (int(bits[clock]) - int(bits[clock - 12])) / 12 * main_dac_full_scale(ideal)
        assert change == pytest.approx(expected, rel=1e-5)


def test_line_lags_keep_the_charge_of_a_shifted_edge(ideal, design):
    # measured weights and lags on ideal integrators, whose finite bandwidth
    # would otherwise take about 3 % off every charge
    params = dict(ideal)
    for k in range(model.TAPS):
        params[f"main_weight{k}_a"] = design[f"main_weight{k}_a"] * (1 + 0.01 * k)
        params[f"main_delay{k}_s"] = design[f"main_delay{k}_s"]
    _, bits = y1_step_of_shifted_edge(params, 40, 0.0, later=4)
    clock = next(n for n in range(20, 40) if bits[n] != bits[n - 12])
    change, bits = y1_step_of_shifted_edge(params, clock, 2e-9, later=3)
    # tap k takes d[n - k], so the DAC's current changes by each tap's own weight
    weights = [params[f"main_weight{k}_a"] for k in range(model.TAPS)]
    current = sum(w * (int(bits[clock - k]) - int(bits[clock - k - 1])) for k, w in enumerate(weights))
    assert change == pytest.approx(-2e-9 * current / params["c1_f"], rel=1e-4)


@pytest.mark.parametrize("shift_s", [2e-9, -3e-9])
def test_nrz_tap_on_a_jittered_edge(ideal, shift_s):
    nrz = model.nrz_params(ideal)
    period = 1 / nrz["clock_hz"]
    _, bits = y1_step_of_shifted_edge(nrz, 30, 0.0, later=10)
    changes = [n for n in range(14, 30) if bits[n] != bits[n - 1]]
    assert {int(bits[n]) - int(bits[n - 1]) for n in changes} == {-1, 1}
    for clock in changes[:4]:
        change, bits = y1_step_of_shifted_edge(nrz, clock, shift_s)
        expected = -shift_s / period * (int(bits[clock]) - int(bits[clock - 1])) * main_dac_full_scale(nrz)
        assert change == pytest.approx(expected, rel=1e-5)


# ideal loop figures

def test_ideal_loop_matches_the_loop_script(ideal):
    # the loop script's exact sampled loop, as the power mean over 8 tone phases
    _, _, design_loop, _ = loop.design()
    expected = loop.sqnr(design_loop, phases=len(model.SEEDS))
    assert model.sndr_db(ideal) == pytest.approx(expected, abs=0.5)


@pytest.mark.xfail(strict=True, reason="the model gives 77.33 dB at 1 ns, 1.37 dB below the review's 78.7 dB, "
                                       "because the compensating taps share the jittered edge")
def test_ideal_fir_loop_at_1ns_jitter(ideal):
    assert model.sndr_db(ideal, jitter_s=1e-9) == pytest.approx(78.7, abs=1.0)


def test_ideal_fir_loop_at_1ns_jitter_meets_its_row(ideal):
    assert 75.0 < model.sndr_db(ideal, jitter_s=1e-9) < 79.7


def test_ideal_nrz_loop_at_1ns_jitter(ideal):
    assert model.sndr_db(ideal, jitter_s=1e-9, loop="nrz") == pytest.approx(55.8, abs=1.0)


def test_reset_start_follows_the_loop_script(ideal):
    # The loop script releases at the falling edge, the benches 5 ns later,
    # which moves y1 by the input's charge over those 5 ns.
    _, _, design_loop, _ = loop.design()
    for level in (0.5, -0.5):
        record = model.run(ideal, 25, vin_fs=level)
        bits, y1, _ = loop.simulate(design_loop, np.full(25, level))
        assert np.array_equal(record.bits, (bits > 0).astype(int))
        late = level * ideal["full_scale_v"] / ideal["rin_ohm"] * 5e-9 / ideal["c1_f"]
        assert record.y1[0] == pytest.approx(y1[0] * loop.FULL_SCALE_V - late, abs=1e-6)


def test_nrz_loop_keeps_the_main_weight_and_tracks_dc(ideal):
    nrz = model.nrz_params(ideal)
    main = sum(ideal[f"main_weight{k}_a"] for k in range(model.TAPS))
    assert nrz["main_weight0_a"] == pytest.approx(main)
    assert all(nrz[f"main_weight{k}_a"] == 0 for k in range(1, model.TAPS))
    assert nrz["full_scale_v"] / nrz["rff_ohm"] == pytest.approx(-nrz["comp_weight0_a"] / 2)
    for level in (0.3, -0.6):
        bits = model.run(nrz, 3000, vin_fs=level).bits[1000:]
        assert np.mean(2.0 * bits - 1) == pytest.approx(level, abs=0.005)


# faults and limits

def test_flipped_compensating_dac_collapses_the_sndr(ideal):
    assert model.sndr_db(flipped_compensation(ideal), seeds=(1, 2)) < 40.0


def test_flipped_compensating_dac_collapses_the_sndr_on_clipping_integrators(design):
    assert model.sndr_db(flipped_compensation(design), seeds=(1,)) < 40.0


def test_stuck_bitstream_reports_the_latched_floor(design):
    assert model.sndr_db(dict(design, comparator_offset_v=10.0), seeds=(1,)) == model.LATCHED_SNDR_DB


@pytest.mark.parametrize("range_v", [None, 0.3])
def test_overloaded_integrators_hold_at_their_range(design, range_v):
    params = dict(design)
    if range_v:
        params["int1_swing_v"] = params["int2_swing_v"] = range_v
    record = model.run(params, 60, vin_fs=1.5)
    assert np.all(record.bits[5:] == 1)
    assert np.max(np.abs(record.y1)) <= params["int1_swing_v"]
    assert np.all(record.y1[20:] == params["int1_swing_v"])
    assert np.all(record.y2[30:] == params["int2_swing_v"])


@pytest.mark.parametrize("offset_v", [0.01, -0.01])
def test_int1_offset_shifts_the_mean_by_twice_its_share(ideal, offset_v):
    # Rin and the main DAC both see the offset at the summing node, so the
    # input-referred offset is twice the OTA's.
    params = dict(ideal, int1_offset_v=offset_v)
    shifted = np.mean(2.0 * model.run(params, 4000, vin_fs=0.2).bits[1000:] - 1)
    plain = np.mean(2.0 * model.run(ideal, 4000, vin_fs=0.2).bits[1000:] - 1)
    assert shifted - plain == pytest.approx(2 * offset_v / ideal["full_scale_v"], abs=0.003)


def test_comparator_late_past_half_a_clock_loses_every_decision(ideal):
    period = 1 / ideal["clock_hz"]
    prompt = model.run(ideal, 200, vin_fs=0.3).bits
    slow = model.run(dict(ideal, comparator_delay_s=0.45 * period), 200, vin_fs=0.3).bits
    late = model.run(dict(ideal, comparator_delay_s=0.55 * period), 200, vin_fs=0.3).bits
    assert np.array_equal(slow, prompt)
    assert np.all(late == 0)


def test_ota_poles_reproduce_the_measured_loop(design):
    poles = model.ota_poles(design)
    dac = {"int1": sum(abs(design[f"main_weight{k}_a"]) for k in range(model.TAPS)) / 1.6,
           "int2": sum(abs(design[f"comp_weight{k}_a"]) for k in range(model.COMP_TAPS)) / 1.6}
    conductance = {"int1": 1 / design["rin_ohm"] + dac["int1"],
                   "int2": 1 / design["r2_ohm"] + 1 / design["rff_ohm"] + dac["int2"]}
    capacitance = {"int1": design["c1_f"], "int2": design["c2_f"]}
    for stage in ("int1", "int2"):
        s = 2j * math.pi * design[f"{stage}_ugb_hz"]
        gain = 10 ** (design[f"{stage}_gain_db"] / 20)
        p1 = 2 * math.pi * poles[f"{stage}_pole1_hz"]
        p2 = 2 * math.pi * poles[f"{stage}_pole2_hz"]
        g = conductance[stage] / capacitance[stage]
        loop_gain = gain / ((1 + s / p1) * (1 + s / p2)) * s / (s + g)
        assert abs(loop_gain) == pytest.approx(1.0, abs=1e-6)
        assert 180 + math.degrees(np.angle(loop_gain)) == pytest.approx(design[f"{stage}_pm_deg"], abs=1e-4)
        assert p2 > 2 * math.pi * design[f"{stage}_ugb_hz"] > p1


def test_margin_past_ninety_degrees_is_placed_at_the_ceiling(design):
    lifted = model.ota_poles(dict(design, int2_pm_deg=95.0))
    ceiling = model.ota_poles(dict(design, int2_pm_deg=model.PLACED_PM_CEILING_DEG))
    assert lifted["int2_pole2_hz"] == pytest.approx(ceiling["int2_pole2_hz"], rel=1e-9)
    assert lifted["int2_pole2_hz"] > 20 * design["int2_ugb_hz"]
    assert lifted["int1_pole2_hz"] == pytest.approx(model.ota_poles(design)["int1_pole2_hz"], rel=1e-9)


@pytest.mark.parametrize("margin", [0.0, 180.0, -10.0])
def test_impossible_margin_fails(design, margin):
    with pytest.raises(MeasurementError, match="pm_deg"):
        model.check_params(dict(design, int1_pm_deg=margin))


def test_loop_that_cannot_reach_unity_gain_fails(ideal):
    with pytest.raises(model.ModelError, match="cannot reach unity"):
        model.run(dict(ideal, int1_gain_db=0.0), 10)


# INT1 noise

def expected_noise_sndr(params, white, corner):
    count = model.RECORD
    cycles = model.tone_cycles(params)
    bin_hz = params["clock_hz"] / count
    bins = [k for k in range(3, count // (2 * loop.OSR) + 1) if abs(k - cycles) > 1]
    noise = sum(white * (1 + corner / (k * bin_hz)) * bin_hz for k in bins)
    signal = (10 ** (model.TONE_DBFS / 20) * params["full_scale_v"]) ** 2 / 2
    return 10 * math.log10(signal / noise)


@pytest.mark.parametrize("corner", [0.0, 5e3])
def test_int1_noise_density_reaches_the_band(ideal, corner):
    params = dict(ideal, int1_noise_white_v2hz=1e-11, int1_noise_corner_hz=corner)
    assert model.sndr_db(params, seeds=(1, 2, 3, 4)) == pytest.approx(expected_noise_sndr(params, 1e-11, corner),
                                                                       abs=0.5)


# parameter files

@pytest.fixture
def parameter_lines(ideal, tmp_path):
    path = tmp_path / "params.txt"
    model.write_params(ideal, path)
    return path, path.read_text().splitlines()


def test_written_parameters_read_back(ideal, parameter_lines):
    path, _ = parameter_lines
    assert model.read_params(path) == pytest.approx(ideal, rel=1e-9)


@pytest.mark.parametrize("fault, message", [
    ("missing", "lack"),
    ("garbled", "non-numeric"),
    ("repeated", "repeats"),
    ("unknown", "unknown"),
    ("infinite", "non-finite"),
])
def test_bad_parameter_files_fail(parameter_lines, fault, message):
    path, lines = parameter_lines
    index = next(i for i, line in enumerate(lines) if line.startswith("c2_f"))
    if fault == "missing":
        del lines[index]
    elif fault == "garbled":
        lines[index] = "c2_f = eight_pF"
    elif fault == "repeated":
        lines.append(lines[index])
    elif fault == "unknown":
        lines.append("c3_f = 8e-12")
    else:
        lines[index] = "c2_f = inf"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match=message):
        model.read_params(path)


def test_negative_capacitance_fails(ideal):
    with pytest.raises(MeasurementError, match="c1_f"):
        model.check_params(dict(ideal, c1_f=-6.5e-12))


# the binary

def test_missing_binary_is_an_error(monkeypatch, tmp_path, ideal):
    monkeypatch.setattr(model, "BINARY", tmp_path / "firdac_model")
    with pytest.raises(model.ModelError, match="make model-bin"):
        model.run(ideal, 10)


def test_stale_binary_is_an_error(monkeypatch, tmp_path, ideal):
    stamp = tmp_path / "sources.sha256"
    lines = model.STAMP.read_text().splitlines()
    lines[0] = "0" * 64 + lines[0][64:]
    stamp.write_text("\n".join(lines) + "\n")
    monkeypatch.setattr(model, "STAMP", stamp)
    with pytest.raises(model.ModelError, match="stale"):
        model.run(ideal, 10)


def test_power_mean_of_seeds():
    assert model.power_mean_db([80.0, 80.0]) == pytest.approx(80.0)
    assert model.power_mean_db([70.0, 80.0]) == pytest.approx(72.6, abs=0.01)
    assert model.power_mean_db([80.0, 70.0]) == pytest.approx(72.6, abs=0.01)
    with pytest.raises(MeasurementError):
        model.power_mean_db([])


def test_step_count_does_not_move_the_ideal_loop(ideal):
    # Edges sit on step boundaries for every even step count; a count whose
    # step is not a power-of-two fraction of T must place them alike.
    reference = model.run(ideal, 300, vin_fs=0.5, steps_per_clock=32)
    for steps in (8, 12):
        record = model.run(ideal, 300, vin_fs=0.5, steps_per_clock=steps)
        assert np.array_equal(record.bits, reference.bits)
        assert np.max(np.abs(record.y1 - reference.y1)) < 1e-6
        assert np.max(np.abs(record.y2 - reference.y2)) < 1e-3
