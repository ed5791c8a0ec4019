"""inbias's loop-gain measurement on a two-pole loop whose phase margin is known.

The double-injection block of benches/inbias.sp runs unchanged on a small loop of
ideal elements with the same node names: a feedback resistor from stage_p to the
gate node inside xin, a gate resistance and capacitance, an inverting transconductor into R1 || C1,
and a buffer through Ro into Co. Its exact return ratio is written below, so the
block's phase margin and crossover can be checked against it. The impedances on
the two sides of the injection are of one order, so that both injections count.
"""

import cmath
import math
import re
import subprocess
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parents[1] / "benches" / "inbias.sp"
RF, RG, CG, GM, R1, C1, RO, CO = 10e3, 10e3, 1e-15, 10e-3, 10e3, 1e-12, 10e3, 30e-15


def return_ratio(f):
    s = 2j * math.pi * f
    # test voltage vt at the buffer output; out and gate nodes by nodal analysis
    # (vt - vo)/Ro = vo s Co + (vo - vg)/Rf and (vo - vg)/Rf = vg s Cg
    vg_per_vo = 1 / (1 + RF * (s * CG + 1 / RG))
    vo_per_vt = (1 / RO) / (1 / RO + s * CO + (1 - vg_per_vo) / RF)
    n1_per_vg = -GM * R1 / (1 + s * R1 * C1)
    return -n1_per_vg * vg_per_vo * vo_per_vt


def known_margin():
    low, high = 1e4, 1e10
    for _ in range(200):
        mid = math.sqrt(low * high)
        if abs(return_ratio(mid)) > 1:
            low = mid
        else:
            high = mid
    crossing = math.sqrt(low * high)
    # the phase falls from 0 at DC; follow it in small steps so that it does not wrap
    phase, f = 0.0, 1e3
    while f < crossing:
        step = min(f * 1.01, crossing)
        phase += math.degrees(cmath.phase(return_ratio(step) / return_ratio(f)))
        f = step
    return 180 + phase, crossing


def measurement_block():
    text = BENCH.read_text()
    match = re.search(r"^\* self-bias loop, double injection\n(.*?)^\.endc", text, re.S | re.M)
    assert match, "inbias.sp has no double-injection block"
    return match.group(1)


def deck():
    return f"""* two-pole loop with a known phase margin
.subckt amp out
rf out gate_n_p {RF}
cg gate_n_p 0 {CG}
rg gate_n_p 0 {RG}
g1 n1 0 gate_n_p 0 {GM}
r1 n1 0 {R1}
c1 n1 0 {C1}
e2 buf 0 n1 0 1
ro buf out {RO}
.ends amp
xin stage_p amp
co stage_p 0 {CO}
vleg_p leg_p 0 dc 0 ac 0
vleg_n leg_n 0 dc 0 ac 0
rleg_p leg_p 0 1
rleg_n leg_n 0 1
iseries stage_p xin.gate_n_p dc 0 ac 0
ishunt 0 stage_p dc 0 ac 0
.control
set rfeed = {RF}
{measurement_block()}.endc
.end
"""


def test_double_injection_reads_the_known_margin(tmp_path):
    path = tmp_path / "loop.sp"
    path.write_text(deck())
    run = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    figures = dict(re.findall(r"^(pm_deg|crossover_mhz) = ([-+0-9.eE]+)", run.stdout, re.M))
    assert set(figures) == {"pm_deg", "crossover_mhz"}, run.stdout[-2000:] + run.stderr[-2000:]
    margin, crossing = known_margin()
    assert 20 < margin < 80  # the case must not be trivially stable or unstable
    assert float(figures["pm_deg"]) == pytest.approx(margin, abs=2.0)
    assert float(figures["crossover_mhz"]) * 1e6 == pytest.approx(crossing, rel=0.05)
