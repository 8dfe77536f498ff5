import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
FREQUENCIES = np.geomspace(1, 24e3, 90)


def run_noise_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "int1_noise_post.py")], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def write_density(folder, frequency, density):
    lines = ["frequency inoise_spectrum"] + [f"{f:.12e} {d:.12e}" for f, d in zip(frequency, density)]
    (folder / "noise_density.dat").write_text("\n".join(lines) + "\n")


def figure(output, name):
    found = re.findall(rf"^{name} = (\S+)$", output, re.M)
    assert len(found) == 1, output
    return float(found[0])


# chopped noise estimate

def test_noise_post_keeps_the_white_part_alone(tmp_path):
    # 60 nV/sqrt(Hz) white with a 3 kHz corner: 9.295 uVrms white over the band
    white = 60e-9 ** 2
    write_density(tmp_path, FREQUENCIES, np.sqrt(white * (1 + 3e3 / FREQUENCIES)))
    result = run_noise_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "noise_chop_uvrms") == pytest.approx(math.sqrt(white * 23999) * 1e6, rel=1e-4)
    assert figure(result.stdout, "noise_corner_hz") == pytest.approx(3e3, rel=1e-4)


def test_noise_post_reads_volts_per_root_hertz(tmp_path):
    # a density twice as high must read twice the noise, not four times
    write_density(tmp_path, FREQUENCIES, np.full_like(FREQUENCIES, 120e-9))
    result = run_noise_post(tmp_path)
    assert figure(result.stdout, "noise_chop_uvrms") == pytest.approx(120e-9 * math.sqrt(23999) * 1e6, rel=1e-4)


def test_noise_post_fails_without_a_density(tmp_path):
    result = run_noise_post(tmp_path)
    assert result.returncode != 0
    assert "noise_chop_uvrms" not in result.stdout


@pytest.mark.parametrize("text", [
    "",
    "frequency onoise_spectrum\n1 1e-8\n10 1e-8\n100 1e-8\n",
    "frequency inoise_spectrum\n1 1e-8\n10 x\n100 1e-8\n",
    "frequency inoise_spectrum\n1 1e-8\n10 1e-8\n100\n",
])
def test_noise_post_fails_on_a_garbled_density(tmp_path, text):
    (tmp_path / "noise_density.dat").write_text(text)
    result = run_noise_post(tmp_path)
    assert result.returncode != 0
    assert "noise_chop_uvrms" not in result.stdout


def test_noise_post_fails_on_a_density_that_is_not_white_plus_flicker(tmp_path):
    write_density(tmp_path, FREQUENCIES, 60e-9 * (1 + 3e3 / FREQUENCIES))
    result = run_noise_post(tmp_path)
    assert result.returncode != 0
    assert "misses" in result.stderr


# the loop bench's chopper-free reference

def device_lines(text):
    """Device name, nodes and parameters of each X line, comments dropped."""
    lines = {}
    for line in text.splitlines():
        if line.startswith("X"):
            fields = line.split("$")[0].split()
            lines[fields[0]] = fields[1:]
    return lines


def subcircuit(text, name):
    start = text.index(f".subckt {name} ")
    return text[start:text.index(f".ends {name}", start)]


def test_loop_reference_is_the_core_without_its_choppers():
    core = device_lines(subcircuit((ROOT / "spice" / "ota_core.sp").read_text(), "ota_core"))
    bare = device_lines(subcircuit((ROOT / "benches" / "int1_loop.sp").read_text(), "ota_core_bare"))
    switches = {name for name in core if name.startswith("XS")}
    assert len(switches) == 16
    renamed = {"gp": "inp", "gn": "inn", "d1": "o1n", "d2": "o1p"}
    expected = {name: [renamed.get(field, field) for field in fields]
                for name, fields in core.items() if name not in switches}
    assert bare == expected


# chopped bench measurements, on synthetic waveforms

TCLK = 162.7604e-9
C1 = 6.5e-12


def control_block(bench):
    text = (ROOT / "benches" / bench).read_text()
    return text[text.index(".control"):text.index(".endc") + len(".endc")]


def pwl(name, node, times, values):
    points = " ".join(f"{t:.6e} {v:.9e}" for t, v in zip(times, values))
    return f"{name} {node} 0 pwl({points})"


def gate(times_up, times_down, start_high, vdd=1.2, edge=50e-12):
    """A switch gate waveform crossing vdd/2 at the given times."""
    points = [(0.0, vdd if start_high else 0.0)]
    for t, up in sorted([(t, True) for t in times_up] + [(t, False) for t in times_down]):
        points += [(t - edge / 2, 0.0 if up else vdd), (t + edge / 2, vdd if up else 0.0)]
    return [p[0] for p in points], [p[1] for p in points]


