#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# mismatch.py : calibrated cutoff error of one mismatch sample
# ----------------------------------------------------------------------------
import math
import re
from pathlib import Path

import numpy as np

import lowpass_bench as bench
import measure

CODE = bench.TYPICAL_CODE
CLOCK_PERIOD_S = 1e-6
COARSE_SPAN_V = 3e-3
COARSE_CLOCKS = 12
FINE_SPAN_V = 0.4e-3
FINE_CLOCKS = 16

# Divider taps in units of the 720-unit string, and the step that CI gives
# CA in the same units: replica bench at tt on the extracted replica, step_mv
# 81.38 mV over 1.247 mV a unit (t_rmid - t_rlo over 36 units). The
# threshold is the sum.
TAP_RLO = 576
TAP_RMID = 612
STEP_UNITS = 65.3
THRESHOLD_UNITS = TAP_RMID - TAP_RLO + STEP_UNITS

# At balance CA and CB both end here, where the comparator decides.
DECISION_UNITS = TAP_RMID - THRESHOLD_UNITS / 2

GM_VALUES = ["gm1", "i_a", "i_b", "v_rlo", "v_rmid", "v_top", "v_p", "v_n"]

# An operating point that fails every stepping method is replaced by a
# transient one without an error, so these notes void the run.
FAILED_OPERATING_POINT = re.compile(r"source stepping failed|transient op|no convergence", re.I)


# ----------------------------------------------------------------------------
# Headers
# ----------------------------------------------------------------------------
def nominal_header(text):
    """The same corner without the mismatch draw: every model section that
    ends in _mismatch is loaded in its plain form."""
    lines = []
    for line in text.splitlines():
        if line.lower().startswith(".lib"):
            line = re.sub(r"_mismatch\s*$", "", line.rstrip())
        lines.append(line)
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# gm1 in the biquad against the replica cell
# ----------------------------------------------------------------------------
def code_sources(corner, code, prefix="vt"):
    bits = [(code >> shift) & 1 for shift in (4, 3, 2, 1, 0)]
    return [f"{prefix}{4 - index} t{4 - index} 0 dc {bit * corner.vdd:g}"
            for index, bit in enumerate(bits)]


