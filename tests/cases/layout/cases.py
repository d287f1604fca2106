# ----------------------------------------------------------------------------
# cases.py : small layouts with known LU.b and spacing answers
# ----------------------------------------------------------------------------
import klayout.db as db

# ----------------------------------------------------------------------------
# Cases: shapes (layer, x1, y1, x2, y2) in um, and the violations expected
# ----------------------------------------------------------------------------
TIE = [("Activ", 0, 0, 1, 1), ("pSD", -0.1, -0.1, 1.1, 1.1), ("Cont", 0.42, 0.42, 0.58, 0.58)]


def beside(layer, width, space, run, other_width=0.2, wide_left=True):
    """A line of the given width and another beside it over the given run."""
    wide = (layer, 0, 0, width, run)
    narrow = (layer, width + space, 0, width + space + other_width, run)
    if not wide_left:
        wide = (layer, other_width + space, 0, other_width + space + width, run)
        narrow = (layer, 0, 0, other_width, run)
    return [wide, narrow]


CASES = {
    # LU.b: an N+ area whose far edge lies 19.9 or 20.1 um from the tie
    "lu_inside":        (TIE + [("Activ", 19.9, 0, 20.9, 1)], 0),
    "lu_outside":       (TIE + [("Activ", 20.1, 0, 21.1, 1)], 1),
    "lu_long_strip":    (TIE + [("Activ", 2, 0, 25, 1)], 1),
    "lu_in_well":       (TIE + [("Activ", 30, 0, 31, 1), ("NWell", 29, -1, 32, 2)], 0),
    "lu_p_plus_far":    (TIE + [("Activ", 30, 0, 31, 1), ("pSD", 29.9, -0.1, 31.1, 1.1)], 0),
    "lu_no_tie":        ([("Activ", 0, 0, 1, 1)], 1),
    "lu_tie_no_contact": (TIE[:2] + [("Activ", 2, 0, 3, 1)], 1),

    # Metal1, wider than 0.3 um over a run above 1 um: 0.22 um
    "m1_inside":        (beside("Metal1", 0.31, 0.22, 2.0), 0),
    "m1_outside":       (beside("Metal1", 0.31, 0.21, 2.0), 1),
    "m1_outside_right": (beside("Metal1", 0.31, 0.21, 2.0, wide_left=False), 1),
    "m1_not_wide":      (beside("Metal1", 0.30, 0.19, 2.0), 0),
    "m1_short_run":     (beside("Metal1", 0.31, 0.21, 1.0), 0),
    "m1_run_above":     (beside("Metal1", 0.31, 0.21, 1.01), 1),

    # Metal2 to Metal5, wider than 0.39 um: 0.24 um
    "m2_inside":        (beside("Metal2", 0.40, 0.24, 2.0), 0),
    "m2_outside":       (beside("Metal2", 0.40, 0.23, 2.0), 1),
    "m2_not_wide":      (beside("Metal2", 0.39, 0.23, 2.0), 0),
    "m5_outside":       (beside("Metal5", 0.40, 0.23, 2.0, wide_left=False), 1),

    # width and run past 10 um: 0.6 um
    "m3_wide_inside":   (beside("Metal3", 10.1, 0.60, 10.5), 0),
    "m3_wide_outside":  (beside("Metal3", 10.1, 0.59, 10.5), 1),
    "m3_wide_short":    (beside("Metal3", 10.1, 0.59, 10.0), 0),
    "m4_ten_not_wide":  (beside("Metal4", 10.0, 0.59, 10.5), 0),
    "m1_wide_outside":  (beside("Metal1", 10.1, 0.59, 10.5), 1),

    # TopMetal2, wider than 5 um over a run above 50 um: 5 um
    "tm2_inside":       (beside("TopMetal2", 5.1, 5.0, 51.0, 2.0), 0),
    "tm2_outside":      (beside("TopMetal2", 5.1, 4.9, 51.0, 2.0), 1),
    "tm2_short_run":    (beside("TopMetal2", 5.1, 4.9, 50.0, 2.0), 0),
    "tm2_not_wide":     (beside("TopMetal2", 5.0, 4.9, 51.0, 2.0), 0),

    # a notch inside one Metal2 shape: a wide arm and a narrow return
    "m2_notch":         ([("Metal2", 0, 0, 0.5, 3), ("Metal2", 0, 3, 1.0, 3.3), ("Metal2", 0.73, 0, 1.0, 3.3)], 1),
}


def draw(path, shapes, layers, top="case"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for name, x1, y1, x2, y2 in shapes:
        cell.shapes(layout.layer(*layers[name])).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path
