# ----------------------------------------------------------------------------
# replica.py : drawing of the calibration replica and its divider
# ----------------------------------------------------------------------------
# Run by make layout, with KLAYOUT_PATH set to the kit's klayout folder. It
# also writes doc/replica_layout.png, a generated picture that is committed.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import pya

from drawing import LAYERS, Drawing, um
from gm_cell import CELL_W, PAIR_X, TAIL_L, TIE_H, TOP_TIE_Y, gm_cell, pair_pitch

# ----------------------------------------------------------------------------
# Sizes (um), as in cells/replica.spice
# ----------------------------------------------------------------------------
CAP_SIDE     = 11.21    # the core's cap_cmim unit
CA_UNITS     = 56
CI_UNITS     = 6
CAP_ROWS     = 8        # active array, without the dummy ring
CAP_COLUMNS  = 16
DIVIDER      = 720      # rppd units from vss to top
UNIT_W       = 2.0      # replica_r1
UNIT_L       = 1.33
RS_W         = 1.0      # XRS
RS_L         = 18.6
TAPS         = {"vn": 556, "cm": 560, "vp": 564, "rlo": 576, "rmid": 612, "rstep": 702, "top": 720}
CI_TAP       = "rstep"

# ----------------------------------------------------------------------------
# Drawing choices
# ----------------------------------------------------------------------------
ROW_GAP        = 5.3    # between capacitor rows, holds one top-plate channel
COLUMN_GAP     = 2.0    # wide Metal5 space where CI's bottom plate is cut out
BUS_WIDTH      = 2.0    # TopMetal1 channels, buses and tabs
BALANCE_STUBS  = (250.0, 140.0)  # out_b lines above and below the array
UNITS_PER_ROW  = 80     # divider, plus a dummy at each row end
UNIT_PITCH     = 3.0
UNIT_ROW_PITCH = 3.4
LANE_PITCH     = 0.8    # Metal3 tracks of the channel
BAND_X         = 45.0   # first device of the switch and gate band
NMOS_Y         = 1.6
NTAP_Y         = 5.6
PMOS_Y         = 7.6
CHANNEL_Y      = 33.0   # first track, above the gm cell's top tie

d = Drawing("replica")
lanes = []              # (net, layer, x, y): vertical wires that end on their net's track

# ----------------------------------------------------------------------------
# gm cell
# ----------------------------------------------------------------------------
gm = gm_cell(d, 0.0)

# gm_cell() ties the tail switch's gate to vdd, as the core needs. Here the
# switch follows en, so the via stack onto the vdd line is taken out again
# and the Metal3 strap goes on up to the channel.
switch_x = gm["vdd_switch"][0]
vdd_y = gm["vdd_y"]
for name in ("Via1", "Via2", "Metal2"):
    layer = d.layout.layer(*LAYERS[name])
    probe = pya.DBox(switch_x - 0.3, vdd_y - 0.3, switch_x + 0.3, vdd_y + 0.3)
    for shape in list(d.top.shapes(layer).each_overlapping(probe)):
        d.top.shapes(layer).erase(shape)
d.wire("Metal3", switch_x, vdd_y, switch_x, CHANNEL_Y - 1.0)
d.via(3, switch_x, CHANNEL_Y - 1.0)
lanes.append(("en", "Metal4", switch_x, CHANNEL_Y - 1.0))

# out: pair D_B to mirror side B, then up
d.wire("Metal3", gm["out_x"], gm["out_y"], gm["out_x"], CHANNEL_Y - 1.0)
d.via(3, gm["out_x"], CHANNEL_Y - 1.0)
lanes.append(("out", "Metal4", gm["out_x"], CHANNEL_Y - 1.0))

# inputs: gp on the A gates, gn on the B gates
d.stack(gm["inp"][0], gm["inp"][1], 2, 4)
lanes.append(("gp", "Metal4", *gm["inp"]))
gn_x = gm["inn"][0] + pair_pitch
d.stack(gn_x, gm["inn_y"], 2, 4)
lanes.append(("gn", "Metal4", gn_x, gm["inn_y"]))

