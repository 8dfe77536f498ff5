import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def run_post(script, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / script)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def tap_values(weights, ron=1350.0, string=600e3):
    lines = [f"weight_{k} = {w:.9e}" for k, w in enumerate(weights)]
    for k in range(12):
        for side in "pn":
            lines.append(f"string_{side}{k} = {string:.6e}")
            for device in ("pmos", "nmos"):
                lines.append(f"ron_{device}_{side}{k} = {ron:.6e}")
    return "\n".join(lines) + "\n"


def figures(output):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in output.splitlines() if "=" in line)}


def test_taps_post_reads_a_known_set(tmp_path):
    weights = [1.0] * 12
    weights[2] = 1.1
    (tmp_path / "taps_values.txt").write_text(tap_values(weights, ron=3000.0))
    result = run_post("taps_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["attenuation_db"] == pytest.approx(41.66, abs=0.02)
    assert values["ron_ratio_pct"] == pytest.approx(0.5, rel=1e-3)


def test_taps_post_picks_the_largest_on_resistance(tmp_path):
    text = tap_values([1.0] * 12).replace("ron_nmos_n7 = 1.350000e+03", "ron_nmos_n7 = 6.000000e+03")
    (tmp_path / "taps_values.txt").write_text(text)
    result = run_post("taps_post.py", tmp_path)
    assert figures(result.stdout)["ron_ratio_pct"] == pytest.approx(1.0, rel=1e-3)


def test_taps_post_fails_without_its_file(tmp_path):
    result = run_post("taps_post.py", tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_taps_post_fails_on_garbled_or_short_file(tmp_path):
    (tmp_path / "taps_values.txt").write_text(tap_values([1.0] * 12).replace("weight_3 = ", "weight_3 = x"))
    assert run_post("taps_post.py", tmp_path).returncode != 0
    lines = tap_values([1.0] * 12).splitlines()
    (tmp_path / "taps_values.txt").write_text("\n".join(lines[1:]) + "\n")
    assert run_post("taps_post.py", tmp_path).returncode != 0


def test_modulator_post_fails_without_its_trace(tmp_path):
    result = run_post("modulator_post.py", tmp_path)
    assert result.returncode != 0
    assert "no such trace" in result.stderr
