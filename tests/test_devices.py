# ----------------------------------------------------------------------------
# test_devices.py : MOS sizes against the kit model's valid range
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

import devices

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "devices"


def test_fingers_divide_the_width_and_continuations_join():
    found = devices.devices((CASES / "mixed.spice").read_text())
    sizes = {name: (finger, length) for _, name, finger, length in found}
    assert sizes["XM1"] == pytest.approx((10.0, 1.0))
    assert sizes["XM2"] == pytest.approx((60.0, 1.0))
    assert sizes["XM3"] == pytest.approx((1.0, 12.0))
    assert "XC1" not in sizes


def test_each_side_of_the_range_is_caught():
    found = devices.devices((CASES / "mixed.spice").read_text())
    flagged = [name for _, name, *_ in filter(devices.outside, found)]
    assert flagged == ["XM2", "XM3", "XM4"]


def test_a_garbled_size_fails():
    with pytest.raises(devices.NetlistError):
        devices.devices((CASES / "garbled.spice").read_text())


def test_a_missing_length_fails():
    with pytest.raises(devices.NetlistError):
        devices.devices(".subckt s a b\nXM1 a b a a sg13_lv_nmos w=1u\n.ends s\n")


def test_units_scale():
    assert devices.micrometres("500n") == pytest.approx(0.5)
    assert devices.micrometres("2e-6") == pytest.approx(2.0)


@pytest.mark.parametrize("path", sorted((ROOT / "cells").glob("*.spice")), ids=lambda path: path.name)
def test_every_cell_device_lies_in_the_valid_range(path):
    found = devices.devices(path.read_text(), path.name)
    assert [device for device in found if devices.outside(device)] == []
