# ----------------------------------------------------------------------------
# test_rules.py : LU.b and wide-metal spacing on drawn cases
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "tests" / "cases" / "layout"))

import cases  # noqa: E402
import rules  # noqa: E402


@pytest.fixture(scope="module")
def layers():
    return rules.read_layer_map(rules.kit_layer_map())


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name", sorted(cases.CASES))
def test_case(name, layers, tmp_path):
    shapes, expected = cases.CASES[name]
    path = cases.draw(tmp_path / f"{name}.gds", shapes, layers)
    _, found = rules.check(str(path))
    assert len(found) == expected, found


def test_the_flagged_part_starts_at_the_reach(layers, tmp_path):
    path = cases.draw(tmp_path / "strip.gds", cases.CASES["lu_long_strip"][0], layers)
    _, found = rules.check(str(path))
    assert found[0][0] == "LU.b"
    # The tie's right edge is at 1 um, so the part beyond reach starts at 21 um.
    assert "at (21.000, 0.000)" in found[0][1]
    assert "4.000 x 1.000 um" in found[0][1]


def test_the_space_found_is_reported(layers, tmp_path):
    path = cases.draw(tmp_path / "m2.gds", cases.CASES["m2_outside"][0], layers)
    _, found = rules.check(str(path))
    assert found[0][0] == "Metal2 wide space"
    assert found[0][1].startswith("0.230 um beside a line wider than 0.39 um over 2.000 um")


def test_the_layer_numbers_come_from_the_kit(layers):
    assert layers["Activ"] == (1, 0)
    assert layers["Metal2"] == (10, 0)
    assert layers["TopMetal2"] == (134, 0)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------
def test_a_missing_layout_fails(tmp_path):
    assert rules.main([str(tmp_path / "nothing.gds")]) == 2


def test_a_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is not a stream file\n" * 20)
    assert rules.main([str(path)]) == 2


def test_an_empty_layout_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("empty")
    layout.write(str(tmp_path / "empty.gds"))
    assert rules.main([str(tmp_path / "empty.gds")]) == 2


def test_a_missing_top_cell_fails(layers, tmp_path):
    path = cases.draw(tmp_path / "tie.gds", cases.TIE, layers)
    assert rules.main([str(path), "--top", "biquad"]) == 2


def test_a_garbled_layer_map_fails(layers, tmp_path):
    path = cases.draw(tmp_path / "tie.gds", cases.TIE, layers)
    garbled = tmp_path / "garbled.lyp"
    garbled.write_text("<layer-properties><properties><name>Activ.drawing</name>")
    assert rules.main([str(path), "--layers", str(garbled)]) == 2
    assert rules.main([str(path), "--layers", str(tmp_path / "none.lyp")]) == 2


def test_no_kit_fails(layers, tmp_path, monkeypatch):
    path = cases.draw(tmp_path / "tie.gds", cases.TIE, layers)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert rules.main([str(path)]) == 2


def test_a_violation_exits_one(layers, tmp_path):
    path = cases.draw(tmp_path / "far.gds", cases.CASES["lu_outside"][0], layers)
    assert rules.main([str(path)]) == 1
    path = cases.draw(tmp_path / "near.gds", cases.CASES["lu_inside"][0], layers)
    assert rules.main([str(path)]) == 0
