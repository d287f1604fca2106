# ----------------------------------------------------------------------------
# test_sar_model.py : targets of the SAR's co-simulation with the model
# ----------------------------------------------------------------------------
import pytest

import sar_model


def test_nearest_code_rounds_about_the_half_cell_and_clips():
    assert sar_model.nearest_code(4.4) == 4
    assert sar_model.nearest_code(4.6) == 4
    assert sar_model.nearest_code(5.1) == 5
    assert sar_model.nearest_code(-1.5) == 0
    assert sar_model.nearest_code(32.8) == 31


def test_gm_law_tends_to_weak_inversion():
    current = 1e-12
    assert sar_model.gm_of(current) == pytest.approx(current / (2 * sar_model.SLOPE * 0.025865), rel=1e-3)
    assert sar_model.gm_of(4e-6) < 0.5 * 4e-6 / (2 * sar_model.SLOPE * 0.025865)


def test_swing_scales_inversely_with_capacitance():
    assert sar_model.swing(2e-6, 6e-12) == pytest.approx(2 * sar_model.swing(2e-6, 12e-12))
    assert sar_model.swing(2e-6, 12e-12) > 0


def test_a_higher_target_needs_a_larger_replica_capacitance():
    values = [sar_model.capacitance_for(target) for target in (0.5, 13.5, 30.6)]
    assert values == sorted(values)
    assert 10e-12 < sar_model.capacitance_for(13.5) < 14e-12