# vdd line, and vbn on the tail gates
d.box("Metal1", gm["vdd_x"][0], vdd_y - 0.3, gm["vdd_x"][1], vdd_y + 0.3)
d.stack(gm["vdd_x"][1] - 5.0, vdd_y, 1, 4)
lanes.append(("vdd", "Metal4", gm["vdd_x"][1] - 5.0, vdd_y))
tail_gate = PAIR_X + 0.34 + TAIL_L / 2
d.wire("Metal2", tail_gate, gm["vbn_y"], tail_gate + TAIL_L + 0.38, gm["vbn_y"])
d.label("Metal2", "vbn", tail_gate, gm["vbn_y"])

# ----------------------------------------------------------------------------
# Switches and gates
# ----------------------------------------------------------------------------
# Every device has its own columns, so the Metal2 lanes of its terminals
# never meet another's on the way up to the channel.
INV   = [("nmos", 0.3, 2.0, "vss", "a", "y"), ("pmos", 0.5, 1.0, "vdd", "a", "y")]
NOR2  = [("nmos", 0.3, 2.0, "vss", "a", "y"), ("nmos", 0.3, 2.0, "vss", "b", "y"),
         ("pmos", 1.0, 1.0, "vdd", "a", "p1"), ("pmos", 1.0, 1.0, "p1", "b", "y")]
NOR3  = [("nmos", 0.3, 2.0, "vss", "a", "y"), ("nmos", 0.3, 2.0, "vss", "b", "y"),
         ("nmos", 0.3, 2.0, "vss", "c", "y"),
         ("pmos", 1.5, 1.0, "vdd", "a", "p1"), ("pmos", 1.5, 1.0, "p1", "b", "p2"),
         ("pmos", 1.5, 1.0, "p2", "c", "y")]
TG    = [("nmos", 1.0, 0.13, "a", "on", "b"), ("pmos", 2.0, 0.13, "a", "off", "b")]
TGW   = [("nmos", 2.0, 0.13, "a", "on", "b"), ("pmos", 4.0, 0.13, "a", "off", "b")]

GATES = [
    ("XI1", INV,  {"a": "pd", "y": "en"}),
    ("XI2", INV,  {"a": "rst", "y": "rst_b"}),
    ("XI3", INV,  {"a": "inta", "y": "inta_b"}),
    ("XI4", INV,  {"a": "intb", "y": "intb_b"}),
    ("XG1", NOR2, {"a": "inta", "b": "intb", "y": "short"}),
    ("XI5", INV,  {"a": "short", "y": "short_b"}),
    ("XG2", NOR3, {"a": "rst", "b": "inta", "c": "intb", "y": "park"}),
    ("XI6", INV,  {"a": "park", "y": "park_b"}),
    ("XG3", NOR3, {"a": "rst", "b": "inta", "c": "join", "y": "free_cal"}),
    ("XI7", INV,  {"a": "free_cal", "y": "hold_cal"}),
    ("XG4", NOR2, {"a": "rst", "b": "pd", "y": "clear_b"}),
    ("XI8", INV,  {"a": "clear_b", "y": "clear"}),
    ("XG5", NOR2, {"a": "hold_cal", "b": "pd", "y": "free"}),
    ("XI9", INV,  {"a": "free", "y": "hold"}),
    ("XS1", TG,   {"a": "cm", "b": "gp", "on": "short", "off": "short_b"}),
    ("XS2", TG,   {"a": "cm", "b": "gn", "on": "short", "off": "short_b"}),
    ("XS3", TG,   {"a": "vp", "b": "gp", "on": "inta", "off": "inta_b"}),
    ("XS4", TG,   {"a": "vn", "b": "gn", "on": "inta", "off": "inta_b"}),
    ("XS5", TG,   {"a": "vn", "b": "gp", "on": "intb", "off": "intb_b"}),
    ("XS6", TG,   {"a": "vp", "b": "gn", "on": "intb", "off": "intb_b"}),
    ("XS7", TGW,  {"a": "out", "b": "rlo", "on": "rst", "off": "rst_b"}),
    ("XS8", TGW,  {"a": "out", "b": "rm", "on": "park", "off": "park_b"}),
    ("XS11", TGW, {"a": "out_a", "b": "rlo", "on": "clear", "off": "clear_b"}),
    ("XS9", TG,   {"a": "out", "b": "out_a", "on": "inta", "off": "inta_b"}),
    ("XS10", TG,  {"a": "out", "b": "out_b", "on": "intb", "off": "intb_b"}),
    ("XS12", TGW, {"a": "out_b", "b": "rm", "on": "hold", "off": "free"}),
    ("XS13", TGW, {"a": "ci", "b": CI_TAP, "on": "hold_cal", "off": "free_cal"}),
    ("XS14", TGW, {"a": "ci", "b": "vss", "on": "free_cal", "off": "hold_cal"}),
    ("XMS", [("pmos", 10.0, 0.13, "d", "g", "s")], {"d": "top", "g": "pd", "s": "vref"}),
]

