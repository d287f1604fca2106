# ----------------------------------------------------------------------------
# comparator.py : drawing of the StrongARM comparator
# ----------------------------------------------------------------------------
# Run by make layout, with KLAYOUT_PATH set to the kit's klayout folder. It
# also writes doc/comparator_layout.png, a generated picture that is committed.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from drawing import Drawing, strip_x, um

# ----------------------------------------------------------------------------
# Device sizes (um), as in cells/comparator.spice
# ----------------------------------------------------------------------------
PAIR_FW     = 4.0      # XM1, XM2: 12 fingers each
PAIR_L      = 2.0
PAIR_SPLIT  = 12
TAIL_W      = 0.3      # XM0 over XM12, one stack on clk
TAIL_L      = 4.0
CROSS_N_W   = 8.0      # XM3, XM4
CROSS_N_L   = 4.0
CROSS_P_W   = 2.0      # XM5, XM6
CROSS_P_L   = 2.0
PRE_W       = 1.0      # XM7 to XM11
PRE_L       = 0.5
LOGIC_N_W   = 0.3
LOGIC_N_L   = 2.0
INV_P_W     = 0.5
INV_P_L     = 1.0
NOR_P_W     = 1.0
NOR_P_L     = 1.0
NEUTRAL_W   = 6.0      # XCN1, XCN2, cap_cmim squares

# ----------------------------------------------------------------------------
# Drawing choices
# ----------------------------------------------------------------------------
# Pair drains from the left, A = XM1 (dn), B = XM2 (dp). Each drain strip
# serves two fingers, so the pattern is one of drain strips.
PAIR_PATTERN = "ABBAABBAABBA"

TIE_H       = 0.8
TAIL_Y      = 2.0
PAIR_Y      = 5.0
NEAR_Y      = 9.6      # drain tracks above the pair
FAR_Y       = 10.3
SIDE_TIE_Y  = 10.9     # substrate ties under the logic
CROSS_Y     = 11.5
LOGIC_N_Y   = 18.0
OWN_Y       = {-1: 20.2, 1: 20.9}     # sn and sp lines between the rows
P_Y         = 22.0
CLK_Y       = 23.6
VDD_Y       = 25.0
NTAP_Y      = 25.4
OUT_Y       = {-1: 16.0, 1: 16.8}     # outn and outp across the axis

CROSS_X     = 3.69     # gate columns of XM3 over XM5 and XM4 over XM6
PRE_S_X     = 6.6      # XM7, XM8
PRE_D_X     = 9.0      # XM9, XM10
INV_X       = 12.0     # XB1, XB2
NOR_A_X     = 15.4     # XL1, XL2 input a
NOR_B_X     = 18.8     # XL1, XL2 input b
LOGIC_W     = 21.5     # half width of the logic and the well
NEUTRAL_X   = 13.0     # centres of XCN1 and XCN2, over the pair
NEUTRAL_Y   = 3.6

if len(PAIR_PATTERN) != PAIR_SPLIT or PAIR_PATTERN != PAIR_PATTERN[::-1]:
    sys.exit("the pair pattern needs one letter per drain strip and must read the same from both ends")
if PAIR_PATTERN.count("A") != PAIR_PATTERN.count("B"):
    sys.exit("both pair devices need the same number of drain strips")

d = Drawing("comparator")


def device(kind, centre, y, width, length):
    """One single-finger PCell centred on x; returns its left strip, right strip and gate centre."""
    pitch = length + 0.38
    d.place(kind, centre - (pitch + 0.3) / 2, y, w=um(width), l=um(length), ng=1)
    return centre - pitch / 2, centre + pitch / 2, centre


def strips(side, centre, y, width, length, kind):
    """Outer strip, inner strip and gate of a device on one side of the axis."""
    left, right, gate = device(kind, side * centre, y, width, length)
    return (left, right, gate) if side < 0 else (right, left, gate)


def stub(x, y1, y2, width=0.16):
    d.wire("Metal1", x, y1, x, y2, width)


