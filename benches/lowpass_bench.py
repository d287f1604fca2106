# ----------------------------------------------------------------------------
# lowpass_bench.py : decks and runs for the top-level benches
# ----------------------------------------------------------------------------
"""Shared pieces of the command benches: corner settings, decks, ngspice."""

import os
import subprocess
import sys
from pathlib import Path

import measure

ROOT = Path(__file__).resolve().parent.parent
TARGET_HZ = 500e3
CODES = 32
TYPICAL_CODE = 14
NGSPICE_SECONDS = 1500

LOGIC_INPUTS = ["l_trim4", "l_trim3", "l_trim2", "l_trim1", "l_trim0", "l_half",
                "l_rst", "l_inta", "l_join", "l_intb", "l_strobe", "l_pd", "l_done"]


class BenchError(RuntimeError):
    """A run that cannot give its figures."""


# ----------------------------------------------------------------------------
# Corner
# ----------------------------------------------------------------------------
class Corner:
    """Settings that signoff passes in SIGNOFF_* variables."""

    def __init__(self, environ=os.environ):
        try:
            self.name = environ["SIGNOFF_CORNER"]
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
            self.vref = float(environ["SIGNOFF_VREF"])
            self.vcm = float(environ["SIGNOFF_VCM"])
            self.header = environ["SIGNOFF_HEADER"]
            self.netlist = environ["SIGNOFF_NETLIST"]
            self.folder = Path(environ["SIGNOFF_DIR"])
        except KeyError as error:
            raise BenchError(f"{error.args[0]} is not set; run this bench through signoff") from error
        except ValueError as error:
            raise BenchError(f"corner setting is not a number: {error}") from error


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def preamble(corner, title, reltol=1e-4, top=None):
    """Title, corner, netlists and options. rshunt (1 TOhm on every node)
    is there for the operating point: with pd high the idle divider's rppd
    units sit at zero bias and Newton diverges at the fast corner without it."""
    return "\n".join([
        f"* {title}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {top or ROOT / 'cells' / 'namur_lowpass.spice'}",
        f".option method=gear reltol={reltol:g} abstol=1e-14 vntol=1e-7 rshunt=1e12",
        "",
    ])


def top_instance():
    ports = ["in", "out", "vref", "clk", "rst_n", "done",
             "l_clk", "l_rst_n", "l_cmp", *LOGIC_INPUTS, "vdd", "0"]
    return "xdut " + " ".join(ports) + " namur_lowpass\n"


def loads(corner):
    """Output load and the source impedances of the bench."""
    return "\n".join([
        "cload out 0 2p",
        "rin in in_src 1k",
        "rref vref vref_src 100",
        "rclk clk clk_src 1k",
        "rrstn rst_n rst_src 1k",
        "",
    ])


def code_levels(corner, code, half=1):
    """Logic inputs held at a final code: calibration idle, done high."""
    bits = [(code >> shift) & 1 for shift in (4, 3, 2, 1, 0)]
    levels = dict(zip(LOGIC_INPUTS[:5], bits))
    levels.update(l_half=half, l_rst=0, l_inta=0, l_join=0, l_intb=0,
                  l_strobe=0, l_pd=1, l_done=1)
    return levels


def static_logic(corner, levels):
    """DC sources for the logic side, through 1 kOhm as a driver would be."""
    lines = []
    for name in LOGIC_INPUTS:
        lines.append(f"v{name} {name}_src 0 dc {levels[name] * corner.vdd:g}")
        lines.append(f"r{name} {name} {name}_src 1k")
    return "\n".join(lines) + "\n"


def static_supply(corner):
    return "\n".join([
        f"vsupply vdd_src 0 dc {corner.vdd:g}",
        "rsupply vdd vdd_src 1",
        f"vvref vref_src 0 dc {corner.vref:g}",
        "vclk clk_src 0 dc 0",
        "vrst rst_src 0 dc 0",
        "",
    ])


