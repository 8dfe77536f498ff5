"""Logic bench of the digital block: Verilator testbenches of the loop's logic and the decimator, Icarus reset test."""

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
LOOP_LOGIC = ["firdac_digital_pkg.sv", "firdac_sr.sv", "firdac_reset_sync.sv", "firdac_chop.sv", "firdac_loop_logic.sv"]
DIGITAL = LOOP_LOGIC + ["firdac_decimator.sv", "firdac_digital.sv"]

# Every Verilator build takes the same options, so the runtime objects of one build fit them all.
VERILATOR = ["verilator", "--binary", "--timing", "--no-sched-zero-delay", "-Wall"]

RUNTIME_TOP = """\
module verilator_runtime;
    initial #1ns $finish;
endmodule
"""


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


def runtime_library(folder, jobs=2):
    """The Verilator runtime compiled once, as an archive for testbench() to link."""
    top = folder / "verilator_runtime.sv"
    top.write_text(RUNTIME_TOP)
    build = folder / "verilator_runtime"
    run([*VERILATOR, "--build-jobs", jobs, "-Mdir", build, top], folder, "verilator_runtime.log")
    objects = sorted(build.glob("verilated*.o"))
    if not objects:
        raise LogicError(f"no runtime objects in {build}")
    archive = folder / "verilator_runtime.a"
    run(["ar", "rcs", archive, *objects], folder, "verilator_runtime_ar.log")
    return archive


def testbench(folder, testbench_file, files, prefix, jobs=2, runtime=None):
    """Failures and output of a self-checking Verilator testbench that prints PREFIX_checks and PREFIX_failures."""
    top = testbench_file.stem
    build = folder / top
    command = [*VERILATOR, "--build-jobs", jobs, "--top-module", top, "-Mdir", build]

    # Most of a build's time goes into the Verilator runtime, the same for every model. Given a compiled
    # one, we empty VM_GLOBAL_FAST so that make skips the runtime, and link the archive instead.
    if runtime is not None:
        command += ["-MAKEFLAGS", "VM_GLOBAL_FAST=", runtime]
    run([*command, *files, testbench_file], folder, f"{top}_verilator.log")
    output = run([build / f"V{top}"], folder, f"{top}.log")

    # a bench that compared nothing cannot pass
    checks = figure(output, f"{prefix}_checks")
    if checks <= 0:
        raise LogicError(f"{top} made no checks")
    return figure(output, f"{prefix}_failures"), output


def bench(folder, rtl=RTL, jobs=2, runtime=None):
    return testbench(folder, BENCH, sources(rtl, LOOP_LOGIC), "bench", jobs, runtime)


def decimator_bench(folder, rtl=RTL, jobs=2, runtime=None):
    return testbench(folder, DECIMATOR_BENCH, sources(rtl, DIGITAL), "decimator", jobs, runtime)


def reset_unknowns(folder, rtl=RTL):
    image = folder / "firdac_digital_reset.vvp"
    run(["iverilog", "-g2012", "-Wall", "-s", "firdac_digital_reset", "-o", image, *sources(rtl, DIGITAL),
         RESET_TEST], folder, "iverilog.log")
    output = run(["vvp", "-n", image], folder, "reset.log")
    unknowns = figure(output, "reset_unknowns")
    if unknowns == 0 and figure(output, "reset_words") < 1:
        raise LogicError("the reset test saw no flagged word")
    return unknowns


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
        print(f"logic: reset synchroniser and shift register, {figure(output, 'bench_checks')} checks over "
              f"{figure(output, 'bench_cycles')} clocks, {figure(output, 'bench_resets')} resets, "
              f"{figure(output, 'bench_edges_in_reset')} falling edges in reset")
        print(f"logic: chop clock, {figure(output, 'chop_toggles')} toggles over "
              f"{figure(output, 'chop_enables')} rises of chop_en")
        print(f"logic: decimator, {figure(decimator_output, 'decimator_checks')} checks and "
              f"{figure(decimator_output, 'decimator_words')} flagged words over "
              f"{figure(decimator_output, 'decimator_cycles')} clocks, "
              f"{figure(decimator_output, 'decimator_runs')} full-scale runs, "
              f"{figure(decimator_output, 'decimator_resets')} resets, "
              f"{figure(decimator_output, 'decimator_first_words')} first flagged words after a release")
        chop_failures = figure(output, "chop_failures")
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    print(f"bench_failures = {failures}")
    print(f"chop_failures = {chop_failures}")
    print(f"decimator_failures = {decimator_failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
