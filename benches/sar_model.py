#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sar_model.py : sar_cal in d_cosim against the Verilog-A model
# ----------------------------------------------------------------------------
"""sar_cal runs in d_cosim while the model's bias, replica, comparator and
filter modules stand in for the transistors. The replica's capacitance sets
gm/C, swept so that the decision's target lies at chosen fractional codes,
and each run checks that the final code is the one nearest the target."""

import math
import types
from pathlib import Path

import calibration
import lowpass_bench as bench
import measure
import model
import model_fit

VDD = 1.2
TEMP = 27.0
CLOCK_S = 1e-6
RESET_RELEASE_S = 4e-6
STOP_S = 130e-6
INTEGRATE_CLOCKS = 6

# stand-in parameters near the model bench's tt fit
UNIT_A = 80e-9
OFFSET_UNITS = 13.5
SLOPE = 1.385
SPEC_A = 0.726e-6
VS = 10e-3
VTH = 0.133
LEVEL_LOW = 0.72

# Targets in codes, inside and beyond the range; none sits within 0.3 of a
# rounding point, where the comparator's finite gain decides.
TARGETS = [-1.5, 0.5, 4.4, 9.6, 13.5, 18.3, 22.7, 27.4, 30.6, 32.8]


def gm_of(current):
    """The model's weak-to-moderate inversion gm law."""
    return float(model_fit.ekv_gm(current, SLOPE, SPEC_A, TEMP))


def swing(current, capacitance):
    """One half's swing after six clocks, with the cell's tanh."""
    drive = current * math.tanh(gm_of(current) * VS / current)
    return INTEGRATE_CLOCKS * CLOCK_S * drive / capacitance


def capacitance_for(target):
    """Replica capacitance whose decision flips at the target code, half off."""
    current = UNIT_A * (OFFSET_UNITS + target)
    return 2 * swing(current, 1.0) / VTH


def nearest_code(target, half_units=0.5):
    """Code whose final current, half cell on, lies nearest the target."""
    return min(max(round(target - half_units), 0), bench.CODES - 1)


def deck(vvp, osdi, capacitance):
    outputs = calibration.LOGIC_OUTPUTS
    edge = 5e-9
    return "\n".join([
        "* sar_cal against the Verilog-A model",
        ".option method=gear reltol=1e-5",
        f".temp {TEMP:g}",
        f".model nl_bias namur_bias unit_current={UNIT_A:g} offset_units={OFFSET_UNITS:g} "
        f"half_units=0.5 tmeas={TEMP:g}",
        f".model nl_replica namur_replica slope_factor={SLOPE:g} spec_current={SPEC_A:g} "
        f"intrinsic_gain=1e12 hold_leak=0 capacitance={capacitance:.6e} threshold={VDD / 2:g}",
        ".model nl_comparator namur_comparator",
        f".model nl_filter namur_lowpass slope_factor={SLOPE:g} spec_current={SPEC_A:g}",
        f"vdd vdd 0 dc {VDD:g}",
        f"vclk l_clk 0 pulse(0 {VDD:g} {CLOCK_S / 2:g} {edge:g} {edge:g} "
        f"{CLOCK_S / 2 - edge:g} {CLOCK_S:g})",
        f"vrst l_rst_n 0 pwl(0 0 {RESET_RELEASE_S:g} 0 {RESET_RELEASE_S + edge:g} {VDD:g})",
        f"vp vp 0 dc {0.7 + VS / 2:g}",
        f"vn vn 0 dc {0.7 - VS / 2:g}",
        f"vlow level_a 0 dc {LEVEL_LOW:g}",
        f"vhigh level_b 0 dc {LEVEL_LOW + VTH:g}",
        "vin in 0 dc 0.7",
        "nbias l_trim4 l_trim3 l_trim2 l_trim1 l_trim0 l_half tail vdd 0 nl_bias",
        "na vp vn level_a l_rst l_inta ca tail 0 nl_replica",
        "nb vn vp level_b l_rst l_intb cb tail 0 nl_replica",
        "ncmp ca cb l_cmp vdd 0 nl_comparator",
        "nfilter in out tail 0 nl_filter",
        "cload out 0 2p",
        *calibration.logic_bridges(vvp, VDD, outputs),
        ".control",
        f"pre_osdi {osdi}",
        f"tran 20n {STOP_S:g} 0 50n",
        "wrdata sar_model.txt " + " ".join(f"v({name})" for name in outputs[:6])
        + " v(l_done) v(out)",
        ".endc",
        ".end",
        "",
    ])


def final_state(folder):
    names = ["trim4", "trim3", "trim2", "trim1", "trim0", "half", "done", "out"]
    table = measure.read_table(folder / "sar_model.txt", names)
    last = {name: table[name][-1] for name in names}
    code = measure.code_from_levels([last[name] for name in names[:5]], VDD)
    return code, last


def run(folder):
    """Every target in turn; returns the failure count and a line per run."""
    place = types.SimpleNamespace(folder=Path(folder))
    vvp = calibration.compile_logic(place)
    osdi = model.compile_model(place)

    failures, lines = 0, []
    for target in TARGETS:
        capacitance = capacitance_for(target)
        bench.run_ngspice(place, deck(vvp, osdi, capacitance), "sar_model")
        code, last = final_state(place.folder)
        expected = nearest_code(target)
        problems = []
        if code != expected:
            problems.append(f"code {code}, expected {expected}")
        if last["done"] < 0.9 * VDD or last["half"] < 0.9 * VDD:
            problems.append("done or half not high at the end")
        if not 0.0 < last["out"] < VDD:
            problems.append(f"filter output at {last['out']:.3f} V")
        failures += bool(problems)
        status = "FAIL " + ", ".join(problems) if problems else "pass"
        lines.append(f"model co-simulation: target {target:+.1f} codes, replica "
                     f"{capacitance * 1e12:.2f} pF, code {code}: {status}")
    return failures, lines
