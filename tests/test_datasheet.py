# ----------------------------------------------------------------------------
# test_datasheet.py : area estimate and run lookup of the datasheet script
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import datasheet  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet"


def test_children_and_multipliers_add_up():
    area = datasheet.drawn_area_um2((CASES / "area.spice").read_text())
    assert area["unit"] == pytest.approx(4 * 2 + 1 * 10)
    assert area["parent"] == pytest.approx(2 * 18 + 3 * 50)


def test_a_missing_run_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.find_run([CASES / "runs"], "whole", "slow")


def test_a_figure_printed_twice_fails():
    folder = datasheet.find_run([CASES / "runs"], "whole", "tt")
    assert datasheet.printed(folder, "t_ready_us") == pytest.approx(128.5)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.printed(folder, "code")


def test_a_missing_layout_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.core_area_um2(tmp_path / "none.gds")
