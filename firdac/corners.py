"""Corner, mismatch and crossing runs of the block benches, recorded in doc/corners.rst."""

import argparse
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SIGNOFF = "signoff/firdac.toml"
CROSSINGS = "benches/crossings.toml"
CORNERS = "typ,slow_cold,fast_hot"
CROSSED = "ss_low_hot_bcs,ff_low_hot_bcs,ff_high_cold_wcs,sf_low_cold,fs_high_hot"
OUTPUT = ROOT / "doc" / "corners.rst"


@dataclass
class Job:
    name: str
    config: str
    benches: list
    corners: str
    samples: int = 0
    at: tuple = ()
    title: str = ""

    def command(self, out, cores):
        words = ["signoff", "sim", self.config, *self.benches, "--corner", self.corners,
                 "--samples", str(self.samples), "--out", str(out), "-j", str(cores)]
        for setting in self.at:
            words += ["--at", setting]
        return words


JOBS = [
    Job("modulator_corners", SIGNOFF, ["modulator"], "slow_cold,fast_hot", at=("vin=0.5",),
        title="Whole modulator at +0.5 FS, slow and fast corners"),
    Job("modulator_mismatch", CROSSINGS, ["modulator"], "typ", samples=3, at=("vin=0.5",),
        title="Whole modulator at +0.5 FS, typical, nominal and three fixed mismatch seeds"),
    Job("modulator_chopped", SIGNOFF, ["modulator"], "slow_cold,fast_hot", at=("vin=0.5", "chop_en=1"),
        title="Whole modulator at +0.5 FS with chopping at fs/24, slow and fast corners (typ runs in CI)"),
    Job("modulator_chopped_crossings", CROSSINGS, ["modulator"], "ss_low_hot_bcs,ff_high_cold_wcs",
        at=("vin=0.5", "chop_en=1"),
        title="Whole modulator at +0.5 FS with chopping, slowest and fastest crossings"),
    Job("mode_change", SIGNOFF, ["modulator"], "typ", at=("vin=0.5", "chop_en=1", "chop_at=10u"),
        title="Chopping raised at 10 us, mid-run, typical; the peaks cover the window after it"),
    Job("blocks", SIGNOFF, ["int1_loop", "int2_loop", "int1_noise", "comparator", "bias", "comp_dac",
                            "shift_register"], CORNERS,
        title="Block benches at the sign-off corners"),
    Job("blocks_mismatch", SIGNOFF, ["int1_offset", "comparator_offset", "taps"], CORNERS, samples=20,
        title="Matching benches, 20 fixed mismatch seeds at each sign-off corner"),
    Job("crossings", CROSSINGS, ["int1_loop", "int2_loop", "int1_noise", "int1_offset", "comparator",
                                 "comparator_offset", "bias", "taps", "comp_dac"], CROSSED,
        title="Shortest bench of each block at the crossed corners, nominal devices"),
]


def markdown_to_list_table(text):
    """signoff's table.md as an RST list-table, cell by cell."""
    rows = [line.strip().strip("|").split("|") for line in text.splitlines() if line.strip().startswith("|")]
    rows = [row for row in rows if not all(set(cell.strip()) <= set("-:") for cell in row)]
    if not rows:
        return ""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in rows:
        cells = [cell.strip() or " " for cell in row]
        lines.append(f"   * - {cells[0]}")
        lines.extend(f"     - {cell}" for cell in cells[1:])
    return "\n".join(lines)


def literal(text):
    body = "\n".join("   " + line if line else "" for line in text.rstrip().splitlines())
    return "::\n\n" + (body or "   (no output)")


def run_job(job, build, cores):
    out = build / job.name
    command = job.command(out, cores)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    table = out / "spec" / "table.md"
    return {
        "command": " ".join(command),
        "status": result.returncode,
        "output": result.stdout + result.stderr,
        "table": table.read_text() if table.is_file() else "",
    }


def head_commit():
    def git(*words):
        return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    return commit + (" with uncommitted changes" if git("status", "--porcelain") else "")


def write_report(results, path):
    lines = ["Corners, mismatch and crossings", "===============================", "",
             "This file is written by ``make corners`` (``python3 -m firdac.corners``) and is not edited by hand.",
             f"It records the runs made on commit {head_commit()}. Each section gives the signoff sim command,",
             "its exit status, the figures that the benches printed and the rows as signoff judged them.",
             "A failing run is recorded as it came out.", ""]
    for job, result in results:
        lines += [job.title, "-" * len(job.title), "",
                  f"Command: ``{result['command']}``", "",
                  f"Exit status: {result['status']}", "",
                  literal(result["output"]), ""]
        table = markdown_to_list_table(result["table"])
        lines += [table if table else "No rows table was written, so this run did not finish.", ""]
    path.write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--only", nargs="*", help="job names to run (default: all)")
    parser.add_argument("--cores", type=int, default=os.cpu_count() or 2)
    parser.add_argument("--output", type=Path, default=OUTPUT)
    args = parser.parse_args(argv)

    jobs = [job for job in JOBS if not args.only or job.name in args.only]
    unknown = set(args.only or []) - {job.name for job in JOBS}
    if unknown:
        print(f"corners: unknown jobs {sorted(unknown)}", file=sys.stderr)
        return 2

    build = Path("build") / "corners"
    results = []
    for job in jobs:
        print(f"corners: {job.name}", flush=True)
        results.append((job, run_job(job, build, args.cores)))
    write_report(results, args.output)
    failed = [job.name for job, result in results if result["status"] != 0]
    if failed:
        print(f"corners: runs that failed: {', '.join(failed)} (recorded in {args.output})", file=sys.stderr)
        return 1
    print(f"corners: written {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
