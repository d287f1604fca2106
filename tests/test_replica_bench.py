# ----------------------------------------------------------------------------
# test_replica_bench.py : pair fingers for the replica's offset trial
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

import lowpass_bench
import replica

CASES = Path(__file__).resolve().parent / "cases" / "replica"


def read(name):
    return (CASES / name).read_text()


def test_schematic_keeps_the_cell_path():
    assert replica.pair_fingers(read("schematic.spice")) == ["xgm.xm1"]


def test_extraction_gives_both_fingers_only():
    assert replica.pair_fingers(read("extracted.spice")) == ["x742", "x1002"]


def test_offset_trial_reaches_every_finger():
    class Corner:
        header, netlist = "header.spice", "cells.spice"

    deck = replica.deck_for(Corner(), ["x742", "x1002"])
    assert "alter @n.xrep.x742.nsg13_lv_nmos[delvto] = 5m" in deck
    assert "alter @n.xrep.x1002.nsg13_lv_nmos[delvto] = 0" in deck
    assert "xgm.xm1" not in deck
    assert "v(xrep.xgm_cs)" in deck and "v(xrep.xgm.cs)" not in deck


def test_pair_without_gp_fails():
    with pytest.raises(lowpass_bench.BenchError):
        replica.pair_fingers(read("no_pair.spice"))


def test_netlist_without_replica_fails():
    with pytest.raises(lowpass_bench.BenchError):
        replica.pair_fingers(".subckt other a b\nR1 a b 1k\n.ends other\n")
