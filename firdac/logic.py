"""Shift register logic bench: Verilator self-checking run and Icarus reset test."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "firdac_sr.sv"
BENCH = ROOT / "benches" / "firdac_sr_tb.sv"
RESET_TEST = ROOT / "benches" / "firdac_sr_reset.sv"


class LogicError(RuntimeError):
    pass


def figure(text, name):
    """The integer of the one line 'name = N' in a simulator's output."""
    values = re.findall(rf"^{re.escape(name)} = (-?\d+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise LogicError(f"{name}: {len(values)} values in the simulator output, expected one")
    return int(values[0])


def run(command, folder, log):
    try:
        result = subprocess.run([str(part) for part in command], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise LogicError(f"{command[0]}: {error}") from error
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"{Path(str(command[0])).name} exited with {result.returncode}, see {folder / log}")
    return result.stdout


def bench(folder, rtl=RTL):
    """Failures and checks of the self-checking bench."""
    build = folder / "verilator"
    run(["verilator", "--binary", "--timing", "--no-sched-zero-delay", "-Wall", "--build-jobs", "2",
         "--top-module", "firdac_sr_tb", "-Mdir", build, rtl, BENCH], folder, "verilator.log")
    output = run([build / "Vfirdac_sr_tb"], folder, "bench.log")

    # a bench that compared nothing cannot pass
    checks = figure(output, "bench_checks")
    if checks <= 0:
        raise LogicError("the bench made no checks")
    return figure(output, "bench_failures"), output


def reset_unknowns(folder, rtl=RTL):
    image = folder / "firdac_sr_reset.vvp"
    run(["iverilog", "-g2012", "-Wall", "-s", "firdac_sr_reset", "-o", image, rtl, RESET_TEST],
        folder, "iverilog.log")
    output = run(["vvp", "-n", image], folder, "reset.log")
    return figure(output, "reset_unknowns")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=RTL)
    parser.add_argument("--out", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")))
    arguments = parser.parse_args(argv)
    folder = arguments.out.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        failures, output = bench(folder, arguments.rtl.resolve())
        unknowns = reset_unknowns(folder, arguments.rtl.resolve())
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for line in output.splitlines():
        if line.startswith("mismatch"):
            print(line)
    checks = figure(output, "bench_checks")
    cycles = figure(output, "bench_cycles")
    resets = figure(output, "bench_resets")
    held = figure(output, "bench_edges_in_reset")
    print(f"logic: {checks} checks over {cycles} clocks, {resets} resets, {held} falling edges in reset")
    print(f"bench_failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
