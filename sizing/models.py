# ----------------------------------------------------------------------------
# models.py : fitted device models for the program
# ----------------------------------------------------------------------------
"""Per-width monomial models in current density and length. A device of
width W and current I then has, for example,
    gm = W c (I / W)^a L^b = c W^(1 - a) I^a L^b,
a monomial in W, I and L. Voltages (VGS, VDSAT) are monomials in density
and length alone.

Three kinds of fit are made: over the saturation and subthreshold bands of
gm/ID (the two passes of the program), and a local one around a bias point,
which follows a device into moderate inversion. The local model is the
monomial that touches a weighted quadratic fit (in logs) at that point, so
it holds the sweep's value and slopes there."""

import math

import numpy as np

import fit

DRAIN_V      = 0.3
MIN_DENSITY  = 1e-10
REGIONS      = {"saturation": (0.0, 0.7), "subthreshold": (0.6, 1.01)}
TYPICAL      = 0

# quantities at typical; gms is gm + gmb, cgate a pair gate's load with the
# other input held (cgg less half of cgs, the two gate-source capacitances
# being in series), thermal and flicker the drain noise (A^2/Hz, A^2)
TYPICAL_FITS = ("gm", "gms", "gds", "cgg", "cgate", "cgs", "cdg", "thermal", "flicker", "vgs", "vdsat")

# quantity at a corner: corner code in the table, quantity at typical
CORNER_FITS  = {"gm_fast": (1, "gm"), "vgs_fast": (1, "vgs"), "vdsat_fast": (1, "vdsat"),
                "gm_slow": (-1, "gm"), "vgs_slow": (-1, "vgs"), "vdsat_slow": (-1, "vdsat")}
VOLTAGES     = ("vgs", "vdsat", "vgs_fast", "vdsat_fast", "vgs_slow", "vdsat_slow")
QUANTITIES   = TYPICAL_FITS + tuple(CORNER_FITS)

# local fits: weight widths and the trust region around the centre
LOCAL_DENSITY_SIGMA  = math.log(2.0)
LOCAL_LENGTH_SIGMA   = math.log(1.6)
LOCAL_BULK_SIGMA_V   = 0.15
TRUST_DENSITY        = 2.0
TRUST_LENGTH         = 1.5
MIN_WEIGHT           = 1e-3


def _column(rows, name):
    if name in CORNER_FITS:
        return _column(rows, CORNER_FITS[name][1])
    if name == "gms":
        return rows["gm"] + rows["gmb"]
    if name == "cgate":
        return rows["cgg"] - rows["cgs"] / 2
    if name == "thermal":
        return rows["sth"]
    if name == "flicker":
        return rows["sfl"]
    return rows[name]


