# ----------------------------------------------------------------------------
# calibration.py : supply ramp and SAR calibration transient
# ----------------------------------------------------------------------------
"""The calibration transient: transistors with sar_cal running in d_cosim."""

import subprocess

import lowpass_bench as bench
import measure

RAMP_S = 10e-6
RESET_RELEASE_S = 12e-6
CLOCK_PERIOD_S = 1e-6
STOP_S = 165e-6
WINDOW_S = (140e-6, 160e-6)
TONE_LOW_HZ = 50e3
TONE_HIGH_HZ = 1.5e6
TONE_PEAK_V = 0.01
MAX_STEP_S = 20e-9
TRIALS = 5

LOGIC_OUTPUTS = ["l_trim4", "l_trim3", "l_trim2", "l_trim1", "l_trim0", "l_half",
                 "l_rst", "l_inta", "l_join", "l_intb", "l_strobe", "l_pd", "l_done"]


def compile_logic(corner):
    """Build the SAR for Icarus in the run folder."""
    target = corner.folder / "sar_cal.vvp"
    corner.folder.mkdir(parents=True, exist_ok=True)
    try:
        subprocess.run(["iverilog", "-g2012", "-o", str(target),
                        str(bench.ROOT / "rtl" / "sar_cal.sv")],
                       check=True, capture_output=True, text=True, timeout=120)
    except FileNotFoundError as error:
        raise bench.BenchError("iverilog is not on PATH") from error
    except subprocess.CalledProcessError as error:
        raise bench.BenchError(f"iverilog failed: {error.stderr.strip()}") from error
    return target


def logic_bridges(vvp, vdd, driven):
    """sar_cal in d_cosim behind bridges, reading l_clk, l_rst_n and l_cmp and
    driving the nodes in driven, in the order of LOGIC_OUTPUTS."""
    digital = " ".join("d" + name[1:] for name in LOGIC_OUTPUTS)
    # One threshold for both levels: an unknown state between two thresholds
    # turns each clock edge into two posedges in the Verilog.
    return [
        "aadc [l_clk l_rst_n l_cmp] [d_clk d_rst_n d_cmp] to_logic",
        f".model to_logic adc_bridge(in_low={0.5 * vdd:g} in_high={0.5 * vdd:g})",
        f"asar [d_clk d_rst_n d_cmp] [{digital}] sar_logic",
        f'.model sar_logic d_cosim simulation="ivlng" sim_args=["{vvp}"]',
        f"adac [{digital}] [{' '.join(driven)}] from_logic",
        f".model from_logic dac_bridge(out_low=0 out_high={vdd:g} t_rise=2n t_fall=2n)",
    ]


def transient_deck(corner, vvp, tones=True, top=None):
    vdd = corner.vdd
    deck = bench.preamble(corner, "calibration transient", reltol=1e-3, top=top)
    deck += bench.top_instance() + bench.loads(corner)

    # supplies and bench sources
    deck += f"vsupply vdd_src 0 pwl(0 0 {RAMP_S:g} {vdd:g})\n"
    deck += "rsupply vdd vdd_src 1\n"
    deck += f"vvref vref_src 0 pwl(0 0 {RAMP_S:g} {corner.vref:g})\n"
    edge = 5e-9
    high = CLOCK_PERIOD_S / 2 - edge
    # The bench clock runs through the ramp, so the reset held from power-up
    # meets clock edges as it would on the chip.
    deck += (f"vclk clk_src 0 pulse(0 {vdd:g} {CLOCK_PERIOD_S / 2:g} "
             f"{edge:g} {edge:g} {high:g} {CLOCK_PERIOD_S:g})\n")
    deck += f"vrst rst_src 0 pwl(0 0 {RESET_RELEASE_S:g} 0 {RESET_RELEASE_S + edge:g} {vdd:g})\n"
    if tones:
        deck += (f"vin in_low 0 sin({corner.vcm:g} {TONE_PEAK_V:g} {TONE_LOW_HZ:g})\n"
                 f"vin2 in_src in_low sin(0 {TONE_PEAK_V:g} {TONE_HIGH_HZ:g})\n")
    else:
        deck += f"vin in_src 0 dc {corner.vcm:g}\n"

    deck += "\n".join(logic_bridges(vvp, vdd, [name + "_drv" for name in LOGIC_OUTPUTS]) + [""])
    for name in LOGIC_OUTPUTS:
        deck += f"r{name} {name} {name}_drv 1k\n"

    deck += ".control\n"
    deck += f"tran 10n {STOP_S:g} 0 {MAX_STEP_S:g}\n"
    deck += ("wrdata calibration.txt v(out) v(done) i(vsupply) v(xdut.vbn) "
             + " ".join(f"v({name})" for name in LOGIC_OUTPUTS[:6])
             + " v(xdut.ca) v(l_rst)\n")
    deck += ".endc\n.end\n"
    return deck


TABLE = ["out", "done", "isupply", "vbn", "trim4", "trim3", "trim2", "trim1", "trim0", "half",
         "ca", "rst"]


def calibrate(corner, tones=True, top=None):
    """Run the calibration transient, with the top level from top if given;
    returns its figures and table."""
    vvp = compile_logic(corner)
    bench.run_ngspice(corner, transient_deck(corner, vvp, tones, top), "calibration")
    table = measure.read_table(corner.folder / "calibration.txt", TABLE)
    time = table["scale"]

    t_done = measure.crossing_time(time, table["done"], corner.vdd / 2, "rise", after=RESET_RELEASE_S)
    last = [table[name][-1] for name in ("trim4", "trim3", "trim2", "trim1", "trim0")]
    code = measure.code_from_levels(last, corner.vdd)
    if measure.code_from_levels([table["half"][-1]], corner.vdd) != 1:
        raise bench.BenchError("half-unit cell is off after done")

    figures = {"t_ready_us": t_done * 1e6, "code": code}

    # CA where each trial's reset ends, first against last
    starts = measure.values_at_crossings(time, table["ca"], table["rst"], corner.vdd / 2, "fall",
                                         after=RESET_RELEASE_S)
    if len(starts) != TRIALS:
        raise bench.BenchError(f"{len(starts)} reset slots ended, expected {TRIALS}")
    figures["ca_first_start_mv"] = (starts[0] - starts[-1]) * 1e3

    idle_start = t_done + 5e-6
    figures["idd_idle_ua"] = -measure.mean_value(time, table["isupply"], idle_start, STOP_S) * 1e6
    if tones:
        figures["reject_db"] = measure.rejection_db(time, table["out"], TONE_LOW_HZ,
                                                    TONE_HIGH_HZ, *WINDOW_S)
    return figures, table
