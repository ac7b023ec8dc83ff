import math

import numpy as np
import pytest
from scipy.optimize import brentq

from soutia import measure
from soutia.measure import MeasureError

FREQ = np.logspace(3, 9, 6 * 50 + 1)


# BANDWIDTH

@pytest.mark.parametrize("pole", [1e6, 2e6, 0.5e6])
def test_one_pole_bandwidth(pole):
    magnitude = np.abs(1 / (1 + 1j * FREQ / pole))
    assert measure.bandwidth(FREQ, magnitude) == pytest.approx(pole, rel=0.01)


def test_bandwidth_ignores_gain_and_uses_exactly_3_db():
    magnitude = 1e5 * np.abs(1 / (1 + 1j * FREQ / 1e6))
    exact = 1e6 * math.sqrt(10 ** 0.3 - 1)
    assert measure.bandwidth(FREQ, magnitude) == pytest.approx(exact, rel=1e-3)


def test_bandwidth_with_given_reference():
    magnitude = np.abs(1 / (1 + 1j * FREQ / 1e6))
    # a reference 3 dB below the response moves the point to where it falls 6 dB
    reference = 10 ** (-3 / 20)
    exact = 1e6 * math.sqrt(10 ** 0.6 - 1)
    assert measure.bandwidth(FREQ, magnitude, reference) == pytest.approx(exact, rel=1e-3)


def test_bandwidth_takes_the_first_fall():
    notch_low = 1 - 0.5 * np.exp(-np.log(FREQ / 1e5) ** 2 / 0.01)
    magnitude = notch_low * np.abs(1 / (1 + 1j * FREQ / 1e7))
    result = measure.bandwidth(FREQ, magnitude)
    assert 0.8e5 < result < 1e5


def test_high_pass_has_no_bandwidth():
    magnitude = np.abs(1j * FREQ / 1e6 / (1 + 1j * FREQ / 1e6))
    with pytest.raises(MeasureError):
        measure.bandwidth(FREQ, magnitude)


def test_flat_response_never_crosses():
    with pytest.raises(MeasureError):
        measure.bandwidth(FREQ, np.ones_like(FREQ))


@pytest.mark.parametrize("freq, magnitude", [
    ([], []),
    ([1e3], [1.0]),
    ([1e3, 1e4, np.nan], [1.0, 0.5, 0.1]),
    ([1e3, 1e4, 1e5], [1.0, np.nan, 0.1]),
    ([1e3, 1e5, 1e4], [1.0, 0.5, 0.1]),
    ([1e3, 1e3, 1e4], [1.0, 0.5, 0.1]),
    ([-1e3, 1e4, 1e5], [1.0, 0.5, 0.1]),
    ([1e3, 1e4, 1e5], [1.0, 0.5]),
    ([1e3, 1e4, 1e5], [1.0, 0.0, 0.1]),
    ([1e3, 1e4, 1e5], ["a", "b", "c"]),
])
def test_bandwidth_rejects_garbled_input(freq, magnitude):
    with pytest.raises(MeasureError):
        measure.bandwidth(freq, magnitude)


# CROSSING

def test_crossing_frequency_of_a_known_line():
    freq = np.logspace(0, 4, 5)
    values = np.array([10.0, 8.0, 6.0, 4.0, 2.0])
    # values fall 2 a decade, so 5 is reached at 10^2.5
    assert measure.crossing_frequency(freq, values, 5.0) == pytest.approx(10 ** 2.5, rel=1e-9)


def test_crossing_frequency_rejects_start_below_level():
    with pytest.raises(MeasureError):
        measure.crossing_frequency([1, 10, 100], [1.0, 2.0, 3.0], 5.0)


# PHASE MARGIN

def two_pole_loop(freq, gain, p1, p2):
    return gain / ((1 + 1j * freq / p1) * (1 + 1j * freq / p2))