RAILS = {"nmos": "vss", "pmos": "vdd"}


def device(kind, x, width, length, left, gate, right):
    """One finger at x, gate contact above. Returns the x of both strips."""
    y0 = NMOS_Y if kind == "nmos" else PMOS_Y
    d.place(kind, x, y0, w=um(width), l=um(length), ng=1)
    top = y0 + width
    strips = (x + 0.15, x + length + 0.53)
    gate_x = x + 0.34 + length / 2
    contact_y = top + 0.45
    half = min(0.15, length / 2)
    d.box("GatPoly", gate_x - half, top, gate_x + half, contact_y)
    d.poly_contact(gate_x, contact_y)
    if length < 0.5:
        # too short for a lane between the strips: the gate lane runs left
        lane_x = x - 0.45
        d.box("Metal1", lane_x - 0.15, contact_y - 0.15, gate_x + 0.15, contact_y + 0.15)
    else:
        lane_x = gate_x
    d.via(1, lane_x, contact_y)
    lanes.append((gate, "Metal2", lane_x, contact_y))
    rail_y = TIE_H / 2 if kind == "nmos" else NTAP_Y + 0.5
    for strip, net in zip(strips, (left, right)):
        if net == RAILS[kind]:
            d.wire("Metal1", strip, rail_y, strip, y0 + 0.3, 0.16)
        elif net is not None:
            d.via(1, strip, top - 0.15)
            lanes.append((net, "Metal2", strip, top - 0.15))
    return strips


x = BAND_X
for name, devices, pins in GATES:
    local = {}
    for kind, width, length, left, gate, right in devices:
        nets = []
        for pin in (left, gate, right):
            if pin in ("vss", "vdd"):
                nets.append(pin)
            elif pin in ("p1", "p2"):
                nets.append(None)
            else:
                nets.append(pins[pin])
        if length < 0.5:
            x += 0.45
        strips = device(kind, x, width, length, *nets)
        # series PMOS: drain of one to source of the next, below the row
        if left in local:
            d.box("Metal1", local.pop(left) - 0.08, PMOS_Y - 0.45, strips[0] + 0.08, PMOS_Y + 0.15)
        if right in ("p1", "p2"):
            local[right] = strips[1]
        x = strips[1] + 0.8
band_end = x + 1.0

# substrate ties, the well strip and the band's rails
d.place("ptap1", -1.6, 0.0, w=um(band_end + 1.6), l=um(TIE_H))
d.place("ptap1", -1.6, TOP_TIE_Y, w=um(CELL_W + 3.2), l=um(TIE_H))
for tie_x in (-1.2, CELL_W + 1.2):
    d.wire("Metal1", tie_x, TIE_H / 2, tie_x, TOP_TIE_Y + TIE_H / 2, 0.6)
d.place("ntap1", BAND_X - 2.0, NTAP_Y, w=um(band_end - BAND_X + 2.0), l=um(1.0))
d.box("NWell", BAND_X - 2.3, NTAP_Y - 0.4, band_end + 0.3, PMOS_Y + 10.0 + 1.0)
d.box("pSD", BAND_X - 0.5, PMOS_Y - 0.3, band_end - 0.5, PMOS_Y + 10.0 + 0.3)
d.via(1, BAND_X - 2.6, TIE_H / 2)
lanes.append(("vss", "Metal2", BAND_X - 2.6, TIE_H / 2))
d.via(1, BAND_X - 1.5, NTAP_Y + 0.5)
lanes.append(("vdd", "Metal2", BAND_X - 1.5, NTAP_Y + 0.5))

