# ----------------------------------------------------------------------------
# model_fit.py : parameter fits for the Verilog-A model
# ----------------------------------------------------------------------------
"""Fits that turn block simulations into model parameters."""

import math
import re

import numpy as np
from scipy.optimize import least_squares

from measure import MeasureError

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


# ----------------------------------------------------------------------------
# Echoed values
# ----------------------------------------------------------------------------
def read_values(text, names):
    """Named numbers echoed by a deck as 'name = number', each exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise MeasureError(f"{name} printed {len(found)} times, expected once")
        try:
            value = float(found[0].rstrip(","))
        except ValueError as error:
            raise MeasureError(f"{name} is not a number: {found[0]!r}") from error
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        values[name] = value
    return values


# ----------------------------------------------------------------------------
# Trim DAC
# ----------------------------------------------------------------------------
def fit_dac(codes, halves, currents):
    """Unit current, offset units and half-cell units from tail currents,
    I = I_u (N0 + code + h half). Returns the three and the worst residual
    in units."""
    codes = np.asarray(codes, dtype=float)
    halves = np.asarray(halves, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if not (len(codes) == len(halves) == len(currents)):
        raise MeasureError("codes, halves and currents differ in length")
    if len(set(codes)) < 3 or len(set(halves)) < 2:
        raise MeasureError("the DAC fit needs three codes and both half states")
    if (currents <= 0).any():
        raise MeasureError("a tail current is not positive")

    design = np.column_stack([np.ones_like(codes), codes, halves])
    (offset, unit, half), *_ = np.linalg.lstsq(design, currents, rcond=None)
    if unit <= 0:
        raise MeasureError(f"the tail current falls with the code ({unit:g} A a code)")
    residual = np.max(np.abs(design @ [offset, unit, half] - currents)) / unit
    return {"unit_current": float(unit), "offset_units": float(offset / unit),
            "half_units": float(half / unit), "worst_units": float(residual)}


# ----------------------------------------------------------------------------
# gm against tail current
# ----------------------------------------------------------------------------
def ekv_gm(current, slope_factor, spec_current, temp_c):
    """Pair gm at tail current I: I / (2 n U_T) * 2 / (1 + sqrt(1 + 4 I / I_spec))."""
    current = np.asarray(current, dtype=float)
    weak = current / (2 * slope_factor * thermal_voltage(temp_c))
    return weak * 2 / (1 + np.sqrt(1 + 4 * current / spec_current))


def fit_gm_law(currents, gms, temp_c):
    """Slope factor and specific current of the gm law, fitted in log space.
    Returns both and the worst relative error of the fit."""
    currents = np.asarray(currents, dtype=float)
    gms = np.asarray(gms, dtype=float)
    if len(currents) != len(gms) or len(currents) < 3:
        raise MeasureError("the gm law needs three points or more")
    if (currents <= 0).any() or (gms <= 0).any():
        raise MeasureError("currents and gm must be positive")
    if len(set(currents)) < 3:
        raise MeasureError("the gm law needs three different currents")

    def residual(p):
        return np.log(ekv_gm(currents, math.exp(p[0]), math.exp(p[1]), temp_c)) - np.log(gms)

    # Start at the weak-inversion slope factor of the lowest point.
    start_n = currents[0] / (2 * thermal_voltage(temp_c) * gms[0])
    start = [math.log(max(start_n, 0.5)), math.log(10 * currents.max())]
    result = least_squares(residual, start, method="lm")
    if not result.success:
        raise MeasureError(f"gm law fit did not converge: {result.message}")
    slope, spec = (math.exp(value) for value in result.x)
    worst = float(np.max(np.abs(np.expm1(residual(result.x)))))
    return {"slope_factor": slope, "spec_current": spec, "worst_error": worst}


def fit_spec_current(currents, gms, slope_factor, temp_c):
    """Specific current of the gm law with the slope factor held, fitted in
    log space. Returns it and the worst relative error of the fit."""
    currents = np.asarray(currents, dtype=float)
    gms = np.asarray(gms, dtype=float)
    if len(currents) != len(gms) or len(currents) < 2:
        raise MeasureError("the specific current needs two points or more")
    if (currents <= 0).any() or (gms <= 0).any():
        raise MeasureError("currents and gm must be positive")

    def residual(p):
        return np.log(ekv_gm(currents, slope_factor, math.exp(p[0]), temp_c)) - np.log(gms)

    result = least_squares(residual, [math.log(currents.max())], method="lm")
    if not result.success:
        raise MeasureError(f"specific current fit did not converge: {result.message}")
    worst = float(np.max(np.abs(np.expm1(residual(result.x)))))
    return {"spec_current": math.exp(result.x[0]), "worst_error": worst}


def fit_power_law(x, y):
    """y = y_ref (x / x_ref)^exponent with x_ref the geometric mean of x.
    Returns x_ref, y_ref and exponent."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) != len(y) or len(x) < 2:
        raise MeasureError("a power law needs two points or more")
    if (x <= 0).any() or (y <= 0).any():
        raise MeasureError("a power law needs positive values")
    exponent, intercept = np.polyfit(np.log(x), np.log(y), 1)
    x_ref = float(np.exp(np.mean(np.log(x))))
    return {"x_ref": x_ref, "y_ref": float(np.exp(intercept) * x_ref ** exponent),
            "exponent": float(exponent)}


