# ----------------------------------------------------------------------------
# test_model.py : Verilog-A model against closed-form answers
# ----------------------------------------------------------------------------
import math
import re
import subprocess
from pathlib import Path

import pytest

import measure
import model_fit

SOURCE = Path(__file__).resolve().parent.parent / "model" / "namur_lowpass.va"
UNIT = 80e-9
OFFSET = 13.5
HALF = 0.42
SLOPE = 1.38
SPEC = 0.73e-6


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    target = folder / "namur_lowpass.osdi"
    subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], check=True,
                   capture_output=True, timeout=300)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    return target


def simulate(osdi, body, control):
    deck = "\n".join(["* model test", *body, ".control", f"pre_osdi {osdi}", "set numdgt=10",
                      *control, ".endc", ".end", ""])
    (osdi.parent / "test.cir").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "test.cir"], cwd=osdi.parent, capture_output=True,
                            text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def number(text, name):
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.M)
    assert len(found) == 1, text
    return float(found[0])


def bias_lines(code, half=1, vdd=1.2, law=""):
    bits = [(code >> shift) & 1 for shift in (4, 3, 2, 1, 0)] + [half]
    lines = [f".model nl_bias namur_bias unit_current={UNIT:g} offset_units={OFFSET:g} "
             f"half_units={HALF:g} tmeas=27 {law}",
             f"vdd vdd 0 dc {vdd:g}",
             "nbias t4 t3 t2 t1 t0 th tail vdd 0 nl_bias"]
    lines += [f"v{name} {name} 0 dc {bit * vdd:g}"
              for name, bit in zip(["t4", "t3", "t2", "t1", "t0", "th"], bits)]
    return lines


# ----------------------------------------------------------------------------
# Bias
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("code, half", [(14, 1), (21, 1), (14, 0), (0, 0)])
def test_tail_current_per_code(osdi, code, half):
    text = simulate(osdi, bias_lines(code, half), ["op", "print v(tail)"])
    expected = UNIT * (OFFSET + code + HALF * half)
    assert number(text, "v(tail)") * 1e-6 == pytest.approx(expected, rel=1e-6)


def test_tail_current_follows_rppd_and_temperature(osdi):
    text = simulate(osdi, [".temp 105", *bias_lines(14)], ["op", "print v(tail)"])
    resistance = (1 + 170e-6 * 78 + 0.4e-6 * 78 ** 2)
    expected = UNIT * (OFFSET + 14 + HALF) * (378.15 / 300.15) / resistance
    assert number(text, "v(tail)") * 1e-6 == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("temp", [-40, 105])
def test_tail_current_follows_the_fitted_law(osdi, temp):
    law = "tmeas=27 current_exponent=1.48"
    text = simulate(osdi, [f".temp {temp}", *bias_lines(14, law=law)], ["op", "print v(tail)"])
    expected = UNIT * (OFFSET + 14 + HALF) * float(model_fit.tail_drift(temp, 27.0, 1.48))
    assert number(text, "v(tail)") * 1e-6 == pytest.approx(expected, rel=1e-6)


def test_tail_law_is_one_at_the_measurement_temperature(osdi):
    law = "current_exponent=1.48"
    text = simulate(osdi, [".temp 27", *bias_lines(14, law=law)], ["op", "print v(tail)"])
    assert number(text, "v(tail)") * 1e-6 == pytest.approx(UNIT * (OFFSET + 14 + HALF), rel=1e-6)