def column(x, y1, y2, width=0.6):
    """Gate poly joining an NMOS below to a PMOS above."""
    d.box("GatPoly", x - width / 2, y1, x + width / 2, y2)


# ----------------------------------------------------------------------------
# Tail: XM12 (vss to mid) and XM0 (mid to tail) in one diffusion
# ----------------------------------------------------------------------------
tail_pitch = TAIL_L + 0.38
tail_x = -(2 * tail_pitch + 0.3) / 2
d.place("nmos", tail_x, TAIL_Y, w=um(2 * TAIL_W), l=um(TAIL_L), ng=2)
tail_gates = [tail_x + 0.34 + finger * tail_pitch + TAIL_L / 2 for finger in range(2)]
clk_low_y = TAIL_Y - 0.55
for gx in tail_gates:
    d.box("GatPoly", gx - 0.3, clk_low_y, gx + 0.3, TAIL_Y)
    d.poly_contact(gx, clk_low_y)
    d.via(1, gx, clk_low_y)
d.wire("Metal2", tail_gates[0], clk_low_y, tail_gates[1], clk_low_y)
d.label("Metal2", "clk", tail_gates[0], clk_low_y)
stub(tail_x + strip_x(tail_pitch, 0), TAIL_Y + TAIL_W / 2, TIE_H / 2)
tail_drain = tail_x + strip_x(tail_pitch, 2)

# The mid strip alone is under the minimum Metal1 area, so it is lengthened.
stub(tail_x + strip_x(tail_pitch, 1), TAIL_Y - 0.15, TAIL_Y + TAIL_W + 0.15)

# ----------------------------------------------------------------------------
# Input pair with a dummy finger at each end
# ----------------------------------------------------------------------------
# Strips 0 and 26 and every odd strip are tail; drains sit on the even
# strips 2 to 24. The dummies have every terminal on tail and drop out of LVS.
pair_pitch = PAIR_L + 0.38
pair_fingers = 2 * PAIR_SPLIT + 2
pair_x = -(pair_fingers * pair_pitch + 0.3) / 2
d.place("nmos", pair_x, PAIR_Y, w=um(PAIR_FW * pair_fingers), l=um(PAIR_L), ng=pair_fingers)
pair_strips = [pair_x + strip_x(pair_pitch, k) for k in range(pair_fingers + 1)]
pair_gates = [pair_x + 0.34 + k * pair_pitch + PAIR_L / 2 for k in range(pair_fingers)]
inp_y, inn_y, tail_bus_y = PAIR_Y - 0.55, PAIR_Y - 1.25, PAIR_Y - 1.95

