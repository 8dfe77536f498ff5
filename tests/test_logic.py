import io
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from firdac import flow, logic

ROOT = Path(__file__).resolve().parent.parent

ROUTE_LOG = """\
detailed_route -output_drc 5_route_drc.rpt -or_seed 1 -droute_end_iter 64 -verbose 1
    Completing 100% with 9 violations.
[INFO DRT-0199]   Number of violations = 10.
Viol/Layer      Metal2 Metal3
Metal Spacing        8      0
Short                0      1
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
"""


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def slack_report(tmp_path, slow_setup, fast_setup, slow_hold, fast_hold):
    return write(tmp_path / "firdac_slack.rpt",
                 f"slow setup {slow_setup}\nslow hold {slow_hold}\nfast setup {fast_setup}\nfast hold {fast_hold}\n")


# routed slack

def test_slack_known_report(tmp_path):
    setup, hold, slack = flow.read_slack(slack_report(tmp_path, 31.659, 32.179, 0.344, 0.143))
    assert setup == pytest.approx(31.659)
    assert hold == pytest.approx(0.143)
    assert slack[("fast", "setup")] == pytest.approx(32.179)


@pytest.mark.parametrize("slow, fast", [(2.5, 1.25), (1.25, 2.5)])
def test_slack_worst_corner_in_both_orders(tmp_path, slow, fast):
    setup, hold, _ = flow.read_slack(slack_report(tmp_path, slow, fast, -slow / 10, -fast / 10))
    assert setup == 1.25
    assert hold == -0.25


def test_slack_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read_slack(tmp_path / "firdac_slack.rpt")


@pytest.mark.parametrize("text", [
    "slow setup 31.6\nslow hold 0.3\nfast setup 32.1\n",
    "slow setup 31.6\nslow hold abc\nfast setup 32.1\nfast hold 0.1\n",
    "slow setup 31.6 ns\nslow hold 0.3\nfast setup 32.1\nfast hold 0.1\n",
    "slow setup 31.6\nslow hold 0.3\nfast setup 1e+30\nfast hold 0.1\n",
    "",
])
def test_slack_garbled_report_fails(tmp_path, text):
    with pytest.raises(flow.FlowError):
        flow.read_slack(write(tmp_path / "firdac_slack.rpt", text))


# route violations and area

@pytest.mark.parametrize("last", [0, 3])
def test_violations_after_last_pass(tmp_path, last):
    assert flow.read_violations(write(tmp_path / "5_2_route.log", ROUTE_LOG.format(last=last))) == last


def test_violations_missing_or_garbled_log_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read_violations(tmp_path / "5_2_route.log")
    with pytest.raises(flow.FlowError):
        flow.read_violations(write(tmp_path / "5_2_route.log", "Number of violations = many\n"))


def test_results_of_a_run_folder(tmp_path):
    reports = tmp_path.joinpath("reports", *flow.STAGES)
    logs = tmp_path.joinpath("logs", *flow.STAGES)
    slack_report(reports, 40.0, 31.5, 0.2, 0.4)
    write(logs / "5_2_route.log", ROUTE_LOG.format(last=2))
    write(logs / "6_report.log", "finish report_design_area\nDesign area 1002 um^2 11% utilization.\n")
    figures = flow.results(tmp_path)
    assert (figures["setup"], figures["hold"], figures["violations"]) == (31.5, 0.2, 2)
    assert figures["area"] == 1002.0

    (logs / "6_report.log").unlink()
    with pytest.raises(flow.FlowError):
        flow.results(tmp_path)


def test_flow_without_flow_home_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nowhere"))
    with pytest.raises(flow.FlowError):
        flow.run_flow(tmp_path)


# synthesis that hangs

# Stand-in for the synthesis step: a hung attempt starts a child, as yosys starts ABC, and both sleep.
STAND_IN = """\
import subprocess, sys, time
from pathlib import Path
folder, returning = Path(sys.argv[1]), int(sys.argv[2])
attempt = len(list(folder.glob("attempt*"))) + 1
if attempt < returning:
    child = subprocess.Popen(["sleep", "600"])
    (folder / f"attempt{attempt}").write_text(str(child.pid))
    time.sleep(600)
(folder / f"attempt{attempt}").write_text("")
sys.exit(int(sys.argv[3]))
"""


