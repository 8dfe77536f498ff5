"""Stock OpenROAD flow of the digital block on ihp-sg13g2, then its routed slack and route violations."""

import argparse
import contextlib
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
CORNERS = ("slow", "fast")
STAGES = ("ihp-sg13g2", "firdac_digital", "base")

# Synthesis of the digital block takes 8 to 12 s; a run that reaches the limit has hung.
SYNTH_LIMIT_S = 300
SYNTH_ATTEMPTS = 3


class FlowError(RuntimeError):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from error


def read_slack(path, corners=CORNERS):
    """Worst setup and hold slack (ns) over the corners, and each corner's own, from the
    'CORNER setup|hold SLACK' lines that flow/report.tcl writes."""
    slack = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[1] not in ("setup", "hold"):
            raise FlowError(f"{path}:{number}: cannot read '{line}'")
        try:
            value = float(fields[2])
        except ValueError:
            raise FlowError(f"{path}:{number}: '{fields[2]}' is not a slack") from None

        # OpenSTA gives an unconstrained corner a slack of about 1e30
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"{path}:{number}: {fields[0]} {fields[1]} has no constrained path")
        slack[(fields[0], fields[1])] = value

    missing = [f"{corner} {check}" for corner in corners for check in ("setup", "hold")
               if (corner, check) not in slack]
    if missing:
        raise FlowError(f"{path}: no slack for {', '.join(missing)}")
    setup = min(slack[(corner, "setup")] for corner in corners)
    hold = min(slack[(corner, "hold")] for corner in corners)
    return setup, hold, slack


def read_violations(path):
    """Detailed-route violations after the router's last pass, from its log."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", read_text(path))
    if not counts:
        raise FlowError(f"{path}: no violation count of the detailed router")
    return int(counts[-1])


def read_area(path):
    found = re.findall(r"^Design area ([\d.]+) um\^2 ([\d.]+)% utilization\.", read_text(path), re.MULTILINE)
    if not found:
        raise FlowError(f"{path}: no design area")
    area, utilization = found[-1]
    return float(area), float(utilization)


def run_in_group(command, log, limit_s, environment=None):
    """Exit status of a command run in its own process group, or None when it reached the limit,
    in which case the whole group is killed."""
    process = subprocess.Popen([str(part) for part in command], stdout=log, stderr=subprocess.STDOUT,
                               env=environment, start_new_session=True)
    try:
        return process.wait(timeout=limit_s)
    except subprocess.TimeoutExpired:
        return None
    finally:
        if process.poll() is None:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()


def synthesize(command, log_path, limit_s=SYNTH_LIMIT_S, attempts=SYNTH_ATTEMPTS, environment=None,
               before_attempt=None, out=sys.stdout):
    """Runs the synthesis command until it ends within its limit, at most `attempts` times.
    Yosys and its ABC process can sleep on their pipes for good, so a hung attempt is killed
    and rerun, and each rerun is logged in the flow log and on `out`. Returns the attempt
    that ended and its time."""
    for attempt in range(1, attempts + 1):
        if before_attempt is not None:
            before_attempt()
        with open(log_path, "a") as log:
            start = time.monotonic()
            status = run_in_group(command, log, limit_s, environment)
            seconds = time.monotonic() - start
            if status is not None:
                if status != 0:
                    raise FlowError(f"synthesis exited with {status}, see {log_path}")
                return attempt, seconds
            message = f"synthesis attempt {attempt} of {attempts} hung for its {limit_s:g} s limit and was killed"
            if attempt < attempts:
                message += ", rerunning"
            log.write(f"\nflow: {message}\n")
        print(f"flow: {message}", file=out, flush=True)
    raise FlowError(f"synthesis hung {attempts} times, see {log_path}")


def clear_run(work):
    """Removes every result of an earlier or hung run, so that none is read or reused."""
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)


def run_flow(work, synth_limit_s=SYNTH_LIMIT_S, out=sys.stdout):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")

    # The OpenROAD GUI, which saves the final images, wants XDG_RUNTIME_DIR, kept in the run folder.
    runtime = work / "runtime"
    runtime.mkdir(mode=0o700, parents=True, exist_ok=True)
    with short_scratch() as scratch:
        environment = dict(os.environ, TMPDIR=scratch, XDG_RUNTIME_DIR=str(runtime))
        return flow_stages(work, flow_home, environment, synth_limit_s, out)


@contextlib.contextmanager
def short_scratch():
    """A private TMPDIR with a short path, removed afterwards. Yosys's ABC hangs for good
    on its pipes when TMPDIR is long and TERM unset (as in CI): the run folder as TMPDIR
    hung all three synthesis attempts, while /tmp/ft passed in 12 s."""
    scratch = tempfile.mkdtemp(prefix="firdac-", dir="/tmp")
    try:
        yield scratch
    finally:
        shutil.rmtree(scratch, ignore_errors=True)


def flow_stages(work, flow_home, environment, synth_limit_s, out):
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"FIRDAC_ROOT={ROOT}"]
    log_path = work / "flow.log"
    log_path.write_text("")

    # synthesis on its own, under its limit
    start = time.monotonic()
    attempt, synth_seconds = synthesize(make + ["synth"], log_path, synth_limit_s, environment=environment,
                                        before_attempt=lambda: clear_run(work), out=out)
    netlist = work.joinpath("results", *STAGES, "1_2_yosys.v")
    if not netlist.is_file():
        raise FlowError(f"synthesis wrote no {netlist.name}, see {log_path}")
    synthesized = netlist.stat().st_mtime_ns

    # the rest of the flow from the synthesized netlist
    with open(log_path, "a") as log:
        result = subprocess.run(make + ["finish"], stdout=log, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        raise FlowError(f"the flow exited with {result.returncode}, see {log_path}")
    if netlist.stat().st_mtime_ns != synthesized:
        raise FlowError("the flow synthesized again outside the synthesis limit")
    return {"attempt": attempt, "synth_seconds": synth_seconds, "seconds": time.monotonic() - start}


def results(work):
    reports = work.joinpath("reports", *STAGES)
    logs = work.joinpath("logs", *STAGES)
    setup, hold, slack = read_slack(reports / "firdac_slack.rpt")
    violations = read_violations(logs / "5_2_route.log")
    area, utilization = read_area(logs / "6_report.log")
    return {"setup": setup, "hold": hold, "slack": slack, "violations": violations,
            "area": area, "utilization": utilization}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")))
    parser.add_argument("--synth-limit", type=float, default=SYNTH_LIMIT_S,
                        help="seconds after which a synthesis run counts as hung")
    arguments = parser.parse_args(argv)
    work = arguments.out.resolve()
    work.mkdir(parents=True, exist_ok=True)

    # Synthesis runs in its own process group, so a stop of this script must kill it on the way out.
    signal.signal(signal.SIGTERM, lambda number, frame: sys.exit(128 + number))

    try:
        run = run_flow(work, arguments.synth_limit)
        figures = results(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    slack = figures["slack"]
    for corner in CORNERS:
        print(f"flow: {corner} corner, setup slack {slack[(corner, 'setup')]:.3f} ns, "
              f"hold slack {slack[(corner, 'hold')]:.3f} ns")
    print(f"flow: synthesis {run['synth_seconds']:.0f} s on attempt {run['attempt']}, whole flow {run['seconds']:.0f} s")
    print(f"flow: cell area {figures['area']:.0f} um2 at {figures['utilization']:.0f} % of the core")
    print(f"setup_slack_ns = {figures['setup']:.4f}")
    print(f"hold_slack_ns = {figures['hold']:.4f}")
    print(f"route_violations = {figures['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