def pole_from_lag(frequency, lag_rad):
    """Mirror pole fm of Gm(s) = gm (1 + s/2wm) / (1 + s/wm) from the phase
    lag it gives at one frequency (lag negative, in radians)."""
    if lag_rad >= 0:
        raise MeasureError(f"the cell leads ({lag_rad:g} rad) instead of lagging")
    # atan(f/2fm) - atan(f/fm) = lag, solved for f/fm by bisection on the
    # branch below the largest lag, at f/fm = sqrt(2)
    low, high = 1e-9, math.sqrt(2)
    if math.atan(high / 2) - math.atan(high) > lag_rad:
        raise MeasureError(f"lag {lag_rad:g} rad lies beyond the pole-zero pair's reach")
    for _ in range(200):
        ratio = 0.5 * (low + high)
        if math.atan(ratio / 2) - math.atan(ratio) > lag_rad:
            low = ratio
        else:
            high = ratio
    return frequency / (0.5 * (low + high))


# ----------------------------------------------------------------------------
# Temperature laws
# ----------------------------------------------------------------------------
RPPD_TC1 = 170e-6
RPPD_TC2 = 0.4e-6
RPPD_TREF = 27.0


def rppd_ratio(temp_c, tref=RPPD_TREF):
    """rppd resistance at temp_c against its value at tref, as the model has it."""
    delta = temp_c - tref
    return 1 + RPPD_TC1 * delta + RPPD_TC2 * delta ** 2


def tail_drift(temp_c, tmeas_c, exponent):
    """Tail current at temp_c against tmeas_c: (T / T_meas)^exponent R(T_meas) / R(T)."""
    kelvin = (np.asarray(temp_c, dtype=float) + 273.15) / (tmeas_c + 273.15)
    return kelvin ** exponent * rppd_ratio(tmeas_c) / rppd_ratio(np.asarray(temp_c, dtype=float))


