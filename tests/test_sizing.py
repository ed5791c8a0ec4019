import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "design"))
import sizing  # noqa: E402


def within(value, target, share=0.01):
    return abs(value - target) <= share * abs(target)


def test_reference_worked_design():
    ref = sizing.sokal(50e-3, 1.2, 2.4e9)
    assert within(ref["cs"], 0.73e-12)
    assert within(ref["ropt"], 16.6)
    assert within(ref["lx"], 1.27e-9)
    assert within(ref["lm"], 1.56e-9)
    assert within(ref["cm"], 1.88e-12)


def test_reference_at_one_volt_does_not_match():
    # the reference's text says 1 V; its table only follows at 1.2 V
    ref = sizing.sokal(50e-3, 1.0, 2.4e9)
    assert not within(ref["ropt"], 16.6)


def test_balun_primary_impedance():
    z = sizing.Balun().z_primary(1.0e-12)
    assert z.real == pytest.approx(22.9, abs=0.1)
    assert z.imag == pytest.approx(31.9, abs=0.1)


def test_class_e_match_and_drain_capacitance():
    r, c_drain = sizing.Balun().class_e_match(1.0e-12)
    assert r == pytest.approx(14.5, abs=0.1)
    assert c_drain == pytest.approx(1.30e-12, abs=0.01e-12)
    # a smaller output cmim leaves room for more drain capacitance
    _, c_small = sizing.Balun().class_e_match(0.5e-12)
    assert c_small > c_drain


def test_power_falls_with_loss_and_rises_with_supply():
    balun = sizing.Balun()
    r, _ = balun.class_e_match(1.0e-12)
    eff = balun.efficiency(1.0e-12)
    assert eff == pytest.approx(0.758, abs=0.005)
    p_ideal = sizing.pout_with_loss(0.95, r, 0.0, eff)
    p_lossy = sizing.pout_with_loss(0.95, r, 1.6, eff, 0.97)
    assert sizing.dbm(p_ideal) == pytest.approx(17.37, abs=0.05)
    assert sizing.dbm(p_lossy) == pytest.approx(16.0, abs=0.05)
    assert sizing.pout_with_loss(1.1, r, 1.6, eff) > sizing.pout_with_loss(0.95, r, 1.6, eff)


def test_dbm():
    assert sizing.dbm(1e-3) == 0.0
    assert sizing.dbm(40e-3) == pytest.approx(16.02, abs=0.01)
    with pytest.raises(ValueError):
        sizing.dbm(0.0)
