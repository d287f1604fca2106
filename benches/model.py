#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py : Verilog-A model parameters and its cutoff against transistors
# ----------------------------------------------------------------------------
import copy
import math
import subprocess

import numpy as np

import lowpass_bench as bench
import measure
import model_fit

MODEL_SOURCE = bench.ROOT / "model" / "namur_lowpass.va"
COMPARED_CODES = [0, bench.TYPICAL_CODE, bench.CODES - 1]
LAW_POINTS = 7
LAW_SPAN = (0.8, 1.25)
CORE_FREQUENCIES = [100e3, 300e3, 500e3]
NOISE_BAND = (100.0, 1e6)
LAW_TEMPS = (-40.0, 105.0)
FROZEN_TEMP = 27.0
LOAD_F = 2e-12
OUTPUT_WIRE_F = 10e-15

# tails on vbn, as at the top level
CELL_NAMES = ["gm1", "gm2", "rep"]


class Parameters(dict):
    """Model parameters by the names of the Verilog-A modules."""


# ----------------------------------------------------------------------------
# Model compile
# ----------------------------------------------------------------------------
def compile_model(corner):
    target = corner.folder / "namur_lowpass.osdi"
    corner.folder.mkdir(parents=True, exist_ok=True)
    try:
        result = subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(target)],
                                capture_output=True, text=True, timeout=300)
    except FileNotFoundError as error:
        raise bench.BenchError("openvaf is not on PATH") from error
    if result.returncode != 0 or not target.exists():
        raise bench.BenchError(f"openvaf failed: {(result.stdout + result.stderr).strip()[-400:]}")
    return target


# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------
def header(corner, title):
    return "\n".join([
        f"* {title}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        ".option method=gear reltol=1e-4 abstol=1e-14 vntol=1e-7 rshunt=1e12",
        "",
    ])


def code_voltages(corner, code, half=1):
    bits = [(code >> shift) & 1 for shift in (4, 3, 2, 1, 0)] + [half]
    return dict(zip(["t4", "t3", "t2", "t1", "t0", "th"], (bit * corner.vdd for bit in bits)))


def bias_block(corner, code, half=1):
    """Bias cell driven at a code through 1 kOhm, with the top level's wire
    loads on its lines."""
    lines = [f"vdd vdd 0 dc {corner.vdd:g}"]
    for name, level in code_voltages(corner, code, half).items():
        lines += [f"v{name} {name}_src 0 dc {level:g}", f"r{name} {name}_src {name} 1k"]
    lines += [
        "xbias t4 t3 t2 t1 t0 th vbn vbs vdd 0 bias",
        "xcw_vbn vbn 0 cparasitic c=40f",
        "xcw_vbs vbs 0 cparasitic c=15f",
    ]
    return lines


def cell_loads(corner):
    """Loads of the bias lines: the three tails as gm cells with their
    outputs held at the common mode, and the follower with its load."""
    lines = [f"vcm cm 0 dc {corner.vcm:g}"]
    for name in CELL_NAMES:
        lines += [
            f"vdd_{name} vdd_{name} vdd dc 0",
            f"vo_{name} o_{name} cm dc 0",
            f"x{name} cm cm o_{name} vbn vdd_{name} vdd_{name} 0 gm_cell",
        ]
    lines += [
        f"vfi fi 0 dc {corner.vcm:g}",
        "rfi fi fin 1k",
        "xfol fin fout vbs vdd 0 follower",
        f"cload fout 0 {LOAD_F:g}",
    ]
    return lines


def keep(name):
    """Control line that appends a vector's value to the deck's values file.
    ngspice's notes on stderr can split a line of the log, so figures are
    read from this file instead."""
    return f"echo \"{name} = $&{name}\" >> values.txt"


def run_deck(corner, deck, name):
    """Run a deck and return the values it kept."""
    values = corner.folder / "values.txt"
    values.unlink(missing_ok=True)
    bench.run_ngspice(corner, deck, name)
    try:
        return values.read_text()
    except OSError as error:
        raise bench.BenchError(f"{name}: no values written") from error


def alter_code(corner, code, half=1):
    return [f"alter v{name} dc = {level:g}" for name, level in code_voltages(corner, code, half).items()]