def stand_in(tmp_path, returning, status=0):
    script = write(tmp_path / "synthesis.py", STAND_IN)
    return [sys.executable, script, tmp_path, returning, status]


def running(pid):
    try:
        return Path(f"/proc/{pid}/stat").read_text().split()[2] != "Z"
    except OSError:
        return False


def test_synthesis_that_never_returns_is_rerun_twice_then_fails(tmp_path):
    log = tmp_path / "flow.log"
    out = io.StringIO()
    cleared = []
    with pytest.raises(flow.FlowError, match="hung 3 times"):
        flow.synthesize(stand_in(tmp_path, 99), log, limit_s=0.5, before_attempt=lambda: cleared.append(1), out=out)
    assert out.getvalue().count("rerunning") == 2
    assert log.read_text().count("rerunning") == 2
    assert "attempt 3 of 3 hung" in out.getvalue() and "attempt 3 of 3 hung" in log.read_text()
    assert len(cleared) == 3

    # the whole process group went, the sleeping children too
    children = [int((tmp_path / f"attempt{n}").read_text()) for n in (1, 2, 3)]
    time.sleep(0.2)
    assert not any(running(pid) for pid in children)


def test_synthesis_that_returns_on_the_second_attempt_passes(tmp_path):
    log = tmp_path / "flow.log"
    out = io.StringIO()
    attempt, _ = flow.synthesize(stand_in(tmp_path, 2), log, limit_s=0.5, out=out)
    assert attempt == 2
    assert out.getvalue().count("rerunning") == 1
    assert "attempt 1 of 3 hung" in log.read_text()


def test_synthesis_that_fails_is_not_rerun(tmp_path):
    out = io.StringIO()
    with pytest.raises(flow.FlowError, match="exited with 1"):
        flow.synthesize(stand_in(tmp_path, 1, status=1), tmp_path / "flow.log", limit_s=5, out=out)
    assert out.getvalue() == ""
    assert list(tmp_path.glob("attempt*")) == [tmp_path / "attempt1"]


# simulator output

def test_figure_reads_one_value():
    assert logic.figure("bench_checks = 12\nbench_failures = 7\n", "bench_failures") == 7


@pytest.mark.parametrize("text", ["", "bench_failures = \n", "bench_failures = 1\nbench_failures = 0\n",
                                  "bench_failures = x\n"])
def test_figure_missing_or_garbled_fails(text):
    with pytest.raises(logic.LogicError):
        logic.figure(text, "bench_failures")