def chop_waveforms(rise_fc, fall_fc, straight_off_ns, crossed_on_ns, mean_v=3e-5, stuck=False):
    """Edge k follows the clock edge at (12 k - 10) tclk. The straight gates
    move straight_off_ns after it on odd edges and crossed_on_ns after it on
    even ones, the crossed gates the other way round. y1p - y1n is a parabola
    between edges with a step of the given charge over C1 at each edge."""
    edges = [(12 * k - 10) * TCLK for k in range(1, 7)]
    off = straight_off_ns * 1e-9
    on = crossed_on_ns * 1e-9
    chs = gate([t + on for t in edges[1::2]], [t + off for t in edges[0::2]], True)
    chsb = gate([t + off - 0.1e-9 for t in edges[0::2]], [t + on - 0.1e-9 for t in edges[1::2]], False)
    chx = gate([t + on for t in edges[0::2]], [t + off for t in edges[1::2]], False)
    chxb = gate([t + off for t in edges[1::2]], [t + on + 0.1e-9 for t in edges[0::2]], True)
    if stuck:
        chx = ([0.0], [0.0])
    times = np.arange(0, 10.35e-6, 5e-9)
    difference = np.full_like(times, mean_v)
    for k, t in enumerate(edges, start=1):
        te = t + off
        step = (rise_fc if k % 2 else fall_fc) * 1e-15 / C1
        age = np.clip((times - te - 2e-9) / 1e-9, 0, 1)
        difference += step * age
        # a bent ramp of alternating sign, as Rf C1 gives between edges
        x = np.clip(times - te, 0, 12 * TCLK)
        difference += (-1) ** k * (4e3 * x - 3e9 * x ** 2) * (times > te)
    return edges, (chs, chsb, chx, chxb), times, difference


def chop_deck(waveforms):
    edges, gates, times, difference = waveforms
    lines = ["synthetic chopped integrator", "Vdd vdd 0 1.2"]
    for name, (t, v) in zip(("chs", "chsb", "chx", "chxb"), gates):
        lines.append(pwl(f"V{name}", name, t, v) if len(t) > 1 else f"V{name} {name} 0 {v[0]}")
    lines.append(pwl("Vy1p", "y1p", times, 0.6 + difference / 2))
    lines.append(pwl("Vy1n", "y1n", times, 0.6 - difference / 2))
    return "\n".join(lines) + "\n" + control_block("int1_chop.sp") + "\n.end\n", times, difference


def run_plain(folder, text):
    (folder / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    return result.stdout + result.stderr


def test_chop_bench_reads_known_charges_offset_and_edges(tmp_path):
    waveforms = chop_waveforms(rise_fc=2.0, fall_fc=-0.7, straight_off_ns=6.0, crossed_on_ns=6.5)
    text, times, difference = chop_deck(waveforms)
    output = run_plain(tmp_path, text)
    window = (times >= 37 * TCLK) & (times <= 61 * TCLK)
    mean = np.trapezoid(difference[window], times[window]) / (times[window][-1] - times[window][0])
    assert figure(output, "residual_offset_signed_uv") == pytest.approx(mean / 2 * 1e6, rel=0.02, abs=0.05)
    assert figure(output, "residual_offset_uv") == pytest.approx(abs(mean) / 2 * 1e6, rel=0.02, abs=0.05)
    assert figure(output, "edge_charge_rise_fc") == pytest.approx(2.0, abs=0.05)
    assert figure(output, "edge_charge_fall_fc") == pytest.approx(-0.7, abs=0.05)
    assert figure(output, "chop_switch_first_ns") == pytest.approx(5.9, abs=0.02)
    assert figure(output, "chop_switch_last_ns") == pytest.approx(6.6, abs=0.02)
    assert figure(output, "chop_nonoverlap_ns") == pytest.approx(0.4, abs=0.02)


def test_chop_bench_keeps_rise_and_fall_apart(tmp_path):
    output = run_plain(tmp_path, chop_deck(chop_waveforms(rise_fc=-1.5, fall_fc=3.0, straight_off_ns=6.0,
                                                          crossed_on_ns=6.5))[0])
    assert figure(output, "edge_charge_rise_fc") == pytest.approx(-1.5, abs=0.05)
    assert figure(output, "edge_charge_fall_fc") == pytest.approx(3.0, abs=0.05)


def test_chop_bench_reports_an_overlap_as_a_negative_gap(tmp_path):
    output = run_plain(tmp_path, chop_deck(chop_waveforms(rise_fc=1.0, fall_fc=-1.0, straight_off_ns=7.0,
                                                          crossed_on_ns=6.5))[0])
    assert figure(output, "chop_nonoverlap_ns") == pytest.approx(-0.6, abs=0.02)


def test_chop_bench_prints_nothing_when_a_gate_never_moves(tmp_path):
    output = run_plain(tmp_path, chop_deck(chop_waveforms(rise_fc=1.0, fall_fc=-1.0, straight_off_ns=6.0,
                                                          crossed_on_ns=6.5, stuck=True))[0])
    assert "error: chop edge 1 did not move every switch gate" in output
    assert "residual_offset_uv" not in output and "edge_charge_rise_fc" not in output