# gates: A to inp, B to inn, dummies to tail
for finger, gx in enumerate(pair_gates):
    if finger in (0, pair_fingers - 1):
        y = inp_y
        d.box("GatPoly", gx - 0.3, y - 0.15, gx + 0.3, PAIR_Y)
        d.poly_contact(gx, y)
        d.box("Metal1", pair_strips[finger] - 0.08, y - 0.15, pair_strips[finger + 1] + 0.08, y + 0.15)
        continue
    letter = PAIR_PATTERN[(finger - 1) // 2]
    y = inp_y if letter == "A" else inn_y
    d.box("GatPoly", gx - 0.3, y - 0.15, gx + 0.3, PAIR_Y)
    d.poly_contact(gx, y)
    d.via(1, gx, y)
active_gates = pair_gates[1:-1]
d.wire("Metal2", active_gates[0], inp_y, active_gates[-1], inp_y)
d.wire("Metal2", active_gates[1], inn_y, active_gates[-2], inn_y)
d.label("Metal2", "inp", active_gates[0], inp_y)
d.label("Metal2", "inn", active_gates[1], inn_y)

# tail strips down to a bus below the gate lines, and the tail stack up to it
tail_strips = [pair_strips[0], pair_strips[-1]] + pair_strips[1:-1:2]
for x in tail_strips:
    stub(x, PAIR_Y, tail_bus_y)
d.wire("Metal1", pair_strips[0], tail_bus_y, pair_strips[-1], tail_bus_y)
stub(tail_drain, TAIL_Y, tail_bus_y)

# Drains up to two tracks. dn takes the near track left of the axis and the
# far one right of it, dp the opposite, so that both nets see the same
# neighbours. They change tracks at the axis, dn in Metal4 past the clk and
# tail verticals, dp in Metal2.
def drain_track(net, x):
    return NEAR_Y if (net == "dn") == (x < 0) else FAR_Y


drain_strips = pair_strips[2:-2:2]
for letter, x in zip(PAIR_PATTERN, drain_strips):
    y = drain_track("dn" if letter == "A" else "dp", x)
    stub(x, PAIR_Y + PAIR_FW, y)
    d.via(1, x, y)
swap = 1.2
for y in (NEAR_Y, FAR_Y):
    d.wire("Metal2", drain_strips[0], y, -swap, y)
    d.wire("Metal2", swap, y, drain_strips[-1], y)
d.stack(-swap, NEAR_Y, 2, 4)
d.stack(swap, FAR_Y, 2, 4)
d.wire("Metal4", -swap, NEAR_Y, swap, NEAR_Y)
d.wire("Metal4", swap, NEAR_Y, swap, FAR_Y)
d.wire("Metal2", -swap, FAR_Y, 0.0, FAR_Y)
d.wire("Metal2", 0.0, FAR_Y, 0.0, NEAR_Y)
d.wire("Metal2", 0.0, NEAR_Y, swap, NEAR_Y)

# ----------------------------------------------------------------------------
# Substrate ties and vss
# ----------------------------------------------------------------------------
pair_half = -pair_x
tie_half = pair_half + 1.5
d.place("ptap1", -tie_half, 0.0, w=um(2 * tie_half), l=um(TIE_H))
d.label("Metal1", "vss", 0.0, TIE_H / 2)
for side in (-1, 1):
    inner = 7.5
    x1, x2 = sorted((side * inner, side * tie_half))
    d.place("ptap1", x1, SIDE_TIE_Y, w=um(x2 - x1), l=um(TIE_H))
    edge = side * (tie_half - 0.3)
    d.wire("Metal1", edge, TIE_H / 2, edge, SIDE_TIE_Y + TIE_H / 2, 0.6)

# ----------------------------------------------------------------------------
# Tail precharge XM11 and the clk line of the precharge gates
# ----------------------------------------------------------------------------
vdd_strip, tail_top, gate = device("pmos", 0.0, P_Y, PRE_W, PRE_L)
stub(vdd_strip, P_Y + PRE_W, VDD_Y)
stub(tail_top, P_Y, P_Y - 0.5)
d.stack(tail_top, P_Y - 0.5, 1, 3)
tail_via_x = pair_gates[pair_fingers // 2]
d.stack(tail_via_x, tail_bus_y, 1, 3)
d.wire("Metal3", tail_top, tail_bus_y, tail_top, P_Y - 0.5)
d.wire("Metal3", tail_top, tail_bus_y, tail_via_x, tail_bus_y)
precharge_gates = [gate]

# clk from the tail stack up to the precharge row
clk_x = -0.44
d.via(2, clk_x, clk_low_y)
d.via(2, clk_x, CLK_Y)
d.wire("Metal3", clk_x, clk_low_y, clk_x, CLK_Y)


# ----------------------------------------------------------------------------
# One half: the side of sn (left) or of sp (right)
# ----------------------------------------------------------------------------
def half(side):
    own_y, other_y = OWN_Y[side], OWN_Y[-side]

    # XM3 or XM4: source on the drain line of its side, gate on the other side
    outer, inner, gate = strips(side, CROSS_X, CROSS_Y, CROSS_N_W, CROSS_N_L, "nmos")
    drain_y = NEAR_Y
    stub(outer, CROSS_Y, drain_y)
    d.via(1, outer, drain_y)
    stub(inner, CROSS_Y + CROSS_N_W, own_y)
    d.via(1, inner, own_y)
    own_taps = [inner]

    # XM5 or XM6 over it, on the same gate column
    outer, inner, gate = strips(side, CROSS_X, P_Y, CROSS_P_W, CROSS_P_L, "pmos")
    stub(outer, P_Y + CROSS_P_W, VDD_Y)
    stub(inner, P_Y, own_y)
    d.via(1, inner, own_y)
    own_taps.append(inner)
    column(gate, CROSS_Y + CROSS_N_W, P_Y, 1.0)
    d.poly_contact(gate, other_y)
    d.via(1, gate, other_y)

    # XM7 or XM8: precharge of sn or sp
    outer, inner, gate = strips(side, PRE_S_X, P_Y, PRE_W, PRE_L, "pmos")
    stub(outer, P_Y + PRE_W, VDD_Y)
    stub(inner, P_Y, own_y)
    d.via(1, inner, own_y)
    precharge_gates.append(gate)

    # XM9 or XM10: precharge of dn or dp, through Metal3 down to its line
    outer, inner, gate = strips(side, PRE_D_X, P_Y, PRE_W, PRE_L, "pmos")
    stub(outer, P_Y + PRE_W, VDD_Y)
    stub(inner, P_Y, P_Y - 0.5)
    d.stack(inner, P_Y - 0.5, 1, 3)
    d.via(2, inner, drain_y)
    d.wire("Metal3", inner, drain_y, inner, P_Y - 0.5)
    precharge_gates.append(gate)

    # XB1 or XB2: buffer of sn or sp, input on the line of its own side
    n_outer, n_inner, gate = strips(side, INV_X, LOGIC_N_Y, LOGIC_N_W, LOGIC_N_L, "nmos")
    p_outer, p_inner, _ = strips(side, INV_X, P_Y, INV_P_W, INV_P_L, "pmos")
    column(gate, LOGIC_N_Y + LOGIC_N_W, P_Y)
    d.poly_contact(gate, own_y)
    d.via(1, gate, own_y)
    d.wire("Metal2", side * INV_X, own_y, -side * CROSS_X, own_y)
    stub(n_outer, LOGIC_N_Y + LOGIC_N_W / 2, SIDE_TIE_Y + TIE_H / 2)
    stub(p_outer, P_Y + INV_P_W, VDD_Y)

    # set or reset: buffer drains to the NOR's input a
    buffer_y = 21.45
    stub(n_inner, LOGIC_N_Y + LOGIC_N_W / 2, buffer_y)
    stub(p_inner, buffer_y, P_Y)
    a_gate = side * NOR_A_X
    d.wire("Metal1", a_gate, buffer_y, n_inner, buffer_y, 0.3)
    d.poly_contact(a_gate, buffer_y)

    # XL2 or XL1: NMOS side by side, PMOS in series through p1
    a_left, a_right, _ = device("nmos", side * NOR_A_X, LOGIC_N_Y, LOGIC_N_W, LOGIC_N_L)
    b_left, b_right, _ = device("nmos", side * NOR_B_X, LOGIC_N_Y, LOGIC_N_W, LOGIC_N_L)
    a_out, a_vss = (a_left, a_right) if side < 0 else (a_right, a_left)
    b_vss, b_out = (b_left, b_right) if side < 0 else (b_right, b_left)
    for x in (a_vss, b_vss):
        stub(x, LOGIC_N_Y + LOGIC_N_W / 2, SIDE_TIE_Y + TIE_H / 2)
    d.box("Metal1", min(a_out, b_out) - 0.08, LOGIC_N_Y, max(a_out, b_out) + 0.08, LOGIC_N_Y + LOGIC_N_W)
    pa_left, pa_right, _ = device("pmos", side * NOR_A_X, P_Y, NOR_P_W, NOR_P_L)
    pb_left, pb_right, _ = device("pmos", side * NOR_B_X, P_Y, NOR_P_W, NOR_P_L)
    pa_p1, pa_vdd = (pa_left, pa_right) if side < 0 else (pa_right, pa_left)
    pb_out, pb_p1 = (pb_left, pb_right) if side < 0 else (pb_right, pb_left)
    stub(pa_vdd, P_Y + NOR_P_W, VDD_Y)
    d.box("Metal1", min(pa_p1, pb_p1) - 0.08, P_Y + 0.35, max(pa_p1, pb_p1) + 0.08, P_Y + 0.65)
    column(side * NOR_A_X, LOGIC_N_Y + LOGIC_N_W, P_Y)
    column(side * NOR_B_X, LOGIC_N_Y + LOGIC_N_W, P_Y)

    # outn or outp: NMOS drains up, over to the PMOS drain
    out_x = (a_out + b_out) / 2
    out_join_y = 21.45
    stub(out_x, LOGIC_N_Y + LOGIC_N_W / 2, out_join_y, 0.2)
    d.wire("Metal1", pb_out, out_join_y, out_x, out_join_y, 0.3)
    stub(pb_out, out_join_y, P_Y)

    # across the axis to the other NOR's input b, Metal3 down and Metal4 over
    out_y = OUT_Y[side]
    cross_x = -side * NOR_B_X
    d.stack(out_x, 19.0, 1, 3)
    d.wire("Metal3", out_x, 19.0, out_x, out_y)
    d.via(3, out_x, out_y)
    d.wire("Metal4", out_x, out_y, cross_x, out_y)
    d.via(3, cross_x, out_y)
    d.wire("Metal3", cross_x, out_y, cross_x, 20.6)
    d.poly_contact(cross_x, 20.6)
    d.stack(cross_x, 20.6, 1, 3)
    d.label("Metal4", "outn" if side < 0 else "outp", out_x, out_y)



# ----------------------------------------------------------------------------
# Neutralising capacitors over the pair
# ----------------------------------------------------------------------------
# XCN1 joins inn to dn and XCN2 inp to dp. The bottom plate lands on the
# drain's near track, and the top plate reaches its gate line through a
# Metal5 island beside the plate.
def neutral(side):
    centre = side * NEUTRAL_X
    d.place("cmim", centre - NEUTRAL_W / 2, NEUTRAL_Y, w=um(NEUTRAL_W), l=um(NEUTRAL_W))
    d.stack(side * 14.3, NEAR_Y, 2, 5)
    gate_y = inn_y if side < 0 else inp_y
    via_x, island_x = side * 19.9, side * 18.5
    d.box("TopMetal1", centre, gate_y - 1.0, via_x + side * 0.7, gate_y + 1.0)
    d.box("TopVia1", via_x - 0.21, gate_y - 0.21, via_x + 0.21, gate_y + 0.21)
    d.box("Metal5", side * 17.9, gate_y - 1.0, side * 20.6, gate_y + 1.0)
    d.stack(island_x, gate_y, 2, 5)


for side in (-1, 1):
    half(side)
    neutral(side)

# clk gates of the precharge row
for gx in precharge_gates:
    d.box("GatPoly", gx - PRE_L / 2, P_Y + PRE_W, gx + PRE_L / 2, CLK_Y)
    d.poly_contact(gx, CLK_Y)
    d.via(1, gx, CLK_Y)
d.wire("Metal2", min(precharge_gates), CLK_Y, max(precharge_gates), CLK_Y)

# ----------------------------------------------------------------------------
# vdd rail, well ties and the well
# ----------------------------------------------------------------------------
d.wire("Metal1", -LOGIC_W + 0.5, VDD_Y, LOGIC_W - 0.5, VDD_Y, 0.6)
d.label("Metal1", "vdd", 0.0, VDD_Y)
for x in (-20.5, -10.8, -2.0, 1.0, 9.8, 19.5):
    d.place("ntap1", x, NTAP_Y, w=um(1.0), l=um(1.2))
    d.box("Metal1", x + 0.1, VDD_Y, x + 0.9, NTAP_Y + 0.6)
d.box("NWell", -LOGIC_W, P_Y - 0.31, LOGIC_W, NTAP_Y + 1.2 + 0.31)

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
# The picture is generated for the documents.
out = globals().get("out") or "build/gds/comparator.gds"
d.write(out, globals().get("png"), (640, 300))
print(f"comparator: {d.top.dbbox().width():.1f} x {d.top.dbbox().height():.1f} um")
