# ----------------------------------------------------------------------------
# test_model_fit.py : model parameter fits on known answers
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

import measure
import model_fit


# ----------------------------------------------------------------------------
# Echoed values
# ----------------------------------------------------------------------------
def test_values_are_read_by_name():
    text = "itail_0 = 1.10054E-06\nvbn_0 = 0.229042\n"
    values = model_fit.read_values(text, ["vbn_0", "itail_0"])
    assert values == {"vbn_0": pytest.approx(0.229042), "itail_0": pytest.approx(1.10054e-6)}


def test_missing_value_fails():
    with pytest.raises(measure.MeasureError):
        model_fit.read_values("itail_0 = 1e-6\n", ["itail_1"])


def test_value_printed_twice_fails():
    with pytest.raises(measure.MeasureError):
        model_fit.read_values("gm = 1\ngm = 2\n", ["gm"])


@pytest.mark.parametrize("text", ["gm = \n", "gm = nan\n", "gm = 1.2.3\n"])
def test_garbled_value_fails(text):
    with pytest.raises(measure.MeasureError):
        model_fit.read_values(text, ["gm"])


# ----------------------------------------------------------------------------
# Trim DAC
# ----------------------------------------------------------------------------
def dac_table(unit=80e-9, offset=13.5, half=0.42):
    points = [(code, 1) for code in range(32)] + [(14, 0)]
    codes = [p[0] for p in points]
    halves = [p[1] for p in points]
    currents = [unit * (offset + code + half * h) for code, h in points]
    return codes, halves, currents


def test_dac_fit_recovers_unit_offset_and_half():
    fit = model_fit.fit_dac(*dac_table())
    assert fit["unit_current"] == pytest.approx(80e-9, rel=1e-9)
    assert fit["offset_units"] == pytest.approx(13.5, rel=1e-9)
    assert fit["half_units"] == pytest.approx(0.42, rel=1e-9)
    assert fit["worst_units"] < 1e-9


def test_dac_fit_reports_a_missing_bit():
    codes, halves, currents = dac_table()
    currents = [current - (80e-9 * 4 if code & 4 else 0) for code, current in zip(codes, currents)]
    assert model_fit.fit_dac(codes, halves, currents)["worst_units"] > 1.5


def test_dac_fit_needs_both_half_states():
    codes, _, currents = dac_table()
    with pytest.raises(measure.MeasureError):
        model_fit.fit_dac(codes, [1] * len(codes), currents)


def test_dac_falling_with_code_fails():
    codes, halves, currents = dac_table()
    with pytest.raises(measure.MeasureError):
        model_fit.fit_dac(codes, halves, currents[::-1])


# ----------------------------------------------------------------------------
# gm law
# ----------------------------------------------------------------------------
def test_gm_law_is_weak_inversion_at_low_current():
    # I / (2 n U_T) for the pair, not I / (n U_T)
    ut = model_fit.thermal_voltage(27)
    gm = model_fit.ekv_gm(1e-12, 1.3, 1e-6, 27)
    assert gm == pytest.approx(1e-12 / (2 * 1.3 * ut), rel=1e-5)


def test_gm_law_follows_the_square_root_at_high_current():
    low = model_fit.ekv_gm(1e-3, 1.3, 1e-9, 27)
    high = model_fit.ekv_gm(4e-3, 1.3, 1e-9, 27)
    assert high / low == pytest.approx(2.0, rel=0.01)


def test_gm_law_fit_recovers_its_parameters():
    currents = np.geomspace(0.9e-6, 5e-6, 7)
    gms = model_fit.ekv_gm(currents, 1.38, 0.73e-6, 27)
    fit = model_fit.fit_gm_law(currents, gms, 27)
    assert fit["slope_factor"] == pytest.approx(1.38, rel=1e-4)
    assert fit["spec_current"] == pytest.approx(0.73e-6, rel=1e-3)
    assert fit["worst_error"] < 1e-6


