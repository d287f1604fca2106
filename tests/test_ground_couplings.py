# ----------------------------------------------------------------------------
# test_ground_couplings.py : small couplings of an extraction moved to ground
# ----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# Loaded by path: layout/ on sys.path would hide benches/replica.py behind
# layout/replica.py for the tests collected after this one.
_spec = importlib.util.spec_from_file_location("ground_couplings", ROOT / "layout" / "ground_couplings.py")
ground_couplings = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(ground_couplings)

CASE = ROOT / "tests" / "cases" / "extraction" / "couplings.spice"


def grounded():
    lines = CASE.read_text().splitlines(keepends=True)
    return ground_couplings.ground_couplings(lines, 0.1e-15)


def ground_totals(lines):
    totals = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0].startswith("C"):
            for node in fields[1:3]:
                totals[node] = totals.get(node, 0) + ground_couplings.parse_farads(fields[3])
    return totals


def test_only_small_unlabelled_couplings_move():
    out, moved = grounded()
    assert moved == 1
    text = "".join(out)
    assert "C0a net_1_0_0 vss 5e-17" in text
    assert "C0b net_2_0_0 vss 5e-17" in text
    assert "C1 net_1_0_0 net_2_0_0 2e-16" in text
    assert "C2 net_2_0_0 out_a 5e-17" in text


def test_each_net_keeps_its_capacitance():
    before = ground_totals(CASE.read_text().splitlines())
    after = ground_totals(grounded()[0])
    for node in ("net_1_0_0", "net_2_0_0", "out_a"):
        assert after[node] == pytest.approx(before[node])


def test_devices_untouched():
    out, _ = grounded()
    devices = [line for line in out if line.startswith("X")]
    assert devices == [line for line in CASE.read_text().splitlines(keepends=True)
                       if line.startswith("X")]


def test_unreadable_capacitor_stops():
    with pytest.raises(ValueError):
        ground_couplings.ground_couplings(["C9 a b\n"], 0.1e-15)


@pytest.mark.parametrize("text, farads", [("30a", 30e-18), ("1.2f", 1.2e-15), ("5e-17", 5e-17)])
def test_units(text, farads):
    assert ground_couplings.parse_farads(text) == pytest.approx(farads)
