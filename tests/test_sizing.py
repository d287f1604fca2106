# ----------------------------------------------------------------------------
# test_sizing.py : fits, programs and sweep tables of make size
# ----------------------------------------------------------------------------
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import design
import fit
import gp
import models
import response
import sweep
import table
import verify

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


def test_tangent_fit_holds_value_and_slope_of_a_curved_law():
    # log y = log 2 + 1.5 u + 0.3 u^2 - 0.7 v, u = ln x1, v = ln x2
    grid = np.exp(np.linspace(-1.5, 1.5, 13))
    x1, x2 = np.meshgrid(grid, grid)
    x1, x2 = x1.ravel(), x2.ravel()
    y = 2.0 * x1 ** 1.5 * np.exp(0.3 * np.log(x1) ** 2) * x2 ** -0.7
    center = (np.exp(0.5), 1.0)
    scale, slopes, error = fit.fit_tangent(np.column_stack([x1, x2]), y, center, np.ones_like(y))
    assert slopes == pytest.approx([1.5 + 0.6 * 0.5, -0.7], abs=1e-9)
    assert scale * center[0] ** slopes[0] == pytest.approx(2.0 * np.exp(0.75 + 0.075), rel=1e-9)
    assert error < 1e-9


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


def test_condensed_posynomial_touches_and_stays_below():
    poly = gp.posynomial(gp.monomial(1.0, x=1), gp.monomial(1.0))
    mono = gp.condense(poly, {"x": 1.0})
    assert len(mono) == 1
    assert mono[0][0] == pytest.approx(2.0)
    assert mono[0][1]["x"] == pytest.approx(0.5)
    for x in (0.1, 0.5, 3.0, 20.0):
        assert gp.value(mono, {"x": x}) <= gp.value(poly, {"x": x}) * (1 + 1e-12)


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


# ----------------------------------------------------------------------------
# Device models
# ----------------------------------------------------------------------------
LAWS = {"gm": (2e3, 0.8, -0.1), "gds": (1e-2, 1.1, -0.6), "cgg": (3e-15, 0.2, 0.9),
        "gmb": (4e2, 0.8, -0.1), "cgs": (2e-15, 0.25, 0.9), "cdg": (5e-16, 0.3, 0.9),
        "cov": (4e-16, 0.0, 0.0), "cj": (5e-16, 0.0, 0.0), "sth": (3e-19, 1.0, 0.0),
        "sfl": (2e-3, 2.0, -1.0)}


def known_table():
    """Sweep table whose per-width figures follow known monomials in current
    density (A/um) and length, at every corner and source-bulk voltage."""
    density = np.logspace(-9, -5, 41)
    rows = []
    for corner in (0, 1, -1):
        for vsb in (0.0, 0.2, 0.4):
            for length in (0.5, 1.0, 2.0, 4.0, 8.0):
                for d in density:
                    rows.append((corner, length, vsb, d))
    corner, length, vsb, density = (np.array(column) for column in zip(*rows))
    table = {"corner": corner, "w_um": np.full_like(density, 2.0), "l_um": length, "vsb": vsb,
             "vds": np.full_like(density, 0.3), "id": density * 2.0,
             "vgs": 0.05 * density ** 0.1 * length ** 0.2 * 10 ** (1.0 - 0.1 * corner),
             "vdsat": 0.2 * density ** 0.05 * length ** -0.1}
    for name, (c, a, b) in LAWS.items():
        table[name] = 2.0 * c * density ** a * length ** b
    return table


