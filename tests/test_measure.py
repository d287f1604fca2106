# ----------------------------------------------------------------------------
# test_measure.py : bench measurements on known signals
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

import lowpass_bench
import measure
import noise


def tones(amplitude_low, amplitude_high, stop=200e-6, points=40001):
    time = np.linspace(0, stop, points)
    value = (0.45 + amplitude_low * np.sin(2 * math.pi * 50e3 * time)
             + amplitude_high * np.sin(2 * math.pi * 1.5e6 * time + 0.3))
    return time, value


def butterworth(frequency, cutoff, quality=1 / math.sqrt(2)):
    s = 1j * frequency / cutoff
    return np.abs(1 / (s * s + s / quality + 1))


# ----------------------------------------------------------------------------
# Time domain
# ----------------------------------------------------------------------------
def test_rejection_of_known_tones():
    time, value = tones(0.010, 0.001)
    assert measure.rejection_db(time, value, 50e3, 1.5e6, 155e-6, 195e-6) == pytest.approx(20.0, abs=0.05)


def test_rejection_sign_follows_the_tone_order():
    time, value = tones(0.001, 0.010)
    assert measure.rejection_db(time, value, 50e3, 1.5e6, 155e-6, 195e-6) == pytest.approx(-20.0, abs=0.05)


def test_tone_amplitude_is_the_peak_not_twice_it():
    time, value = tones(0.010, 0.0)
    assert measure.tone_amplitude(time, value, 50e3, 100e-6, 200e-6) == pytest.approx(0.010, rel=1e-3)


def test_crossing_edges_are_told_apart():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert measure.crossing_time(time, value, 0.5, "rise") == pytest.approx(0.5)
    assert measure.crossing_time(time, value, 0.5, "fall") == pytest.approx(1.5)
    assert measure.crossing_time(time, value, 0.5, "rise", after=1.0) == pytest.approx(2.5)


def test_crossing_missing_fails():
    with pytest.raises(measure.MeasureError):
        measure.crossing_time([0, 1, 2], [0, 0.1, 0.2], 0.5)


def test_values_at_crossings_follow_the_edge_and_order():
    time = np.linspace(0.0, 5.5, 551)
    control = np.where((time % 2.0) < 1.0, 1.0, 0.0)
    value = 10.0 * time
    # falls just before 1, 3 and 5, rises just before 2 and 4
    assert measure.values_at_crossings(time, value, control, 0.5, "fall") == pytest.approx([9.95, 29.95, 49.95])
    assert measure.values_at_crossings(time, value, control, 0.5, "rise") == pytest.approx([19.95, 39.95])
    assert measure.values_at_crossings(time, value, control, 0.5, "fall", after=2.0) == pytest.approx([29.95, 49.95])
    assert measure.values_at_crossings(time, -value, control, 0.5, "fall")[0] == pytest.approx(-9.95)


def test_values_at_crossings_without_an_edge_fail():
    with pytest.raises(measure.MeasureError):
        measure.values_at_crossings([0, 1, 2], [0, 1, 2], [1, 1, 1], 0.5, "fall")
    with pytest.raises(measure.MeasureError):
        measure.values_at_crossings([0, 1, 2], [0, 1], [1, 0, 0], 0.5, "fall")


def test_mean_of_a_ramp():
    time = np.linspace(0, 10, 101)
    assert measure.mean_value(time, 2 * time, 0, 10) == pytest.approx(10.0)


def test_window_outside_the_record_fails():
    with pytest.raises(measure.MeasureError):
        measure.mean_value([0, 1, 2], [1, 1, 1], 1, 3)


def test_settle_time_of_a_step_response():
    time = np.linspace(0, 10e-6, 1001)
    value = 1 - np.exp(-time / 1e-6)
    assert measure.settle_time(time, value, 0.02) == pytest.approx(-1e-6 * math.log(0.02 + math.exp(-10)), rel=0.02)


def test_thd_of_one_percent_third_harmonic():
    time = np.linspace(0, 80e-6, 80001)
    value = 0.05 * np.sin(2 * math.pi * 50e3 * time) + 0.0005 * np.sin(2 * math.pi * 150e3 * time)
    assert measure.thd_dbc(time, value, 50e3, 20e-6, 80e-6) == pytest.approx(-40.0, abs=0.1)


