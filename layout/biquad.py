# ----------------------------------------------------------------------------
# biquad.py : drawing of the biquad core from the kit's PCells
# ----------------------------------------------------------------------------
# Run by make layout, with KLAYOUT_PATH set to the kit's klayout folder. It
# also writes doc/biquad_layout.png, a generated picture that is committed.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from drawing import Drawing, um
from gm_cell import CELL_W, PAIR_L, PAIR_X, TAIL_L, TIE_H, TOP_TIE_Y, gm_cell

# ----------------------------------------------------------------------------
# Capacitor array (um), as in cells/biquad.spice
# ----------------------------------------------------------------------------
CAP_SIDE    = 11.21    # one cap_cmim unit, square
C1_UNITS    = 31
C2_UNITS    = 14
CAP_ROWS    = 5        # active array, without the dummy ring
CAP_COLUMNS = 9

# ----------------------------------------------------------------------------
# Drawing choices
# ----------------------------------------------------------------------------
CELL_GAP      = 3.0    # between the two gm cells
ROW_GAP       = 5.3    # between capacitor rows, holds one top-plate channel
COLUMN_GAP    = 1.7    # between capacitor columns, top plates may reach the MIM edge
BUS_WIDTH     = 2.0    # TopMetal1 channels, buses and tabs

d = Drawing("biquad")

cell_one = gm_cell(d, 0.0)
cell_two = gm_cell(d, CELL_W + CELL_GAP)
block_w = 2 * CELL_W + CELL_GAP

# ----------------------------------------------------------------------------
# Substrate ties and rails
# ----------------------------------------------------------------------------
d.place("ptap1", -1.6, 0.0, w=um(block_w + 3.2), l=um(TIE_H))
d.place("ptap1", -1.6, TOP_TIE_Y, w=um(block_w + 3.2), l=um(TIE_H))
for x in (-1.2, block_w + 1.2):
    d.wire("Metal1", x, TIE_H / 2, x, TOP_TIE_Y + TIE_H / 2, 0.6)
d.label("Metal1", "vss", 1.0, TIE_H / 2)
d.box("Metal1", cell_one["vdd_x"][0], cell_one["vdd_y"] - 0.3, cell_two["vdd_x"][1], cell_one["vdd_y"] + 0.3)
d.label("Metal1", "vdd", cell_one["vdd_x"][0] + 0.5, cell_one["vdd_y"])

# vbn: tail gates of both cells
d.wire("Metal2", PAIR_X + 0.34 + TAIL_L / 2, cell_one["vbn_y"],
     CELL_W + CELL_GAP + PAIR_X + 0.34 + 1.5 * TAIL_L + 0.38, cell_one["vbn_y"])
d.label("Metal2", "vbn", PAIR_X + 0.34 + TAIL_L / 2, cell_one["vbn_y"])

# in: gm1's A gates
d.label("Metal2", "in", *cell_one["inp"])

# x: B gates of both cells and gm2's output
d.wire("Metal2", cell_one["inn"][0], cell_one["inn_y"], cell_two["inn"][0] + PAIR_L + 0.38, cell_one["inn_y"])
d.via(2, cell_two["out_x"], cell_one["inn_y"])
d.label("Metal2", "x", *cell_one["inn"])

# m: gm1's output to gm2's A gates, in Metal4 under the pair
m_y = cell_two["inp"][1]
d.stack(cell_one["out_x"], m_y, 3, 4)
d.stack(cell_two["inp"][0], m_y, 2, 4)
d.wire("Metal4", cell_one["out_x"], m_y, cell_two["inp"][0], m_y)

# ----------------------------------------------------------------------------
# Capacitor array
# ----------------------------------------------------------------------------
# C1 and C2 are units of one array, placed point-symmetric about its centre
# so that both centroids coincide, with a ring of dummies tied to vss.
if C1_UNITS + C2_UNITS != CAP_ROWS * CAP_COLUMNS:
    sys.exit(f"{C1_UNITS} + {C2_UNITS} units do not fill a {CAP_ROWS} x {CAP_COLUMNS} array")
pitch_x = CAP_SIDE + COLUMN_GAP
pitch_y = CAP_SIDE + ROW_GAP
rows, columns = CAP_ROWS + 2, CAP_COLUMNS + 2
landing_y = TOP_TIE_Y + TIE_H + 2.5
array_y = landing_y + 6.0
array_x = 8.0
array_w = (columns - 1) * pitch_x + CAP_SIDE
array_h = (rows - 1) * pitch_y + CAP_SIDE


def assign():
    """Net of each active unit: C2 takes the centre and spread symmetric pairs."""
    centre = ((CAP_ROWS - 1) / 2, (CAP_COLUMNS - 1) / 2)
    cells = [(r, c) for r in range(CAP_ROWS) for c in range(CAP_COLUMNS)]
    pairs = sorted({tuple(sorted([(r, c), (2 * centre[0] - r, 2 * centre[1] - c)])) for r, c in cells
                    if (r, c) != centre}, key=lambda pair: (abs(pair[0][0] - centre[0]) + abs(pair[0][1] - centre[1]), pair))
    wanted, odd = divmod(C2_UNITS, 2)
    if odd and (CAP_ROWS * CAP_COLUMNS) % 2 == 0:
        sys.exit("an odd C2 count needs an array with a centre unit")
    chosen = {pairs[round((i + 0.5) * len(pairs) / wanted - 0.5)] for i in range(wanted)} if wanted else set()
    nets = {cell: "m" for cell in cells}
    for pair in chosen:
        for cell in pair:
            nets[(int(cell[0]), int(cell[1]))] = "x"
    if (CAP_ROWS * CAP_COLUMNS) % 2:
        nets[(int(centre[0]), int(centre[1]))] = "x" if odd else "m"
    return nets