# ----------------------------------------------------------------------------
# Divider
# ----------------------------------------------------------------------------
# One string of identical units in rows of 80, serpentine, from vss in the
# top row to top in the bottom row, beside the channel. Each row ends in a
# dummy on vss. Unit j of a row enters at its upper head when j is even.
rows = DIVIDER // UNITS_PER_ROW
if rows * UNITS_PER_ROW != DIVIDER:
    sys.exit(f"{DIVIDER} units do not fill rows of {UNITS_PER_ROW}")
track_count = 40
divider_x = 5.0
divider_bottom = CHANNEL_Y + track_count * LANE_PITCH + 3.0
row_y = [divider_bottom + 0.61 + (rows - 1 - row) * UNIT_ROW_PITCH for row in range(rows)]
divider_top = row_y[0] + 1.94
to_metal4_y = divider_bottom - 1.0
upper, lower = 1.61, -0.28       # head centres above a unit's origin


def column_x(column):
    return divider_x + column * UNIT_PITCH


def unit_column(row, j):
    return 1 + j if row % 2 == 0 else UNITS_PER_ROW - j


for row in range(rows):
    for column in range(UNITS_PER_ROW + 2):
        d.place("rppd", column_x(column), row_y[row], w=um(UNIT_W), l=um(UNIT_L), b="0")
    for j in range(UNITS_PER_ROW - 1):
        head = lower if j % 2 == 0 else upper
        a, b = sorted((unit_column(row, j), unit_column(row, j + 1)))
        d.box("Metal1", column_x(a) + 0.02, row_y[row] + head - 0.15, column_x(b) + 1.98, row_y[row] + head + 0.15)
    # row to row, from the last unit's upper head to the next row's first
    if row < rows - 1:
        column = unit_column(row, UNITS_PER_ROW - 1)
        link_x = column_x(column) + 0.4
        d.via(1, link_x, row_y[row] + upper)
        d.via(1, link_x, row_y[row + 1] + upper)
        d.wire("Metal2", link_x, row_y[row] + upper, link_x, row_y[row + 1] + upper, 0.2)

# dummies: both heads on a Metal1 bar along the outer side
for column, side in ((0, 0.02), (UNITS_PER_ROW + 1, 1.68)):
    bar_x = column_x(column) + side + 0.15
    d.box("Metal1", bar_x - 0.15, row_y[-1] + lower - 0.15, bar_x + 0.15, divider_top + 0.9)
    for row in range(rows):
        for head in (lower, upper):
            d.box("Metal1", column_x(column) + 0.02, row_y[row] + head - 0.15,
                  column_x(column) + 1.98, row_y[row] + head + 0.15)
    d.via(1, bar_x, divider_top + 0.7)
bar_left = column_x(0) + 0.17
bar_right = column_x(UNITS_PER_ROW + 1) + 1.83
d.wire("Metal2", bar_left, divider_top + 0.7, bar_right, divider_top + 0.7)

# the string's vss end: first unit's upper head to the left dummy
d.box("Metal1", column_x(0) + 0.02, row_y[0] + upper - 0.15, column_x(1) + 1.98, row_y[0] + upper + 0.15)


def boundary(units):
    """(row, column pair) of the link below unit `units`, or None at a row end."""
    row, j = divmod(units, UNITS_PER_ROW)
    if j == 0:
        return None
    return row, (unit_column(row, j - 1), unit_column(row, j)), (upper if (j - 1) % 2 else lower)


