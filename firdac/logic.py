"""Logic bench of the digital block: Verilator testbenches of the shift register and the decimator, Icarus reset test."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCH = ROOT / "benches" / "firdac_sr_tb.sv"
DECIMATOR_BENCH = ROOT / "benches" / "firdac_decimator_tb.sv"
RESET_TEST = ROOT / "benches" / "firdac_digital_reset.sv"

# source files of each unit, packages first
SHIFT_REGISTER = ["firdac_sr.sv"]
DECIMATOR = ["firdac_digital_pkg.sv", "firdac_decimator.sv"]
DIGITAL = ["firdac_digital_pkg.sv", "firdac_sr.sv", "firdac_decimator.sv", "firdac_digital.sv"]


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


def sources(rtl, names):
    return [Path(rtl) / name for name in names]


def testbench(folder, testbench_file, files, prefix):
    """Failures and output of a self-checking Verilator testbench that prints PREFIX_checks and PREFIX_failures."""
    top = testbench_file.stem
    build = folder / top
    run(["verilator", "--binary", "--timing", "--no-sched-zero-delay", "-Wall", "--build-jobs", "2",
         "--top-module", top, "-Mdir", build, *files, testbench_file], folder, f"{top}_verilator.log")
    output = run([build / f"V{top}"], folder, f"{top}.log")

    # a bench that compared nothing cannot pass
    checks = figure(output, f"{prefix}_checks")
    if checks <= 0:
        raise LogicError(f"{top} made no checks")
    return figure(output, f"{prefix}_failures"), output


def bench(folder, rtl=RTL):
    return testbench(folder, BENCH, sources(rtl, SHIFT_REGISTER), "bench")


def decimator_bench(folder, rtl=RTL):
    return testbench(folder, DECIMATOR_BENCH, sources(rtl, DECIMATOR), "decimator")


def reset_unknowns(folder, rtl=RTL):
    image = folder / "firdac_digital_reset.vvp"
    run(["iverilog", "-g2012", "-Wall", "-s", "firdac_digital_reset", "-o", image, *sources(rtl, DIGITAL),
         RESET_TEST], folder, "iverilog.log")
    output = run(["vvp", "-n", image], folder, "reset.log")
    return figure(output, "reset_unknowns")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=RTL, help="folder of the RTL sources")
    parser.add_argument("--out", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")))
    arguments = parser.parse_args(argv)
    folder = arguments.out.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    rtl = arguments.rtl.resolve()
    try:
        failures, output = bench(folder, rtl)
        decimator_failures, decimator_output = decimator_bench(folder, rtl)
        unknowns = reset_unknowns(folder, rtl)

        for line in (output + decimator_output).splitlines():
            if line.startswith("mismatch"):
                print(line)
        print(f"logic: shift register, {figure(output, 'bench_checks')} checks over "
              f"{figure(output, 'bench_cycles')} clocks, {figure(output, 'bench_resets')} resets, "
              f"{figure(output, 'bench_edges_in_reset')} falling edges in reset")
        print(f"logic: decimator, {figure(decimator_output, 'decimator_checks')} checks and "
              f"{figure(decimator_output, 'decimator_words')} words over {figure(decimator_output, 'decimator_cycles')} "
              f"clocks, {figure(decimator_output, 'decimator_runs')} full-scale runs, "
              f"{figure(decimator_output, 'decimator_resets')} resets")
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    print(f"bench_failures = {failures}")
    print(f"decimator_failures = {decimator_failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