@pytest.mark.parametrize("p2", [3e6, 10e6, 30e6])
def test_two_pole_margin_matches_analysis(p2):
    gain, p1 = 1000.0, 1e3
    freq = np.logspace(0, 10, 10 * 100 + 1)
    fc = brentq(lambda f: abs(two_pole_loop(f, gain, p1, p2)) - 1, 1e3, 1e10)
    margin = 180 - math.degrees(math.atan(fc / p1) + math.atan(fc / p2))
    result_fc, result_margin = measure.phase_margin(freq, two_pole_loop(freq, gain, p1, p2))
    assert result_fc == pytest.approx(fc, rel=5e-3)
    assert result_margin == pytest.approx(margin, abs=0.3)


def test_margin_with_phase_past_minus_180():
    # three equal poles: the phase runs to -270 deg, so it must be unwrapped
    freq = np.logspace(0, 9, 9 * 100 + 1)
    loop = 20.0 / (1 + 1j * freq / 1e5) ** 3
    fc = 1e5 * math.sqrt(20 ** (2 / 3) - 1)
    margin = 180 - 3 * math.degrees(math.atan(fc / 1e5))
    result_fc, result_margin = measure.phase_margin(freq, loop)
    assert result_fc == pytest.approx(fc, rel=5e-3)
    assert result_margin == pytest.approx(margin, abs=0.3)
    assert result_margin < 0


def synthetic_loop(freq, phases):
    """|L| crosses 1 at 1 kHz (down), 10 kHz (up) and 100 kHz (down).

    The phase is linear in log f and takes the given values at 1 kHz and 100 kHz.
    """
    log_f = np.log10(freq)
    gain_db = 20 * np.interp(log_f, [2, 3.5, 4.5, 6], [1, -0.5, 0.5, -1])
    phase = np.interp(log_f, [2, 3, 5, 6], [0.0, phases[0], phases[1], phases[1] - 10])
    return 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("phases, fc, margin", [
    ((-120.0, -150.0), 1e5, 30.0),
    ((-150.0, -120.0), 1e3, 30.0),
])
def test_margin_is_the_worst_crossing_in_either_order(phases, fc, margin):
    freq = np.logspace(2, 6, 401)
    result_fc, result_margin = measure.phase_margin(freq, synthetic_loop(freq, phases))
    assert result_fc == pytest.approx(fc, rel=1e-3)
    assert result_margin == pytest.approx(margin, abs=0.2)


def test_inverted_loop_is_rejected():
    freq = np.logspace(0, 9, 451)
    with pytest.raises(MeasureError):
        measure.phase_margin(freq, -two_pole_loop(freq, 1000.0, 1e3, 1e7))


def test_loop_that_never_crosses_is_rejected():
    freq = np.logspace(0, 6, 301)
    with pytest.raises(MeasureError):
        measure.phase_margin(freq, two_pole_loop(freq, 1e6, 1e3, 1e9))
    with pytest.raises(MeasureError):
        measure.phase_margin(freq, two_pole_loop(freq, 0.5, 1e3, 1e7))


@pytest.mark.parametrize("freq, loop", [
    ([], []),
    ([1.0, 10.0, 100.0], [10.0, np.nan, 0.1]),
    ([1.0, 100.0, 10.0], [10.0, 1.0, 0.1]),
    ([1.0, 10.0], [10.0, 1.0, 0.1]),
])
def test_margin_rejects_garbled_input(freq, loop):
    with pytest.raises(MeasureError):
        measure.phase_margin(freq, loop)


# TIAN PROBE

def test_tian_ratios_give_the_loaded_return_ratio():
    # inverting amplifier of gain A and output resistance Ro, load Rl
    freq = np.logspace(0, 8, 81)
    gain = 1000 / (1 + 1j * freq / 1e3)
    output, load = 2e3, 10e3
    voltage_ratio = gain + output / load
    current_ratio = (1 + gain) * load / output
    expected = gain * load / (output + load)
    assert np.allclose(measure.tian_loop_gain(voltage_ratio, current_ratio), expected, rtol=1e-12)


def test_tian_rejects_unequal_lengths():
    with pytest.raises(MeasureError):
        measure.tian_loop_gain([1.0, 2.0], [1.0, 2.0, 3.0])


