# ----------------------------------------------------------------------------
# models.py : fitted device models for the program
# ----------------------------------------------------------------------------
"""Per-width monomial models of gm, gds, cgg and vgs in current density and
length, fitted separately in strong inversion (saturation) and weak
inversion (subthreshold). A device of width W and current I then has
    gm = W c (I / W)^a L^b = c W^(1 - a) I^a L^b,
a monomial in W, I and L."""

import numpy as np

import fit

DRAIN_V = 0.3
REGIONS = {"saturation": (0.0, 0.7), "subthreshold": (0.6, 1.01)}
QUANTITIES = ("gm", "gds", "cgg", "vgs")
MIN_DENSITY = 1e-10


class DeviceModel:
    def __init__(self, device, region, table, source_bulk=0.0):
        self.device = device
        self.region = region
        self.source_bulk = source_bulk
        self.fits = {}
        self.errors = {}
        self.efficiency_max = 0.0

        select = (np.isclose(table["vds"], DRAIN_V)) & (np.isclose(table["vsb"], source_bulk))
        if not select.any():
            raise fit.FitError(f"{device}: no rows at vds = {DRAIN_V} V and vsb = {source_bulk} V")
        rows = {name: table[name][select] for name in table}
        efficiency = rows["gm"] / rows["id"]

        # share of each length's own peak gm/ID
        share = np.zeros_like(efficiency)
        for length in np.unique(rows["l_um"]):
            same = rows["l_um"] == length
            share[same] = efficiency[same] / efficiency[same].max()
        self.efficiency_max = float(efficiency.max())

        low, high = REGIONS[region]
        density_all = rows["id"] / rows["w_um"]
        keep = ((share >= low) & (share <= high) & (density_all >= MIN_DENSITY)
                & (rows["gds"] > 0) & (rows["cgg"] > 0))
        if keep.sum() < 10:
            raise fit.FitError(f"{device} {region}: only {keep.sum()} points to fit")
        density = density_all[keep]
        self.density_range = (float(density.min()), float(density.max()))
        length = rows["l_um"][keep]
        inputs = np.column_stack([density, length])
        per_width = {"gm": rows["gm"][keep] / rows["w_um"][keep],
                     "gds": rows["gds"][keep] / rows["w_um"][keep],
                     "cgg": rows["cgg"][keep] / rows["w_um"][keep],
                     "vgs": rows["vgs"][keep]}
        for name in QUANTITIES:
            c, exponents, error = fit.fit_monomial(inputs, per_width[name])
            self.fits[name] = (c, exponents)
            self.errors[name] = error

    def monomial(self, name, width, current, length, current_unit=1e-6):
        """Monomial of quantity name (SI units) for a device whose width and
        length are program variables in um and whose current is one in
        current_unit amperes."""
        c, (a, b) = self.fits[name]
        c *= current_unit ** a
        if name == "vgs":
            return [(c, {current: a, width: -a, length: b})]
        return [(c, {width: 1 - a, current: a, length: b})]

    def density_limits(self, width, current, length, current_unit=1e-6):
        """Monomial constraints that keep I / W inside the fitted data."""
        low, high = self.density_range
        return [[(current_unit / high, {current: 1, width: -1})],
                [(low / current_unit, {current: -1, width: 1})]]

    def evaluate(self, name, width, current, length):
        c, (a, b) = self.fits[name]
        value = c * (current / width) ** a * length ** b
        return value if name == "vgs" else value * width
