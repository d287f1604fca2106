# ----------------------------------------------------------------------------
# measure.py : figures from ngspice tables
# ----------------------------------------------------------------------------
"""Measurements taken from the tables that the benches write with wrdata."""

import math

import numpy as np

_integrate = getattr(np, "trapezoid", None) or np.trapz


class MeasureError(RuntimeError):
    """A table or waveform that cannot give the figure asked for."""


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
def read_table(path, columns):
    """Read a wrdata table into named columns.

    wrdata writes the scale before every vector, so a table of n vectors has
    2 n numeric columns. columns names the vectors in the order written.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: cannot read table ({error.strerror})") from error

    if not lines:
        raise MeasureError(f"{path}: empty table")
    if not _is_number(lines[0][0]):
        lines = lines[1:]

    width = 2 * len(columns)
    rows = []
    for number, fields in enumerate(lines, start=1):
        if len(fields) != width:
            raise MeasureError(
                f"{path}: row {number} has {len(fields)} fields, expected {width}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}: row {number} is not numeric: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}: row {number} holds NaN or inf")
        rows.append(values)

    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    data = np.array(rows)
    table = {"scale": data[:, 0]}
    for index, name in enumerate(columns):
        table[name] = data[:, 2 * index + 1]
    return table


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# ----------------------------------------------------------------------------
# Time domain
# ----------------------------------------------------------------------------
def _crossing_times(time, value, level, edge, after):
    """Every time after `after` at which value crosses level on the given
    edge, interpolated between samples, in time order."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge!r}")

    above = value > level
    if edge == "rise":
        crossed = above[1:] & ~above[:-1]
    else:
        crossed = above[:-1] & ~above[1:]
    index = np.nonzero(crossed)[0] + 1
    index = index[time[index] > after]
    share = (level - value[index - 1]) / (value[index] - value[index - 1])
    return time[index - 1] + share * (time[index] - time[index - 1])


def crossing_time(time, value, level, edge="rise", after=0.0):
    """First time after `after` at which value crosses level on the given edge."""
    moments = _crossing_times(time, value, level, edge, after)
    if not len(moments):
        raise MeasureError(f"no {edge} through {level:g} after {after:g} s")
    return float(moments[0])


def values_at_crossings(time, value, control, level, edge="rise", after=0.0):
    """value at every crossing of control through level on the given edge,
    in time order."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    control = np.asarray(control, dtype=float)
    if not len(time) == len(value) == len(control):
        raise MeasureError("time, value and control differ in length")
    moments = _crossing_times(time, control, level, edge, after)
    if not len(moments):
        raise MeasureError(f"no {edge} through {level:g} after {after:g} s")
    return [float(sample) for sample in np.interp(moments, time, value)]


def mean_value(time, value, start, stop):
    """Time average of value between start and stop."""
    time, value = _window(time, value, start, stop)
    return float(_integrate(value, time) / (time[-1] - time[0]))


def settle_time(time, value, tolerance, start=0.0):
    """Time after which value stays within tolerance (a share) of its last value."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    final = value[-1]
    if final == 0:
        raise MeasureError("final value is zero, so a relative band is undefined")
    outside = np.abs(value - final) > tolerance * abs(final)
    outside &= time >= start
    if not outside.any():
        return float(max(time[0], start))
    last = np.nonzero(outside)[0][-1]
    if last + 1 >= len(time):
        raise MeasureError("value never settles within the record")
    return float(time[last + 1])


def tone_amplitude(time, value, frequency, start, stop, points=8192):
    """Amplitude of one tone by a single-bin DFT over a window of whole periods."""
    periods = math.floor((stop - start) * frequency + 1e-9)
    if periods < 1:
        raise MeasureError(f"window shorter than one period of {frequency:g} Hz")
    stop = start + periods / frequency
    time, value = _window(time, value, start, stop)

    grid = np.linspace(start, stop, points, endpoint=False)
    samples = np.interp(grid, time, value)
    phase = 2 * math.pi * frequency * (grid - start)
    real = 2 * np.mean(samples * np.cos(phase))
    imag = 2 * np.mean(samples * np.sin(phase))
    return float(math.hypot(real, imag))