def ac_deck(corner, codes, title, temps=None, half=1):
    """AC sweeps of the whole circuit at fixed codes, one table each."""
    levels = code_levels(corner, codes[0], half)
    deck = preamble(corner, title)
    deck += top_instance() + loads(corner) + static_supply(corner)
    deck += static_logic(corner, levels)
    deck += f"vin in_src 0 dc {corner.vcm:g} ac 1\n"
    deck += ".control\n"
    for temp in temps or [None]:
        if temp is not None:
            deck += f"option temp={temp:g}\n"
        for code in codes:
            for name, level in code_levels(corner, code, half).items():
                deck += f"alter v{name} dc={level * corner.vdd:g}\n"
            tag = ac_tag(code, temp)
            deck += "ac dec 40 1k 10meg\n"
            deck += f"wrdata {tag}.txt mag(v(out))\n"
    deck += ".endc\n.end\n"
    return deck


def ac_tag(code, temp=None):
    tag = f"ac_code{code:02d}"
    if temp is not None:
        tag += f"_t{int(round(temp))}"
    return tag


def cutoff_of(corner, code, temp=None):
    table = measure.read_table(corner.folder / f"{ac_tag(code, temp)}.txt", ["mag"])
    return measure.cutoff_hz(table["scale"], table["mag"]), table


# ----------------------------------------------------------------------------
# Trim search
# ----------------------------------------------------------------------------
def trim_search(corner):
    """Code nearest 500 kHz by AC, coarse then fine; returns it and the
    cutoffs of every code that was simulated.

    noise and thd run at this code, not at the code that the calibration
    picks. The whole bench lands on this code or one code beside it at every
    point of fc_cal_range (code against code_ideal), and one code moves gm
    by 2 to 3%, which moves the noise and distortion figures far less than
    their margins."""
    coarse = sorted(set(range(0, CODES, 4)) | {CODES - 1, TYPICAL_CODE})
    run_ngspice(corner, ac_deck(corner, coarse, "AC trim search, coarse"), "trim_coarse")
    cutoffs = {code: cutoff_of(corner, code)[0] for code in coarse}

    below = [code for code in coarse if cutoffs[code] <= TARGET_HZ]
    above = [code for code in coarse if cutoffs[code] > TARGET_HZ]
    low = max(below) if below else 0
    high = min(above) if above else CODES - 1
    fine = [code for code in range(low + 1, high) if code not in cutoffs]
    if fine:
        run_ngspice(corner, ac_deck(corner, fine, "AC trim search, fine"), "trim_fine")
        cutoffs.update({code: cutoff_of(corner, code)[0] for code in fine})

    best = min(cutoffs, key=lambda code: abs(cutoffs[code] - TARGET_HZ))
    return best, cutoffs


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
osdi {pdk}/libs.tech/ngspice/osdi/psp103.osdi
osdi {pdk}/libs.tech/ngspice/osdi/psp103_nqs.osdi
osdi {pdk}/libs.tech/ngspice/osdi/r3_cmc.osdi
osdi {pdk}/libs.tech/ngspice/osdi/mosvar.osdi
"""


def run_ngspice(corner, deck, name, seconds=NGSPICE_SECONDS):
    """Run one deck in the corner's folder; a failed run raises."""
    folder = corner.folder
    folder.mkdir(parents=True, exist_ok=True)
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    (folder / ".spiceinit").write_text(SPICEINIT.format(pdk=pdk))
    (folder / f"{name}.cir").write_text(deck)
    log = folder / f"{name}.log"
    try:
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=folder,
                                    stdout=handle, stderr=subprocess.STDOUT,
                                    timeout=seconds, check=False)
    except FileNotFoundError as error:
        raise BenchError("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{name}: ngspice ran past {seconds} s") from error

    text = log.read_text(errors="replace")
    failed = [line for line in text.splitlines()
              if line.lower().startswith("error") or "simulation(s) aborted" in line
              or "timestep too small" in line]
    if result.returncode != 0 or failed:
        detail = failed[0] if failed else f"exit {result.returncode}"
        raise BenchError(f"{name}: ngspice failed ({detail}); see {log}")
    return text


def figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}")


def main_guard(function):
    """Run a bench body; print the reason and exit non-zero on any failure."""
    try:
        function()
    except (BenchError, measure.MeasureError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
