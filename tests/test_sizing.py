# ----------------------------------------------------------------------------
# test_sizing.py : fits, programs and sweep tables of make size
# ----------------------------------------------------------------------------
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import fit
import gp
import table

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sizing"


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------
def test_monomial_fit_recovers_known_exponents():
    generator = np.random.default_rng(7)
    inputs = generator.uniform(0.1, 10.0, size=(60, 2))
    output = 3.0 * inputs[:, 0] ** 1.5 * inputs[:, 1] ** -0.7
    scale, exponents, error = fit.fit_monomial(inputs, output)
    assert scale == pytest.approx(3.0, rel=1e-9)
    assert exponents == pytest.approx([1.5, -0.7], abs=1e-9)
    assert error < 1e-9


def test_monomial_fit_sees_a_factor_of_two():
    inputs = np.linspace(1, 10, 20).reshape(-1, 1)
    scale, _, _ = fit.fit_monomial(inputs, 2 * 5.0 * inputs[:, 0] ** 0.5)
    assert scale == pytest.approx(10.0, rel=1e-9)


def test_posynomial_fit_of_two_terms():
    x = np.logspace(-1, 1, 40).reshape(-1, 1)
    y = 2.0 * x[:, 0] + 5.0 / x[:, 0]
    monomials, error = fit.fit_posynomial(x, y, terms=2)
    assert error < 1e-3
    for point in (0.2, 1.0, 7.0):
        assert fit.evaluate(monomials, [point]) == pytest.approx(2 * point + 5 / point, rel=1e-3)


def test_fit_rejects_negative_data():
    with pytest.raises(fit.FitError):
        fit.fit_monomial(np.ones((5, 1)), np.array([1, 2, -3, 4, 5]))


# ----------------------------------------------------------------------------
# Programs
# ----------------------------------------------------------------------------
def test_program_with_known_optimum():
    objective = gp.posynomial(gp.monomial(1, x=1), gp.monomial(1, y=1))
    values, optimum = gp.solve(objective, [gp.monomial(1, x=-1, y=-1)],
                               bounds={"x": (1e-3, 1e3), "y": (1e-3, 1e3)})
    assert optimum == pytest.approx(2.0, rel=1e-5)
    assert values["x"] == pytest.approx(1.0, rel=1e-3)
    assert values["y"] == pytest.approx(1.0, rel=1e-3)


def test_program_with_an_equality():
    objective = gp.posynomial(gp.monomial(1, x=1), gp.monomial(2, y=1))
    values, optimum = gp.solve(objective, [], [gp.monomial(0.5, x=1, y=1)],
                               bounds={"x": (1e-3, 1e3), "y": (1e-3, 1e3)})
    assert optimum == pytest.approx(4.0, rel=1e-5)
    assert values["x"] == pytest.approx(2.0, rel=1e-3)
    assert values["y"] == pytest.approx(1.0, rel=1e-3)


def test_infeasible_program_fails():
    objective = gp.monomial(1, x=1)
    with pytest.raises(gp.ProgramError):
        gp.solve(objective, [gp.monomial(2, x=1), gp.monomial(2, x=-1)],
                 bounds={"x": (1e-3, 1e3)})


def test_bisection_finds_the_fixed_ratio():
    def solve_at(assumed):
        return assumed, math.sqrt(assumed * 9.0)

    _, assumed, actual, steps = gp.bisect_ratio(solve_at, 1.0, 1e4)
    assert assumed == pytest.approx(9.0, rel=0.02)
    assert abs(actual - assumed) <= 0.01 * assumed
    assert steps < 40


# ----------------------------------------------------------------------------
# Sweep tables
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name, message", [
    ("missing_column.csv", "missing column(s) gmb"),
    ("non_numeric.csv", "'abc' is not a number"),
    ("nan_cell.csv", "is not finite"),
])
def test_garbled_table_fails_with_its_reason(name, message):
    with pytest.raises(table.TableError, match=message.replace("(", r"\(").replace(")", r"\)")):
        table.load(CASES / name)


@pytest.mark.parametrize("name", ["missing_column.csv", "non_numeric.csv", "nan_cell.csv"])
def test_size_command_exits_non_zero_on_a_garbled_table(name, tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "sizing" / "size.py"), "--build", str(tmp_path),
                             "--nmos-table", str(CASES / name), "--pmos-table", str(CASES / name),
                             "--no-verify"], capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert name in result.stderr
