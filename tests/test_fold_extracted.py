import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import fold_extracted  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def fold(tmp_path, extracted=CASES / "fold_extracted.spice"):
    out = tmp_path / "pair.spice"
    code = fold_extracted.main(["pair", str(CASES / "fold_schematic.spice"), str(extracted), str(out)])
    return code, out


def devices(path):
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("X") and "sg13" in line:
            params = dict(w.split("=") for w in words if "=" in w)
            found[words[0]] = (words[1:5], {k: fold_extracted.number(v) for k, v in params.items()})
    return found


def test_fingers_fold_into_the_schematic_units(tmp_path):
    code, out = fold(tmp_path)
    assert code == 0
    found = devices(out)
    assert sorted(found) == ["Xcasc0", "Xunit0", "Xunit1"]
    nodes, unit = found["Xunit0"]
    assert nodes == ["drain", "gate", "vss", "vss"]
    assert unit["w"] == pytest.approx(10e-6)
    assert unit["ng"] == 2
    # drain side: 1p + 1p from the fingers drawn forwards, 1p + 1p from those drawn
    # backwards; source side 2p + 2p + 3p + 3p; each unit takes half
    assert unit["ad"] == pytest.approx(2e-12)
    assert unit["as"] == pytest.approx(5e-12)
    assert unit["pd"] == pytest.approx(4e-6)
    assert unit["ps"] == pytest.approx(10e-6)


def test_other_elements_are_kept(tmp_path):
    _, out = fold(tmp_path)
    text = out.read_text()
    assert "C0 drain vss 2.5f" in text
    assert "X6 top vss cap_cmim" in text
    assert "X4 " not in text


def test_a_width_that_differs_fails(tmp_path):
    short = tmp_path / "short.spice"
    short.write_text((CASES / "fold_extracted.spice").read_text().replace(
        "X3 vss gate drain vss sg13_lv_nmos ad=3p pd=6u as=1p ps=2u w=5u", "X3 vss gate drain vss sg13_lv_nmos ad=3p pd=6u as=1p ps=2u w=4u"))
    code, _ = fold(tmp_path, short)
    assert code == 1


def test_a_finger_on_other_nets_fails(tmp_path):
    moved = tmp_path / "moved.spice"
    moved.write_text((CASES / "fold_extracted.spice").read_text().replace("X0 drain gate vss", "X0 drain bias vss"))
    code, _ = fold(tmp_path, moved)
    assert code == 1


def test_missing_or_garbled_input_fails(tmp_path):
    code, _ = fold(tmp_path, tmp_path / "none.spice")
    assert code == 1
    garbled = tmp_path / "garbled.spice"
    garbled.write_text((CASES / "fold_extracted.spice").read_text().replace("ad=1p pd=2u as=2p", "ad=1q pd=2u as=2p", 1))
    code, _ = fold(tmp_path, garbled)
    assert code == 1
    no_ends = tmp_path / "open.spice"
    no_ends.write_text((CASES / "fold_extracted.spice").read_text().replace(".ends", ""))
    code, _ = fold(tmp_path, no_ends)
    assert code == 1