class DeviceModel:
    """Models of one device kind at one source-bulk voltage, fitted over a
    gm/ID band ("saturation", "subthreshold") or around a bias point
    ("local", with center = (density A/um, length um))."""

    def __init__(self, device, region, table, source_bulk=0.0, center=None):
        self.device = device
        self.region = region
        self.source_bulk = source_bulk
        self.center = center
        self.fits = {}
        self.errors = {}
        self.constants = {}
        if region == "local" and center is None:
            raise fit.FitError(f"{device}: a local fit needs a centre")

        rows, density, keep, weights, bulk = self._points(table, TYPICAL)
        efficiency = rows["gm"] / rows["id"]
        nearest = np.isclose(rows["vsb"], rows["vsb"][np.argmin(abs(rows["vsb"] - source_bulk))])
        self.efficiency_max = float(efficiency[nearest].max())
        self.density_range = (float(density[keep].min()), float(density[keep].max()))
        self.length_range = (float(rows["l_um"].min()), float(rows["l_um"].max()))
        if region == "local":
            density0, length0 = center
            low, high = self.density_range
            self.density_range = (max(low, density0 / TRUST_DENSITY), min(high, density0 * TRUST_DENSITY))
            self.length_range = (max(self.length_range[0], length0 / TRUST_LENGTH),
                                 min(self.length_range[1], length0 * TRUST_LENGTH))

        for name in TYPICAL_FITS:
            self._fit(name, rows, density, keep, weights, bulk)
        for name, (corner, _) in CORNER_FITS.items():
            self._fit(name, *self._points(table, corner))

        # overlap and junction capacitance per um of width, weighted medians
        width = rows["w_um"]
        for name in ("cov", "cj"):
            values = rows[name][keep] / width[keep]
            order = np.argsort(values)
            cumulative = np.cumsum(weights[keep][order])
            self.constants[name] = float(values[order][np.searchsorted(cumulative, cumulative[-1] / 2)])

    def _points(self, table, corner):
        """Rows of one corner at the fitted drain voltage, their current
        density, the rows kept for the fit, weights and source-bulk offsets."""
        select = np.isclose(table["vds"], DRAIN_V) & np.isclose(table["corner"], corner)
        if self.region != "local":
            select &= np.isclose(table["vsb"], self.source_bulk)
        if not select.any():
            raise fit.FitError(f"{self.device}: no rows at corner {corner}, vds = {DRAIN_V} V "
                               f"and vsb = {self.source_bulk} V")
        rows = {name: table[name][select] for name in table}
        density = rows["id"] / rows["w_um"]
        usable = (density >= MIN_DENSITY) & (rows["gds"] > 0) & (rows["cgg"] > 0) & (rows["gm"] > 0)
        if self.region == "local":
            density0, length0 = self.center
            weights = np.exp(-0.5 * ((np.log(density / density0) / LOCAL_DENSITY_SIGMA) ** 2
                                     + (np.log(rows["l_um"] / length0) / LOCAL_LENGTH_SIGMA) ** 2
                                     + ((rows["vsb"] - self.source_bulk) / LOCAL_BULK_SIGMA_V) ** 2))
            return rows, density, usable & (weights >= MIN_WEIGHT), weights, rows["vsb"] - self.source_bulk

        # share of each length's own peak gm/ID
        efficiency = rows["gm"] / rows["id"]
        share = np.zeros_like(efficiency)
        for length in np.unique(rows["l_um"]):
            same = rows["l_um"] == length
            share[same] = efficiency[same] / efficiency[same].max()
        low, high = REGIONS[self.region]
        return rows, density, usable & (share >= low) & (share <= high), np.ones_like(density), None

    def _fit(self, name, rows, density, keep, weights, bulk):
        values = _column(rows, name)
        if name not in VOLTAGES:
            values = values / rows["w_um"]
        valid = keep & (values > 0)
        if valid.sum() < 10:
            raise fit.FitError(f"{self.device} {self.region}: only {valid.sum()} points to fit {name}")
        inputs = [density[valid], rows["l_um"][valid]]
        if bulk is None:
            c, exponents, error = fit.fit_monomial(np.column_stack(inputs), values[valid])
        else:
            # source-bulk offset as e^V, so that it drops out at the centre
            inputs.append(np.exp(bulk[valid]))
            c, exponents, error = fit.fit_tangent(np.column_stack(inputs), values[valid],
                                                  (*self.center, 1.0), weights[valid])
        self.fits[name] = (c, exponents[:2])
        self.errors[name] = error

    def monomial(self, name, width, current, length, current_unit=1e-6):
        """Monomial of quantity name (SI units) for a device whose width and
        length are program variables in um and whose current is one in
        current_unit amperes."""
        c, (a, b) = self.fits[name]
        c *= current_unit ** a
        if name in VOLTAGES:
            return [(c, {current: a, width: -a, length: b})]
        return [(c, {width: 1 - a, current: a, length: b})]

    def density_limits(self, width, current, length, current_unit=1e-6):
        """Monomial constraints that keep I / W and L inside the fitted data."""
        low, high = self.density_range
        shortest, longest = self.length_range
        return [[(current_unit / high, {current: 1, width: -1})],
                [(low / current_unit, {current: -1, width: 1})],
                [(1 / longest, {length: 1})],
                [(shortest, {length: -1})]]

    def evaluate(self, name, width, current, length):
        """Value of quantity name for width and length in um, current in A."""
        c, (a, b) = self.fits[name]
        value = c * (current / width) ** a * length ** b
        return value if name in VOLTAGES else value * width