# ----------------------------------------------------------------------------
# Frequency domain
# ----------------------------------------------------------------------------
def test_cutoff_of_a_butterworth():
    frequency = np.logspace(3, 7, 161)
    assert measure.cutoff_hz(frequency, butterworth(frequency, 500e3)) == pytest.approx(500e3, rel=0.003)


def test_cutoff_without_a_drop_fails():
    frequency = np.logspace(3, 4, 11)
    with pytest.raises(measure.MeasureError):
        measure.cutoff_hz(frequency, np.ones(11))


def test_peaking_of_q_one():
    frequency = np.logspace(3, 7, 2001)
    assert measure.peaking_db(frequency, butterworth(frequency, 500e3, 1.0)) == pytest.approx(1.249, abs=0.01)
    assert measure.peaking_db(frequency, butterworth(frequency, 500e3)) == pytest.approx(0.0, abs=1e-6)


def test_worst_error_in_both_orders():
    assert measure.worst_error_pct([480e3, 530e3], 500e3) == pytest.approx(6.0)
    assert measure.worst_error_pct([530e3, 480e3], 500e3) == pytest.approx(6.0)
    assert measure.worst_error_pct([470e3, 510e3], 500e3) == pytest.approx(6.0)


def test_rms_of_flat_noise():
    frequency = np.logspace(2, 6, 401)
    density = np.full(401, 100e-9)
    assert measure.rms_noise(frequency, density, 100, 1e6) == pytest.approx(100e-9 * math.sqrt(1e6 - 100), rel=1e-6)


def test_noise_band_not_covered_fails():
    with pytest.raises(measure.MeasureError):
        measure.rms_noise([1e3, 1e5], [1e-7, 1e-7], 100, 1e6)


# ----------------------------------------------------------------------------
# Logic levels and tables
# ----------------------------------------------------------------------------
def test_code_from_levels_most_significant_first():
    assert measure.code_from_levels([1.2, 0.0, 0.0, 1.2, 0.0], 1.2) == 18
    assert measure.code_from_levels([0.0, 1.2, 1.2, 1.2, 0.0], 1.2) == 14


def test_code_from_an_undecided_level_fails():
    with pytest.raises(measure.MeasureError):
        measure.code_from_levels([1.2, 0.6], 1.2)


def test_table_round_trip(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" 0 1 0 2\n 1 3 1 4\n")
    table = measure.read_table(path, ["a", "b"])
    assert list(table["scale"]) == [0, 1]
    assert list(table["b"]) == [2, 4]


@pytest.mark.parametrize("text", [
    " 0 1 0\n 1 3 1\n",
    " 0 1 0 x\n 1 3 1 4\n",
    " 0 1 0 nan\n 1 3 1 4\n",
    "",
])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, ["a", "b"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "absent.txt", ["a"])


RAW = """Title: noise
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 4
No. Points: 3
Variables:
\t0\tfrequency\tfrequency
\t1\tonoise_spectrum\tnone
\t2\tonoise_m.xa\tnone
\t3\tonoise_r.xb\tnone
Values:
 0\t1.000000e+02
\t3.0e-07
\t1.0e-07
\t2.0e-07
 1\t1.000000e+04
\t3.0e-07
\t1.0e-07
\t2.0e-07
 2\t1.000000e+06
\t3.0e-07
\t1.0e-07
\t2.0e-07
"""


def test_noise_parts_sorted_and_total_left_out(tmp_path):
    path = tmp_path / "spectra.raw"
    path.write_text(RAW)
    parts = noise.contributions(noise.read_raw(path))
    band = math.sqrt(1e6 - 100)
    assert [name for name, _ in parts] == ["r.xb", "m.xa"]
    assert parts[0][1] == pytest.approx(2e-7 * band, rel=1e-6)
    assert parts[1][1] == pytest.approx(1e-7 * band, rel=1e-6)


def test_noise_spectra_garbled_fails(tmp_path):
    path = tmp_path / "spectra.raw"
    path.write_text(RAW.replace("2.0e-07", "x", 1))
    with pytest.raises(measure.MeasureError):
        noise.read_raw(path)


def test_noise_spectra_missing_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        noise.read_raw(tmp_path / "absent.raw")


def test_corner_outside_signoff_fails():
    with pytest.raises(lowpass_bench.BenchError):
        lowpass_bench.Corner({})
