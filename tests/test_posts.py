import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent


def run_post(script, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / script)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


SLOT = 1e-6
EDGE = 100e-12


def tap_values(ron=1350.0, string=600e3):
    lines = ["* bench values", f"slot_s = {SLOT:.6e}", f"edge_s = {EDGE:.6e}"]
    for k in range(12):
        for side in "pn":
            lines.append(f"string_{side}{k} = {string:.6e}")
            for device in ("pmos", "nmos"):
                lines.append(f"ron_{device}_{side}{k} = {ron:.6e}")
    return "\n".join(lines) + "\n"


def write_trace(path, columns):
    names = list(columns)
    with open(path, "w") as out:
        out.write(" ".join(names) + "\n")
        for row in zip(*(columns[name] for name in names)):
            out.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def step_grid(steps, slot):
    """Simulator-like time points: dense after each step, sparse between."""
    points = [np.linspace(0.0, slot, 20)]
    for start in steps:
        points.append(start + np.geomspace(1e-12, slot, 600))
    return np.unique(np.concatenate(points))


def tap_trace(weights, taus, fall_taus=None, slot=SLOT, falls=None):
    """Taps rising in turn at the start of slots 1 to 12 and falling in turn
    from slot 13, each edge settling as a single pole, so that its delay is
    its time constant. falls scales each tap's falling step."""
    fall_taus = taus if fall_taus is None else fall_taus
    falls = [1.0] * len(weights) if falls is None else falls
    count = len(weights)
    rises = [(k + 1) * slot for k in range(count)]
    drops = [(k + 1 + count) * slot for k in range(count)]
    time = step_grid(rises + drops, slot)
    current = np.full_like(time, 3e-6)
    for rise, drop, weight, tau, fall_tau, fall in zip(rises, drops, weights, taus, fall_taus, falls):
        current = current - weight * (1 - np.exp(-np.maximum(time - rise, 0.0) / tau)) * (time > rise)
        current = current + fall * weight * (1 - np.exp(-np.maximum(time - drop, 0.0) / fall_tau)) * (time > drop)
    return {"time": time, "i(voutp)": current, "i(voutn)": -current}


def write_taps(folder, weights, taus=None, ron=1350.0, fall_taus=None, falls=None):
    taus = [10e-9] * 12 if taus is None else taus
    (folder / "taps_values.txt").write_text(tap_values(ron=ron))
    write_trace(folder / "taps_trace.dat", tap_trace(weights, taus, fall_taus, falls=falls))


def figures(output):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in output.splitlines() if "=" in line)}


