import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "layout_rules.py"
CASES = ROOT / "tests" / "cases"


def run(*paths):
    result = subprocess.run(["klayout", "-zz", "-rd", "gds=" + " ".join(str(p) for p in paths), "-r", str(SCRIPT)],
                            capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout, result.stderr


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rule_layouts")
    subprocess.run(["klayout", "-zz", "-rd", f"out={folder}", "-r", str(CASES / "rule_layouts.py")],
                   check=True, timeout=120)
    return folder


@pytest.mark.parametrize("name, line", [
    ("m2_wide_close", "m2_wide_close:drc:m2_wide_close/M2.e: 1 at (10.000, 0.550)"),
    ("m2_two_wide", "m2_two_wide:drc:m2_two_wide/M2.e: 1 at (10.000, 0.550)"),
    ("m2_notch", "m2_notch:drc:m2_notch/M2.e: 1 at (10.000, 0.510)"),
    ("m1_wide_close", "m1_wide_close:drc:m1_wide_close/M1.e: 1 at (10.000, 0.415)"),
    # the part beyond 20 um of the tie's edge at -0.5 um: 19.5 to 30 um
    ("lu_one_tie", "lu_one_tie:drc:lu_one_tie/LU.b: 1 at (24.750, 0.500)"),
    ("lu_pmos_one_tie", "lu_pmos_one_tie:drc:lu_pmos_one_tie/LU.a: 1 at (24.750, 0.500)"),
])
def test_a_miss_is_reported_where_it_is(layouts, name, line):
    code, out, _ = run(layouts / f"{name}.gds")
    assert code == 1
    assert line in out.splitlines()
    assert f"layout_rules: {name}: 1 rules missed" in out


@pytest.mark.parametrize("name", ["m2_wide_clear", "m2_short_run", "m2_both_narrow", "m1_wide_clear", "lu_two_ties"])
def test_a_layout_within_the_rules_passes(layouts, name):
    code, out, _ = run(layouts / f"{name}.gds")
    assert code == 0, out
    assert f"layout_rules: {name}: 0 rules missed" in out


def test_a_miss_in_any_file_fails_in_either_order(layouts):
    clean, dirty = layouts / "m2_wide_clear.gds", layouts / "lu_one_tie.gds"
    for paths in ((clean, dirty), (dirty, clean)):
        code, out, _ = run(*paths)
        assert code == 1
        assert "lu_one_tie:drc:lu_one_tie/LU.b: 1 at (24.750, 0.500)" in out


def test_missing_garbled_or_wrongly_named_input_fails(layouts, tmp_path):
    garbled = tmp_path / "m2_wide_close.gds"
    garbled.write_text("not a layout\n")
    renamed = tmp_path / "other.gds"
    renamed.write_bytes((layouts / "m2_wide_close.gds").read_bytes())
    for path in (tmp_path / "absent.gds", garbled, renamed):
        code, out, err = run(path)
        assert code == 2, (path, out, err)
        assert "layout_rules:" in err
    code, _, err = run()
    assert code == 2


def test_the_drawn_bank_without_its_switch_ties_fails(tmp_path):
    # the deliberate test bug is applied to a copy of the layout script, never to the product
    copy = tmp_path / "layout"
    copy.mkdir()
    (copy / "core.py").write_text((ROOT / "layout" / "core.py").read_text())
    patch = ROOT / "tests" / "faults" / "bank_switch_ties_removed.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, check=True, timeout=60)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
    subprocess.run(["klayout", "-zz", "-rd", "cells=cap_bank", "-rd", f"out={tmp_path}", "-r", str(copy / "core.py")],
                   check=True, timeout=300, env={**os.environ, "KLAYOUT_PATH": str(kit)})
    code, out, _ = run(tmp_path / "cap_bank.gds")
    assert code == 1
    assert "cap_bank:drc:cap_bank/LU.b: 2 at (98.020, -22.820), (98.020, 22.820)" in out.splitlines()