def rejection_db(time, value, pass_frequency, stop_frequency, start, stop):
    """How far the stop-band tone lies below the pass-band tone, in dB."""
    passed = tone_amplitude(time, value, pass_frequency, start, stop)
    stopped = tone_amplitude(time, value, stop_frequency, start, stop)
    if stopped <= 0 or passed <= 0:
        raise MeasureError("a tone is missing from the output")
    return 20 * math.log10(passed / stopped)


def thd_dbc(time, value, frequency, start, stop, harmonics=9):
    """Total harmonic distortion of a tone, in dB below the fundamental."""
    fundamental = tone_amplitude(time, value, frequency, start, stop)
    if fundamental <= 0:
        raise MeasureError("no fundamental")
    power = sum(tone_amplitude(time, value, order * frequency, start, stop, points=16384) ** 2
                for order in range(2, harmonics + 1))
    if power <= 0:
        raise MeasureError("no harmonic power, so the record is too coarse")
    return 10 * math.log10(power) - 20 * math.log10(fundamental)


def _window(time, value, start, stop):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if stop <= start:
        raise MeasureError("window stops before it starts")
    slack = 1e-6 * (stop - start)
    if time[0] > start + slack or time[-1] < stop - slack:
        raise MeasureError(
            f"record {time[0]:g} to {time[-1]:g} s does not cover {start:g} to {stop:g} s")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasureError("fewer than two points in the window")
    return time[inside], value[inside]


# ----------------------------------------------------------------------------
# Frequency domain
# ----------------------------------------------------------------------------
def gain_db(magnitude):
    magnitude = np.asarray(magnitude, dtype=float)
    if (magnitude <= 0).any():
        raise MeasureError("magnitude must be positive")
    return 20 * np.log10(magnitude)


def cutoff_hz(frequency, magnitude, drop_db=3.0103):
    """Lowest frequency where the gain falls drop_db below the first point."""
    frequency = np.asarray(frequency, dtype=float)
    gain = gain_db(magnitude)
    level = gain[0] - drop_db
    below = np.nonzero(gain < level)[0]
    if len(below) == 0:
        raise MeasureError("gain never falls by 3 dB in the sweep")
    index = below[0]
    if index == 0:
        raise MeasureError("gain starts below its own reference")
    low, high = np.log10(frequency[index - 1]), np.log10(frequency[index])
    share = (level - gain[index - 1]) / (gain[index] - gain[index - 1])
    return float(10 ** (low + share * (high - low)))


def peaking_db(frequency, magnitude):
    """Largest gain above the gain at the first point, never below zero."""
    gain = gain_db(magnitude)
    return float(max(0.0, gain.max() - gain[0]))


def error_pct(value, target):
    return abs(value - target) / target * 100.0


def worst_error_pct(values, target):
    """Largest distance from target among values, in percent."""
    values = list(values)
    if not values:
        raise MeasureError("no values to judge")
    return max(error_pct(value, target) for value in values)


def rms_noise(frequency, density, start, stop):
    """Root of the integrated squared density between start and stop."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency[0] > start * 1.0001 or frequency[-1] < stop * 0.9999:
        raise MeasureError("sweep does not cover the band")
    inside = (frequency >= start * 0.9999) & (frequency <= stop * 1.0001)
    return float(math.sqrt(_integrate(density[inside] ** 2, frequency[inside])))


# ----------------------------------------------------------------------------
# Logic levels
# ----------------------------------------------------------------------------
def code_from_levels(levels, supply):
    """Integer from logic levels, most significant first."""
    code = 0
    for level in levels:
        if level > 0.8 * supply:
            bit = 1
        elif level < 0.2 * supply:
            bit = 0
        else:
            raise MeasureError(f"level {level:.3f} V is neither 0 nor 1 at {supply} V")
        code = 2 * code + bit
    return code