def test_taps_post_reads_a_known_set(tmp_path):
    weights = [1.3e-6] * 12
    weights[2] = 1.43e-6
    taus = [10e-9 + 1e-9 * k for k in range(12)]
    write_taps(tmp_path, weights, taus, ron=3000.0)
    result = run_post("taps_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    # each side falls by the weight, so the differential weight is twice it
    assert values["weight2_ua"] == pytest.approx(2.86, rel=1e-4)
    assert values["weight0_ua"] == pytest.approx(2.6, rel=1e-4)
    assert values["attenuation_db"] == pytest.approx(41.66, abs=0.02)
    assert values["ron_ratio_pct"] == pytest.approx(0.5, rel=1e-3)
    # delay from the middle of the gate edge
    assert values["delay0_ns"] == pytest.approx(10.0 - 0.05, abs=0.01)
    assert values["delay11_ns"] == pytest.approx(21.0 - 0.05, abs=0.01)
    # the same set with its delays, from a direct sum at each null
    clocks = (np.array(taus) - 0.05e-9) * 6.144e6
    nulls = [abs(sum(w * np.exp(-2j * np.pi * k * (n + d) / 12) for n, (w, d) in enumerate(zip(weights, clocks))))
             for k in range(1, 7)]
    assert values["timed_attenuation_db"] == pytest.approx(-20 * np.log10(max(nulls) / sum(weights)), abs=0.02)


def test_taps_post_reads_unequal_rise_and_fall_in_both_orders(tmp_path):
    taus = [20e-9] * 12
    fall_taus = [20e-9] * 12
    taus[2], fall_taus[2] = 30e-9, 12e-9
    taus[9], fall_taus[9] = 12e-9, 30e-9
    write_taps(tmp_path, [1.3e-6] * 12, taus, fall_taus=fall_taus)
    result = run_post("taps_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["delay2_ns"] == pytest.approx(30.0 - 0.05, abs=0.01)
    assert values["delay2_fall_ns"] == pytest.approx(12.0 - 0.05, abs=0.01)
    assert values["delay9_ns"] == pytest.approx(12.0 - 0.05, abs=0.01)
    assert values["delay9_fall_ns"] == pytest.approx(30.0 - 0.05, abs=0.01)
    assert values["delay5_ns"] == values["delay5_fall_ns"] == pytest.approx(20.0 - 0.05, abs=0.01)

    # the nulls follow the mean of the edges, 21 ns for both taps
    clocks = (np.array([21e-9 if k in (2, 9) else 20e-9 for k in range(12)]) - 0.05e-9) * 6.144e6
    nulls = [abs(sum(np.exp(-2j * np.pi * k * (n + d) / 12) for n, d in enumerate(clocks))) for k in range(1, 7)]
    assert values["timed_attenuation_db"] == pytest.approx(-20 * np.log10(max(nulls) / 12), abs=0.02)


def test_taps_post_fails_on_a_missing_or_misplaced_falling_edge(tmp_path):
    write_taps(tmp_path, [1.3e-6] * 12, falls=[0.0] * 12)
    result = run_post("taps_post.py", tmp_path)
    assert result.returncode != 0
    assert "no step" in result.stderr

    # tap 5 falls with tap 6, so slot 18 sees a double step and slot 19 none
    falls = [1.0] * 12
    falls[5], falls[6] = 2.0, 0.0
    write_taps(tmp_path, [1.3e-6] * 12, falls=falls)
    result = run_post("taps_post.py", tmp_path)
    assert result.returncode != 0
    assert "tap 5" in result.stderr and "edge is missing" in result.stderr


def test_taps_post_prints_the_short_string_fault(tmp_path):
    # one string at 8 Ru instead of 12 Ru raises its side's current by half
    weights = [1.3e-6] * 12
    weights[3] = 1.3e-6 * 1.25
    write_taps(tmp_path, weights)
    result = run_post("taps_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["attenuation_db"] == pytest.approx(33.8, abs=0.05)


def test_taps_post_picks_the_largest_on_resistance(tmp_path):
    write_taps(tmp_path, [1.3e-6] * 12)
    text = tap_values().replace("ron_nmos_n7 = 1.350000e+03", "ron_nmos_n7 = 6.000000e+03")
    (tmp_path / "taps_values.txt").write_text(text)
    result = run_post("taps_post.py", tmp_path)
    assert figures(result.stdout)["ron_ratio_pct"] == pytest.approx(1.0, rel=1e-3)


def test_taps_post_fails_without_its_files(tmp_path):
    result = run_post("taps_post.py", tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr
    (tmp_path / "taps_values.txt").write_text(tap_values())
    result = run_post("taps_post.py", tmp_path)
    assert result.returncode != 0
    assert "no such trace" in result.stderr


def test_taps_post_fails_on_garbled_or_short_files(tmp_path):
    write_taps(tmp_path, [1.3e-6] * 12)
    (tmp_path / "taps_values.txt").write_text(tap_values().replace("ron_pmos_p3 = ", "ron_pmos_p3 = x"))
    assert run_post("taps_post.py", tmp_path).returncode != 0
    (tmp_path / "taps_values.txt").write_text(tap_values().replace("slot_s", "slot"))
    assert run_post("taps_post.py", tmp_path).returncode != 0

    (tmp_path / "taps_values.txt").write_text(tap_values())
    lines = (tmp_path / "taps_trace.dat").read_text().splitlines()
    (tmp_path / "taps_trace.dat").write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    result = run_post("taps_post.py", tmp_path)
    assert result.returncode != 0
    assert "covers" in result.stderr


def test_taps_post_fails_on_a_reversed_tap(tmp_path):
    weights = [1.3e-6] * 12
    weights[6] = -1.3e-6
    write_taps(tmp_path, weights)
    result = run_post("taps_post.py", tmp_path)
    assert result.returncode != 0
    assert "positive" in result.stderr


# compensating taps

COMP_SLOT = 4e-6
CD = 497e-15


def comp_values(cd_ff=497.0):
    return (f"* comp_dac bench values\nslot_s = {COMP_SLOT:.6e}\nedge_s = {EDGE:.6e}\n"
            f"cd_p_ff = {cd_ff:.6e}\ncd_n_ff = {cd_ff:.6e}\ncd_delay_ns = 25.5\n")


def comp_trace(weights, taus, cd=CD, swing=0.8, flip=1, fall_taus=None, backs=None):
    """Tap 0 rises and the other taps fall, one a slot from slot 1, and each
    flips back from slot 12, each edge settling as a single pole; tap 0's Cd
    adds its charge on each side within about a nanosecond of its edges.
    fall_taus are the time constants as q falls, which is the first edge of
    taps 1 to 10. backs scales each tap's step back."""
    fall_taus = taus if fall_taus is None else fall_taus
    backs = [1.0] * len(weights) if backs is None else backs
    count = len(weights)
    firsts = [(k + 1) * COMP_SLOT for k in range(count)]
    seconds = [(k + 1 + count) * COMP_SLOT for k in range(count)]
    time = step_grid(firsts + seconds, COMP_SLOT)
    outp = np.full_like(time, 1e-6)
    for tap, (first, second, weight, back) in enumerate(zip(firsts, seconds, weights, backs)):
        sign = -flip if tap == 0 else flip
        first_tau, second_tau = (taus[tap], fall_taus[tap]) if tap == 0 else (fall_taus[tap], taus[tap])
        outp = outp + sign * 0.5 * weight * (1 - np.exp(-np.maximum(time - first, 0.0) / first_tau)) * (time > first)
        outp = outp - back * sign * 0.5 * weight * (1 - np.exp(-np.maximum(time - second, 0.0) / second_tau)) * (time > second)
    drive_p = np.full_like(time, 0.6 + swing / 2)
    for edge, direction in ((firsts[0], 1), (seconds[0], -1)):
        age = np.maximum(time - edge, 0.0)
        spike = (np.exp(-age / 0.3e-9) - np.exp(-age / 0.03e-9)) / 0.27e-9
        outp = outp - direction * cd * swing * spike
        drive_p = drive_p - direction * swing * (time > edge)
    return {"time": time, "i(voutp)": outp, "i(voutn)": 2e-6 - outp,
            "v(xdut.drive_p0)": drive_p, "v(xdut.drive_n0)": 1.2 - drive_p}


def write_comp(folder, weights, taus, **options):
    (folder / "comp_values.txt").write_text(comp_values())
    write_trace(folder / "comp_trace.dat", comp_trace(weights, taus, **options))


def test_comp_post_reads_weights_and_delays(tmp_path):
    weights = [13.5e-6] + [3.2e-6 / k for k in range(1, 11)]
    taus = [1e-9] + [3e-9 * k * k for k in range(1, 11)]
    write_comp(tmp_path, weights, taus)
    result = run_post("comp_dac_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["comp_weight0_ua"] == pytest.approx(13.5, rel=1e-4)
    assert values["comp_weight10_ua"] == pytest.approx(0.32, rel=1e-4)
    assert values["comp_delay10_ns"] == pytest.approx(300.0 - 0.05, abs=0.05)
    # Cd's 0.8 pC would read as -59 ns on tap 0 if it were left in
    assert values["comp_delay0_ns"] == pytest.approx(1.0 - 0.05, abs=0.05)
    assert values["comp_delay0_fall_ns"] == pytest.approx(1.0 - 0.05, abs=0.05)
    assert values["cd_delay_ns"] == 25.5


def test_comp_post_reads_unequal_rise_and_fall_in_both_orders(tmp_path):
    weights = [13.5e-6] + [3.2e-6 / k for k in range(1, 11)]
    taus = [1e-9] + [3e-9 * k * k for k in range(1, 11)]
    fall_taus = list(taus)
    # tap 0 rises first, tap 4 falls first, and each is slower on one edge
    taus[0], fall_taus[0] = 2e-9, 0.5e-9
    taus[4], fall_taus[4] = 60e-9, 40e-9
    taus[7], fall_taus[7] = 100e-9, 160e-9
    write_comp(tmp_path, weights, taus, fall_taus=fall_taus)
    result = run_post("comp_dac_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["comp_delay0_ns"] == pytest.approx(2.0 - 0.05, abs=0.05)
    assert values["comp_delay0_fall_ns"] == pytest.approx(0.5 - 0.05, abs=0.05)
    assert values["comp_delay4_ns"] == pytest.approx(60.0 - 0.05, abs=0.05)
    assert values["comp_delay4_fall_ns"] == pytest.approx(40.0 - 0.05, abs=0.05)
    assert values["comp_delay7_ns"] == pytest.approx(100.0 - 0.05, abs=0.05)
    assert values["comp_delay7_fall_ns"] == pytest.approx(160.0 - 0.05, abs=0.05)
    assert values["comp_weight4_ua"] == pytest.approx(0.8, rel=1e-4)


def test_comp_post_fails_on_a_misplaced_step_back(tmp_path):
    # tap 3 flips back with tap 4, so slot 15 sees a double step and slot 16 none
    backs = [1.0] * 11
    backs[3], backs[4] = 2.0, 0.0
    write_comp(tmp_path, [13.5e-6] + [1e-6] * 10, [1e-9] * 11, backs=backs)
    result = run_post("comp_dac_post.py", tmp_path)
    assert result.returncode != 0
    assert "tap 3" in result.stderr and "edge is missing" in result.stderr


def test_comp_post_fails_on_reversed_taps(tmp_path):
    write_comp(tmp_path, [13.5e-6] + [1e-6] * 10, [1e-9] * 11, flip=-1)
    result = run_post("comp_dac_post.py", tmp_path)
    assert result.returncode != 0
    assert "polarity" in result.stderr


def test_comp_post_fails_without_or_with_garbled_files(tmp_path):
    assert run_post("comp_dac_post.py", tmp_path).returncode != 0
    write_comp(tmp_path, [13.5e-6] + [1e-6] * 10, [1e-9] * 11)
    (tmp_path / "comp_values.txt").write_text(comp_values().replace("cd_n_ff", "cd_ff"))
    result = run_post("comp_dac_post.py", tmp_path)
    assert result.returncode != 0
    assert "cd_n_ff" in result.stderr
    (tmp_path / "comp_values.txt").write_text(comp_values().replace("cd_delay_ns = 25.5\n", ""))
    result = run_post("comp_dac_post.py", tmp_path)
    assert result.returncode != 0
    assert "cd_delay_ns" in result.stderr
    (tmp_path / "comp_values.txt").write_text(comp_values())
    lines = (tmp_path / "comp_trace.dat").read_text().splitlines()
    lines[40] = lines[40].replace("e", "q", 1)
    (tmp_path / "comp_trace.dat").write_text("\n".join(lines) + "\n")
    result = run_post("comp_dac_post.py", tmp_path)
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_modulator_post_fails_without_its_trace(tmp_path):
    result = run_post("modulator_post.py", tmp_path)
    assert result.returncode != 0
    assert "no such trace" in result.stderr
