# ----------------------------------------------------------------------------
# gm_cell.py : drawing of one gm cell, shared by every drawn block
# ----------------------------------------------------------------------------
import sys

from drawing import strip_x, um

# ----------------------------------------------------------------------------
# Device sizes (um), as in cells/gm_cell.spice
# ----------------------------------------------------------------------------
PAIR_W      = 2.0      # XM1, XM2
PAIR_L      = 6.0
MIRROR_W    = 60.0     # XM3, XM4
MIRROR_L    = 1.0
SWITCH_W    = 1.0      # XM6
SWITCH_L    = 0.5
TAIL_W      = 10.0     # XM5A, XM5B, in series on one gate
TAIL_L      = 4.0

# ----------------------------------------------------------------------------
# Drawing choices
# ----------------------------------------------------------------------------
PAIR_SPLIT    = 2      # fingers per pair device, drawn A B B A
MIRROR_SPLIT  = 8      # fingers per mirror device, drains drawn A B B A A B B A

if MIRROR_SPLIT % 4 or PAIR_SPLIT != 2:
    sys.exit("the mirror is drawn in groups of A B B A drains, and the pair as A B B A fingers")


# ----------------------------------------------------------------------------
# One gm cell
# ----------------------------------------------------------------------------
# Rows from the bottom: substrate tie, tail and switch, pair with dummies,
# mirror in its well. Returns the points that the top level wires to.
TIE_H          = 0.8
TAIL_Y         = 2.5
PAIR_FW        = PAIR_W / PAIR_SPLIT
MIRROR_FW      = MIRROR_W / MIRROR_SPLIT
PAIR_Y         = TAIL_Y + TAIL_W + 2.8
MIRROR_Y       = PAIR_Y + PAIR_FW + 3.7
TOP_TIE_Y      = MIRROR_Y + MIRROR_FW + 2.5

pair_pitch     = PAIR_L + 0.38
pair_width     = 2 * PAIR_SPLIT * pair_pitch + 0.3
mirror_pitch   = MIRROR_L + 0.38
mirror_fingers = 2 * MIRROR_SPLIT + 2
mirror_width   = mirror_fingers * mirror_pitch + 0.3
PAIR_X         = PAIR_L + 0.68 + 0.5
CELL_W         = 2 * PAIR_X + pair_width