# ----------------------------------------------------------------------------
# Filter
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("temp", [27, -40, 105])
def test_ideal_cells_give_the_butterworth_cutoff(osdi, temp):
    c2 = 3e-12
    c1 = 2 * c2
    tail = UNIT * (OFFSET + 14 + HALF) * float(model_fit.tail_drift(temp, 27.0, 1.48))
    spec = SPEC * ((temp + 273.15) / 300.15) ** 0.19
    gm = float(model_fit.ekv_gm(tail, SLOPE, spec, temp))
    body = [f".temp {temp}"] + bias_lines(14, law="current_exponent=1.48") + [
        f".model nl_filter namur_lowpass slope_factor={SLOPE:g} spec_current={SPEC:g} "
        f"tmeas=27 spec_exponent=0.19 "
        f"intrinsic_gain=1e9 balance=0.7 mirror_pole=1e15 mirror_current={tail:g} "
        f"c1={c1:g} c2={c2:g} cmx=0 cinx=0 follower_gain=1 follower_shift=0 follower_rout=1",
        "nfilter in out tail 0 nl_filter",
        "vin in 0 dc 0.7 ac 1",
    ]
    simulate(osdi, body, ["ac dec 200 10k 10meg", "wrdata ac.txt mag(v(out))"])
    table = measure.read_table(osdi.parent / "ac.txt", ["mag"])
    expected = gm / (2 * math.pi * math.sqrt(c1 * c2))
    assert measure.cutoff_hz(table["scale"], table["mag"]) == pytest.approx(expected, rel=2e-3)


# ----------------------------------------------------------------------------
# Replica and comparator
# ----------------------------------------------------------------------------
def replica_slope(osdi, drive, temp=27, spec_exponent=0.5):
    """Rate of rise of the replica output while integrating drive volts.
    The bias runs a tail law of exponent 0, so only rppd moves its current."""
    tail = UNIT * (OFFSET + 14 + HALF) * float(model_fit.tail_drift(temp, 27.0, 0.0))
    body = [f".temp {temp}"] + bias_lines(14, law="current_exponent=0") + [
        f".model nl_replica namur_replica slope_factor={SLOPE:g} spec_current={SPEC:g} "
        f"tmeas=27 spec_exponent={spec_exponent:g} "
        "intrinsic_gain=1e9 balance=0.7 capacitance=10p threshold=0.6",
        f"vp vp 0 dc {0.7 + drive / 2:g}",
        f"vn vn 0 dc {0.7 - drive / 2:g}",
        "vlevel level 0 dc 0.7",
        "vrst rst 0 pwl(0 1.2 1u 1.2 1.001u 0)",
        "vint integrate 0 pwl(0 0 1u 0 1.001u 1.2)",
        "nrep vp vn level rst integrate out tail 0 nl_replica",
    ]
    text = simulate(osdi, body, ["tran 5n 3u 0 5n", "meas tran v2 find v(out) at=2u",
                                 "meas tran v3 find v(out) at=3u"])
    return (number(text, "v3") - number(text, "v2")) / 1e-6, tail


def test_replica_integrates_gm_into_its_capacitor(osdi):
    slope, tail = replica_slope(osdi, 1e-3)
    gm = float(model_fit.ekv_gm(tail, SLOPE, SPEC, 27))
    assert slope == pytest.approx(gm * 1e-3 / 10e-12, rel=1e-3)


@pytest.mark.parametrize("temp", [-40, 105])
def test_replica_gm_scales_its_specific_current(osdi, temp):
    slope, tail = replica_slope(osdi, 1e-3, temp=temp, spec_exponent=0.2)
    spec = SPEC * ((temp + 273.15) / 300.15) ** 0.2
    gm = float(model_fit.ekv_gm(tail, SLOPE, spec, temp))
    assert slope == pytest.approx(gm * 1e-3 / 10e-12, rel=1e-3)


def test_replica_saturates_at_its_tail_current(osdi):
    slope, tail = replica_slope(osdi, -1.0)
    assert slope == pytest.approx(-tail / 10e-12, rel=1e-3)


@pytest.mark.parametrize("difference, offset, high", [(3e-3, 0, True), (-3e-3, 0, False),
                                                     (3e-3, 5e-3, False)])
def test_comparator_decides_past_its_offset(osdi, difference, offset, high):
    body = [f".model nl_comparator namur_comparator gain=1e4 offset={offset:g}",
            "vdd vdd 0 dc 1.2",
            f"vp inp 0 dc {0.75 + difference:g}",
            "vn inn 0 dc 0.75",
            "ncmp inp inn out vdd 0 nl_comparator"]
    level = number(simulate(osdi, body, ["op", "print v(out)"]), "v(out)")
    assert level == pytest.approx(1.2 if high else 0.0, abs=1e-3)
