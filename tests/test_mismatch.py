# ----------------------------------------------------------------------------
# test_mismatch.py : mismatch bench measurements on known inputs
# ----------------------------------------------------------------------------
import numpy as np
import pytest

import measure
import mismatch

VDD = 1.2


def ramp_record(offset, start=-1e-3, stop=1e-3, clocks=20, points_per_clock=200, falling=False):
    """Clock, input difference and output of an ideal comparator with the
    given offset: it latches at each rising edge and holds to the next."""
    period = mismatch.CLOCK_PERIOD_S
    time = np.linspace(0, (clocks + 1.2) * period, int((clocks + 1.2) * points_per_clock) + 1)
    clock = np.where((time % period) >= period / 2, VDD, 0.0)
    clock[time < period / 2] = 0.0
    difference = start + (stop - start) * time / ((clocks + 1) * period)
    if falling:
        difference = difference[::-1]
    output = np.zeros_like(time)
    state = 0.0
    for index in range(1, len(time)):
        if clock[index] > VDD / 2 >= clock[index - 1]:
            state = VDD if difference[index - 1] > offset else 0.0
        output[index] = state
    return time, clock, difference, output


# ----------------------------------------------------------------------------
# Headers and values
# ----------------------------------------------------------------------------
def test_nominal_header_drops_only_the_mismatch_sections():
    text = ("* tt sample 3\n"
            ".lib /kit/cornerMOSlv.lib mos_tt_mismatch\n"
            ".lib /kit/cornerRES.lib res_typ_mismatch\n"
            ".lib /kit/cornerDIO.lib dio_tt\n"
            ".option seed=3\n")
    nominal = mismatch.nominal_header(text)
    assert ".lib /kit/cornerMOSlv.lib mos_tt\n" in nominal
    assert ".lib /kit/cornerRES.lib res_typ\n" in nominal
    assert ".lib /kit/cornerDIO.lib dio_tt\n" in nominal
    assert "_mismatch" not in nominal
    assert ".option seed=3" in nominal


def test_values_are_read_once_each():
    text = "gm1 = 1.33e-05\ni_a = 1.4E-07\nnoise line\n"
    assert mismatch.read_values(text, ["gm1", "i_a"]) == {"gm1": 1.33e-05, "i_a": 1.4e-07}


@pytest.mark.parametrize("text", [
    "gm1 = 1e-5\n",                  # i_a missing
    "gm1 = 1e-5\ni_a = 2e-7\ni_a = 3e-7\n",
    "gm1 = 1e-5\ni_a = oops\n",
    "gm1 = nan\ni_a = 2e-7\n",
])
def test_missing_or_garbled_values_fail(text):
    with pytest.raises(measure.MeasureError):
        mismatch.read_values(text, ["gm1", "i_a"])


# ----------------------------------------------------------------------------
# Transconductances
# ----------------------------------------------------------------------------
def taps(i_a=140e-9, i_b=-126e-9, gm1=13.3e-6, gm1_step=13.53e-6):
    return {"gm1": gm1, "gm1_step": gm1_step, "i_a": i_a, "i_b": i_b,
            "v_rlo": 0.72, "v_rmid": 0.765, "v_top": 0.9, "v_p": 0.705, "v_n": 0.695}


def test_replica_gm_from_the_two_halves():
    figures = mismatch.gm_figures(taps())
    assert figures["gm_replica"] == pytest.approx(13.3e-6, rel=1e-9)
    # 45 mV between the taps and the capacitor step from a 0.9 V string top, over Vs
    threshold = 0.045 + 0.9 * mismatch.STEP_UNITS / 720
    assert figures["ratio_vth_vs"] == pytest.approx(threshold / 0.01, rel=1e-9)
    assert figures["vth"] == pytest.approx(threshold, rel=1e-9)
    assert figures["step_pct"] == pytest.approx(1.7293, rel=1e-3)


def test_swapped_halves_fail():
    with pytest.raises(measure.MeasureError):
        mismatch.gm_figures(taps(i_a=-126e-9, i_b=140e-9))


def test_taps_out_of_order_fail():
    values = taps()
    values["v_p"], values["v_n"] = values["v_n"], values["v_p"]
    with pytest.raises(measure.MeasureError):
        mismatch.gm_figures(values)


# ----------------------------------------------------------------------------
# Comparator ramp
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("offset", [0.3e-3, -0.45e-3])
def test_ramp_finds_a_known_offset(offset):
    time, clock, difference, output = ramp_record(offset)
    found = mismatch.ramp_offset(time, clock, difference, output, VDD)
    # 0.1 mV a clock, so the midpoint lies within half a step
    assert found == pytest.approx(offset, abs=0.06e-3)


def test_ramp_offset_outside_the_ramp_fails():
    time, clock, difference, output = ramp_record(2e-3)
    with pytest.raises(measure.MeasureError, match="outside"):
        mismatch.ramp_offset(time, clock, difference, output, VDD)


def test_falling_ramp_fails():
    time, clock, difference, output = ramp_record(0.2e-3, falling=True)
    with pytest.raises(measure.MeasureError):
        mismatch.ramp_offset(time, clock, difference, output, VDD)


def test_decisions_that_chatter_fail():
    time, clock, difference, output = ramp_record(0.0)
    output = output.copy()
    late = time > 18e-6
    output[late] = 0.0
    with pytest.raises(measure.MeasureError):
        mismatch.ramp_offset(time, clock, difference, output, VDD)


def test_record_without_clock_fails():
    time, _, difference, output = ramp_record(0.0)
    with pytest.raises(measure.MeasureError):
        mismatch.ramp_offset(time, np.zeros_like(time), difference, output, VDD)


# ----------------------------------------------------------------------------
# Combination
# ----------------------------------------------------------------------------
def nominal():
    return {"gm1": 13.3e-6, "gm_replica": 13.3e-6, "ratio_vth_vs": 14.25, "vth": 0.1425,
            "step_pct": 1.8}


def test_parts_add_with_their_signs():
    sample = dict(nominal(), gm1=13.3e-6 * 1.01, ratio_vth_vs=14.25 * 0.998)
    parts = mismatch.cutoff_error(sample, nominal(), offset=-1.425e-3)
    assert parts["gm_ratio_pct"] == pytest.approx(1.0, abs=1e-9)
    assert parts["divider_pct"] == pytest.approx(-0.2, abs=1e-9)
    assert parts["cmp_offset_pct"] == pytest.approx(-1.0, abs=1e-9)
    assert parts["fc_shift_pct"] == pytest.approx(-0.2, abs=1e-9)
    assert parts["fc_err_pct"] == pytest.approx(0.2 + 0.9, abs=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_error_is_a_distance_in_both_directions(sign):
    sample = dict(nominal(), gm_replica=13.3e-6 / (1 + sign * 0.02))
    parts = mismatch.cutoff_error(sample, nominal(), offset=0.0)
    assert parts["fc_shift_pct"] == pytest.approx(sign * 2.0, abs=1e-9)
    assert parts["fc_err_pct"] == pytest.approx(2.0 + 0.9, abs=1e-9)


def test_replica_gm_high_lowers_the_cutoff():
    sample = dict(nominal(), gm_replica=13.3e-6 * 1.02)
    parts = mismatch.cutoff_error(sample, nominal(), offset=0.0)
    assert parts["gm_ratio_pct"] < -1.9


def test_step_that_does_not_rise_fails():
    sample = dict(nominal(), step_pct=-0.5)
    with pytest.raises(measure.MeasureError):
        mismatch.cutoff_error(sample, nominal(), offset=0.0)
