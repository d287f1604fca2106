# ----------------------------------------------------------------------------
# fit.py : monomial and posynomial fits in log space
# ----------------------------------------------------------------------------
import numpy as np
from scipy.optimize import least_squares


class FitError(ValueError):
    """Data that cannot be fitted."""


def _check(inputs, output):
    inputs = np.atleast_2d(np.asarray(inputs, dtype=float))
    output = np.asarray(output, dtype=float)
    if inputs.shape[0] != len(output):
        inputs = inputs.T
    if inputs.shape[0] != len(output):
        raise FitError("inputs and output differ in length")
    if len(output) <= inputs.shape[1] + 1:
        raise FitError("too few points for the number of variables")
    if (inputs <= 0).any() or (output <= 0).any():
        raise FitError("monomial fits need positive data")
    return inputs, output


def fit_monomial(inputs, output, weights=None):
    """c and exponents a of y = c prod x_i^a_i, least squares on log y,
    optionally weighted per point.

    Returns (c, a, rms_log_error), the error weighted like the fit."""
    inputs, output = _check(inputs, output)
    if weights is None:
        weights = np.ones(len(output))
    weights = np.asarray(weights, dtype=float)
    if weights.shape != output.shape or (weights < 0).any() or not weights.any():
        raise FitError("weights must be one non-negative value per point")
    root = np.sqrt(weights)
    design = np.column_stack([np.ones(len(output)), np.log(inputs)])
    solution, *_ = np.linalg.lstsq(design * root[:, None], np.log(output) * root, rcond=None)
    residual = design @ solution - np.log(output)
    error = np.sqrt(np.sum(weights * residual ** 2) / np.sum(weights))
    return float(np.exp(solution[0])), solution[1:], float(error)


def fit_posynomial(inputs, output, terms=2, seed=1):
    """Sum of `terms` monomials, fitted on log y by nonlinear least squares.

    Returns (list of (c, a)), rms_log_error). Starts from the monomial fit
    split into equal parts with spread exponents."""
    inputs, output = _check(inputs, output)
    logs = np.log(inputs)
    count = inputs.shape[1]
    scale, exponents, _ = fit_monomial(inputs, output)

    generator = np.random.default_rng(seed)
    start = []
    for term in range(terms):
        spread = generator.normal(0.0, 0.3, count) if term else np.zeros(count)
        start += [np.log(scale / terms), *(exponents + spread)]

    def residual(parameters):
        blocks = parameters.reshape(terms, count + 1)
        parts = blocks[:, :1].T + logs @ blocks[:, 1:].T
        peak = parts.max(axis=1, keepdims=True)
        model = peak[:, 0] + np.log(np.exp(parts - peak).sum(axis=1))
        return model - np.log(output)

    result = least_squares(residual, np.array(start), max_nfev=2000)
    blocks = result.x.reshape(terms, count + 1)
    monomials = [(float(np.exp(block[0])), block[1:]) for block in blocks]
    return monomials, float(np.sqrt(np.mean(result.fun ** 2)))


def evaluate(monomials, values):
    """Value of a fitted posynomial at one point."""
    values = np.asarray(values, dtype=float)
    return float(sum(c * np.prod(values ** a) for c, a in monomials))


def fit_tangent(inputs, output, center, weights):
    """Monomial that touches a weighted quadratic fit of log y in log x at
    center: its value and slopes there. Returns (c, a, rms_log_error), the
    error that of the quadratic fit."""
    inputs, output = _check(inputs, output)
    weights = np.asarray(weights, dtype=float)
    logs = np.log(inputs) - np.log(np.asarray(center, dtype=float))
    count = logs.shape[1]
    columns = [np.ones(len(output))] + [logs[:, k] for k in range(count)]
    columns += [logs[:, j] * logs[:, k] for j in range(count) for k in range(j, count)]
    design = np.column_stack(columns)
    if len(output) <= design.shape[1] + 1:
        raise FitError("too few points for a quadratic fit")
    root = np.sqrt(weights)
    solution, *_ = np.linalg.lstsq(design * root[:, None], np.log(output) * root, rcond=None)
    residual = design @ solution - np.log(output)
    error = np.sqrt(np.sum(weights * residual ** 2) / np.sum(weights))
    slopes = solution[1:count + 1]
    scale = float(np.exp(solution[0] - np.sum(slopes * np.log(np.asarray(center, dtype=float)))))
    return scale, slopes, float(error)
