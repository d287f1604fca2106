# ----------------------------------------------------------------------------
# biquad.py : drawing of the biquad core from the kit's PCells
# ----------------------------------------------------------------------------
# Run by make layout, with KLAYOUT_PATH set to the kit's klayout folder. It
# also writes doc/biquad_layout.png, a generated picture that is committed.

import os
import sys

import pya

# ----------------------------------------------------------------------------
# Device sizes (um), as in cells/gm_cell.spice and cells/biquad.spice
# ----------------------------------------------------------------------------
PAIR_W      = 2.0      # XM1, XM2
PAIR_L      = 6.0
MIRROR_W    = 60.0     # XM3, XM4
MIRROR_L    = 1.0
SWITCH_W    = 1.0      # XM6
SWITCH_L    = 0.5
TAIL_W      = 10.0     # XM5A, XM5B, in series on one gate
TAIL_L      = 4.0

CAP_SIDE    = 11.21    # one cap_cmim unit, square
C1_UNITS    = 31
C2_UNITS    = 14
CAP_ROWS    = 5        # active array, without the dummy ring
CAP_COLUMNS = 9

# ----------------------------------------------------------------------------
# Drawing choices
# ----------------------------------------------------------------------------
PAIR_SPLIT    = 2      # fingers per pair device, drawn A B B A
MIRROR_SPLIT  = 8      # fingers per mirror device, drains drawn A B B A A B B A
CELL_GAP      = 3.0    # between the two gm cells
ROW_GAP       = 5.3    # between capacitor rows, holds one top-plate channel
COLUMN_GAP    = 1.7    # between capacitor columns, top plates may reach the MIM edge
BUS_WIDTH     = 2.0    # TopMetal1 channels, buses and tabs

if MIRROR_SPLIT % 4 or PAIR_SPLIT != 2:
    sys.exit("the mirror is drawn in groups of A B B A drains, and the pair as A B B A fingers")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "Metal1.text": (8, 25), "Metal2.text": (10, 25),
}

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("biquad")
library = pya.Library.library_by_name("SG13_dev")
if library is None:
    sys.exit("the kit's PCell library SG13_dev is not loaded: set KLAYOUT_PATH")


def um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[layer])).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(layer, text, x, y):
    top.shapes(layout.layer(*LAYERS[layer + ".text"])).insert(pya.DText(text, x, y))


