# ----------------------------------------------------------------------------
# drawing.py : PCell placement and wiring primitives for sg13g2
# ----------------------------------------------------------------------------
import os
import sys

import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "Metal1.text": (8, 25), "Metal2.text": (10, 25), "Metal3.text": (30, 25),
    "Metal4.text": (50, 25), "Metal5.text": (67, 25), "TopMetal1.text": (126, 25),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]


def um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


def strip_x(pitch, index):
    """Centre of the index-th source or drain strip of a multi-finger PCell."""
    return 0.15 + index * pitch


class Drawing:
    """One top cell of kit PCells and explicit shapes."""

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        if pya.Library.library_by_name("SG13_dev") is None:
            sys.exit("the kit's PCell library SG13_dev is not loaded: set KLAYOUT_PATH")

    def box(self, layer, x1, y1, x2, y2):
        shape = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(shape)

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*LAYERS[layer + ".text"])).insert(pya.DText(text, x, y))

    def place(self, name, x, y, **params):
        cell = self.layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
        if cell is None:
            sys.exit(f"the PCell {name} could not be made with {params}")
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
        return cell

    # ------------------------------------------------------------------------
    # Wiring
    # ------------------------------------------------------------------------
    def via(self, lower, x, y, pad=0.3):
        """One 0.19 um via from Metal(lower) to Metal(lower + 1), with 0.05 um end caps."""
        half = pad / 2
        self.box(METALS[lower - 1], x - half, y - half, x + half, y + half)
        self.box(f"Via{lower}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(METALS[lower], x - half, y - half, x + half, y + half)

    def stack(self, x, y, lowest, highest):
        """Stacked vias. The pads meet the minimum metal area where nothing else lands."""
        for level in range(lowest, highest):
            self.via(level, x, y, 0.38)

    def poly_contact(self, x, y):
        self.box("GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.box("Metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)

    def wire(self, layer, x1, y1, x2, y2, width=0.3):
        """A straight wire between two points on one axis."""
        half = width / 2
        self.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    # ------------------------------------------------------------------------
    # Output
    # ------------------------------------------------------------------------
    def write(self, out, png=None, size=(640, 540)):
        os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
        self.layout.write(out)
        if not png:
            return
        view = pya.LayoutView()
        view.load_layout(out, "sg13g2")
        view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
        view.max_hier()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.set_config("text-visible", "false")
        view.zoom_fit()
        view.save_image(png, *size)
