import hashlib
import math
from pathlib import Path

import numpy as np
import pytest

from firdac import chop, loop, measure, model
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


def equal_edges(params):
    """The parameters with each tap's falling delay set to its rising delay."""
    equal = dict(params)
    for k in range(model.TAPS):
        equal[f"main_fall_delay{k}_s"] = params[f"main_delay{k}_s"]
    for k in range(model.COMP_TAPS):
        equal[f"comp_fall_delay{k}_s"] = params[f"comp_delay{k}_s"]
    return equal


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
        params[f"main_fall_delay{k}_s"] = design[f"main_fall_delay{k}_s"]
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


# chopping

def test_chop_edges_fall_every_half_period_after_the_rising_edge(ideal):
    for chop in (24, 20):
        # the digital block's divider starts counting at clock 3
        edges = model.chop_edges(ideal, 100, chop)
        assert [clock for clock, _, _ in edges] == list(range(chop // 2 + 3, 101, chop // 2))
        assert [delay for _, delay, _ in edges] == pytest.approx([ideal["chop_delay_s"]] * len(edges), abs=1e-15)
        assert [sign for _, _, sign in edges] == [(-1.0) ** (index + 1) for index in range(len(edges))]


def test_chop_edges_follow_the_delay_the_first_clock_and_the_jittered_edge(ideal):
    edges = model.chop_edges(dict(ideal, chop_delay_s=12e-9), 60, 24, chop_first_clock=5, jitter_s=1e-9, seed=4)
    assert [clock for clock, _, _ in edges] == [5, 17, 29, 41, 53]
    assert [delay for _, delay, _ in edges] == pytest.approx([12e-9] * 5, abs=1e-15)
    assert model.chop_edges(ideal, 60, 0) == []


def forced_run(params, plain, vin_fs=0.3, **options):
    """A run with every decision forced to those of a plain run, so that both
    feed back the same bits whatever the options do to y1."""
    forced = {clock: int(bit) for clock, bit in enumerate(plain.bits, start=1)}
    return model.run(params, len(plain.bits), vin_fs=vin_fs, noise=False, forced=forced, **options)


def test_offset_turns_over_with_the_chop_waveform(ideal):
    # The offset adds a constant slope to y1 without chopping, and the chop
    # waveform times that slope with it. Clock n's rising edge starts the
    # chop edge 5 ns in, so that clock's share is 5 ns of the old sign. y1 is
    # C1's voltage plus the summing node's, which sits at minus the offset,
    # so y1 also steps by twice the offset at each chop edge.
    period = 1 / ideal["clock_hz"]
    delay = ideal["chop_delay_s"]
    offset_v = 1e-3
    plain = model.run(ideal, 80, vin_fs=0.3, noise=False)
    offset = dict(ideal, int1_offset_v=offset_v)
    steady = forced_run(offset, plain)
    chopped = forced_run(offset, plain, chop=24, chop_first_clock=12)
    bare = forced_run(ideal, plain, chop=24, chop_first_clock=12)
    assert np.array_equal(steady.bits, plain.bits) and np.array_equal(chopped.bits, plain.bits)

    slope = np.diff(steady.y1 - bare.y1)
    assert np.all(slope > 0) and np.ptp(slope) < 1e-6 * slope[0]
    shares = np.diff(chopped.y1 - bare.y1) / slope

    # the share of clock n, from its rising edge to the next
    expected = []
    for clock in range(1, 80):
        sign_before = -1 if (clock - 1) // 12 % 2 else 1
        if clock % 12 == 0:
            expected.append((sign_before * delay - sign_before * (period - delay)) / period
                            - 2 * sign_before * offset_v / slope[0])
        else:
            expected.append(sign_before)
    assert shares == pytest.approx(expected, abs=1e-4)

    # no net offset over whole chop periods, edge to edge
    offset_part = chopped.y1 - bare.y1
    assert offset_part[12 + 24] - offset_part[12] == pytest.approx(0, abs=1e-6 * slope[0])
    assert offset_part[12 + 48] - offset_part[12] == pytest.approx(0, abs=1e-6 * slope[0])


def test_chop_edge_charge_steps_y1(ideal):
    # unequal charges, so that exchanged edges or a wrong sign show
    rise, fall = 2e-15, -0.5e-15
    plain = model.run(ideal, 60, vin_fs=0.3, noise=False)
    charged = forced_run(dict(ideal, int1_chop_charge_rise_c=rise, int1_chop_charge_fall_c=fall), plain, chop=24,
                         chop_first_clock=12)
    step = charged.y1 - plain.y1
    c1 = ideal["c1_f"]
    assert step[:12] == pytest.approx(np.zeros(12), abs=1e-12)
    assert step[12:24] == pytest.approx(np.full(12, rise / c1), rel=1e-5)
    assert step[24:36] == pytest.approx(np.full(12, (rise + fall) / c1), rel=1e-5)
    assert step[36:48] == pytest.approx(np.full(12, (2 * rise + fall) / c1), rel=1e-5)


def test_chop_edge_charge_moves_nothing_with_chopping_off(ideal):
    params = dict(ideal, int1_chop_charge_rise_c=2e-15, int1_chop_charge_fall_c=-0.5e-15)
    assert np.array_equal(model.run(params, 200, vin_fs=0.3).y1, model.run(ideal, 200, vin_fs=0.3).y1)


def record_digest(record):
    values = np.round(np.column_stack([record.bits, record.y1 * 1e9, record.y2 * 1e9])).astype(np.int64)
    return hashlib.sha256(values.tobytes()).hexdigest()


def test_chopping_off_keeps_the_unchopped_model(design):
    # The digest is that of the model before it had a chopper, on the design
    # parameters with an offset, 1/f noise, jitter and a tone, with y1 and y2
    # to 1 nV; editing those parameters changes it.
    params = dict(equal_edges(design), int1_offset_v=0.74e-3, int1_noise_corner_hz=5e3)
    record = model.run(params, 2000, tone=(0.7, 7, 2000), jitter_s=1e-9, seed=3)
    assert record_digest(record) == "4a38b1fcfe87c410698b05f84f48f46e9dc03f46641c82063ae9fd2259a471a7"


@pytest.mark.parametrize("chop", [24, 20])
def test_chopping_takes_the_flicker_noise_out_of_the_band(ideal, chop):
    white, corner = 1e-11, 5e3
    params = dict(ideal, int1_noise_white_v2hz=white, int1_noise_corner_hz=corner)
    seeds = (1, 2, 3, 4)
    plain = model.sndr_db(params, seeds=seeds)
    chopped = model.sndr_db(params, seeds=seeds, chop=chop)
    assert plain == pytest.approx(expected_noise_sndr(params, white, corner), abs=0.5)
    assert chopped == pytest.approx(expected_noise_sndr(params, white, 0.0), abs=0.5)
    assert chopped - plain > 2.0


@pytest.mark.parametrize("name", ["int1_chop_charge_rise_c", "int1_chop_charge_fall_c", "chop_delay_s"])
def test_missing_or_garbled_chop_parameter_fails(parameter_lines, name):
    path, lines = parameter_lines
    index = next(i for i, line in enumerate(lines) if line.startswith(name))
    path.write_text("\n".join(lines[:index] + lines[index + 1:]) + "\n")
    with pytest.raises(MeasurementError, match=name):
        model.read_params(path)
    lines[index] = f"{name} = five"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="non-numeric"):
        model.read_params(path)


@pytest.mark.parametrize("delay", [-1e-9, 90e-9])
def test_chop_delay_outside_the_first_half_clock_fails(ideal, delay):
    with pytest.raises(MeasurementError, match="chop_delay_s"):
        model.check_params(dict(ideal, chop_delay_s=delay))


@pytest.mark.parametrize("chop", [1, 7, -24, 2.5])
def test_odd_or_negative_chop_divisor_fails(ideal, chop):
    with pytest.raises(ValueError, match="chop"):
        model.run(ideal, 10, chop=chop)


def test_binary_refuses_an_odd_chop_divisor(ideal):
    settings = dict(model.run_settings(ideal, 10), chop=7)
    with pytest.raises(model.ModelError, match="chop"):
        model.call(ideal, settings)


# reset synchroniser

def test_synchronised_release_takes_the_second_falling_edge():
    period = 100e-9
    assert model.synchronised_release(55e-9, period, 5e-9) == pytest.approx(255e-9)
    assert model.synchronised_release(45e-9, period, 5e-9) == pytest.approx(155e-9)
    assert model.synchronised_release(149e-9, period, 0.0) == pytest.approx(250e-9)
    # exactly on a falling edge, the flop takes the next one
    assert model.synchronised_release(150e-9, period, 0.0) == pytest.approx(350e-9)
    with pytest.raises(ValueError):
        model.synchronised_release(-1e-9, period)


def test_loop_starts_on_the_synchronised_release(ideal):
    # rst_n half a clock later moves the release by one clock, and the
    # record, counted from the release, is the same
    period = 1 / ideal["clock_hz"]
    early = model.run(ideal, 40, vin_fs=0.5, reset_s=0.5 * period + 5e-9)
    late = model.run(ideal, 40, vin_fs=0.5, reset_s=1.5 * period + 5e-9)
    assert np.array_equal(early.bits, late.bits)
    assert late.y2 == pytest.approx(early.y2, abs=1e-9)


# chop spectrum plot

@pytest.mark.parametrize("amplitude, cycles", [(1.0, 40), (0.5, 97)])
def test_spectrum_reads_a_sine_in_dbfs(amplitude, cycles):
    count = 4096
    levels = amplitude * np.sin(2 * np.pi * cycles * np.arange(count) / count + 0.3)
    spectrum = chop.spectrum_dbfs(levels)
    assert int(np.argmax(spectrum)) == cycles
    assert spectrum[cycles] == pytest.approx(20 * math.log10(amplitude), abs=0.01)


@pytest.mark.parametrize("levels", [np.ones(32), np.where(np.arange(4096) == 7, np.nan, 1.0)])
def test_spectrum_refuses_a_short_or_garbled_record(levels):
    with pytest.raises(MeasurementError):
        chop.spectrum_dbfs(levels)


@pytest.mark.parametrize("charge_c", [500e-15, -500e-15])
def test_edge_charges_of_one_sign_act_as_an_input_offset(ideal, charge_c):
    # two edges a chop period, each putting charge_c into INT1, are a mean
    # current of 2 charge_c fch, which the input would need Rin times as a voltage
    fch = ideal["clock_hz"] / 24
    params = dict(ideal, int1_chop_charge_rise_c=charge_c, int1_chop_charge_fall_c=charge_c)
    expected = 2 * charge_c * fch * ideal["rin_ohm"] / ideal["full_scale_v"]
    bits = model.run(params, 1008 + 4800, vin_fs=0.2, chop=24).bits[1008:]
    plain = model.run(ideal, 1008 + 4800, vin_fs=0.2, chop=24).bits[1008:]
    assert np.mean(2.0 * bits - 1) - np.mean(2.0 * plain - 1) == pytest.approx(expected, abs=0.002)


# rising and falling tap edges

def test_equal_edges_keep_the_single_lag_model(design):
    # The digest is that of the model before it told the two edges apart,
    # chopped at fs/24 on the design parameters with a tone and jitter.
    record = model.run(equal_edges(design), 3000, tone=(0.7, 11, 3000), jitter_s=1e-9, seed=5, chop=24)
    assert hashlib.sha256(record.bits.tobytes()).hexdigest() == (
        "eb80d8f741d3e1ec3e58b384b7e8a4ce3015312e938e7a0e41f51c593ea37263")
    assert record_digest(record) == "0d64e5c1b24699091486a5ee40481f2f703ef6c171fdb4056d0af360e57bfa83"


def test_unequal_edges_change_the_bitstream(design):
    skewed = dict(design)
    for k in range(model.TAPS):
        skewed[f"main_fall_delay{k}_s"] = design[f"main_delay{k}_s"] + 2e-9
    equal = model.run(equal_edges(design), 3000, tone=(0.7, 11, 3000), seed=5)
    moved = model.run(skewed, 3000, tone=(0.7, 11, 3000), seed=5)
    assert not np.array_equal(equal.bits, moved.bits)


FORCED = [0] * 8 + [1] * 4 + [0] * 4 + [1] * 12


def lone_tap0(params, dac, rise_s, fall_s):
    """Only tap 0 of one DAC left, with the given lags; no Cd."""
    lone = dict(params, cd_charge_c=0.0)
    for k in range(model.TAPS):
        lone[f"main_weight{k}_a"] = params[f"main_weight{k}_a"] if dac == "main" and k == 0 else 0.0
    for k in range(model.COMP_TAPS):
        lone[f"comp_weight{k}_a"] = params[f"comp_weight{k}_a"] if dac == "comp" and k == 0 else 0.0
    lone[f"{dac}_delay0_s"] = rise_s
    lone[f"{dac}_fall_delay0_s"] = fall_s
    return lone


@pytest.mark.parametrize("dac, output, capacitor", [("main", "y1", "c1_f"), ("comp", "y2", "c2_f")])
@pytest.mark.parametrize("rise_s, fall_s", [(30e-9, 10e-9), (10e-9, 30e-9)])
@pytest.mark.parametrize("jitter_s", [0.0, 2e-9])
def test_each_edge_lags_by_its_own_delay(ideal, dac, output, capacitor, rise_s, fall_s, jitter_s):
    # With the bits forced, a lag of tau on a step of the tap's current dI
    # leaves the integrator short of dI * tau once the line has settled, so
    # a rise, a fall and a rise move it by (2 rise - fall) in all. Without
    # jitter every edge lies on a step boundary, and the jitter moves it
    # inside a step, where the lag after the edge starts.
    forced = {clock: bit for clock, bit in enumerate(FORCED, start=1)}
    prompt = model.run(lone_tap0(ideal, dac, 0.0, 0.0), len(FORCED), forced=forced, noise=False,
                       jitter_s=jitter_s)
    lagged = model.run(lone_tap0(ideal, dac, rise_s, fall_s), len(FORCED), forced=forced, noise=False,
                       jitter_s=jitter_s)
    assert np.array_equal(prompt.bits, FORCED)
    unit = -ideal[f"{dac}_weight0_a"] / ideal[capacitor]
    change = getattr(lagged, output) - getattr(prompt, output)
    for clock, edges in ((11, rise_s), (15, rise_s - fall_s), (27, 2 * rise_s - fall_s)):
        assert change[clock] == pytest.approx(unit * edges, rel=1e-4)


def test_a_large_edge_asymmetry_costs_sndr(ideal):
    # The difference of the edges adds a charge at every toggle of every
    # tap, so it follows the transition density rather than the signal.
    def lags(rise_s, fall_s):
        params = dict(ideal)
        for k in range(model.TAPS):
            params[f"main_delay{k}_s"] = rise_s
            params[f"main_fall_delay{k}_s"] = fall_s
        return params

    equal = model.sndr_db(lags(20e-9, 20e-9), seeds=(1, 2))
    assert equal > 80.0
    for rise_s, fall_s in ((22e-9, 18e-9), (18e-9, 22e-9)):
        assert model.sndr_db(lags(rise_s, fall_s), seeds=(1, 2)) < equal - 30.0