# taps: Metal2 down out of the string, Metal4 down to the channel
tap_lanes = {"vn": 0.5, "vp": 1.5, "rlo": 1.5, "rmid": 1.5, "top": 1.6, "cm": 0.4, "rstep": 0.5}
for net, units in TAPS.items():
    if units == DIVIDER:
        column = unit_column(rows - 1, UNITS_PER_ROW - 1)
        tap_x, tap_y = column_x(column) + tap_lanes[net], row_y[-1] + upper
    elif units % UNITS_PER_ROW == 0:
        row = units // UNITS_PER_ROW - 1
        tap_x = column_x(unit_column(row, UNITS_PER_ROW - 1)) + 0.4
        tap_y = row_y[row + 1] + upper
    else:
        row, (a, b), head = boundary(units)
        tap_x = column_x(min(a, b) if tap_lanes[net] < 1.0 else max(a, b)) + tap_lanes[net]
        tap_y = row_y[row] + head
    d.via(1, tap_x, tap_y)
    d.wire("Metal2", tap_x, tap_y, tap_x, to_metal4_y, 0.2)
    d.stack(tap_x, to_metal4_y, 2, 4)
    lanes.append((net, "Metal4", tap_x, to_metal4_y))

# XRS beside the string, rmid at its lower head
rs_x = column_x(UNITS_PER_ROW + 2) + 1.5
rs_y = divider_bottom + 0.61
d.place("rppd", rs_x, rs_y, w=um(RS_W), l=um(RS_L), b="0")
d.via(1, rs_x + 0.5, rs_y - 0.28)
d.wire("Metal2", rs_x + 0.5, rs_y - 0.28, rs_x + 0.5, to_metal4_y, 0.2)
d.stack(rs_x + 0.5, to_metal4_y, 2, 4)
lanes.append(("rmid", "Metal4", rs_x + 0.5, to_metal4_y))
rm_head = rs_y + RS_L + 0.28
d.box("Metal1", rs_x + 0.02, rm_head - 0.15, rs_x + 2.15, rm_head + 0.15)
d.via(1, rs_x + 2.0, rm_head)
d.wire("Metal2", rs_x + 2.0, rm_head, rs_x + 2.0, to_metal4_y, 0.2)
d.stack(rs_x + 2.0, to_metal4_y, 2, 4)
lanes.append(("rm", "Metal4", rs_x + 2.0, to_metal4_y))

# ----------------------------------------------------------------------------
# Capacitor array
# ----------------------------------------------------------------------------
# CA on the even squares and CB on the odd ones of a checkerboard, with CI
# and CIB in the two middle rows, each the other's point reflection, so
# every group's centroid is the array's centre. The four inner corners are
# dummies tied to the ring beside them.
pitch_x = CAP_SIDE + COLUMN_GAP
pitch_y = CAP_SIDE + ROW_GAP
grid_rows, grid_columns = CAP_ROWS + 2, CAP_COLUMNS + 2
landing_y = divider_top + 3.0
array_y = landing_y + 6.0
array_x = 8.0
array_w = (grid_columns - 1) * pitch_x + CAP_SIDE
array_h = (grid_rows - 1) * pitch_y + CAP_SIDE
half = BUS_WIDTH / 2
a_bus_x = array_x - 4.5 - half
b_bus_x = array_x + array_w + 4.5 + half


def assign():
    """Net of each active unit, (row, column) from the array's lower left."""
    nets = {}
    ci_row, first = CAP_ROWS // 2 - 1, (CAP_COLUMNS - CI_UNITS) // 2
    for row in range(CAP_ROWS):
        for column in range(CAP_COLUMNS):
            nets[(row, column)] = "out_a" if (row + column) % 2 == 0 else "out_b"
    for column in range(first, first + CI_UNITS):
        nets[(ci_row, column)] = "ci"
        nets[(CAP_ROWS - 1 - ci_row, CAP_COLUMNS - 1 - column)] = "cib"
    for corner in ((0, 0), (0, CAP_COLUMNS - 1), (CAP_ROWS - 1, 0), (CAP_ROWS - 1, CAP_COLUMNS - 1)):
        nets[corner] = "dummy"
    counts = {net: list(nets.values()).count(net) for net in ("out_a", "out_b", "ci", "cib")}
    if counts != {"out_a": CA_UNITS, "out_b": CA_UNITS, "ci": CI_UNITS, "cib": CI_UNITS}:
        sys.exit(f"the array holds {counts}")
    return nets