# SETTLING

TAU = 100e-9
TIME = np.linspace(0, 30 * TAU, 3001)


@pytest.mark.parametrize("baseline, step", [(0.45, 0.2), (0.65, -0.2)])
def test_settling_of_a_known_exponential(baseline, step):
    signal = baseline + step * (1 - np.exp(-TIME / TAU))
    at = 3 * TAU
    expected = math.exp(-3) * 100
    assert measure.settling_error(TIME, signal, at, baseline) == pytest.approx(expected, rel=1e-3)
    assert measure.settling_error(TIME, signal, at, baseline, baseline + step) == pytest.approx(expected, rel=1e-3)


def test_settling_error_is_a_share_of_the_signal_above_baseline():
    # same waveform on a baseline twice as far away halves the error
    signal = 0.45 + 0.2 * (1 - np.exp(-TIME / TAU))
    near = measure.settling_error(TIME, signal, 2 * TAU, 0.45)
    far = measure.settling_error(TIME, signal, 2 * TAU, 0.25)
    assert far == pytest.approx(near / 2, rel=1e-3)


def test_settling_picks_the_time_asked():
    signal = 0.45 + 0.2 * (1 - np.exp(-TIME / TAU))
    early = measure.settling_error(TIME, signal, 2 * TAU, 0.45)
    late = measure.settling_error(TIME, signal, 5 * TAU, 0.45)
    assert early == pytest.approx(math.exp(-2) * 100, rel=1e-3)
    assert late == pytest.approx(math.exp(-5) * 100, rel=1e-3)


def test_settling_rejects_garbled_input():
    signal = 0.45 + 0.2 * (1 - np.exp(-TIME / TAU))
    with pytest.raises(MeasureError):
        measure.settling_error([], [], 0.0, 0.45)
    with pytest.raises(MeasureError):
        measure.settling_error(TIME, signal, 40 * TAU, 0.45)
    with pytest.raises(MeasureError):
        measure.settling_error(TIME, signal, 3 * TAU, 0.45, 0.45)
    with pytest.raises(MeasureError):
        measure.settling_error(TIME[::-1], signal, 3 * TAU, 0.45)
    broken = signal.copy()
    broken[10] = np.nan
    with pytest.raises(MeasureError):
        measure.settling_error(TIME, broken, 3 * TAU, 0.45)


# NOISE

NOISE_FREQ = np.logspace(2, 7, 5 * 20 + 1)


def test_white_noise_over_a_band():
    density = np.full_like(NOISE_FREQ, 10e-9)
    expected = 10e-9 * math.sqrt(1e6 - 1e3)
    assert measure.integrated_noise(NOISE_FREQ, density, 1e3, 1e6) == pytest.approx(expected, rel=1e-9)


def test_flicker_noise_over_a_band():
    density = 100e-9 * np.sqrt(1e3 / NOISE_FREQ)
    expected = 100e-9 * math.sqrt(1e3 * math.log(1e3))
    assert measure.integrated_noise(NOISE_FREQ, density, 1e3, 1e6) == pytest.approx(expected, rel=1e-9)


def test_rising_noise_over_a_band():
    # density rising with f, as amplifier noise on the input capacitance
    density = 1e-15 * NOISE_FREQ
    expected = 1e-15 * math.sqrt((1e6 ** 3 - 1e3 ** 3) / 3)
    assert measure.integrated_noise(NOISE_FREQ, density, 1e3, 1e6) == pytest.approx(expected, rel=1e-9)


def test_band_edges_between_points():
    density = np.full_like(NOISE_FREQ, 1e-9)
    expected = 1e-9 * math.sqrt(2.5e5 - 1.5e3)
    assert measure.integrated_noise(NOISE_FREQ, density, 1.5e3, 2.5e5) == pytest.approx(expected, rel=1e-9)