def gm_deck(corner, header_path, step=True):
    """gm1 in place in the biquad, with node m held at its own level, and the
    replica cell in place with its output held at the middle of each
    integration half. Both tails hang on the bias block at the typical code."""
    vdd = corner.vdd
    lines = [
        "* gm1 against the replica cell",
        f".include {header_path}",
        f".include {corner.netlist}",
        # reltol 1e-5 and abstol 1e-14 left some operating points of the
        # redrawn replica without a solution; at 1e-4 and 1e-12 the points
        # that solved before read the same to six digits.
        ".option method=gear reltol=1e-4 abstol=1e-12 vntol=1e-7 rshunt=1e12",
        "",
        "* supplies, bias at the typical code",
        f"vdd vdd 0 dc {vdd:g}",
        f"vvref vref_src 0 dc {corner.vref:g}",
        "rref vref vref_src 100",
        "xbias t4 t3 t2 t1 t0 half vbn vbs vdd 0 bias",
        *code_sources(corner, CODE),
        f"vhalf half 0 dc {vdd:g}",
        "xcw vbn 0 cparasitic c=40f",
        "",
        "* filter with its follower and load",
        f"vin in_src 0 dc {corner.vcm:g} ac 1",
        "rin in in_src 1k",
        "xbq in x vbn vdd 0 biquad",
        "xfo x out vbs vdd 0 follower",
        "cload out 0 2p",
        "",
        "* Node m is held through rhold once its own level is known, so the",
        "* current in vhold is gm1 alone.",
        f"vhold hold 0 dc {corner.vcm:g} ac 0",
        "rhold xbq.m hold 1e15",
        "",
        "* replica, calibrating, inputs on the +Vs taps",
        "vpd pd 0 dc 0",
        "vrst rst 0 dc 0",
        f"vinta inta 0 dc {vdd:g}",
        "vjoin join 0 dc 0",
        "vintb intb 0 dc 0",
        "xrep vref rst inta join intb pd ca cb vbn vdd 0 replica",
        "vpa pa 0 dc 0",
        "rpa ca pa 1e15",
        "vpb pb 0 dc 0",
        "rpb cb pb 1e15",
        "",
        ".control",
        "op",
        "let v_rlo = v(xrep.rlo)",
        "let v_rmid = v(xrep.rmid)",
        "let v_top = v(xrep.top)",
        "let v_p = v(xrep.vp)",
        "let v_n = v(xrep.vn)",
        "let vm = v(xbq.m)",
        f"let threshold = v_rmid - v_rlo + v_top*{STEP_UNITS / 720:.6g}",
        "let v_a = v_rlo + threshold/4",
        "let v_b = v_rmid - threshold/4",
        "set v_rlo = \"$&v_rlo\"",
        "set v_rmid = \"$&v_rmid\"",
        "set v_top = \"$&v_top\"",
        "set v_p = \"$&v_p\"",
        "set v_n = \"$&v_n\"",
        "set v_a = \"$&v_a\"",
        "set v_b = \"$&v_b\"",
        "alter vhold dc = $&vm",
        "alter rhold r = 1",
        "",
        "* gm1 at the typical code",
        "ac lin 1 1k 1k",
        "let gm1 = real(i(vhold))",
        "set gm1 = \"$&gm1\"",
        "",
        "* replica cell, +Vs into CA at the middle of its ramp",
        "alter vpa dc = $v_a",
        "alter rpa r = 1",
        "op",
        "let i_a = i(vpa)",
        "set i_a = \"$&i_a\"",
        "",
        "* replica cell, -Vs into CB at the middle of its ramp",
        "alter rpa r = 1e15",
        "alter vinta dc = 0",
        f"alter vintb dc = {vdd:g}",
        "alter vpb dc = $v_b",
        "alter rpb r = 1",
        "op",
        "let i_b = i(vpb)",
        "set i_b = \"$&i_b\"",
        "",
    ]
    if step:
        lines += [
            "* gm1 one code up",
            "alter rhold r = 1e15",
            *[f"alter {line.split()[0]} dc = {line.split()[-1]}" for line in code_sources(corner, CODE + 1)],
            "op",
            "let vm = v(xbq.m)",
            "alter vhold dc = $&vm",
            "alter rhold r = 1",
            "ac lin 1 1k 1k",
            "let gm1_step = real(i(vhold))",
            "echo \"gm1_step = $&gm1_step\"",
            "",
        ]
    lines += [
        "echo \"gm1 = $gm1\"",
        "echo \"i_a = $i_a\"",
        "echo \"i_b = $i_b\"",
        "echo \"v_rlo = $v_rlo\"",
        "echo \"v_rmid = $v_rmid\"",
        "echo \"v_top = $v_top\"",
        "echo \"v_p = $v_p\"",
        "echo \"v_n = $v_n\"",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def read_values(text, names):
    """Named numbers echoed by a deck, each exactly once and finite."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise measure.MeasureError(f"{name} printed {len(found)} times, expected once")
        try:
            value = float(found[0].rstrip(","))
        except ValueError as error:
            raise measure.MeasureError(f"{name} is not a number: {found[0]!r}") from error
        if not math.isfinite(value):
            raise measure.MeasureError(f"{name} is not finite")
        values[name] = value
    return values


def gm_figures(values):
    """gm1, the replica cell's large-signal gm over its two halves, the
    divider ratio and the gm step of one code."""
    vs = values["v_p"] - values["v_n"]
    vth = values["v_rmid"] - values["v_rlo"] + values["v_top"] * STEP_UNITS / 720
    if vs <= 0 or vth <= 0:
        raise measure.MeasureError(f"divider taps out of order (Vs {vs:g} V, Vth {vth:g} V)")
    gm_replica = (values["i_a"] - values["i_b"]) / (2 * vs)
    if values["gm1"] <= 0 or gm_replica <= 0:
        raise measure.MeasureError(f"transconductance not positive (gm1 {values['gm1']:g} S, "
                                   f"replica {gm_replica:g} S)")
    figures = {
        "gm1": values["gm1"],
        "gm_replica": gm_replica,
        "ratio_vth_vs": vth / vs,
        "vth": vth,
    }
    if "gm1_step" in values:
        figures["step_pct"] = (values["gm1_step"] / values["gm1"] - 1) * 100
    return figures


# ----------------------------------------------------------------------------
# Comparator offset by a slow ramp
# ----------------------------------------------------------------------------
def comparator_deck(corner, header_path, centre, start, stop, clocks):
    """One comparator with the replica's capacitor loads, clocked at 1 MHz,
    while the difference of its inputs ramps from start to stop."""
    vdd = corner.vdd
    ramp_end = (clocks + 1) * CLOCK_PERIOD_S
    stop_time = ramp_end + 0.2e-6
    caps = []
    for side in ("p", "n"):
        caps += [f"xc{side}{index} in{side} 0 cap_cmim w=44.2u l=44.2u" for index in range(1, 5)]
    lines = [
        "* comparator offset ramp",
        f".include {header_path}",
        f".include {corner.netlist}",
        ".option method=gear reltol=1e-4 klu",
        "",
        f"vdd vdd 0 dc {vdd:g}",
        f"vclk clk_src 0 dc 0 pulse(0 {vdd:g} {CLOCK_PERIOD_S:g} 1n 1n "
        f"{CLOCK_PERIOD_S / 2 - 1e-9:g} {CLOCK_PERIOD_S:g})",
        "rclk clk_src clk 1k",
        "",
        "* ramp split evenly about the decision level, through the reset paths' 20 kohm",
        f"vp p_src 0 dc {centre + start / 2:g} pwl(0 {centre + start / 2:g} "
        f"{ramp_end:g} {centre + stop / 2:g})",
        f"vn n_src 0 dc {centre - start / 2:g} pwl(0 {centre - start / 2:g} "
        f"{ramp_end:g} {centre - stop / 2:g})",
        "rp p_src inp 20k",
        "rn n_src inn 20k",
        *caps,
        "",
        "xcmp inp inn clk outp outn vdd 0 comparator",
        "xlp outp 0 cparasitic c=10f",
        "xln outn 0 cparasitic c=10f",
        "",
        ".control",
        "save v(clk) v(inp) v(inn) v(outp)",
        # A 20 ns largest step lost the clock edge in one sample (timestep
        # too small); at 10 ns every sample runs.
        f"tran 5n {stop_time:g} 0 10n",
        "wrdata ramp.txt v(clk) v(inp) v(inn) v(outp)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def ramp_offset(time, clock, difference, output, vdd):
    """Input offset from a rising ramp: the midpoint of the input differences
    at the last low and the first high decision. Each decision is read just
    before the next clock edge and the input just before its own edge."""
    time = np.asarray(time, dtype=float)
    clock = np.asarray(clock, dtype=float)
    edges = []
    after = 0.0
    while True:
        try:
            edge = measure.crossing_time(time, clock, vdd / 2, "rise", after=after)
        except measure.MeasureError:
            break
        edges.append(edge)
        after = edge + CLOCK_PERIOD_S / 4
    if len(edges) < 3:
        raise measure.MeasureError(f"only {len(edges)} clock edges in the record")

    decisions, inputs = [], []
    for edge, following in zip(edges, edges[1:] + [edges[-1] + CLOCK_PERIOD_S]):
        read_at = min(following - 0.05 * CLOCK_PERIOD_S, time[-1])
        if read_at <= edge:
            break
        decisions.append(np.interp(read_at, time, output) > vdd / 2)
        inputs.append(float(np.interp(edge - 2e-9, time, difference)))
    if len(decisions) < 2:
        raise measure.MeasureError("fewer than two decisions in the record")

    flips = [index for index in range(1, len(decisions)) if decisions[index] != decisions[index - 1]]
    if not flips:
        state = "high" if decisions[0] else "low"
        raise measure.MeasureError(f"every decision was {state}; the offset lies outside the ramp")
    if len(flips) > 1 or not decisions[flips[0]]:
        raise measure.MeasureError("decisions do not change once from low to high along the ramp")
    index = flips[0]
    if inputs[index] <= inputs[index - 1]:
        raise measure.MeasureError("the input difference does not rise along the ramp")
    return (inputs[index - 1] + inputs[index]) / 2


def comparator_offset(corner, header_path, centre):
    """Coarse ramp over +-4 mV, then a fine ramp of 0.05 mV a clock about it."""
    estimate = 0.0
    for name, span, clocks in (("coarse", COARSE_SPAN_V, COARSE_CLOCKS),
                               ("fine", FINE_SPAN_V, FINE_CLOCKS)):
        start, stop = estimate - span, estimate + span
        deck = comparator_deck(corner, header_path, centre, start, stop, clocks)
        run_checked(corner, deck, f"comparator_{name}")
        table = measure.read_table(corner.folder / "ramp.txt", ["clk", "inp", "inn", "outp"])
        estimate = ramp_offset(table["scale"], table["clk"], table["inp"] - table["inn"],
                               table["outp"], corner.vdd)
    return estimate


# ----------------------------------------------------------------------------
# Combination
# ----------------------------------------------------------------------------
def cutoff_error(sample, nominal, offset):
    """Parts of the cutoff error after calibration, in percent.

    The calibration holds 2 gm Vs 6T / CA = Vth + offset, and the cutoff
    follows gm1 / C1, so the cutoff moves with gm1 over the replica's gm,
    with Vth over Vs and with the offset over Vth. The SAR rounds to the
    nearest code, which adds up to half a code step."""
    gm_ratio = sample["gm1"] / sample["gm_replica"]
    gm_ratio_nominal = nominal["gm1"] / nominal["gm_replica"]
    parts = {
        "gm_ratio_pct": (gm_ratio / gm_ratio_nominal - 1) * 100,
        "divider_pct": (sample["ratio_vth_vs"] / nominal["ratio_vth_vs"] - 1) * 100,
        "cmp_offset_pct": offset / sample["vth"] * 100,
        "step_pct": sample["step_pct"],
    }
    if parts["step_pct"] <= 0:
        raise measure.MeasureError(f"one code up does not raise gm1 (step {parts['step_pct']:g}%)")
    parts["fc_shift_pct"] = parts["gm_ratio_pct"] + parts["divider_pct"] + parts["cmp_offset_pct"]
    parts["fc_err_pct"] = abs(parts["fc_shift_pct"]) + parts["step_pct"] / 2
    return parts


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def run_checked(corner, deck, name):
    text = bench.run_ngspice(corner, deck, name)
    failed = FAILED_OPERATING_POINT.search(text)
    if failed:
        raise bench.BenchError(f"{name}: operating point failed ({failed.group(0)})")
    return text

def run():
    corner = bench.Corner()
    corner.folder.mkdir(parents=True, exist_ok=True)
    try:
        header_text = Path(corner.header).read_text()
    except OSError as error:
        raise bench.BenchError(f"cannot read the header {corner.header}: {error.strerror}") from error
    nominal_path = corner.folder / "nominal_header.spice"
    nominal_path.write_text(nominal_header(header_text))

    figures = {}
    for name, path, step in (("sample", corner.header, True), ("nominal", nominal_path, False)):
        text = run_checked(corner, gm_deck(corner, path, step), f"gm_{name}")
        figures[name] = gm_figures(read_values(text, GM_VALUES + ["gm1_step"] * step))

    centre = corner.vref * DECISION_UNITS / 720
    offset = comparator_offset(corner, corner.header, centre)
    parts = cutoff_error(figures["sample"], figures["nominal"], offset)

    bench.figure("gm1_us", figures["sample"]["gm1"] * 1e6)
    bench.figure("gm_replica_us", figures["sample"]["gm_replica"] * 1e6)
    bench.figure("cmp_offset_mv", offset * 1e3)
    for name, value in parts.items():
        bench.figure(name, value)


if __name__ == "__main__":
    bench.main_guard(run)