# ----------------------------------------------------------------------------
# Trim DAC: tail current at every code
# ----------------------------------------------------------------------------
def dac_points():
    return [(code, 1) for code in range(bench.CODES)] + [(bench.TYPICAL_CODE, 0)]


def dac_deck(corner):
    lines = [header(corner, "tail current at every code")]
    lines += bias_block(corner, 0) + cell_loads(corner)
    lines += ["", ".control", "set numdgt=10"]
    for index, (code, half) in enumerate(dac_points()):
        lines += alter_code(corner, code, half)
        lines += ["op",
                  f"let itail_{index} = -i(vdd_gm1)",
                  f"let vbn_{index} = v(vbn)",
                  keep(f"itail_{index}"),
                  keep(f"vbn_{index}")]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def dac_parameters(corner):
    text = run_deck(corner, dac_deck(corner), "model_dac")
    points = dac_points()
    values = model_fit.read_values(text, [f"itail_{k}" for k in range(len(points))]
                                   + [f"vbn_{k}" for k in range(len(points))])
    currents = [values[f"itail_{k}"] for k in range(len(points))]
    # The zero-current state of the beta multiplier leaves vbn near ground.
    low = [k for k in range(len(points)) if values[f"vbn_{k}"] < 0.1]
    if low:
        raise bench.BenchError(f"bias found its zero-current state at code {points[low[0]][0]}")
    fit = model_fit.fit_dac([p[0] for p in points], [p[1] for p in points], currents)
    fit["currents"] = dict(zip(points, currents))
    return fit


# ----------------------------------------------------------------------------
# gm cell: gm, mirror pole, output conductance and noise against tail current
# ----------------------------------------------------------------------------
def cell_circuit(corner, current):
    """One gm cell fed from an ideal current into a copy of the tail, inputs
    through 1 kOhm, output held at the common mode."""
    return [
        f"vdd vdd 0 dc {corner.vdd:g}",
        f"vdf vdf 0 dc {corner.vdd:g}",
        "vcell vcell vdd dc 0",
        f"ib vdf vbn dc {current:g}",
        "xsw vbn vdf tb 0 sg13_lv_nmos w=1u l=0.5u",
        "xtla tb vbn tb_s 0 sg13_lv_nmos w=10u l=4u",
        "xtlb tb_s vbn 0 0 sg13_lv_nmos w=10u l=4u",
        f"vip sp 0 dc {corner.vcm:g} ac 0.5",
        f"vin sn 0 dc {corner.vcm:g} ac 0.5 180",
        "rp sp inp 1k noisy=0",
        "rn sn inn 1k noisy=0",
        "xdut inp inn out vbn vcell vcell 0 gm_cell",
        f"vo out 0 dc {corner.vcm:g} ac 0",
    ]


