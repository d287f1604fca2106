# ----------------------------------------------------------------------------
# response.py : small-signal response and noise of the biquad
# ----------------------------------------------------------------------------
"""Two cells of transconductance G(s) and output conductance go drive node
m (gm1 from in against x) and node x (gm2 from m against x). Each node has
its capacitance to ground, and each cell's pair puts half its gate-source
capacitance between its two inputs: m to x for gm2, in to x for gm1.

Each cell's G(s) carries the mirror pole at d1 and the pair's own lag:

    G(s) = gm (1 - s tau_p) [1 + (1 - s cov_m / gm_m) / (1 + s C_d1 / gm_m)] / 2.

f0 is taken where the phase at x crosses -90 degrees and Q as the gain
there over the gain at DC, as the ngspice check reads them."""

import math

import numpy as np
from scipy.optimize import brentq


class Cell:
    """Small-signal figures of one gm cell (SI units)."""

    def __init__(self, gm, go, mirror_gm=math.inf, mirror_node_f=0.0, mirror_feed_f=0.0, pair_lag_s=0.0,
                 thermal=0.0, flicker=0.0):
        self.gm = gm
        self.go = go
        self.mirror_gm = mirror_gm
        self.mirror_node_f = mirror_node_f
        self.mirror_feed_f = mirror_feed_f
        self.pair_lag_s = pair_lag_s
        self.thermal = thermal
        self.flicker = flicker

    def transconductance(self, s):
        mirror = (1 - s * self.mirror_feed_f / self.mirror_gm) / (1 + s * self.mirror_node_f / self.mirror_gm)
        return self.gm * (1 - s * self.pair_lag_s) * (1 + mirror) / 2

    def lag(self, frequency):
        """Excess phase lag (rad) of the cell at frequency."""
        return -float(np.angle(self.transconductance(2j * math.pi * frequency)))


class Biquad:
    """Two equal cells, node capacitances to ground (cm, cx), the bridge
    from m to x and the feed from in to x (F)."""

    def __init__(self, cell, cm, cx, bridge=0.0, feed=0.0):
        self.cell = cell
        self.cm = cm
        self.cx = cx
        self.bridge = bridge
        self.feed = feed

    def _matrix(self, frequency):
        s = 2j * math.pi * np.asarray(frequency, dtype=float)
        g = self.cell.transconductance(s)
        go = self.cell.go
        a11 = s * (self.cm + self.bridge) + go
        a12 = g - s * self.bridge
        a21 = -g - s * self.bridge
        a22 = s * (self.cx + self.bridge + self.feed) + go + g
        return s, g, a11, a21, a11 * a22 - a12 * a21

    def transfer(self, frequency):
        """Vx / Vin."""
        s, g, a11, a21, det = self._matrix(frequency)
        return (a11 * s * self.feed - a21 * g) / det

    def noise_gains(self, frequency):
        """Vx per unit current into m and into x."""
        _, _, a11, a21, det = self._matrix(frequency)
        return -a21 / det, a11 / det

    def ideal_f0(self):
        return self.cell.gm / (2 * math.pi * math.sqrt((self.cm + self.bridge) * (self.cx + self.bridge + self.feed)))

    def f0_and_q(self):
        """Frequency (Hz) of the -90 degree crossing at x and Q there."""
        ideal = self.ideal_f0()

        def real_part(frequency):
            return float(np.real(self.transfer(frequency)))

        # first crossing, as the bridge and feed lift the phase again far above f0
        grid = np.logspace(math.log10(ideal / 10), math.log10(ideal * 10), 201)
        signs = np.sign(np.real(self.transfer(grid)))
        change = np.nonzero(signs[:-1] * signs[1:] < 0)[0]
        if not len(change):
            raise ValueError("no -90 degree crossing within a decade of the ideal f0")
        f0 = brentq(real_part, grid[change[0]], grid[change[0] + 1], xtol=1e-9 * ideal)
        gain = abs(self.transfer(f0)) / abs(self.transfer(1e-3 * ideal))
        return f0, float(gain)

    def noise(self, low_hz, high_hz, points=4000):
        """Integrated noise at x (V rms) from low_hz to high_hz, both cells
        alike: white drain noise (A^2/Hz) and flicker S f (A^2) per cell."""
        frequency = np.logspace(math.log10(low_hz), math.log10(high_hz), points)
        into_m, into_x = self.noise_gains(frequency)
        density = self.cell.thermal + self.cell.flicker / frequency
        spectrum = (abs(into_m) ** 2 + abs(into_x) ** 2) * density
        return math.sqrt(float(np.trapezoid(spectrum, frequency)))


def band_shares(q, f0, low_hz, high_hz, points=20000):
    """Shares of the ideal two-integrator response within the band, for the
    program's noise constraint: white noise through the low-pass and
    band-pass shapes as fractions of their full-band integrals (pi Q / 2),
    and flicker as the integrals of the same shapes over d(ln f)."""
    ratio = np.logspace(math.log10(low_hz / f0), math.log10(high_hz / f0), points)
    shape = 1 / abs(1 - ratio ** 2 + 1j * ratio / q) ** 2
    full = math.pi * q / 2
    white_low = float(np.trapezoid(shape, ratio)) / full
    white_band = float(np.trapezoid(shape * ratio ** 2, ratio)) / full
    flicker_low = float(np.trapezoid(shape / ratio, ratio))
    flicker_band = float(np.trapezoid(shape * ratio, ratio))
    return white_low, white_band, flicker_low, flicker_band