def place(name, x, y, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    if cell is None:
        sys.exit(f"the PCell {name} could not be made with {params}")
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    return cell


# ----------------------------------------------------------------------------
# Wiring primitives
# ----------------------------------------------------------------------------
def via(lower, x, y, pad=0.3):
    """One 0.19 um via from Metal(lower) to Metal(lower + 1), with 0.05 um end caps."""
    names = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
    half = pad / 2
    box(names[lower - 1], x - half, y - half, x + half, y + half)
    box(f"Via{lower}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(names[lower], x - half, y - half, x + half, y + half)


def stack(x, y, lowest, highest):
    """Stacked vias. The pads meet the minimum metal area where nothing else lands."""
    for level in range(lowest, highest):
        via(level, x, y, 0.38)


def poly_contact(x, y):
    box("GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box("Metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def wire(layer, x1, y1, x2, y2, width=0.3):
    """A straight wire between two points on one axis."""
    half = width / 2
    box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def strip_x(pitch, index):
    """Centre of the index-th source or drain strip of a multi-finger PCell."""
    return 0.15 + index * pitch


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


def gm_cell(x0):
    nets = {}

    # tail: XM5B and XM5A share the middle strip
    tail_pitch = TAIL_L + 0.38
    tx = x0 + PAIR_X
    place("nmos", tx, TAIL_Y, w=um(2 * TAIL_W), l=um(TAIL_L), ng=2)
    gate_y = TAIL_Y - 0.55
    for finger in range(2):
        gx = tx + 0.34 + finger * tail_pitch + TAIL_L / 2
        box("GatPoly", gx - 0.3, gate_y - 0.15, gx + 0.3, TAIL_Y)
        poly_contact(gx, gate_y)
        via(1, gx, gate_y)
    nets["vbn_y"] = gate_y
    source = tx + strip_x(tail_pitch, 0)
    wire("Metal1", source, TAIL_Y, source, TIE_H / 2, 0.16)

    # switch XM6, gate on vdd
    sx = tx + 2 * tail_pitch + 0.3 + 1.0
    place("nmos", sx, TAIL_Y, w=um(SWITCH_W), l=um(SWITCH_L), ng=1)
    tail_drain = tx + strip_x(tail_pitch, 2)
    switch_source = sx + 0.15
    switch_drain = sx + SWITCH_L + 0.38 + 0.15
    switch_gate = sx + 0.34 + SWITCH_L / 2
    box("Metal1", tail_drain - 0.08, TAIL_Y + 0.3, switch_source + 0.08, TAIL_Y + 0.6)
    contact_y = TAIL_Y + SWITCH_W + 0.55
    box("GatPoly", switch_gate - 0.15, TAIL_Y + SWITCH_W, switch_gate + 0.15, contact_y + 0.15)
    poly_contact(switch_gate, contact_y)
    stack(switch_gate - 0.3, contact_y, 1, 3)
    nets["vdd_switch"] = (switch_gate - 0.3, contact_y)

    # pair: strips D_A cs D_B cs D_A, gates A B B A
    px = x0 + PAIR_X
    place("nmos", px, PAIR_Y, w=um(PAIR_W * 2), l=um(PAIR_L), ng=2 * PAIR_SPLIT)
    strips = [px + strip_x(pair_pitch, index) for index in range(2 * PAIR_SPLIT + 1)]
    gates = [px + 0.34 + index * pair_pitch + PAIR_L / 2 for index in range(2 * PAIR_SPLIT)]
    below, above = PAIR_Y - 0.55, PAIR_Y + PAIR_FW + 0.55
    for index, gx in enumerate(gates):
        a_side = index in (0, 2 * PAIR_SPLIT - 1)
        y = below if a_side else above
        box("GatPoly", gx - 0.3, min(y, PAIR_Y) - 0.15 * a_side, gx + 0.3, max(y, PAIR_Y + PAIR_FW) + 0.15 * (not a_side))
        poly_contact(gx, y)
        via(1, gx, y)
    wire("Metal2", gates[0], below, gates[-1], below)
    wire("Metal2", gates[1], above, gates[2], above)
    nets["inp"] = (gates[0], below)
    nets["inn"] = (gates[1], above)
    nets["inn_y"] = above

    # cs strips down to a line below the A gates, and to the switch
    cs_y = PAIR_Y - 1.45
    for strip in (strips[1], strips[3]):
        wire("Metal1", strip, PAIR_Y, strip, cs_y, 0.16)
        via(1, strip, cs_y)
    wire("Metal2", strips[1], cs_y, strips[3], cs_y)
    wire("Metal1", switch_drain, TAIL_Y + SWITCH_W, switch_drain, cs_y, 0.16)
    via(1, switch_drain, cs_y)
    wire("Metal2", switch_drain, cs_y, strips[1], cs_y)

    # drains up: D_B to a pad, D_A to a line above it
    db_y = PAIR_Y + PAIR_FW + 1.3
    da_y = PAIR_Y + PAIR_FW + 2.0
    wire("Metal1", strips[2], PAIR_Y + PAIR_FW, strips[2], db_y, 0.16)
    stack(strips[2], db_y, 1, 3)
    for strip in (strips[0], strips[4]):
        wire("Metal1", strip, PAIR_Y + PAIR_FW, strip, da_y, 0.16)
        via(1, strip, da_y)
    wire("Metal2", strips[0], da_y, strips[4], da_y)
    nets["out_x"] = strips[2]
    nets["out_y"] = db_y

    # pair dummies, every terminal on vss
    for dx in (x0, x0 + PAIR_X + pair_width + 0.5):
        place("nmos", dx, PAIR_Y, w=um(PAIR_FW), l=um(PAIR_L), ng=1)
        gx = dx + 0.34 + PAIR_L / 2
        box("GatPoly", gx - 0.3, below - 0.15, gx + 0.3, PAIR_Y)
        poly_contact(gx, below)
        left, right = dx + 0.15, dx + PAIR_L + 0.38 + 0.15
        box("Metal1", left - 0.08, below - 0.15, right + 0.08, below + 0.15)
        for strip in (left, right):
            wire("Metal1", strip, PAIR_Y + PAIR_FW, strip, below, 0.16)
        wire("Metal1", left, below, left, TIE_H / 2, 0.16)

    # mirror: strips vdd vdd D vdd D ... D vdd vdd, end fingers are dummies
    mx = px + (pair_width - mirror_width) / 2
    place("pmos", mx, MIRROR_Y, w=um(MIRROR_FW * mirror_fingers), l=um(MIRROR_L), ng=mirror_fingers)
    strips = [mx + strip_x(mirror_pitch, index) for index in range(mirror_fingers + 1)]
    gates = [mx + 0.34 + index * mirror_pitch + MIRROR_L / 2 for index in range(mirror_fingers)]
    top_y = MIRROR_Y + MIRROR_FW
    vdd_y = top_y + 1.1
    nets["vdd_y"] = vdd_y
    nets["vdd_x"] = (mx - 2.3, mx + mirror_width + 2.3)
    sources = [0] + list(range(1, mirror_fingers, 2)) + [mirror_fingers]
    for index in sources:
        wire("Metal1", strips[index], top_y, strips[index], vdd_y, 0.16)
    for gx in (gates[0], gates[-1]):
        box("GatPoly", gx - 0.15, top_y, gx + 0.15, vdd_y + 0.15)
        poly_contact(gx, vdd_y)

    # mirror gate bar, and the drains of each side on their own line
    bar_y = MIRROR_Y - 0.55
    first, last = gates[1] - MIRROR_L / 2, gates[-2] + MIRROR_L / 2
    for gx in gates[1:-1]:
        box("GatPoly", gx - MIRROR_L / 2, bar_y, gx + MIRROR_L / 2, MIRROR_Y)
    box("GatPoly", first, bar_y - 0.2, last, bar_y + 0.2)
    for gx in gates[1:-1:2]:
        box("Cont", gx - 0.08, bar_y - 0.08, gx + 0.08, bar_y + 0.08)
    box("Metal1", first, bar_y - 0.17, last, bar_y + 0.17)
    side_a_y = MIRROR_Y + 0.3 * MIRROR_FW
    side_b_y = MIRROR_Y + 0.7 * MIRROR_FW
    pattern = "ABBA" * (MIRROR_SPLIT // 4)
    drains = list(range(2, mirror_fingers - 1, 2))
    for side, index in zip(pattern, drains):
        via(1, strips[index], side_a_y if side == "A" else side_b_y)
    wire("Metal2", strips[drains[0]], side_a_y, strips[drains[-1]], side_a_y)
    wire("Metal2", strips[drains[0]], side_b_y, strips[drains[-1]], side_b_y)

    # d1: pair D_A line, mirror gate bar and side A joined in Metal3
    d1_x = px + pair_pitch - 0.4
    via(2, d1_x, da_y)
    stack(d1_x, bar_y, 1, 3)
    via(2, d1_x, side_a_y)
    wire("Metal3", d1_x, da_y, d1_x, side_a_y)

    # out: pair D_B to mirror side B
    via(2, nets["out_x"], side_b_y)

    # well ties on both sides, and the well
    ties = (mx - 2.0, mx + mirror_width + 1.0)
    for nx in ties:
        place("ntap1", nx, MIRROR_Y, w=um(1.0), l=um(MIRROR_FW))
        wire("Metal1", nx + 0.5, top_y - 0.2, nx + 0.5, vdd_y, 0.6)
    box("NWell", ties[0] - 0.31, MIRROR_Y - 0.31, ties[1] + 1.31, top_y + 0.31)

    # switch gate up to vdd
    gate_x, gate_y = nets["vdd_switch"]
    stack(gate_x, vdd_y, 1, 3)
    wire("Metal3", gate_x, gate_y, gate_x, vdd_y)
    return nets


cell_one = gm_cell(0.0)
cell_two = gm_cell(CELL_W + CELL_GAP)
block_w = 2 * CELL_W + CELL_GAP

# ----------------------------------------------------------------------------
# Substrate ties and rails
# ----------------------------------------------------------------------------
place("ptap1", -1.6, 0.0, w=um(block_w + 3.2), l=um(TIE_H))
place("ptap1", -1.6, TOP_TIE_Y, w=um(block_w + 3.2), l=um(TIE_H))
for x in (-1.2, block_w + 1.2):
    wire("Metal1", x, TIE_H / 2, x, TOP_TIE_Y + TIE_H / 2, 0.6)
label("Metal1", "vss", 1.0, TIE_H / 2)
box("Metal1", cell_one["vdd_x"][0], cell_one["vdd_y"] - 0.3, cell_two["vdd_x"][1], cell_one["vdd_y"] + 0.3)
label("Metal1", "vdd", cell_one["vdd_x"][0] + 0.5, cell_one["vdd_y"])

# vbn: tail gates of both cells
wire("Metal2", PAIR_X + 0.34 + TAIL_L / 2, cell_one["vbn_y"],
     CELL_W + CELL_GAP + PAIR_X + 0.34 + 1.5 * TAIL_L + 0.38, cell_one["vbn_y"])
label("Metal2", "vbn", PAIR_X + 0.34 + TAIL_L / 2, cell_one["vbn_y"])

# in: gm1's A gates
label("Metal2", "in", *cell_one["inp"])

# x: B gates of both cells and gm2's output
wire("Metal2", cell_one["inn"][0], cell_one["inn_y"], cell_two["inn"][0] + PAIR_L + 0.38, cell_one["inn_y"])
via(2, cell_two["out_x"], cell_one["inn_y"])
label("Metal2", "x", *cell_one["inn"])

# m: gm1's output to gm2's A gates, in Metal4 under the pair
m_y = cell_two["inp"][1]
stack(cell_one["out_x"], m_y, 3, 4)
stack(cell_two["inp"][0], m_y, 2, 4)
wire("Metal4", cell_one["out_x"], m_y, cell_two["inp"][0], m_y)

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
    box("Metal5", left, uy - (3.0 if row == 0 else 0.6), right, uy + CAP_SIDE + (3.0 if row == rows - 1 else 0.6))
box("Metal5", left, array_y, array_x - 0.6, array_y + array_h)
box("Metal5", array_x + array_w + 0.6, array_y, right, array_y + array_h)
half = BUS_WIDTH / 2
m_bus_x = array_x - 4.5 - half
x_bus_x = array_x + array_w + 4.5 + half


def channel_y(index):
    """Centre of the channel below capacitor row index."""
    return array_y + index * pitch_y - ROW_GAP / 2


for row in range(rows):
    for column in range(columns):
        ux, uy = array_x + column * pitch_x, array_y + row * pitch_y
        place("cmim", ux, uy, w=um(CAP_SIDE), l=um(CAP_SIDE))
        cx, cy = ux + CAP_SIDE / 2, uy + CAP_SIDE / 2
        active = 0 < row < rows - 1 and 0 < column < columns - 1
        if active:
            net = unit_nets[(row - 1, column - 1)]
            # Channels alternate m, x from the bottom, so every row has both.
            down = (net == "m") == (row % 2 == 1)
            edge = uy if down else uy + CAP_SIDE
            channel = channel_y(row if down else row + 1)
            box("TopMetal1", cx - half, channel, cx + half, edge + (1.0 if down else -1.0))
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
        box("TopMetal1", min(cx, px_) - half, min(cy, py_) - half, max(cx, px_) + half, max(cy, py_) + half)
        box("TopVia1", px_ - 0.21, py_ - 0.21, px_ + 0.21, py_ + 0.21)

for index in range(1, rows):
    y = channel_y(index)
    if index % 2:
        box("TopMetal1", m_bus_x - half, y - half, array_x + array_w, y + half)
    else:
        box("TopMetal1", array_x, y - half, x_bus_x + half, y + half)

# vertical buses down to their landings below the array
for bus_x, first in ((m_bus_x, 1), (x_bus_x, 2)):
    box("TopMetal1", bus_x - half, landing_y - 1.5, bus_x + half, channel_y(rows - 1 - ((rows - 1 - first) % 2)) + half)
    box("Metal5", bus_x - half, landing_y - 1.5, bus_x + half, landing_y + 1.5)
    for dy in (-0.7, 0.7):
        box("TopVia1", bus_x - 0.21, landing_y + dy - 0.21, bus_x + 0.21, landing_y + dy + 0.21)
    for dy in (-0.7, 0.7):
        via(4, bus_x, landing_y + dy)
    wire("Metal4", bus_x, landing_y - 0.7, bus_x, landing_y + 0.7)

# m and x down to the cells
wire("Metal3", cell_one["out_x"], m_y, cell_one["out_x"], landing_y)
stack(cell_one["out_x"], landing_y, 3, 4)
wire("Metal4", cell_one["out_x"], landing_y, m_bus_x, landing_y)
wire("Metal3", cell_two["out_x"], cell_one["inn_y"], cell_two["out_x"], landing_y)
stack(cell_two["out_x"], landing_y, 3, 4)
wire("Metal4", cell_two["out_x"], landing_y, x_bus_x, landing_y)

# vss: top tie row up to the bottom plates
vss_x = CELL_W + CELL_GAP / 2
for dx in (-0.5, 0.5):
    stack(vss_x + dx, TOP_TIE_Y + TIE_H / 2, 1, 4)
    via(4, vss_x + dx, array_y - 2.0)
box("Metal4", vss_x - 0.8, TOP_TIE_Y + TIE_H / 2 - 0.3, vss_x + 0.8, array_y - 1.7)

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
out = globals().get("out") or "build/gds/biquad.gds"
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
layout.write(out)
print(f"biquad: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um, C1 {C1_UNITS} units, C2 {C2_UNITS} units")

# generated picture for the documents
png = globals().get("png")
if png:
    view = pya.LayoutView()
    view.load_layout(out, "sg13g2")
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(png, 640, 540)