def test_gm_law_fit_needs_three_currents():
    with pytest.raises(measure.MeasureError):
        model_fit.fit_gm_law([1e-6, 1e-6, 2e-6], [1e-5, 1e-5, 1.6e-5], 27)


def test_gm_law_fit_refuses_negative_gm():
    with pytest.raises(measure.MeasureError):
        model_fit.fit_gm_law([1e-6, 2e-6, 3e-6], [1e-5, -1.6e-5, 2e-5], 27)


def test_power_law_exponent_and_reference():
    x = np.array([1.0, 2.0, 4.0, 8.0])
    fit = model_fit.fit_power_law(x, 3.0 * x ** 0.6)
    assert fit["exponent"] == pytest.approx(0.6)
    assert fit["y_ref"] == pytest.approx(3.0 * fit["x_ref"] ** 0.6)


def test_spec_current_fit_holds_the_slope_factor():
    currents = np.geomspace(0.9e-6, 5e-6, 7)
    gms = model_fit.ekv_gm(currents, 1.38, 0.61e-6, 105)
    fit = model_fit.fit_spec_current(currents, gms, 1.38, 105)
    assert fit["spec_current"] == pytest.approx(0.61e-6, rel=1e-4)
    assert fit["worst_error"] < 1e-6


# ----------------------------------------------------------------------------
# Temperature laws
# ----------------------------------------------------------------------------
def test_rppd_ratio_is_one_at_its_reference():
    assert model_fit.rppd_ratio(27) == pytest.approx(1.0)
    assert model_fit.rppd_ratio(105) == pytest.approx(1 + 170e-6 * 78 + 0.4e-6 * 78 ** 2)


def test_weak_inversion_tail_gives_exponent_one():
    temps = [-40.0, 27.0, 105.0]
    tails = 2.2e-6 * model_fit.tail_drift(temps, 27.0, 1.0)
    fit = model_fit.fit_temperature_exponent(temps, tails, 27.0, resistor=True)
    assert fit["exponent"] == pytest.approx(1.0, abs=1e-9)
    assert fit["worst_error"] < 1e-9


@pytest.mark.parametrize("tmeas", [-40.0, 27.0, 105.0])
def test_tail_exponent_recovered_at_any_measurement_temperature(tmeas):
    temps = sorted({-40.0, 105.0, tmeas})
    tails = 1.3e-6 * model_fit.tail_drift(temps, tmeas, 1.48)
    fit = model_fit.fit_temperature_exponent(temps, tails, tmeas, resistor=True)
    assert fit["exponent"] == pytest.approx(1.48, abs=1e-9)


def test_a_pure_inverse_resistor_tail_gives_exponent_zero():
    temps = np.array([-40.0, 27.0, 105.0])
    tails = 2.2e-6 / model_fit.rppd_ratio(temps)
    fit = model_fit.fit_temperature_exponent(temps, tails, 27.0, resistor=True)
    assert fit["exponent"] == pytest.approx(0.0, abs=1e-9)


def test_curved_law_reports_its_residual():
    temps = np.array([-40.0, 27.0, 105.0])
    kelvin = (temps + 273.15) / 300.15
    values = np.array([kelvin[0] ** 1.3, 1.0, kelvin[2] ** 1.6])
    fit = model_fit.fit_temperature_exponent(temps, values, 27.0)
    assert 1.3 < fit["exponent"] < 1.6
    assert fit["worst_error"] > 0.005


def test_temperature_law_needs_its_measurement_point():
    with pytest.raises(measure.MeasureError):
        model_fit.fit_temperature_exponent([-40.0, 105.0], [1.0, 2.0], 27.0)


def test_temperature_law_needs_a_second_temperature():
    with pytest.raises(measure.MeasureError):
        model_fit.fit_temperature_exponent([27.0], [1.0], 27.0)


def test_temperature_law_refuses_a_dead_tail():
    with pytest.raises(measure.MeasureError):
        model_fit.fit_temperature_exponent([-40.0, 27.0, 105.0], [0.0, 1.0, 2.0], 27.0)