def test_local_model_recovers_known_exponents():
    model = models.DeviceModel("nmos", "local", known_table(), 0.2, (1e-7, 2.0))
    for name in ("gm", "gds", "cgg", "cdg"):
        c, (a, b) = model.fits[name]
        assert (a, b) == pytest.approx(LAWS[name][1:], abs=1e-6)
        assert c == pytest.approx(LAWS[name][0], rel=1e-6)
    assert model.fits["vgs_fast"][1] == pytest.approx([0.1, 0.2], abs=1e-6)
    assert model.fits["vgs_fast"][0] == pytest.approx(0.05 * 10 ** 0.9, rel=1e-6)
    # figure of a 4 um wide device at 0.4 uA and 2 um: twice the per-width law
    assert model.evaluate("gm", 4.0, 4e-7, 2.0) == pytest.approx(4.0 * 2e3 * 1e-7 ** 0.8 * 2 ** -0.1, rel=1e-6)
    assert model.constants["cov"] == pytest.approx(4e-16, rel=1e-9)


def test_band_model_recovers_known_exponents():
    model = models.DeviceModel("nmos", "subthreshold", known_table(), 0.4)
    c, (a, b) = model.fits["gm"]
    assert (a, b) == pytest.approx([0.8, -0.1], abs=1e-6)
    assert c == pytest.approx(2e3, rel=1e-6)


def test_local_model_keeps_inside_its_trust_region():
    model = models.DeviceModel("nmos", "local", known_table(), 0.0, (1e-7, 2.0))
    low, high = model.density_range
    assert low == pytest.approx(1e-7 / models.TRUST_DENSITY)
    assert high == pytest.approx(1e-7 * models.TRUST_DENSITY)
    assert model.length_range == pytest.approx((2.0 / models.TRUST_LENGTH, 2.0 * models.TRUST_LENGTH))


# ----------------------------------------------------------------------------
# Small-signal response
# ----------------------------------------------------------------------------
def test_ideal_biquad_has_the_textbook_f0_and_q():
    cell = response.Cell(gm=10e-6, go=0.0)
    biquad = response.Biquad(cell, 4e-12, 1e-12)
    f0, q = biquad.f0_and_q()
    assert f0 == pytest.approx(10e-6 / (2 * math.pi * 2e-12), rel=1e-6)
    assert q == pytest.approx(0.5, rel=1e-5)


def test_bridged_biquad_matches_its_closed_form():
    # bridge b from m to x: D = s^2 ((Cm + b)(Cx + b) - b^2) + s g (Cm + b) + g^2, N = g (g + s b)
    g, cm, cx, b = 10e-6, 4e-12, 1e-12, 0.3e-12
    biquad = response.Biquad(response.Cell(gm=g, go=0.0), cm, cx, bridge=b)
    for frequency in (1e5, 8e5, 3e6):
        s = 2j * math.pi * frequency
        expected = g * (g + s * b) / (s * s * ((cm + b) * (cx + b) - b * b) + s * g * (cm + b) + g * g)
        assert biquad.transfer(frequency) == pytest.approx(expected, rel=1e-9)


def test_mirror_pole_lags_by_half_its_ratio():
    cell = response.Cell(gm=10e-6, go=0.0, mirror_gm=20e-6, mirror_node_f=20e-6 / (2 * math.pi * 10e6))
    assert cell.lag(0.5e6) == pytest.approx(0.5e6 / (2 * 10e6), rel=0.01)
    paired = response.Cell(gm=10e-6, go=0.0, pair_lag_s=1e-9)
    assert paired.lag(1e6) == pytest.approx(math.atan(2 * math.pi * 1e6 * 1e-9), rel=1e-9)


def test_white_noise_matches_the_closed_form():
    # v^2 = (S1 + S2 Cm / Cx) / (4 gm Cm) over the whole band, go = 0
    gm, cm, cx, density = 10e-6, 4e-12, 2e-12, 1e-24
    biquad = response.Biquad(response.Cell(gm=gm, go=0.0, thermal=density), cm, cx)
    expected = math.sqrt((density + density * cm / cx) / (4 * gm * cm))
    assert biquad.noise(1.0, 1e10, points=40000) == pytest.approx(expected, rel=1e-3)


