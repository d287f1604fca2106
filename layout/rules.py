# ----------------------------------------------------------------------------
# rules.py : latch-up tie distance and wide-metal spacing check
# ----------------------------------------------------------------------------
import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

# ----------------------------------------------------------------------------
# Rules (um)
# ----------------------------------------------------------------------------
TIE_REACH = 20.0

# layer, wider than, parallel run above, space
WIDE_RULES = [
    ("Metal1",    0.30,  1.0, 0.22),
    ("Metal1",    10.0, 10.0, 0.60),
    ("Metal2",    0.39,  1.0, 0.24),
    ("Metal2",    10.0, 10.0, 0.60),
    ("Metal3",    0.39,  1.0, 0.24),
    ("Metal3",    10.0, 10.0, 0.60),
    ("Metal4",    0.39,  1.0, 0.24),
    ("Metal4",    10.0, 10.0, 0.60),
    ("Metal5",    0.39,  1.0, 0.24),
    ("Metal5",    10.0, 10.0, 0.60),
    ("TopMetal2", 5.0,  50.0, 5.00),
]

NEEDED = ["Activ", "pSD", "NWell", "Cont", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]
CIRCLE_POINTS = 64


class LayoutError(Exception):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
def kit_layer_map():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set, so the kit's layer map cannot be found")
    return os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def read_layer_map(path):
    """{name: (layer, datatype)} of the drawing purposes in a KLayout layer properties file."""
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise LayoutError(f"cannot read the layer map {path}: {error}") from None
    found = {}
    for entry in tree.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if not name or not source or not name.endswith(".drawing"):
            continue
        numbers = source.split("@")[0].strip().split("/")
        try:
            found[name[: -len(".drawing")]] = (int(numbers[0]), int(numbers[1]))
        except (ValueError, IndexError):
            raise LayoutError(f"{path}: the source '{source}' of {name} is no layer/datatype pair") from None
    missing = [name for name in NEEDED if name not in found]
    if missing:
        raise LayoutError(f"{path} has no drawing layer for {', '.join(missing)}")
    return found


def read_layout(path, top_name=None):
    if not os.path.isfile(path):
        raise LayoutError(f"there is no layout {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}") from None
    tops = layout.top_cells()
    if top_name:
        if not layout.has_cell(top_name):
            raise LayoutError(f"{path} has no cell {top_name}")
        top = layout.cell(top_name)
    elif len(tops) == 1:
        top = tops[0]
    else:
        raise LayoutError(f"{path} has {len(tops)} top cells; name one with --top")
    if top.bbox().empty():
        raise LayoutError(f"the cell {top.name} of {path} holds no shapes")
    return layout, top


def region(layout, top, number):
    index = layout.find_layer(*number)
    found = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
    return found.merged()


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------
def circle(radius_dbu):
    """A polygon inscribed in a circle, so that its reach never exceeds the radius."""
    angles = [2 * math.pi * k / CIRCLE_POINTS for k in range(CIRCLE_POINTS)]
    return db.Polygon([db.Point(int(radius_dbu * math.cos(a)), int(radius_dbu * math.sin(a))) for a in angles])


def latchup(layout, top, layers):
    """N+ areas outside the well that lie farther than TIE_REACH from every substrate tie."""
    active = region(layout, top, layers["Activ"])
    implant = region(layout, top, layers["pSD"])
    well = region(layout, top, layers["NWell"])
    n_plus = active - implant - well
    ties = ((active & implant) - well).interacting(region(layout, top, layers["Cont"]))
    if n_plus.is_empty():
        return []
    reach = int(round(TIE_REACH / layout.dbu))
    covered = db.Region()
    kernel = circle(reach)
    for tie in ties.each():
        covered.insert(tie.minkowski_sum(kernel, False))
    far = n_plus - covered.merged()
    return [("LU.b", f"N+ area {box.width() * layout.dbu:.3f} x {box.height() * layout.dbu:.3f} um at "
             f"({box.left * layout.dbu:.3f}, {box.bottom * layout.dbu:.3f}) lies over {TIE_REACH:g} um from a substrate tie")
            for box in (polygon.bbox() for polygon in far.each())]


# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------
def overlap(segment, edge):
    """Length over which a segment runs beside an edge, measured along the edge."""
    dx, dy = edge.dx(), edge.dy()
    length = math.hypot(dx, dy)
    if length == 0:
        return 0.0
    along = [((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / length for point in (segment.p1, segment.p2)]
    return max(0.0, min(max(along), length) - max(min(along), 0.0))


def wide_spacing(layout, top, layers, name, wider, run, space):
    """Spacing under `space` beside a part wider than `wider`, over a run above `run`."""
    metal = region(layout, top, layers[name])
    if metal.is_empty():
        return []
    half = int(round(wider / 2 / layout.dbu))
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []

    # Every close pair first, then only those where one side borders a wide part.
    run_dbu = int(round(run / layout.dbu))
    pairs = metal.space_check(int(round(space / layout.dbu)), metrics=db.Region.Projection, min_projection=run_dbu + 1)
    borders = wide.edges()
    found = []
    for pair in pairs.each():
        beside = 0.0
        for own, other in ((pair.first, pair.second), (pair.second, pair.first)):
            for segment in (db.Edges([own]) & borders).each():
                beside = max(beside, overlap(segment, other))
        if beside <= run_dbu:
            continue
        centre = pair.bbox().center()
        found.append((f"{name} wide space", f"{pair.distance() * layout.dbu:.3f} um beside a line wider than {wider:g} um "
                      f"over {beside * layout.dbu:.3f} um at ({centre.x * layout.dbu:.3f}, {centre.y * layout.dbu:.3f}), "
                      f"where {space:g} um is needed"))
    return found


def check(path, top_name=None, map_path=None):
    layers = read_layer_map(map_path or kit_layer_map())
    layout, top = read_layout(path, top_name)
    found = latchup(layout, top, layers)
    for rule in WIDE_RULES:
        found += wide_spacing(layout, top, layers, *rule)
    return top.name, found


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing of one layout")
    parser.add_argument("layout")
    parser.add_argument("--top")
    parser.add_argument("--layers", help="KLayout layer properties file (default: the kit's)")
    args = parser.parse_args(argv)
    try:
        name, found = check(args.layout, args.top, args.layers)
    except LayoutError as error:
        print(f"rules: FAIL: {error}")
        return 2
    for rule, text in found:
        print(f"{rule}: {text}")
    print(f"rules: {'FAIL' if found else 'PASS'} {name}: {len(found)} violations of LU.b and wide-metal spacing")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