def fit_temperature_exponent(temps_c, values, tmeas_c, resistor=False):
    """Exponent a of value(T) = value(T_meas) (T / T_meas)^a, through the
    point at T_meas, fitted in log space. With resistor set the value is
    first multiplied by R(T) / R(T_meas), so that a is the exponent of the
    tail law of tail_drift. Returns a and the worst relative error."""
    temps_c = np.asarray(temps_c, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(temps_c) != len(values):
        raise MeasureError("temperatures and values differ in length")
    if (values <= 0).any():
        raise MeasureError("a temperature law needs positive values")
    at_meas = np.isclose(temps_c, tmeas_c)
    if at_meas.sum() != 1:
        raise MeasureError(f"need exactly one point at the measurement temperature {tmeas_c:g} C")
    if not (~at_meas).any():
        raise MeasureError("a temperature law needs a second temperature")
    ratio = values / values[at_meas][0]
    if resistor:
        ratio = ratio * rppd_ratio(temps_c) / rppd_ratio(tmeas_c)
    kelvin = np.log((temps_c + 273.15) / (tmeas_c + 273.15))
    others = ~at_meas
    exponent = float(np.sum(kelvin[others] * np.log(ratio[others])) / np.sum(kelvin[others] ** 2))
    worst = float(np.max(np.abs(np.expm1(exponent * kelvin - np.log(ratio)))))
    return {"exponent": exponent, "worst_error": worst}


# ----------------------------------------------------------------------------
# Node admittances of the core
# ----------------------------------------------------------------------------
def admittances(voltages, currents):
    """Admittance matrix Y with I = Y V from as many driven runs as nodes.
    voltages and currents hold one row per run and one column per node,
    complex, at one frequency."""
    voltages = np.asarray(voltages, dtype=complex)
    currents = np.asarray(currents, dtype=complex)
    if voltages.shape != currents.shape or voltages.shape[0] != voltages.shape[1]:
        raise MeasureError("need one run per node, each with every node")
    if abs(np.linalg.det(voltages)) < 1e-12 * np.max(np.abs(voltages)) ** len(voltages):
        raise MeasureError("the runs do not drive independent nodes")
    # currents^T = Y voltages^T
    return np.linalg.solve(voltages, currents).T


def core_capacitances(matrix, frequency):
    """C1, C2, Cmx and Cinx from the admittance matrix of nodes (in, m, x).

    With in, m and x moving together neither cell sees a differential input,
    so the rows' sums hold the nodes' capacitance to fixed nodes alone. Cmx
    is the m to x term less gm1, taken with in moving alongside x. Cinx is
    mostly gm1's gate-to-gate coupling through its common source."""
    omega = 2 * math.pi * frequency
    m_row, x_row = matrix[1], matrix[2]
    c1 = m_row.sum().imag / omega
    c2 = x_row.sum().imag / omega
    cmx = -(m_row[0] + m_row[2]).imag / omega
    cinx = -x_row[0].imag / omega
    if c1 <= 0 or c2 <= 0:
        raise MeasureError(f"node capacitance not positive (C1 {c1:g} F, C2 {c2:g} F)")
    return {"c1": c1, "c2": c2, "cmx": cmx, "cinx": cinx,
            "gm1": -matrix[1][0], "gm2": -(matrix[2][1]) - 1j * omega * cmx}


# ----------------------------------------------------------------------------
# Noise densities
# ----------------------------------------------------------------------------
def fit_white_flicker(frequency, density_sq):
    """White level A and flicker coefficient B of S(f) = A + B / f from a
    power spectral density, fitted with equal weight per point in log."""
    frequency = np.asarray(frequency, dtype=float)
    density_sq = np.asarray(density_sq, dtype=float)
    if len(frequency) != len(density_sq) or len(frequency) < 3:
        raise MeasureError("a noise fit needs three points or more")
    if (frequency <= 0).any() or (density_sq <= 0).any():
        raise MeasureError("noise densities and frequencies must be positive")
    weights = 1 / density_sq
    design = np.column_stack([np.ones_like(frequency), 1 / frequency]) * weights[:, None]
    (white, flicker), *_ = np.linalg.lstsq(design, density_sq * weights, rcond=None)
    return {"white": float(max(white, 0.0)), "flicker": float(max(flicker, 0.0))}


def cutoff_error_pct(model_hz, transistor_hz):
    if transistor_hz <= 0 or model_hz <= 0:
        raise MeasureError("cutoffs must be positive")
    return abs(model_hz - transistor_hz) / transistor_hz * 100.0
