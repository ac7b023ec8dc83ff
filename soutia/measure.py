import numpy as np


class MeasureError(ValueError):
    pass


# INPUT CHECKS

def vector(values, name, complex_values=False, minimum=2, error=None):
    error = error or MeasureError
    try:
        array = np.asarray(values, dtype=complex if complex_values else float)
    except (TypeError, ValueError) as cause:
        raise error(f"{name} is not numeric") from cause
    if array.ndim != 1 or array.size < minimum:
        raise error(f"{name} needs at least {minimum} points")
    if not np.all(np.isfinite(array)):
        raise error(f"{name} holds NaN or infinity")
    return array


def _frequency(freq):
    freq = vector(freq, "frequency")
    if np.any(freq <= 0):
        raise MeasureError("frequency must be positive")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency must rise strictly")
    return freq


def _same_length(*arrays):
    if len({array.size for array in arrays}) != 1:
        raise MeasureError("vectors differ in length")


def _crossing(x, y, level, index):
    """Linear interpolation of y = level between points index and index + 1."""
    share = (level - y[index]) / (y[index + 1] - y[index])
    return x[index] + share * (x[index + 1] - x[index])


# FREQUENCY RESPONSE

def crossing_frequency(freq, values, level):
    """First frequency at which values fall through level.

    The crossing is interpolated linearly in the values against log frequency.
    """
    freq = _frequency(freq)
    values = vector(values, "values")
    _same_length(freq, values)
    if values[0] < level:
        raise MeasureError("values start below the level")
    below = np.nonzero(values < level)[0]
    if below.size == 0:
        raise MeasureError(f"values never fall below {level:g}")
    return 10 ** _crossing(np.log10(freq), values, level, below[0] - 1)


def bandwidth(freq, magnitude, reference=None):
    """First frequency at which the magnitude falls 3 dB below its reference.

    The reference is the value at the lowest frequency unless given.
    """
    magnitude = vector(magnitude, "magnitude")
    if np.any(magnitude <= 0):
        raise MeasureError("magnitude must be positive")
    if reference is None:
        reference = magnitude[0]
    if not np.isfinite(reference) or reference <= 0:
        raise MeasureError("reference must be positive")
    level_db = 20 * np.log10(reference) - 3.0
    try:
        return crossing_frequency(freq, 20 * np.log10(magnitude), level_db)
    except MeasureError as error:
        raise MeasureError(f"no -3 dB point: {error}") from error


def phase_margin(freq, loop):
    """Crossover frequency and phase margin in degrees of a complex loop gain.

    The loop gain is the return ratio, real and positive at low frequency for
    negative feedback. Where the magnitude crosses 1 more than once, the
    crossing with the smallest margin is returned.
    """
    freq = _frequency(freq)
    loop = vector(loop, "loop gain", complex_values=True)
    _same_length(freq, loop)
    magnitude = np.abs(loop)
    if np.any(magnitude == 0):
        raise MeasureError("loop gain is zero at some frequency")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) >= 90:
        raise MeasureError("loop gain is not positive at the lowest frequency")
    if magnitude[0] <= 1:
        raise MeasureError("loop gain starts below 1")

    gain_db = 20 * np.log10(magnitude)
    log_freq = np.log10(freq)
    above = gain_db > 0
    crossings = np.nonzero(above[:-1] != above[1:])[0]
    if crossings.size == 0:
        raise MeasureError("loop gain never crosses 1")

    results = []
    for index in crossings:
        log_fc = _crossing(log_freq, gain_db, 0.0, index)
        share = (log_fc - log_freq[index]) / (log_freq[index + 1] - log_freq[index])
        phase_fc = phase[index] + share * (phase[index + 1] - phase[index])
        results.append((10 ** log_fc, 180.0 + phase_fc))
    return min(results, key=lambda result: result[1])


def tian_loop_gain(voltage_ratio, current_ratio):
    """Return ratio from the two injections of a Tian probe.

    voltage_ratio is -v(driver side)/v(load side) with the series source
    driven, current_ratio is -i(driver)/i(load) with the shunt source driven,
    both currents taken in the direction of the loop.
    """
    tv = vector(voltage_ratio, "voltage ratio", complex_values=True)
    ti = vector(current_ratio, "current ratio", complex_values=True)
    _same_length(tv, ti)
    denominator = tv + ti + 2
    if np.any(denominator == 0):
        raise MeasureError("Tian ratios give a zero denominator")
    return (tv * ti - 1) / denominator