def test_noise_rejects_garbled_input():
    density = np.full_like(NOISE_FREQ, 1e-9)
    with pytest.raises(MeasureError):
        measure.integrated_noise(NOISE_FREQ, density, 10.0, 1e6)
    with pytest.raises(MeasureError):
        measure.integrated_noise(NOISE_FREQ, density, 1e6, 1e3)
    with pytest.raises(MeasureError):
        measure.integrated_noise(NOISE_FREQ[::-1], density, 1e3, 1e6)
    with pytest.raises(MeasureError):
        measure.integrated_noise([], [], 1e3, 1e6)
    broken = density.copy()
    broken[3] = np.nan
    with pytest.raises(MeasureError):
        measure.integrated_noise(NOISE_FREQ, broken, 1e3, 1e6)
    with pytest.raises(MeasureError):
        measure.integrated_noise(NOISE_FREQ, -density, 1e3, 1e6)


# TABLE LOOKUP

def ekv_gm_id(inversion, slope=1.3, thermal=0.02585):
    return 2 / (slope * thermal) / (1 + np.sqrt(1 + 4 * inversion))


def ekv_inversion(gm_id, slope=1.3, thermal=0.02585):
    return ((2 / (slope * thermal * gm_id) - 1) ** 2 - 1) / 4


@pytest.mark.parametrize("target", [25.0, 20.0, 15.0, 8.0])
def test_gm_id_lookup_inverts_a_known_curve(target):
    inversion = np.logspace(-3, 2, 501)
    result = measure.gm_id_lookup(ekv_gm_id(inversion), np.log(inversion), target)
    assert math.exp(result) == pytest.approx(ekv_inversion(target), rel=1e-3)


def test_gm_id_lookup_uses_the_falling_branch():
    # a curve that rises to a peak at index 2 and falls after it
    gm_id = np.array([20.0, 24.0, 26.0, 22.0, 18.0, 10.0])
    column = np.arange(6.0)
    assert measure.gm_id_lookup(gm_id, column, 24.0) == pytest.approx(2.5)
    with pytest.raises(MeasureError):
        measure.gm_id_lookup(gm_id, column, 27.0)


def test_lookup_in_both_directions():
    x = np.array([1.0, 2.0, 4.0])
    y = np.array([10.0, 20.0, 40.0])
    assert measure.lookup(x, y, 3.0) == pytest.approx(30.0)
    assert measure.lookup(x[::-1], y[::-1], 3.0) == pytest.approx(30.0)
    assert measure.lookup(x, y, 2.0, log_x=True) == pytest.approx(20.0)
    assert measure.lookup([1.0, 100.0], [0.0, 2.0], 10.0, log_x=True) == pytest.approx(1.0)


def test_lookup_rejects_garbled_tables():
    with pytest.raises(MeasureError):
        measure.lookup([1.0, 3.0, 2.0], [1.0, 2.0, 3.0], 1.5)
    with pytest.raises(MeasureError):
        measure.lookup([1.0, 2.0, 3.0], [1.0, 2.0, 3.0], 5.0)
    with pytest.raises(MeasureError):
        measure.lookup([1.0, 2.0, 3.0], [1.0, 2.0, 3.0], float("nan"))
    with pytest.raises(MeasureError):
        measure.lookup([], [], 1.0)
    with pytest.raises(MeasureError):
        measure.lookup([0.0, 1.0], [1.0, 2.0], 0.5, log_x=True)


# WORST

@pytest.mark.parametrize("values, lowest, index, value", [
    ([60.0, 45.0, 52.0], True, 1, 45.0),
    ([52.0, 45.0, 60.0], True, 1, 45.0),
    ([45.0, 60.0], True, 0, 45.0),
    ([60.0, 45.0], True, 1, 45.0),
    ([0.7, 0.9], False, 1, 0.9),
    ([0.9, 0.7], False, 0, 0.9),
])
def test_worst_in_either_order(values, lowest, index, value):
    assert measure.worst(values, lowest) == (index, value)


def test_worst_rejects_empty_and_nan():
    with pytest.raises(MeasureError):
        measure.worst([])
    with pytest.raises(MeasureError):
        measure.worst([1.0, np.nan])