def test_band_shares_of_the_whole_band():
    white_low, white_band, _, flicker_band = response.band_shares(Q_BUTTERWORTH, 1.0, 1e-5, 1e5)
    assert white_low == pytest.approx(1.0, rel=1e-3)
    assert white_band == pytest.approx(1.0, rel=1e-3)
    # integral of x / (1 + x^4) from 0 to infinity
    assert flicker_band == pytest.approx(math.pi / 4, rel=1e-3)


Q_BUTTERWORTH = 1 / math.sqrt(2)


# ----------------------------------------------------------------------------
# Segments and the ngspice check
# ----------------------------------------------------------------------------
def test_drain_area_follows_the_kit_formula():
    assert design.drain_area(60.0, 8) == pytest.approx(7.5 * 0.38 / 2 * 8)
    assert design.drain_area(2.0, 1) == pytest.approx(2.0 * 0.34)
    assert design.drain_area(30.0, 3) == pytest.approx(10.0 * (0.34 + 0.38))
    assert design.junction_share(8) == pytest.approx(0.19 / 0.34)


@pytest.mark.parametrize("device, width, count", [
    ("mirror", 57.07, 8), ("mirror", 60.0, 8), ("mirror", 30.0, 4), ("follower", 40.0, 4),
    ("follower", 60.15, 8), ("pair", 1.9, 1), ("pair", 12.0, 2), ("tail", 8.0, 1)])
def test_fingers_stay_in_the_kit_range(device, width, count):
    assert design.fingers(device, width) == count
    assert width / count <= design.FINGER_MAX_UM


@pytest.mark.parametrize("device, length, count", [("tail", 8.0, 2), ("tail", 24.0, 3), ("pair", 6.0, 1),
                                                   ("pair", 12.0, 2)])
def test_segments_stay_in_the_kit_range(device, length, count):
    assert design.segments(device, length) == count


def test_check_deck_draws_a_stack_on_one_gate():
    lines = verify.device("XM5", "t", "vbn", "vss", "vss", "sg13_lv_nmos", 10.0, 8.0, 1, 2)
    assert lines == ["XM5A t vbn xm5_1 vss sg13_lv_nmos w=10.000u l=4.000u",
                     "XM5B xm5_1 vbn vss vss sg13_lv_nmos w=10.000u l=4.000u"]
    fingered = verify.device("XM3", "d1", "d1", "vdd", "vdd", "sg13_lv_pmos", 60.0, 1.0, 8, 1)
    assert fingered == ["XM3 d1 d1 vdd vdd sg13_lv_pmos w=60.000u l=1.000u ng=8"]


# ----------------------------------------------------------------------------
# Noise tables of the sweep
# ----------------------------------------------------------------------------
def write_noise(path, points):
    with open(path, "w") as handle:
        for white, flicker in points:
            for frequency in (100.0, 1e3, 1e4, 1e5, 1e6):
                handle.write(f" {frequency:.8e}  {math.sqrt(white + flicker / frequency):.8e}\n")


def test_noise_table_gives_white_and_flicker(tmp_path):
    points = [(1e-25 * (k + 1), 1e-21 * (k + 1)) for k in range(len(sweep.gate_points()))]
    write_noise(tmp_path / "n.txt", points)
    read = sweep.read_noise(tmp_path / "n.txt")
    white, flicker = read[3]
    assert white == pytest.approx(4e-25 + 4e-21 / 1e6, rel=1e-6)
    assert flicker == pytest.approx(4e-21 - 4e-21 / 1e6 * 100, rel=1e-6)


def test_short_or_missing_noise_table_fails(tmp_path):
    write_noise(tmp_path / "n.txt", [(1e-25, 1e-21)] * (len(sweep.gate_points()) - 1))
    with pytest.raises(sweep.SweepError, match="noise points"):
        sweep.read_noise(tmp_path / "n.txt")
    with pytest.raises(sweep.SweepError, match="no noise table"):
        sweep.read_noise(tmp_path / "absent.txt")