# TIME DOMAIN

def settling_error(time, signal, at, baseline, final=None):
    """Error at time `at` in percent of the settled signal above the baseline.

    The settled value is the last sample unless given.
    """
    time = vector(time, "time")
    signal = vector(signal, "signal")
    _same_length(time, signal)
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise strictly")
    if not time[0] <= at <= time[-1]:
        raise MeasureError("settling time lies outside the record")
    if final is None:
        final = signal[-1]
    if not (np.isfinite(final) and np.isfinite(baseline)):
        raise MeasureError("baseline and final value must be finite")
    step = final - baseline
    if step == 0:
        raise MeasureError("settled signal equals the baseline")
    value = np.interp(at, time, signal)
    return abs(value - final) / abs(step) * 100


# NOISE

def integrated_noise(freq, density, low, high):
    """Root-mean-square value over [low, high] of an amplitude spectral density.

    The power density is taken as a power law between points, which is exact
    for white and 1/f noise on log-spaced points.
    """
    freq = _frequency(freq)
    density = vector(density, "density")
    _same_length(freq, density)
    if np.any(density < 0):
        raise MeasureError("density must not be negative")
    if not low < high:
        raise MeasureError("band must have low < high")
    if low < freq[0] * (1 - 1e-9) or high > freq[-1] * (1 + 1e-9):
        raise MeasureError("band reaches outside the spectrum")
    if np.any(density == 0):
        raise MeasureError("density is zero at some frequency")

    log_freq = np.log(freq)
    log_power = np.log(density ** 2)
    inside = (freq > low) & (freq < high)
    points = np.concatenate(([low], freq[inside], [high]))
    power = np.exp(np.interp(np.log(points), log_freq, log_power))

    total = 0.0
    for f1, f2, p1, p2 in zip(points[:-1], points[1:], power[:-1], power[1:]):
        slope = np.log(p2 / p1) / np.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += p1 * f1 * np.log(f2 / f1)
        else:
            total += p1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return float(np.sqrt(total))


# TABLE LOOKUP

def lookup(x, y, at, log_x=False):
    """Interpolate y(x) at `at` in a table whose x is strictly monotonic.

    Nothing is extrapolated: a point outside the table raises.
    """
    x = vector(x, "table x")
    y = vector(y, "table y")
    _same_length(x, y)
    if not np.isfinite(at):
        raise MeasureError("lookup point is not finite")
    if log_x:
        if np.any(x <= 0) or at <= 0:
            raise MeasureError("log lookup needs positive values")
        x = np.log(x)
        at = np.log(at)
    step = np.diff(x)
    if np.all(step < 0):
        x, y, step = x[::-1], y[::-1], -step[::-1]
    if not np.all(step > 0):
        raise MeasureError("table x is not strictly monotonic")
    if not x[0] <= at <= x[-1]:
        raise MeasureError("lookup point lies outside the table")
    return float(np.interp(at, x, y))


def gm_id_lookup(gm_id, column, target):
    """Value of a table column where gm/ID equals target.

    Only the falling branch of gm/ID (moderate and strong inversion side of
    its peak) is used, since deep in weak inversion the curve is flat and
    gives no unique answer.
    """
    gm_id = vector(gm_id, "gm/ID")
    column = vector(column, "table column")
    _same_length(gm_id, column)
    peak = int(np.argmax(gm_id))
    falling = gm_id[peak:]
    if falling.size < 2:
        raise MeasureError("gm/ID has no falling branch")
    if target > falling[0]:
        raise MeasureError(f"gm/ID of {target:.3g} is above the peak of {falling[0]:.3g}")
    return lookup(falling, column[peak:], target)


def worst(values, lowest=True):
    """Index and value of the worst entry: the lowest, or the highest if not lowest."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise MeasureError("no values to compare")
    if not np.all(np.isfinite(values)):
        raise MeasureError("values hold NaN or infinity")
    index = int(np.argmin(values) if lowest else np.argmax(values))
    return index, float(values[index])
