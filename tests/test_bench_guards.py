import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"



def typical_header():
    models = MODELS / "models"
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_tt",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        ".temp 27",
        ".param vdd=1.2 vrefp=1.0 vrefn=0.2 vcm=0.6",
    ]) + "\n"


def run_deck(folder, text):
    osdi = MODELS / "osdi"
    (folder / ".spiceinit").write_text(
        "set ngbehavior=hsa\nset ng_nomodcheck\n" + "".join(f"osdi {osdi}/{name}\n" for name in
                                                         ("psp103.osdi", "r3_cmc.osdi", "mosvar.osdi")))
    (folder / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    return result.stdout + result.stderr


def bias_deck(netlist):
    bench = (ROOT / "benches" / "bias.sp").read_text()
    title, _, body = bench.partition("\n")
    body = body.replace(".include spice/bias.sp", netlist)
    # the margin is taken from the op; the compliance ramp is cut short to keep the test quick
    body = body.replace(".tran 0.1u 1.02m 0 1u", ".tran 0.1u 40u 0 1u")
    body = body.replace("to=1.02m", "to=40u")
    return title + "\n" + typical_header() + body


def figure(output, name):
    found = re.findall(rf"^{name} = (\S+)", output, re.M)
    return float(found[-1]) if found else None


DEVICES = ("xmn_1.nsg13_lv_nmos", "xmnc_1.nsg13_lv_nmos", "xmn_2.nsg13_lv_nmos", "xmp_1.nsg13_lv_pmos",
           "xmpc_1.nsg13_lv_pmos", "xmp_2.nsg13_lv_pmos", "xmpc_2.nsg13_lv_pmos")


def margins(netlist, folder):
    probes = "".join(f"print @n.xbias.{device}[vsat]\n" for device in DEVICES)
    output = run_deck(folder, bias_deck(netlist).replace(".endc", probes + ".endc", 1))
    vsat = [1e3 * float(v) for v in re.findall(r"\[vsat\] = (\S+)", output)]
    return figure(output, "cascode_margin_mv"), vsat, output


def test_margin_is_the_least_vds_minus_vdsat_whichever_device_it_is(tmp_path):
    netlist = (ROOT / "spice" / "bias.sp").read_text()
    nominal, vsat, output = margins(netlist, tmp_path)
    assert nominal is not None and len(vsat) == len(DEVICES), output
    assert nominal == pytest.approx(min(vsat), abs=0.01)
    assert 20 < nominal < 400

    # a longer Rx drops the PMOS cascode gate, so another device becomes the worst
    lowered, vsat_lowered, output = margins(netlist.replace("l=56u ", "l=200u "), tmp_path)
    assert lowered is not None, output
    assert lowered == pytest.approx(min(vsat_lowered), abs=0.01)
    assert vsat_lowered.index(min(vsat_lowered)) != vsat.index(min(vsat))


def test_margin_is_not_printed_when_a_device_is_missing(tmp_path):
    netlist = (ROOT / "spice" / "bias.sp").read_text().replace("XMpc_2 ", "XMpc_9 ")
    output = run_deck(tmp_path, bias_deck(netlist))
    assert figure(output, "cascode_margin_mv") is None
    assert "error: a saturation margin was not read" in output


def phase_guard(bench, loop):
    lines = (ROOT / "benches" / bench).read_text().splitlines()
    start = lines.index(f"let above_one = {loop}_mag >= 1")
    return "\n".join(lines[start:start + 5])


def guard_deck(bench, loop, poles, gain):
    # a synthetic loop gain on the frequency grid of an RC dummy: gain / prod(1 + s/p)
    factors = " * ".join(f"(1 + j(frequency)/{p:g})" for p in poles)
    return f"""phase guard
V1 a 0 dc 0 ac 1
R1 a b 1k
C1 b 0 1n
.control
set failed = 0
ac dec 50 1k 1g
let {loop} = {gain:g} / ({factors})
let {loop}_mag = mag({loop})
let {loop}_phase = 180/pi*cph({loop})
{phase_guard(bench, loop)}
echo "failed = $failed"
.endc
.end
"""


@pytest.mark.parametrize("bench", ["int1_loop.sp", "int2_loop.sp"])
@pytest.mark.parametrize("loop", ["loop_diff", "loop_cm"])
def test_phase_guard_passes_a_single_pole_loop(tmp_path, bench, loop):
    output = run_deck(tmp_path, guard_deck(bench, loop, [1e4], 1e3))
    assert figure(output, "failed") == 0, output


@pytest.mark.parametrize("bench", ["int1_loop.sp", "int2_loop.sp"])
@pytest.mark.parametrize("loop", ["loop_diff", "loop_cm"])
def test_phase_guard_stops_a_loop_that_passes_180_degrees_above_unity(tmp_path, bench, loop):
    output = run_deck(tmp_path, guard_deck(bench, loop, [1e4, 3e4, 1e5], 1e3))
    assert figure(output, "failed") == 1, output
    assert "passes 180 degrees" in output
