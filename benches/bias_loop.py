#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bias_loop.py : bias core loop gain and phase margin
# ----------------------------------------------------------------------------
"""Loop gain of the bias core, broken at M1's gate.

The break needs node g split inside the block. The deck's bias_open is
made from the bias cell of the netlist under test (SIGNOFF_NETLIST), so a
change to cells/bias.spice reaches this bench: M3's source and M4's first
segment's drain move to a new port gd, while the gates of M1, M2 and M2B
stay on g. Middlebrook's double injection then gives the loop gain."""

import re
from pathlib import Path

import lowpass_bench as bench

VCS = 0.4     # tail switch gate side of the line loads, as in the biquad
VOUT = 0.6    # follower output level for the vbs sink copy

# Device and terminal that leave g for gd: (instance, node index)
SPLIT = (("XM3", 2), ("XM4_1", 0))

DECK = """bias_loop: loop gain of the bias core, broken at M1's gate
.include {header}
.include {netlist}
.option method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supplies and code 14, half on
* ----------------------------------------------------------------------------
Vdd  vdd 0 {vdd:g}
Vss  vss 0 0
V4   s4 0 0
V3   s3 0 {vdd:g}
V2   s2 0 {vdd:g}
V1   s1 0 {vdd:g}
V0   s0 0 0
VH   sh 0 {vdd:g}
R4   s4 trim4 1k
R3   s3 trim3 1k
R2   s2 trim2 1k
R1   s1 trim1 1k
R0   s0 trim0 1k
RH   sh half  1k

* ----------------------------------------------------------------------------
* Core under test and the cell itself
* ----------------------------------------------------------------------------
* The cell itself runs beside bias_open at the same code and loads, and
* copy_g_err_mv shows that the copy sits at the cell's operating point.
Xopen trim4 trim3 trim2 trim1 trim0 half vbn_o vbs_o vdd vss g gd bias_open
Xdut  trim4 trim3 trim2 trim1 trim0 half vbn   vbs   vdd vss bias

* Middlebrook's double injection at the break, so the gate load on g stays
* on the follower's source in both runs and the DC loop stays closed
Vt   g  gd dc 0 ac 1
It   0  g  dc 0 ac 0

* ----------------------------------------------------------------------------
* Line loads
* ----------------------------------------------------------------------------
Vcs  cs 0 {vcs:g}
XSW1 cs   vdd lt1 vss sg13_lv_nmos w=1u l=0.5u
XT1A lt1  vbn_o lt1_s vss sg13_lv_nmos w=10u l=4u
XT1B lt1_s vbn_o vss  vss sg13_lv_nmos w=10u l=4u
XSW2 cs   vdd lt2 vss sg13_lv_nmos w=1u l=0.5u
XT2A lt2  vbn lt2_s vss sg13_lv_nmos w=10u l=4u
XT2B lt2_s vbn vss  vss sg13_lv_nmos w=10u l=4u
Vout fo 0 {vout:g}
XSK1 fo vbs_o vss vss sg13_lv_nmos w=8u l=8u
XSK2 fo vbs   vss vss sg13_lv_nmos w=8u l=8u

.control
op
let copy_g_err_mv = (v(g) - v(xdut.g)) * 1000
let vg_v = v(g)
let vd1_v = v(xopen.d1)
echo "copy_g_err_mv = $&copy_g_err_mv"
echo "vg_v = $&vg_v"
echo "vd1_v = $&vd1_v"

* voltage injection
ac dec 40 100 1g
let tv = -v(gd) / v(g)

* current injection
alter Vt ac = 0
alter It ac = 1
ac dec 40 100 1g
let ti = i(Vt) / (1 - i(Vt))

* loop gain, positive for negative feedback at DC
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loop_mag = abs(loop)
let loop_phase = cph(loop) * 180 / pi
meas ac f_unity when loop_mag=1 fall=1
meas ac phase_unity find loop_phase at=f_unity
let phase_margin_deg = 180 + phase_unity
let f_unity_khz = f_unity / 1000
let loop_gain_dc_db = 20 * log10(loop_mag[0])
let phase_dc_deg = loop_phase[0]
echo "loop_gain_dc_db = $&loop_gain_dc_db"
echo "phase_dc_deg = $&phase_dc_deg"
echo "f_unity_khz = $&f_unity_khz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc

{bias_open}
.end
"""


def netlist_text(path, seen=None):
    """The netlist with its .include files read in, in order."""
    seen = set() if seen is None else seen
    path = Path(path)
    if path in seen:
        return ""
    seen.add(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise bench.BenchError(f"{path}: cannot read ({error.strerror})") from error
    text = []
    for line in lines:
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if match:
            target = Path(match.group(1).strip("'\""))
            if not target.is_absolute():
                target = path.parent / target
            if target.suffix in (".spice", ".sp", ".cir", ".net") and target.exists():
                text.append(netlist_text(target, seen))
                continue
        text.append(line)
    return "\n".join(text)


def bias_open(netlist):
    """bias_open: the bias subcircuit with g split at M1's gate."""
    match = re.search(r"^\.subckt\s+bias\s+([^\n]*)\n(.*?)^\.ends\b[^\n]*$",
                      netlist, re.M | re.S | re.I)
    if not match:
        raise bench.BenchError("no .subckt bias in the netlist under test")
    ports, body = match.group(1).split(), match.group(2)
    if "gd" in ports or re.search(r"\bgd\b", body):
        raise bench.BenchError("the bias cell already has a node gd")
    lines = body.splitlines()
    for name, index in SPLIT:
        found = [k for k, line in enumerate(lines) if line.split()[:1] == [name]]
        if len(found) != 1:
            raise bench.BenchError(f"bias cell: {len(found)} instances named {name}, expected one")
        fields = lines[found[0]].split()
        if fields[1 + index] != "g":
            raise bench.BenchError(f"bias cell: {name} terminal {index} is on "
                                   f"{fields[1 + index]}, not g")
        fields[1 + index] = "gd"
        lines[found[0]] = " ".join(fields)
    head = ".subckt bias_open " + " ".join(ports + ["g", "gd"])
    return "\n".join([head, *lines, ".ends bias_open"])


def main():
    corner = bench.Corner()
    netlist = netlist_text(corner.netlist)
    deck = DECK.format(header=corner.header, netlist=corner.netlist, vdd=corner.vdd,
                       vcs=VCS, vout=VOUT, bias_open=bias_open(netlist))
    text = bench.run_ngspice(corner, deck, "bias_loop")
    names = ("copy_g_err_mv", "vg_v", "vd1_v", "loop_gain_dc_db", "phase_dc_deg",
             "f_unity_khz", "phase_margin_deg")
    for name in names:
        found = re.findall(rf"^{name} = (\S+)", text, re.M)
        if len(found) != 1:
            raise bench.BenchError(f"bias_loop: {name} printed {len(found)} times")
        bench.figure(name, float(found[0]))


if __name__ == "__main__":
    bench.main_guard(main)