unit_nets = assign()
ci_grid_row = CAP_ROWS // 2
ci_first = (CAP_COLUMNS - CI_UNITS) // 2 + 1
ci_last = ci_first + CI_UNITS - 1

# Bottom plates join along each row and down both sides. CI's row is cut
# either side of CI, whose lower plates make a net of their own.
left, right = array_x - 3.0, array_x + array_w + 3.0
for row in range(grid_rows):
    uy = array_y + row * pitch_y
    y1 = uy - (3.0 if row == 0 else 0.6)
    y2 = uy + CAP_SIDE + (3.0 if row == grid_rows - 1 else 0.6)
    if row != ci_grid_row:
        d.box("Metal5", left, y1, right, y2)
        continue
    cut_left = array_x + ci_first * pitch_x - 0.6
    cut_right = array_x + ci_last * pitch_x + CAP_SIDE + 0.6
    d.box("Metal5", left, y1, cut_left - COLUMN_GAP + 1.2, y2)
    d.box("Metal5", cut_left, y1, cut_right, y2)
    d.box("Metal5", cut_right + COLUMN_GAP - 1.2, y1, right, y2)
d.box("Metal5", left, array_y, array_x - 0.6, array_y + array_h)
d.box("Metal5", array_x + array_w + 0.6, array_y, right, array_y + array_h)


def channel_y(index):
    """Centre of the channel below capacitor row index."""
    return array_y + index * pitch_y - ROW_GAP / 2


def tie_to_ring(cx, cy, direction):
    """Dummy top plate out to a pad on the bottom plate beside it."""
    reach = CAP_SIDE / 2 + 2.8
    px, py = cx + direction[0] * (reach - 1.0), cy + direction[1] * (reach - 1.0)
    d.box("TopMetal1", min(cx, px) - half, min(cy, py) - half, max(cx, px) + half, max(cy, py) + half)
    d.box("TopVia1", px - 0.21, py - 0.21, px + 0.21, py + 0.21)


for row in range(grid_rows):
    for column in range(grid_columns):
        ux, uy = array_x + column * pitch_x, array_y + row * pitch_y
        d.place("cmim", ux, uy, w=um(CAP_SIDE), l=um(CAP_SIDE))
        cx, cy = ux + CAP_SIDE / 2, uy + CAP_SIDE / 2
        active = 0 < row < grid_rows - 1 and 0 < column < grid_columns - 1
        net = unit_nets[(row - 1, column - 1)] if active else "dummy"
        if net in ("out_a", "out_b", "ci", "cib"):
            top_net = "out_a" if net in ("out_a", "ci") else "out_b"
            # Channels alternate out_a, out_b from the bottom, so every row has both.
            down = (top_net == "out_a") == (row % 2 == 1)
            edge = uy if down else uy + CAP_SIDE
            channel = channel_y(row if down else row + 1)
            d.box("TopMetal1", cx - half, channel, cx + half, edge + (1.0 if down else -1.0))
            continue
        if active:
            # inner corner: top plate across to the ring unit beside it
            side = -1 if column == 1 else 1
            d.box("TopMetal1", min(cx, cx + side * pitch_x) - half, cy - half,
                  max(cx, cx + side * pitch_x) + half, cy + half)
            continue
        if row == 0:
            direction = (0, -1)
        elif row == grid_rows - 1:
            direction = (0, 1)
        else:
            direction = (-1, 0) if column == 0 else (1, 0)
        tie_to_ring(cx, cy, direction)

for index in range(1, grid_rows):
    y = channel_y(index)
    if index % 2:
        d.box("TopMetal1", a_bus_x - half, y - half, array_x + array_w, y + half)
    else:
        d.box("TopMetal1", array_x, y - half, b_bus_x + half, y + half)

# Balance stub. out_a has the odd channels, one more than out_b, and both
# that border the ring. Lines of out_b above and below the ring trim
# CB's node total to CA's (balance bench). It runs clear of the ring's pads.
stub_top = array_y + array_h + 5.5
stub_bottom = array_y - 5.5
for y, length in zip((stub_top, stub_bottom), BALANCE_STUBS):
    d.box("TopMetal1", b_bus_x + half - length, y - half, b_bus_x + half, y + half)

