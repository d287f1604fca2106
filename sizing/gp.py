# ----------------------------------------------------------------------------
# gp.py : geometric programs in convex log form
# ----------------------------------------------------------------------------
"""A posynomial is a list of (coefficient, {variable: exponent}). With
x = exp(y), log of a posynomial is a log-sum-exp of affine functions of y,
so the program

    minimise f0(x)   subject to   fi(x) <= 1,   gj(x) = 1 (monomials)

becomes convex in y and is solved with scipy's SLSQP."""

import math

import numpy as np
from scipy.optimize import minimize


SEED = 1


class ProgramError(RuntimeError):
    """A program that is malformed, infeasible or did not converge."""


def monomial(coefficient, **exponents):
    return [(float(coefficient), dict(exponents))]


def posynomial(*monomials):
    terms = []
    for part in monomials:
        terms += part
    return terms


def scale(poly, factor):
    return [(c * factor, dict(a)) for c, a in poly]


def product(left, right):
    terms = []
    for c1, a1 in left:
        for c2, a2 in right:
            exponents = dict(a1)
            for name, power in a2.items():
                exponents[name] = exponents.get(name, 0.0) + power
            terms.append((c1 * c2, exponents))
    return terms


def power(mono, exponent):
    if len(mono) != 1:
        raise ProgramError("only a monomial can be raised to a power")
    c, a = mono[0]
    return [(c ** exponent, {name: p * exponent for name, p in a.items()})]


def condense(poly, values):
    """Monomial that touches poly at values and lies below it elsewhere
    (arithmetic-geometric mean), for a posynomial on the large side."""
    parts = [c * math.prod(values[name] ** p for name, p in a.items()) for c, a in poly]
    total = sum(parts)
    coefficient = 1.0
    exponents = {}
    for (c, a), part in zip(poly, parts):
        share = part / total
        coefficient *= (c / share) ** share
        for name, p in a.items():
            exponents[name] = exponents.get(name, 0.0) + share * p
    return [(coefficient, exponents)]


def value(poly, values):
    return sum(c * math.prod(values[name] ** p for name, p in a.items()) for c, a in poly)


class _Compiled:
    """log of a posynomial as a function of y, with its gradient."""

    def __init__(self, poly, names):
        if not poly:
            raise ProgramError("empty posynomial")
        if any(c <= 0 for c, _ in poly):
            raise ProgramError("posynomial coefficients must be positive")
        index = {name: k for k, name in enumerate(names)}
        self.logc = np.array([math.log(c) for c, _ in poly])
        self.matrix = np.zeros((len(poly), len(names)))
        for row, (_, exponents) in enumerate(poly):
            for name, p in exponents.items():
                if name not in index:
                    raise ProgramError(f"unknown variable {name}")
                self.matrix[row, index[name]] = p

    def __call__(self, y):
        z = self.logc + self.matrix @ y
        peak = z.max()
        return peak + math.log(np.exp(z - peak).sum())

    def gradient(self, y):
        z = self.logc + self.matrix @ y
        weight = np.exp(z - z.max())
        return (weight / weight.sum()) @ self.matrix


def solve(objective, constraints, equalities=(), bounds=None, start=None, tolerance=1e-6, restarts=3):
    """Minimise a posynomial; returns (values, objective value)."""
    names = sorted({name for poly in [objective, *constraints, *equalities]
                    for _, a in poly for name in a})
    bounds = bounds or {}
    log_bounds = [(math.log(bounds[name][0]), math.log(bounds[name][1])) if name in bounds
                  else (None, None) for name in names]
    y0 = np.array([math.log(start[name]) if start and name in start else
                   (0.5 * sum(log_bounds[k]) if log_bounds[k][0] is not None else 0.0)
                   for k, name in enumerate(names)])

    goal = _Compiled(objective, names)
    inequalities = [_Compiled(poly, names) for poly in constraints]
    for poly in equalities:
        if len(poly) != 1:
            raise ProgramError("an equality must be a monomial")
    equal = [_Compiled(poly, names) for poly in equalities]

    terms = [{"type": "ineq", "fun": (lambda y, f=f: -f(y)), "jac": (lambda y, f=f: -f.gradient(y))}
             for f in inequalities]
    terms += [{"type": "eq", "fun": f, "jac": f.gradient} for f in equal]
    # SLSQP can stop on a line search at or short of the optimum. It restarts
    # from seeded points in the bounds, and a feasible stop is taken once two
    # starts agree on the objective.
    generator = np.random.default_rng(SEED)
    stops = []
    for _ in range(restarts + 1):
        result = minimize(goal, y0, jac=goal.gradient, bounds=log_bounds, constraints=terms,
                          method="SLSQP", options={"maxiter": 500, "ftol": 1e-12})
        worst = max([f(result.x) for f in inequalities] + [abs(f(result.x)) for f in equal] + [-1.0])
        feasible = worst <= tolerance * 10
        if feasible and result.success:
            break
        if feasible and any(abs(result.fun - other) < 1e-8 for other in stops):
            break
        if feasible:
            stops.append(result.fun)
        y0 = np.array([generator.uniform(low, high) if low is not None else y for (low, high), y
                       in zip(log_bounds, y0)])
    else:
        raise ProgramError(f"no feasible optimum: {result.message} (worst constraint log {worst:.2e})")
    values = {name: float(math.exp(y)) for name, y in zip(names, result.x)}
    return values, float(math.exp(goal(result.x)))


def bisect_ratio(solve_at, low, high, tolerance=0.01, limit=40):
    """Bisection on an assumed ratio, in log scale, until the ratio the
    solution gives agrees with the assumption within tolerance.

    solve_at(ratio) returns (solution, actual ratio). Returns (solution,
    assumed ratio, actual ratio, iterations)."""
    assumed = math.sqrt(low * high)
    for iteration in range(1, limit + 1):
        solution, actual = solve_at(assumed)
        if abs(actual - assumed) <= tolerance * assumed:
            return solution, assumed, actual, iteration
        if actual < assumed:
            high = assumed
        else:
            low = assumed
        assumed = math.sqrt(low * high)
    raise ProgramError(f"ratio did not settle within {limit} bisections")