# ----------------------------------------------------------------------------
# Mirror pole
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("pole", [2e6, 8.5e6, 30e6])
def test_pole_from_its_own_lag(pole):
    lag = math.atan(500e3 / (2 * pole)) - math.atan(500e3 / pole)
    assert model_fit.pole_from_lag(500e3, lag) == pytest.approx(pole, rel=1e-6)


def test_leading_phase_fails():
    with pytest.raises(measure.MeasureError):
        model_fit.pole_from_lag(500e3, 0.02)


def test_lag_beyond_the_pair_fails():
    with pytest.raises(measure.MeasureError):
        model_fit.pole_from_lag(500e3, -0.5)


# ----------------------------------------------------------------------------
# Core admittances
# ----------------------------------------------------------------------------
def core_matrix(frequency, c1=6e-12, c2=2.9e-12, cmx=70e-15, cinx=30e-15, gm=13e-6, pole=8e6, go=0.3e-6):
    """Admittances of nodes (in, m, x) of the two-integrator core."""
    s = 2j * math.pi * frequency
    cell = gm * (1 + s / (4 * math.pi * pole)) / (1 + s / (2 * math.pi * pole))
    m_row = [-cell, go + s * (c1 + cmx), cell - s * cmx]
    x_row = [-s * cinx, -cell - s * cmx, go + cell + s * (c2 + cmx + cinx)]
    return np.array([[0, 0, 0], m_row, x_row], dtype=complex)


def test_core_capacitances_from_three_driven_runs():
    frequency = 500e3
    truth = core_matrix(frequency)
    voltages = np.array([[1, 0.2, 0.1], [0.1, 1, 0.3], [0.05, 0.4, 1]], dtype=complex)
    currents = (truth @ voltages.T).T
    found = model_fit.core_capacitances(model_fit.admittances(voltages, currents), frequency)
    assert found["c1"] == pytest.approx(6e-12, rel=1e-9)
    assert found["c2"] == pytest.approx(2.9e-12, rel=1e-9)
    assert found["cmx"] == pytest.approx(70e-15, rel=1e-6)
    assert found["cinx"] == pytest.approx(30e-15, rel=1e-6)
    cell = -truth[1][0]
    assert found["gm1"] == pytest.approx(cell, rel=1e-9)
    assert found["gm2"] == pytest.approx(cell, rel=1e-9)
    assert found["gm1"].real == pytest.approx(13e-6, rel=0.01)
    assert found["gm1"].imag < 0


def test_dependent_runs_fail():
    voltages = [[1, 0, 0], [2, 0, 0], [0, 0, 1]]
    with pytest.raises(measure.MeasureError):
        model_fit.admittances(voltages, np.zeros((3, 3)))


def test_unequal_shapes_fail():
    with pytest.raises(measure.MeasureError):
        model_fit.admittances(np.eye(3), np.zeros((2, 3)))


# ----------------------------------------------------------------------------
# Noise and cutoff
# ----------------------------------------------------------------------------
def test_white_and_flicker_levels():
    frequency = np.geomspace(100, 1e6, 41)
    fit = model_fit.fit_white_flicker(frequency, 4e-24 + 2e-20 / frequency)
    assert fit["white"] == pytest.approx(4e-24, rel=1e-6)
    assert fit["flicker"] == pytest.approx(2e-20, rel=1e-6)


def test_noise_fit_refuses_negative_density():
    with pytest.raises(measure.MeasureError):
        model_fit.fit_white_flicker([1, 10, 100], [1e-20, -1e-20, 1e-20])


def test_cutoff_error_is_relative_to_the_transistors():
    assert model_fit.cutoff_error_pct(515e3, 500e3) == pytest.approx(3.0)
    assert model_fit.cutoff_error_pct(485e3, 500e3) == pytest.approx(3.0)
    with pytest.raises(measure.MeasureError):
        model_fit.cutoff_error_pct(500e3, 0)