def cell_deck(corner, currents, noise_current):
    """The gm cell of cell_circuit at each tail current, with its noise."""
    lines = [
        header(corner, "gm cell against tail current"),
        *cell_circuit(corner, currents[0]),
        "hsense sense 0 vo 1e6",
        "",
        ".control",
        "set numdgt=10",
    ]
    for index, current in enumerate(currents):
        lines += [
            f"alter ib dc = {current:g}",
            "op",
            f"let itail_{index} = -i(vcell)",
            keep(f"itail_{index}"),
            "destroy all",
            # ngspice gives one point for lin 2, so three are asked for
            f"ac lin 3 1k {CORE_FREQUENCIES[-1]:g}",
            f"let gm_{index} = real(i(vo)[0])",
            "let phase = cph(i(vo))",
            f"let lag_{index} = phase[2] - phase[0]",
            keep(f"gm_{index}"),
            keep(f"lag_{index}"),
            "destroy all",
        ]
    lines += [
        f"alter ib dc = {noise_current:g}",
        "op",
        "let balance = v(xdut.d1)",
        keep("balance"),
        "destroy all",
        "ac lin 1 1k 1k",
        "let gm_noise = real(i(vo))",
        keep("gm_noise"),
        "destroy all",
        "alter vip ac = 0",
        "alter vin ac = 0",
        "alter vo ac = 1",
        "ac lin 1 1k 1k",
        "let go_noise = abs(real(i(vo)))",
        keep("go_noise"),
        "destroy all",
        "alter vip ac = 0.5",
        "alter vo ac = 0",
        f"noise v(sense) vip dec 10 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}",
        "setplot noise1",
        "wrdata model_cell_noise.txt onoise_spectrum",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def cell_parameters(corner, dac):
    low = dac["currents"][(0, 1)]
    high = dac["currents"][(bench.CODES - 1, 1)]
    typical = dac["currents"][(bench.TYPICAL_CODE, 1)]
    currents = np.geomspace(LAW_SPAN[0] * low, LAW_SPAN[1] * high, LAW_POINTS)
    text = run_deck(corner, cell_deck(corner, currents, typical), "model_cell")

    names = [f"{kind}_{k}" for k in range(LAW_POINTS) for kind in ("gm", "lag", "itail")]
    values = model_fit.read_values(text, names + ["gm_noise", "go_noise", "balance"])
    tails = [values[f"itail_{k}"] for k in range(LAW_POINTS)]
    gms = [values[f"gm_{k}"] for k in range(LAW_POINTS)]
    law = model_fit.fit_gm_law(tails, gms, corner.temp)
    poles = [model_fit.pole_from_lag(CORE_FREQUENCIES[-1], values[f"lag_{k}"])
             for k in range(LAW_POINTS)]
    pole_law = model_fit.fit_power_law(tails, poles)

    table = measure.read_table(corner.folder / "model_cell_noise.txt", ["noise"])
    current_noise = (table["noise"] / 1e6) ** 2
    noise = model_fit.fit_white_flicker(table["scale"], current_noise)
    gm_noise = values["gm_noise"]
    return {
        **law,
        "tails": tails, "gms": gms, "poles": poles,
        "mirror_exponent": pole_law["exponent"],
        "cell_pole_at_typical": pole_law["y_ref"] * (typical / pole_law["x_ref"]) ** pole_law["exponent"],
        "intrinsic_gain": gm_noise / values["go_noise"],
        "balance": values["balance"],
        "cell_white": noise["white"] / gm_noise,
        "cell_flicker": noise["flicker"] / gm_noise ** 2,
    }


# ----------------------------------------------------------------------------
# Temperature laws: tail current and specific current
# ----------------------------------------------------------------------------
def law_temps(corner):
    return sorted(set(LAW_TEMPS) | {corner.temp})


def tail_temperature_deck(corner, temps):
    lines = [header(corner, "tail current over temperature, typical code")]
    lines += bias_block(corner, bench.TYPICAL_CODE) + cell_loads(corner)
    lines += ["", ".control", "set numdgt=10"]
    for index, temp in enumerate(temps):
        lines += [f"option temp={temp:g}",
                  "op",
                  f"let itail_{index} = -i(vdd_gm1)",
                  f"let vbn_{index} = v(vbn)",
                  keep(f"itail_{index}"),
                  keep(f"vbn_{index}")]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def cell_temperature_deck(corner, currents, temps):
    """The gm cell of cell_circuit at each temperature and tail current."""
    lines = [
        header(corner, "gm cell over temperature"),
        *cell_circuit(corner, currents[0]),
        "",
        ".control",
        "set numdgt=10",
    ]
    for step, temp in enumerate(temps):
        lines.append(f"option temp={temp:g}")
        for index, current in enumerate(currents):
            tag = f"{step}_{index}"
            lines += [
                f"alter ib dc = {current:g}",
                "op",
                f"let itail_{tag} = -i(vcell)",
                keep(f"itail_{tag}"),
                "destroy all",
                "ac lin 1 1k 1k",
                f"let gm_{tag} = real(i(vo))",
                keep(f"gm_{tag}"),
                "destroy all",
            ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def temperature_parameters(corner, dac, cell):
    """Exponents of the tail law, fitted to the bias block at the law's
    temperatures, and of the specific current, fitted to the gm cell with
    the slope factor of the corner's temperature held."""
    temps = law_temps(corner)
    text = run_deck(corner, tail_temperature_deck(corner, temps), "model_tail_temperature")
    values = model_fit.read_values(text, [f"{kind}_{k}" for k in range(len(temps))
                                          for kind in ("itail", "vbn")])
    low = [temp for k, temp in enumerate(temps) if values[f"vbn_{k}"] < 0.1]
    if low:
        raise bench.BenchError(f"bias found its zero-current state at {low[0]:g} C")
    tails = [values[f"itail_{k}"] for k in range(len(temps))]
    tail_law = model_fit.fit_temperature_exponent(temps, tails, corner.temp, resistor=True)

    others = [temp for temp in temps if temp != corner.temp]
    low, high = dac["currents"][(0, 1)], dac["currents"][(bench.CODES - 1, 1)]
    currents = np.geomspace(LAW_SPAN[0] * low, LAW_SPAN[1] * high, LAW_POINTS)
    text = run_deck(corner, cell_temperature_deck(corner, currents, others), "model_cell_temperature")
    names = [f"{kind}_{step}_{k}" for step in range(len(others)) for k in range(LAW_POINTS)
             for kind in ("itail", "gm")]
    values = model_fit.read_values(text, names)
    specs = {corner.temp: cell["spec_current"]}
    spec_worst = 0.0
    for step, temp in enumerate(others):
        fit = model_fit.fit_spec_current([values[f"itail_{step}_{k}"] for k in range(LAW_POINTS)],
                                         [values[f"gm_{step}_{k}"] for k in range(LAW_POINTS)],
                                         cell["slope_factor"], temp)
        specs[temp] = fit["spec_current"]
        spec_worst = max(spec_worst, fit["worst_error"])
    spec_law = model_fit.fit_temperature_exponent(temps, [specs[temp] for temp in temps], corner.temp)
    return {
        "current_exponent": tail_law["exponent"],
        "tail_law_worst": tail_law["worst_error"],
        "tails_over_temp": dict(zip(temps, tails)),
        "spec_exponent": spec_law["exponent"],
        "spec_law_worst": spec_law["worst_error"],
        "spec_gm_worst": spec_worst,
    }


# ----------------------------------------------------------------------------
# Core in place: node capacitances, mirror pole, follower
# ----------------------------------------------------------------------------
def core_deck(corner):
    """Extracted core with the follower and its load, biased at the typical
    code. in, m and x are held at their operating levels through 1 Ohm once
    those are known, and each is driven in turn."""
    lines = [header(corner, "core node admittances and follower, typical code")]
    lines += bias_block(corner, bench.TYPICAL_CODE)
    lines += [
        f"vin in_src 0 dc {corner.vcm:g} ac 0",
        "rin in in_src 1",
        "xbq in x vbn vdd 0 biquad",
        "xfo x out vbs vdd 0 follower",
        f"cload out 0 {LOAD_F:g}",
        "vhm hold_m 0 dc 0 ac 0",
        "rhm xbq.m hold_m 1e15",
        "vhx hold_x 0 dc 0 ac 0",
        "rhx x hold_x 1e15",
        "",
        ".control",
        "set numdgt=10",
        "op",
        "let vm = v(xbq.m)",
        "let vx = v(x)",
        "let vout = v(out)",
        keep("vout"),
        "alter vhm dc = $&vm",
        "alter vhx dc = $&vx",
        "alter rhm r = 1",
        "alter rhx r = 1",
        keep("vm"),
        keep("vx"),
    ]
    runs = [("in", "vin"), ("m", "vhm"), ("x", "vhx")]
    for run, (node, source) in enumerate(runs):
        for other in ("vin", "vhm", "vhx"):
            lines.append(f"alter {other} ac = {1 if other == source else 0}")
        lines.append(f"ac lin {len(CORE_FREQUENCIES)} {CORE_FREQUENCIES[0]:g} {CORE_FREQUENCIES[-1]:g}")
        probes = {"v_in": "v(in)", "v_m": "v(xbq.m)", "v_x": "v(x)", "v_out": "v(out)",
                  "i_m": "i(vhm)", "i_x": "i(vhx)"}
        for name, expression in probes.items():
            for point in range(len(CORE_FREQUENCIES)):
                tag = f"{name}_{run}_{point}"
                sign = "-" if name.startswith("i_") else ""
                lines += [f"let re_{tag} = {sign}real({expression}[{point}])",
                          f"let im_{tag} = {sign}imag({expression}[{point}])",
                          keep(f"re_{tag}"),
                          keep(f"im_{tag}")]
        lines.append("destroy all")
    lines += [
        "alter vhx ac = 1",
        "alter vin ac = 0",
        "alter vhm ac = 0",
        f"noise v(out) vhx dec 10 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}",
        "setplot noise1",
        "wrdata model_follower_noise.txt onoise_spectrum",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def core_parameters(corner):
    text = run_deck(corner, core_deck(corner), "model_core")
    count = len(CORE_FREQUENCIES)
    names = []
    for run in range(3):
        for name in ("v_in", "v_m", "v_x", "v_out", "i_m", "i_x"):
            for point in range(count):
                names += [f"re_{name}_{run}_{point}", f"im_{name}_{run}_{point}"]
    values = model_fit.read_values(text, names + ["vx", "vout"])

    def phasor(name, run, point):
        return complex(values[f"re_{name}_{run}_{point}"], values[f"im_{name}_{run}_{point}"])

    results = []
    for point, frequency in enumerate(CORE_FREQUENCIES):
        voltages = [[phasor(name, run, point) for name in ("v_in", "v_m", "v_x")] for run in range(3)]
        # The in node takes no current from a hold, so its row is left empty.
        currents = [[0, phasor("i_m", run, point), phasor("i_x", run, point)] for run in range(3)]
        matrix = model_fit.admittances(voltages, currents)
        results.append(model_fit.core_capacitances(matrix, frequency))

    top = results[-1]
    lag = math.atan2(top["gm1"].imag, top["gm1"].real)
    follower = [phasor("v_out", 2, point) / phasor("v_x", 2, point) for point in range(count)]
    gain = abs(follower[0])
    # single pole from the phase at the top frequency
    follower_pole = CORE_FREQUENCIES[-1] / math.tan(-math.atan2(follower[-1].imag, follower[-1].real))

    table = measure.read_table(corner.folder / "model_follower_noise.txt", ["noise"])
    noise = model_fit.fit_white_flicker(table["scale"], table["noise"] ** 2)
    return {
        "c1": top["c1"], "c2": top["c2"], "cmx": top["cmx"], "cinx": top["cinx"],
        "gm1_core": abs(top["gm1"]),
        "core_pole": model_fit.pole_from_lag(CORE_FREQUENCIES[-1], lag),
        "follower_gain": gain,
        "follower_shift": gain * values["vx"] - values["vout"],
        "follower_pole": follower_pole,
        "follower_white": noise["white"],
        "follower_flicker": noise["flicker"],
    }


# ----------------------------------------------------------------------------
# Cutoff: model against transistors
# ----------------------------------------------------------------------------
def model_cards(corner, parameters, capacitance_scale=1.0):
    """.model lines of the bias and filter modules. capacitance_scale
    multiplies every node capacitance, for sweeps of gm/C."""
    p = parameters
    c = {key: p[key] * capacitance_scale for key in ("c1", "c2", "cmx", "cinx")}
    return [
        f".model nl_bias namur_bias unit_current={p['unit_current']:.6e} "
        f"offset_units={p['offset_units']:.6f} half_units={p['half_units']:.6f} "
        f"tmeas={corner.temp:g} current_exponent={p['current_exponent']:.6f}",
        f".model nl_filter namur_lowpass slope_factor={p['slope_factor']:.6f} "
        f"spec_current={p['spec_current']:.6e} tmeas={corner.temp:g} "
        f"spec_exponent={p['spec_exponent']:.6f} intrinsic_gain={p['intrinsic_gain']:.4f} "
        f"balance={p['balance']:.6f} mirror_pole={p['mirror_pole']:.6e} "
        f"mirror_current={p['mirror_current']:.6e} mirror_exponent={p['mirror_exponent']:.6f} "
        f"c1={c['c1']:.6e} c2={c['c2']:.6e} cmx={c['cmx']:.6e} cinx={c['cinx']:.6e} "
        f"follower_gain={p['follower_gain']:.6f} follower_shift={p['follower_shift']:.6f} "
        f"follower_rout={p['follower_rout']:.6e} cell_white={p['cell_white']:.6e} "
        f"cell_flicker={p['cell_flicker']:.6e} follower_white={p['follower_white']:.6e} "
        f"follower_flicker={p['follower_flicker']:.6e}",
    ]


def model_circuit(corner, code, source, half=1):
    """Bias and filter modules at a code, with the bench's source and load."""
    lines = [f"vdd vdd 0 dc {corner.vdd:g}"]
    for name, level in code_voltages(corner, code, half).items():
        lines += [f"v{name} {name} 0 dc {level:g}"]
    lines += [
        "nbias t4 t3 t2 t1 t0 th tail vdd 0 nl_bias",
        "nfilter in out tail 0 nl_filter",
        f"vin in_src 0 {source}",
        "rin in in_src 1k",
        f"cload out 0 {LOAD_F:g}",
    ]
    return lines


def model_deck(corner, osdi, parameters, codes, capacitance_scale=1.0, half=1, temp=None):
    """Model AC at each code, at the corner's temperature unless temp is
    given. The parameters stay those of the corner's temperature."""
    lines = [
        "* Verilog-A model at the trim codes",
        ".option method=gear reltol=1e-5",
        f".temp {corner.temp if temp is None else temp:g}",
        *model_cards(corner, parameters, capacitance_scale),
        *model_circuit(corner, codes[0], f"dc {corner.vcm:g} ac 1", half),
        "",
        ".control",
        "set numdgt=10",
        f"pre_osdi {osdi}",
    ]
    for code in codes:
        lines += alter_code(corner, code, half)
        lines += ["ac dec 40 1k 10meg", f"wrdata {model_tag(code, temp)}.txt mag(v(out))", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def model_tag(code, temp=None):
    return "model_" + bench.ac_tag(code, temp)


def model_cutoff(corner, code, temp=None):
    table = measure.read_table(corner.folder / f"{model_tag(code, temp)}.txt", ["mag"])
    return measure.cutoff_hz(table["scale"], table["mag"])


def frozen_code(corner):
    """Code nearest 500 kHz by AC at 27 C on the corner's process, in a
    folder of its own so that its tables stay apart from the compared ones.
    The calibration lands on this code or one beside it."""
    calibration = copy.copy(corner)
    calibration.folder = corner.folder / "frozen_code"
    calibration.folder.mkdir(parents=True, exist_ok=True)
    original = open(corner.header).read().splitlines()
    if not any(line.startswith(".temp") for line in original):
        raise bench.BenchError("corner header has no .temp line")
    lines = [f".temp {FROZEN_TEMP:g}" if line.startswith(".temp") else line for line in original]
    calibration.header = str(calibration.folder / "header.spice")
    calibration.temp = FROZEN_TEMP
    (calibration.folder / "header.spice").write_text("\n".join(lines) + "\n")
    code, _ = bench.trim_search(calibration)
    return code


def compare(corner, osdi, parameters, frozen):
    """Rows of (label, code, temperature, transistor Hz, model Hz, error %):
    the compared codes at the corner's temperature and the frozen code at
    the law's temperatures."""
    bench.run_ngspice(corner, bench.ac_deck(corner, COMPARED_CODES, "transistor AC at the compared codes"),
                      "model_transistors")
    bench.run_ngspice(corner, model_deck(corner, osdi, parameters, COMPARED_CODES), "model_ac")
    points = [(code, None) for code in COMPARED_CODES]

    bench.run_ngspice(corner, bench.ac_deck(corner, [frozen], "transistor AC at the frozen code",
                                            temps=LAW_TEMPS), "model_transistors_frozen")
    for temp in LAW_TEMPS:
        bench.run_ngspice(corner, model_deck(corner, osdi, parameters, [frozen], temp=temp),
                          f"model_ac_t{int(temp)}".replace("-", "m"))
        points.append((frozen, temp))

    rows = []
    for code, temp in points:
        transistor, _ = bench.cutoff_of(corner, code, temp)
        model = model_cutoff(corner, code, temp)
        label = f"code{code:02d}" if temp is None else f"frozen_t{int(temp)}".replace("-", "m")
        rows.append((label, code, corner.temp if temp is None else temp, transistor, model,
                     model_fit.cutoff_error_pct(model, transistor)))
    return rows


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def parameters_of(corner):
    dac = dac_parameters(corner)
    cell = cell_parameters(corner, dac)
    core = core_parameters(corner)
    typical = dac["currents"][(bench.TYPICAL_CODE, 1)]
    p = Parameters()
    p.update({key: dac[key] for key in ("unit_current", "offset_units", "half_units")})
    p.update({key: cell[key] for key in ("slope_factor", "spec_current", "intrinsic_gain", "balance",
                                         "mirror_exponent", "cell_white", "cell_flicker")})
    p.update({key: core[key] for key in ("c1", "c2", "cmx", "cinx", "follower_gain", "follower_shift",
                                         "follower_white", "follower_flicker")})
    # The drawn mirror sets the pole at the typical code; the cell gives its law.
    p["mirror_pole"] = core["core_pole"]
    p["mirror_current"] = typical
    p["follower_rout"] = 1 / (2 * math.pi * core["follower_pole"] * (LOAD_F + OUTPUT_WIRE_F))
    laws = temperature_parameters(corner, dac, cell)
    p["current_exponent"] = laws["current_exponent"]
    p["spec_exponent"] = laws["spec_exponent"]
    extra = {"dac_worst_units": dac["worst_units"], "law_worst": cell["worst_error"],
             "gm1_core": core["gm1_core"], "typical_tail": typical,
             "cell_pole_at_typical": cell["cell_pole_at_typical"],
             "follower_pole": core["follower_pole"],
             "tail_law_worst": laws["tail_law_worst"], "spec_law_worst": laws["spec_law_worst"],
             "spec_gm_worst": laws["spec_gm_worst"], "tails_over_temp": laws["tails_over_temp"]}
    return p, extra


def run():
    corner = bench.Corner()
    osdi = compile_model(corner)
    parameters, extra = parameters_of(corner)
    frozen = frozen_code(corner)
    rows = compare(corner, osdi, parameters, frozen)

    gm_typical = model_fit.ekv_gm(extra["typical_tail"], parameters["slope_factor"],
                                  parameters["spec_current"], corner.temp)
    bench.figure("dac_unit_na", parameters["unit_current"] * 1e9)
    bench.figure("dac_offset_units", parameters["offset_units"])
    bench.figure("dac_half_units", parameters["half_units"])
    bench.figure("dac_worst_units", extra["dac_worst_units"])
    bench.figure("tail_code14_ua", extra["typical_tail"] * 1e6)
    bench.figure("slope_factor", parameters["slope_factor"])
    bench.figure("spec_current_ua", parameters["spec_current"] * 1e6)
    bench.figure("law_worst_pct", extra["law_worst"] * 100)
    bench.figure("gm_code14_us", float(gm_typical) * 1e6)
    bench.figure("gm1_core_us", extra["gm1_core"] * 1e6)
    bench.figure("intrinsic_gain", parameters["intrinsic_gain"])
    bench.figure("balance_v", parameters["balance"])
    bench.figure("fm_core_mhz", parameters["mirror_pole"] / 1e6)
    bench.figure("fm_cell_mhz", extra["cell_pole_at_typical"] / 1e6)
    bench.figure("fm_exponent", parameters["mirror_exponent"])
    bench.figure("c1_pf", parameters["c1"] * 1e12)
    bench.figure("c2_pf", parameters["c2"] * 1e12)
    bench.figure("cmx_ff", parameters["cmx"] * 1e15)
    bench.figure("cinx_ff", parameters["cinx"] * 1e15)
    bench.figure("follower_gain", parameters["follower_gain"])
    bench.figure("follower_pole_mhz", extra["follower_pole"] / 1e6)
    bench.figure("cell_white_kt", parameters["cell_white"] / (4 * model_fit.BOLTZMANN * (corner.temp + 273.15)))
    bench.figure("cell_flicker", parameters["cell_flicker"])
    bench.figure("follower_white_nv", math.sqrt(parameters["follower_white"]) * 1e9)
    bench.figure("follower_flicker", parameters["follower_flicker"])
    bench.figure("current_exponent", parameters["current_exponent"])
    bench.figure("tail_law_worst_pct", extra["tail_law_worst"] * 100)
    for temp, tail in extra["tails_over_temp"].items():
        bench.figure(f"tail_code14_t{int(temp)}_ua".replace("-", "m"), tail * 1e6)
    bench.figure("spec_exponent", parameters["spec_exponent"])
    bench.figure("spec_law_worst_pct", extra["spec_law_worst"] * 100)
    bench.figure("spec_gm_worst_pct", extra["spec_gm_worst"] * 100)
    bench.figure("frozen_code", frozen)
    for label, code, temp, transistor, model, error in rows:
        print(f"{label} (code {code}, {temp:g} C): transistors {transistor / 1e3:.2f} kHz, "
              f"model {model / 1e3:.2f} kHz, {error:.2f}%")
        bench.figure(f"fc_{label}_khz", model / 1e3)
        bench.figure(f"fc_{label}_err_pct", error)
    bench.figure("fc_err_pct", max(row[5] for row in rows))


if __name__ == "__main__":
    bench.main_guard(run)
