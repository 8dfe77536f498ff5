"""Every make target that simulates a drawn block draws it first, in a fresh copy."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SIMULATES = re.compile(r"\bsignoff (sim|run)\b|-m firdac\.corners\b")


def tracked_files():
    result = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True)
    return [name for name in result.stdout.decode().split("\0") if name]


@pytest.fixture(scope="module")
def clean_copy(tmp_path_factory):
    copy = tmp_path_factory.mktemp("clean")
    for name in tracked_files():
        target = copy / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target)
    return copy


def phony_targets(makefile):
    targets = []
    for line in makefile.read_text().splitlines():
        if line.startswith(".PHONY:"):
            targets += line.split(":", 1)[1].split()
    return targets


def dry_run(folder, target):
    result = subprocess.run(["make", "-n", target], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, f"make -n {target}: {result.stderr}"
    return result.stdout.splitlines()


def drawn_blocks(folder):
    return sorted(path.stem for path in (folder / "layout").glob("*.py") if path.stem != "render")


def missing_drawings(lines, blocks):
    """Blocks not drawn before the first line that simulates."""
    first = next(index for index, line in enumerate(lines) if SIMULATES.search(line))
    drawn = " ".join(lines[:first])
    return [block for block in blocks if f"-r layout/{block}.py" not in drawn]


def test_the_copy_has_no_drawing(clean_copy):
    assert not (clean_copy / "build").exists()
    assert "tap_array" in drawn_blocks(clean_copy)


def test_every_simulating_target_draws_every_block_first(clean_copy):
    blocks = drawn_blocks(clean_copy)
    simulating = []
    for target in phony_targets(clean_copy / "Makefile"):
        lines = dry_run(clean_copy, target)
        if any(SIMULATES.search(line) for line in lines):
            simulating.append(target)
            assert missing_drawings(lines, blocks) == [], f"make {target} simulates before drawing"
    # the targets that the README names as simulating must be among those found
    assert {"typ", "loop", "corners", "model", "signoff", "layout"} <= set(simulating)


def test_a_target_without_its_drawing_is_found():
    lines = ["iverilog -o build/cosim/x.vvp rtl/firdac_sr.sv",
             "signoff sim signoff/firdac.toml modulator --corner typ"]
    assert missing_drawings(lines, ["tap_array"]) == ["tap_array"]
    lines.insert(1, "klayout -zz -r layout/tap_array.py -rd output=build/layout/tap_array.gds")
    assert missing_drawings(lines, ["tap_array"]) == []