unit_nets = assign()
# Bottom plates join along each row and down both sides. The row gaps are
# left open, so that the top-plate channels do not run over vss.
left, right = array_x - 3.0, array_x + array_w + 3.0
for row in range(rows):
    uy = array_y + row * pitch_y
    d.box("Metal5", left, uy - (3.0 if row == 0 else 0.6), right, uy + CAP_SIDE + (3.0 if row == rows - 1 else 0.6))
d.box("Metal5", left, array_y, array_x - 0.6, array_y + array_h)
d.box("Metal5", array_x + array_w + 0.6, array_y, right, array_y + array_h)
half = BUS_WIDTH / 2
m_bus_x = array_x - 4.5 - half
x_bus_x = array_x + array_w + 4.5 + half


def channel_y(index):
    """Centre of the channel below capacitor row index."""
    return array_y + index * pitch_y - ROW_GAP / 2


for row in range(rows):
    for column in range(columns):
        ux, uy = array_x + column * pitch_x, array_y + row * pitch_y
        d.place("cmim", ux, uy, w=um(CAP_SIDE), l=um(CAP_SIDE))
        cx, cy = ux + CAP_SIDE / 2, uy + CAP_SIDE / 2
        active = 0 < row < rows - 1 and 0 < column < columns - 1
        if active:
            net = unit_nets[(row - 1, column - 1)]
            # Channels alternate m, x from the bottom, so every row has both.
            down = (net == "m") == (row % 2 == 1)
            edge = uy if down else uy + CAP_SIDE
            channel = channel_y(row if down else row + 1)
            d.box("TopMetal1", cx - half, channel, cx + half, edge + (1.0 if down else -1.0))
            continue
        # dummy: top plate out to a pad and down to the bottom plate
        if row == 0:
            direction = (0, -1)
        elif row == rows - 1:
            direction = (0, 1)
        else:
            direction = (-1, 0) if column == 0 else (1, 0)
        reach = CAP_SIDE / 2 + 2.8
        px_, py_ = cx + direction[0] * (reach - 1.0), cy + direction[1] * (reach - 1.0)
        d.box("TopMetal1", min(cx, px_) - half, min(cy, py_) - half, max(cx, px_) + half, max(cy, py_) + half)
        d.box("TopVia1", px_ - 0.21, py_ - 0.21, px_ + 0.21, py_ + 0.21)

for index in range(1, rows):
    y = channel_y(index)
    if index % 2:
        d.box("TopMetal1", m_bus_x - half, y - half, array_x + array_w, y + half)
    else:
        d.box("TopMetal1", array_x, y - half, x_bus_x + half, y + half)

# vertical buses down to their landings below the array
for bus_x, first in ((m_bus_x, 1), (x_bus_x, 2)):
    d.box("TopMetal1", bus_x - half, landing_y - 1.5, bus_x + half, channel_y(rows - 1 - ((rows - 1 - first) % 2)) + half)
    d.box("Metal5", bus_x - half, landing_y - 1.5, bus_x + half, landing_y + 1.5)
    for dy in (-0.7, 0.7):
        d.box("TopVia1", bus_x - 0.21, landing_y + dy - 0.21, bus_x + 0.21, landing_y + dy + 0.21)
    for dy in (-0.7, 0.7):
        d.via(4, bus_x, landing_y + dy)
    d.wire("Metal4", bus_x, landing_y - 0.7, bus_x, landing_y + 0.7)

# m and x down to the cells
d.wire("Metal3", cell_one["out_x"], m_y, cell_one["out_x"], landing_y)
d.stack(cell_one["out_x"], landing_y, 3, 4)
d.wire("Metal4", cell_one["out_x"], landing_y, m_bus_x, landing_y)
d.wire("Metal3", cell_two["out_x"], cell_one["inn_y"], cell_two["out_x"], landing_y)
d.stack(cell_two["out_x"], landing_y, 3, 4)
d.wire("Metal4", cell_two["out_x"], landing_y, x_bus_x, landing_y)

# vss: top tie row up to the bottom plates
vss_x = CELL_W + CELL_GAP / 2
for dx in (-0.5, 0.5):
    d.stack(vss_x + dx, TOP_TIE_Y + TIE_H / 2, 1, 4)
    d.via(4, vss_x + dx, array_y - 2.0)
d.box("Metal4", vss_x - 0.8, TOP_TIE_Y + TIE_H / 2 - 0.3, vss_x + 0.8, array_y - 1.7)

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
# The picture is generated for the documents.
out = globals().get("out") or "build/gds/biquad.gds"
d.write(out, globals().get("png"))
print(f"biquad: {d.top.dbbox().width():.1f} x {d.top.dbbox().height():.1f} um, C1 {C1_UNITS} units, C2 {C2_UNITS} units")