def gm_cell(d, x0):
    nets = {}

    # tail: XM5B and XM5A share the middle strip
    tail_pitch = TAIL_L + 0.38
    tx = x0 + PAIR_X
    d.place("nmos", tx, TAIL_Y, w=um(2 * TAIL_W), l=um(TAIL_L), ng=2)
    gate_y = TAIL_Y - 0.55
    for finger in range(2):
        gx = tx + 0.34 + finger * tail_pitch + TAIL_L / 2
        d.box("GatPoly", gx - 0.3, gate_y - 0.15, gx + 0.3, TAIL_Y)
        d.poly_contact(gx, gate_y)
        d.via(1, gx, gate_y)
    nets["vbn_y"] = gate_y
    source = tx + strip_x(tail_pitch, 0)
    d.wire("Metal1", source, TAIL_Y, source, TIE_H / 2, 0.16)

    # switch XM6, gate on vdd
    sx = tx + 2 * tail_pitch + 0.3 + 1.0
    d.place("nmos", sx, TAIL_Y, w=um(SWITCH_W), l=um(SWITCH_L), ng=1)
    tail_drain = tx + strip_x(tail_pitch, 2)
    switch_source = sx + 0.15
    switch_drain = sx + SWITCH_L + 0.38 + 0.15
    switch_gate = sx + 0.34 + SWITCH_L / 2
    d.box("Metal1", tail_drain - 0.08, TAIL_Y + 0.3, switch_source + 0.08, TAIL_Y + 0.6)
    contact_y = TAIL_Y + SWITCH_W + 0.55
    d.box("GatPoly", switch_gate - 0.15, TAIL_Y + SWITCH_W, switch_gate + 0.15, contact_y + 0.15)
    d.poly_contact(switch_gate, contact_y)
    d.stack(switch_gate - 0.3, contact_y, 1, 3)
    nets["vdd_switch"] = (switch_gate - 0.3, contact_y)

    # pair: strips D_A cs D_B cs D_A, gates A B B A
    px = x0 + PAIR_X
    d.place("nmos", px, PAIR_Y, w=um(PAIR_W * 2), l=um(PAIR_L), ng=2 * PAIR_SPLIT)
    strips = [px + strip_x(pair_pitch, index) for index in range(2 * PAIR_SPLIT + 1)]
    gates = [px + 0.34 + index * pair_pitch + PAIR_L / 2 for index in range(2 * PAIR_SPLIT)]
    below, above = PAIR_Y - 0.55, PAIR_Y + PAIR_FW + 0.55
    for index, gx in enumerate(gates):
        a_side = index in (0, 2 * PAIR_SPLIT - 1)
        y = below if a_side else above
        d.box("GatPoly", gx - 0.3, min(y, PAIR_Y) - 0.15 * a_side, gx + 0.3, max(y, PAIR_Y + PAIR_FW) + 0.15 * (not a_side))
        d.poly_contact(gx, y)
        d.via(1, gx, y)
    d.wire("Metal2", gates[0], below, gates[-1], below)
    d.wire("Metal2", gates[1], above, gates[2], above)
    nets["inp"] = (gates[0], below)
    nets["inn"] = (gates[1], above)
    nets["inn_y"] = above

    # cs strips down to a line below the A gates, and to the switch
    cs_y = PAIR_Y - 1.45
    for strip in (strips[1], strips[3]):
        d.wire("Metal1", strip, PAIR_Y, strip, cs_y, 0.16)
        d.via(1, strip, cs_y)
    d.wire("Metal2", strips[1], cs_y, strips[3], cs_y)
    d.wire("Metal1", switch_drain, TAIL_Y + SWITCH_W, switch_drain, cs_y, 0.16)
    d.via(1, switch_drain, cs_y)
    d.wire("Metal2", switch_drain, cs_y, strips[1], cs_y)

    # drains up: D_B to a pad, D_A to a line above it
    db_y = PAIR_Y + PAIR_FW + 1.3
    da_y = PAIR_Y + PAIR_FW + 2.0
    d.wire("Metal1", strips[2], PAIR_Y + PAIR_FW, strips[2], db_y, 0.16)
    d.stack(strips[2], db_y, 1, 3)
    for strip in (strips[0], strips[4]):
        d.wire("Metal1", strip, PAIR_Y + PAIR_FW, strip, da_y, 0.16)
        d.via(1, strip, da_y)
    d.wire("Metal2", strips[0], da_y, strips[4], da_y)
    nets["out_x"] = strips[2]
    nets["out_y"] = db_y

    # pair dummies, every terminal on vss
    for dx in (x0, x0 + PAIR_X + pair_width + 0.5):
        d.place("nmos", dx, PAIR_Y, w=um(PAIR_FW), l=um(PAIR_L), ng=1)
        gx = dx + 0.34 + PAIR_L / 2
        d.box("GatPoly", gx - 0.3, below - 0.15, gx + 0.3, PAIR_Y)
        d.poly_contact(gx, below)
        left, right = dx + 0.15, dx + PAIR_L + 0.38 + 0.15
        d.box("Metal1", left - 0.08, below - 0.15, right + 0.08, below + 0.15)
        for strip in (left, right):
            d.wire("Metal1", strip, PAIR_Y + PAIR_FW, strip, below, 0.16)
        d.wire("Metal1", left, below, left, TIE_H / 2, 0.16)

    # mirror: strips vdd vdd D vdd D ... D vdd vdd, end fingers are dummies
    mx = px + (pair_width - mirror_width) / 2
    d.place("pmos", mx, MIRROR_Y, w=um(MIRROR_FW * mirror_fingers), l=um(MIRROR_L), ng=mirror_fingers)
    strips = [mx + strip_x(mirror_pitch, index) for index in range(mirror_fingers + 1)]
    gates = [mx + 0.34 + index * mirror_pitch + MIRROR_L / 2 for index in range(mirror_fingers)]
    top_y = MIRROR_Y + MIRROR_FW
    vdd_y = top_y + 1.1
    nets["vdd_y"] = vdd_y
    nets["vdd_x"] = (mx - 2.3, mx + mirror_width + 2.3)
    sources = [0] + list(range(1, mirror_fingers, 2)) + [mirror_fingers]
    for index in sources:
        d.wire("Metal1", strips[index], top_y, strips[index], vdd_y, 0.16)
    for gx in (gates[0], gates[-1]):
        d.box("GatPoly", gx - 0.15, top_y, gx + 0.15, vdd_y + 0.15)
        d.poly_contact(gx, vdd_y)

    # mirror gate bar, and the drains of each side on their own line
    bar_y = MIRROR_Y - 0.55
    first, last = gates[1] - MIRROR_L / 2, gates[-2] + MIRROR_L / 2
    for gx in gates[1:-1]:
        d.box("GatPoly", gx - MIRROR_L / 2, bar_y, gx + MIRROR_L / 2, MIRROR_Y)
    d.box("GatPoly", first, bar_y - 0.2, last, bar_y + 0.2)
    for gx in gates[1:-1:2]:
        d.box("Cont", gx - 0.08, bar_y - 0.08, gx + 0.08, bar_y + 0.08)
    d.box("Metal1", first, bar_y - 0.17, last, bar_y + 0.17)
    side_a_y = MIRROR_Y + 0.3 * MIRROR_FW
    side_b_y = MIRROR_Y + 0.7 * MIRROR_FW
    pattern = "ABBA" * (MIRROR_SPLIT // 4)
    drains = list(range(2, mirror_fingers - 1, 2))
    for side, index in zip(pattern, drains):
        d.via(1, strips[index], side_a_y if side == "A" else side_b_y)
    d.wire("Metal2", strips[drains[0]], side_a_y, strips[drains[-1]], side_a_y)
    d.wire("Metal2", strips[drains[0]], side_b_y, strips[drains[-1]], side_b_y)

    # d1: pair D_A line, mirror gate bar and side A joined in Metal3
    d1_x = px + pair_pitch - 0.4
    d.via(2, d1_x, da_y)
    d.stack(d1_x, bar_y, 1, 3)
    d.via(2, d1_x, side_a_y)
    d.wire("Metal3", d1_x, da_y, d1_x, side_a_y)

    # out: pair D_B to mirror side B
    d.via(2, nets["out_x"], side_b_y)

    # well ties on both sides, and the well
    ties = (mx - 2.0, mx + mirror_width + 1.0)
    for nx in ties:
        d.place("ntap1", nx, MIRROR_Y, w=um(1.0), l=um(MIRROR_FW))
        d.wire("Metal1", nx + 0.5, top_y - 0.2, nx + 0.5, vdd_y, 0.6)
    d.box("NWell", ties[0] - 0.31, MIRROR_Y - 0.31, ties[1] + 1.31, top_y + 0.31)

    # switch gate up to vdd
    gate_x, gate_y = nets["vdd_switch"]
    d.stack(gate_x, vdd_y, 1, 3)
    d.wire("Metal3", gate_x, gate_y, gate_x, vdd_y)
    return nets