def test_missing_simulator_fails(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.run([tmp_path / "no_such_simulator"], tmp_path, "missing.log")


# reset test on the digital block and on broken copies

def broken_copy(tmp_path, name, old, new):
    """A copy of rtl/ with one text of one file replaced."""
    copy = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", copy)
    text = (copy / name).read_text()
    assert old in text
    write(copy / name, text.replace(old, new))
    return copy


def test_reset_leaves_nothing_unknown(tmp_path):
    assert logic.reset_unknowns(tmp_path) == 0


# Unknown register bits shift through every stage. The decimator's first sample is the first
# decision after the release, so an unknown reset word never reaches its word.
@pytest.mark.parametrize("name, old, new, unknowns", [
    ("firdac_sr.sv", "negedge clk or negedge rst_n", "negedge clk", 24),
    ("firdac_sr.sv", "12'b1010_1010_1010", "12'b1010_1010_xxxx", 24),
    ("firdac_sr.sv", "assign qn = ~q;", "assign qn[11:1] = ~q[11:1];", 1),
    ("firdac_decimator.sv", "            word <= '0;\n", "", 17),
    ("firdac_decimator.sv", "            integrator2 <= '0;\n", "", 17),
    ("firdac_decimator.sv", "            delay3 <= '0;\n", "", 17),
    ("firdac_decimator.sv", "            words_seen <= '0;\n", "", 1),
    ("firdac_chop.sv", "            chop <= 1'b0;\n        end else if", "        end else if", 1),
])
def test_reset_counts_unknown_outputs(tmp_path, name, old, new, unknowns):
    assert logic.reset_unknowns(tmp_path, broken_copy(tmp_path, name, old, new)) == unknowns


def test_reset_without_a_flagged_word_fails(tmp_path):
    # The phase stays unknown, and each test of it reads as false, so valid stays low and known.
    with pytest.raises(logic.LogicError, match="no flagged word"):
        logic.reset_unknowns(tmp_path, broken_copy(tmp_path, "firdac_decimator.sv", "            phase <= '0;\n", ""))


def test_reset_of_unreadable_rtl_fails(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.reset_unknowns(tmp_path, broken_copy(tmp_path, "firdac_decimator.sv", "endmodule", ""))


# self-checking benches against the planted faults

def patched_copy(tmp_path, patch_name):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    patch = ROOT / "tests" / "faults" / patch_name
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
    return copy / "rtl"


STAGE_FAULT = "logic_stage7.patch"
WIDTH_FAULT = "decimator_width.patch"

DECIMATOR_BREAKS = [
    ("firdac_decimator.sv", "valid <= (phase == LAST_PHASE) &&", "valid <= (phase == '0) &&",
     r"valid 1, expected word -?\d+ valid 0"),
    ("firdac_decimator.sv", "assign sample = din ? WORD_WIDTH'(1) : '1;", "assign sample = din ? '1 : WORD_WIDTH'(1);",
     "mismatch"),
    # valid on the third word, which still holds the cleared state, or only on the fifth
    ("firdac_digital_pkg.sv", "PARTIAL_WORDS = ORDER;", "PARTIAL_WORDS = ORDER - 1;", r"valid 1, expected word -?\d+ valid 0"),
    ("firdac_digital_pkg.sv", "PARTIAL_WORDS = ORDER;", "PARTIAL_WORDS = ORDER + 1;", r"valid 0, expected word -?\d+ valid 1"),
    # the decimator released with the register, so its first sample is the register's reset bit
    ("firdac_digital.sv", ".rst_n(sample_rst_n),", ".rst_n(sample_rst_n | rst_sync_n),", "mismatch"),
    # the decimator fed the complement of the modulator bit
    ("firdac_digital.sv", ".din  (q[0]),", ".din  (qn[0]),", "mismatch"),
]

RESET_SYNC_BREAKS = [
    # one flop: the register leaves reset a clock early
    ("falling_sync <= {falling_sync[0], 1'b1};", "falling_sync <= {1'b1, falling_sync[0]};"),
    # release on the rising edge, half a clock away from the register's edge
    ("negedge clk or negedge rst_n", "posedge clk or negedge rst_n"),
]

CHOP_BREAKS = [
    # divide by 22
    ("CHOP_DIVISION / 2;", "CHOP_DIVISION / 2 - 1;"),
    # one synchroniser flop
    ("enable_sync <= {enable_sync[0], chop_en};", "enable_sync <= {chop_en, enable_sync[0]};"),
    # the divider keeps its phase while chopping is off, so it restarts with a short half-period
    ("        end else if (!enable_sync[1]) begin\n            count <= '0;\n", "        end else if (!enable_sync[1]) begin\n"),
    # chop left high when chopping stops
    ("        end else if (!enable_sync[1]) begin\n            count <= '0;\n            chop <= 1'b0;\n",
     "        end else if (!enable_sync[1]) begin\n            count <= '0;\n"),
]

# Each Verilator run is a C++ build of several seconds and a run of under one, so the fixture below
# compiles the Verilator runtime once and then starts every run that these tests read, two at a time
# and in the order of the tests.
RUNS = [
    (logic.bench, STAGE_FAULT),
    (logic.decimator_bench, None),
    (logic.decimator_bench, WIDTH_FAULT),
    *[(logic.decimator_bench, (name, old, new)) for name, old, new, _ in DECIMATOR_BREAKS],
    (logic.bench, None),
    *[(logic.bench, ("firdac_reset_sync.sv", old, new)) for old, new in RESET_SYNC_BREAKS],
    *[(logic.bench, ("firdac_chop.sv", old, new)) for old, new in CHOP_BREAKS],
]


def bench_run(folder, runtime, bench, change):
    """A bench on the RTL (change None), on a copy with a planted fault (a patch name) or on a broken copy."""
    folder.mkdir()
    if change is None:
        rtl = logic.RTL
    elif isinstance(change, str):
        rtl = patched_copy(folder, change)
    else:
        rtl = broken_copy(folder, *change)
    return bench(folder, rtl, jobs=1, runtime=runtime)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("benches")
    runtime = logic.runtime_library(folder)
    pool = ThreadPoolExecutor(max_workers=2)
    futures = {key: pool.submit(bench_run, folder / f"run{index}", runtime, *key) for index, key in enumerate(RUNS)}
    yield lambda bench, change=None: futures[(bench, change)].result()

    # a test run of a few cases leaves at most the two running builds to wait for
    pool.shutdown(cancel_futures=True)


def test_bench_catches_stage_fault(runs):
    failures, output = runs(logic.bench, STAGE_FAULT)
    assert failures > 0
    assert re.search(r"stage 7 ", output)


def test_bench_of_unreadable_rtl_fails(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.bench(tmp_path, broken_copy(tmp_path, "firdac_sr.sv", "endmodule", ""))


def test_decimator_bench_passes_and_reaches_full_scale(runs):
    failures, output = runs(logic.decimator_bench)
    assert failures == 0
    assert logic.figure(output, "decimator_words") > 1000
    assert logic.figure(output, "decimator_runs") >= 128


def test_decimator_bench_catches_width_fault(runs):
    failures, output = runs(logic.decimator_bench, WIDTH_FAULT)
    assert failures > 0
    # only +32768 wraps in 16 bits
    assert "word -32768 valid 1, expected word 32768" in output
    assert "expected word -32768" not in output


@pytest.mark.parametrize("name, old, new, shown", DECIMATOR_BREAKS)
def test_decimator_bench_catches_broken_copies(runs, name, old, new, shown):
    failures, output = runs(logic.decimator_bench, (name, old, new))
    assert failures > 0
    assert re.search(shown, output)


def test_decimator_bench_checks_the_first_flagged_word_after_resets(runs):
    failures, output = runs(logic.decimator_bench)
    assert failures == 0
    assert logic.figure(output, "decimator_first_words") >= logic.figure(output, "decimator_resets") / 2


# loop's logic: reset synchroniser and chop clock

def test_bench_passes_with_chopping_and_resets(runs):
    failures, output = runs(logic.bench)
    assert failures == 0
    assert logic.figure(output, "chop_failures") == 0
    assert logic.figure(output, "chop_toggles") > 500
    assert logic.figure(output, "chop_enables") > 100
    assert logic.figure(output, "bench_resets") > 100


@pytest.mark.parametrize("old, new", RESET_SYNC_BREAKS)
def test_bench_catches_reset_synchroniser_faults(runs, old, new):
    failures, output = runs(logic.bench, ("firdac_reset_sync.sv", old, new))
    assert failures > 0
    assert "rst_sync_n" in output


@pytest.mark.parametrize("old, new", CHOP_BREAKS)
def test_bench_catches_chop_faults(runs, old, new):
    failures, output = runs(logic.bench, ("firdac_chop.sv", old, new))
    assert logic.figure(output, "chop_failures") > 0
    assert failures == 0
    assert "chop 1, expected 0" in output or "chop 0, expected 1" in output


def test_decimator_bench_of_unreadable_rtl_fails(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.decimator_bench(tmp_path, broken_copy(tmp_path, "firdac_decimator.sv", "endmodule", ""))


def test_synthesis_scratch_is_short_private_and_removed():
    # ABC hangs on a long TMPDIR with TERM unset; the run folder's path is far longer
    with flow.short_scratch() as scratch:
        assert len(scratch) < 30 and Path(scratch).is_dir()
        (Path(scratch) / "liberty.cache").write_text("x")
        with flow.short_scratch() as other:
            assert other != scratch
    assert not Path(scratch).exists()
