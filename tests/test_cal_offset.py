# ----------------------------------------------------------------------------
# test_cal_offset.py : the shifted top level of the cal_offset bench
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

import cal_offset
import lowpass_bench

CASES = Path(__file__).resolve().parent / "cases" / "cal_offset"


def test_shift_sits_between_ca_and_the_comparator(tmp_path):
    text = cal_offset.shifted_top(tmp_path).read_text()
    assert text.count("vshift ca_shifted ca dc -0.0036\n") == 1
    assert text.count("xcompare  ca_shifted cb strobe") == 1
    assert "xcompare  ca cb" not in text


def test_shift_leaves_the_rest_of_the_top_level(tmp_path):
    original = cal_offset.TOP.read_text().splitlines()
    shifted = cal_offset.shifted_top(tmp_path).read_text().splitlines()
    assert len(shifted) == len(original) + 1
    assert [line for line in shifted if not line.startswith(("vshift", "xcompare"))] == \
        [line for line in original if not line.startswith("xcompare")]


def test_top_level_without_the_comparator_line_fails(tmp_path):
    with pytest.raises(lowpass_bench.BenchError):
        cal_offset.shifted_top(tmp_path, CASES / "no_comparator.spice")