# vertical buses down to their landings below the array
for net, bus_x in (("out_a", a_bus_x), ("out_b", b_bus_x)):
    d.box("TopMetal1", bus_x - half, landing_y - 1.5, bus_x + half,
          (stub_top if net == "out_b" else channel_y(grid_rows - 1)) + half)
    d.box("Metal5", bus_x - half, landing_y - 1.5, bus_x + half, landing_y + 1.5)
    for dy in (-0.7, 0.7):
        d.box("TopVia1", bus_x - 0.21, landing_y + dy - 0.21, bus_x + 0.21, landing_y + dy + 0.21)
        d.via(4, bus_x, landing_y + dy)
    d.wire("Metal4", bus_x, landing_y - 0.7, bus_x, landing_y + 0.7)
    lanes.append((net, "Metal4", bus_x, landing_y - 0.7))

# ci: CI's own bottom plates down to Metal4 under the array
ci_x = array_x + array_w / 2
ci_y = array_y + ci_grid_row * pitch_y + CAP_SIDE / 2
for dy in (-0.7, 0.7):
    d.via(4, ci_x, ci_y + dy)
d.wire("Metal4", ci_x, ci_y - 0.7, ci_x, ci_y + 0.7)
lanes.append(("ci", "Metal4", ci_x, ci_y - 0.7))

# vss: bottom plates and the divider's bar
vss_x = bar_left
d.stack(vss_x, divider_top + 0.7, 2, 4)
for dy in (0.0, 0.7):
    d.via(4, vss_x, array_y - 2.0 + dy)
d.wire("Metal4", vss_x, divider_top + 0.7, vss_x, array_y - 1.3)
lanes.append(("vss", "Metal4", vss_x, divider_top + 0.7))

# ----------------------------------------------------------------------------
# Channel
# ----------------------------------------------------------------------------
# One Metal3 track a net. Lanes from the band rise in Metal2, those from the
# gm cell, the divider and the array in Metal4, and each ends on its track.
# The cell's inputs take the lowest tracks, side by side between the two
# supplies, so that no signal couples into one input and not the other.
PORTS = ["vref", "rst", "inta", "join", "intb", "pd", "out_a", "out_b", "vdd", "vss"]
order = ["vdd", "gp", "gn", "vss"]
for net, *_ in lanes:
    if net not in order:
        order.append(net)
if len(order) > track_count:
    sys.exit(f"{len(order)} nets need more than {track_count} tracks")
track_y = {net: CHANNEL_Y + index * LANE_PITCH for index, net in enumerate(order)}

for layer in ("Metal2", "Metal4"):
    drawn = [(x, min(y, track_y[net]), max(y, track_y[net]), net) for net, lane_layer, x, y in lanes
             if lane_layer == layer]
    for i, (x1, low1, high1, net1) in enumerate(drawn):
        for x2, low2, high2, net2 in drawn[i + 1:]:
            if net1 != net2 and abs(x1 - x2) < (0.46 if layer == "Metal2" else 0.6) and low1 < high2 + 0.5 and low2 < high1 + 0.5:
                sys.exit(f"{layer} lanes of {net1} and {net2} meet at x = {x1:.2f}")

for net in order:
    xs = [x for lane_net, _, x, _ in lanes if lane_net == net]
    y = track_y[net]
    d.wire("Metal3", min(xs), y, max(max(xs), min(xs) + 0.5), y)
    if net in PORTS:
        d.label("Metal3", net, min(xs), y)
for net, layer, x, y in lanes:
    d.wire(layer, x, y, x, track_y[net], 0.2 if layer == "Metal2" else 0.3)
    d.via(2 if layer == "Metal2" else 3, x, track_y[net])

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
# The picture is generated for the documents.
out = globals().get("out") or "build/gds/replica.gds"
d.write(out, globals().get("png"), size=(480, 480))
print(f"replica: {d.top.dbbox().width():.1f} x {d.top.dbbox().height():.1f} um, "
      f"CA and CB {CA_UNITS} units, CI and CIB {CI_UNITS}, divider {DIVIDER} units, {len(order)} tracks")
