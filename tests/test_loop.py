import math

import numpy as np
import pytest

from soutia import loop, measure

RF, CF, C_INPUT = 100e3, 1.06e-12, 2.1e-12


def miller_loop(p2_over_fc, gb=10e6):
    fc = CF / (CF + C_INPUT) * gb
    return loop.LoopModel(
        dc_gain=1000.0, gb=gb, p2=p2_over_fc * fc, mirror_pole=10 * gb, rhp_zero=10 * gb,
        rf=RF, cf=CF, c_input=C_INPUT,
    )


def test_textbook_second_pole_leaves_under_50_degrees():
    figures = loop.loop_figures(miller_loop(2.2))
    assert figures["phase_margin"] < 50
    assert figures["phase_margin"] > 40


def test_four_times_fc_restores_the_margin():
    low = loop.loop_figures(miller_loop(2.2))["phase_margin"]
    high = loop.loop_figures(miller_loop(4.0))["phase_margin"]
    assert high > 55
    assert high > low + 5


def test_crossover_sits_near_beta_gb():
    figures = loop.loop_figures(miller_loop(100.0))
    beta_gb = CF / (CF + C_INPUT) * 10e6
    assert 0.95 * beta_gb < figures["fc"] < 1.25 * beta_gb


def test_one_pole_transimpedance_matches_the_closed_form():
    model = loop.LoopModel(1e9, 10e6, 1e30, 1e30, 1e30, RF, CF, C_INPUT)
    freq = np.logspace(3, 8, 51)
    s = 2j * math.pi * freq
    omega_gb = 2 * math.pi * 10e6
    expected = RF / (1 + s * (RF * CF + 1 / omega_gb) + s ** 2 * RF * (CF + C_INPUT) / omega_gb)
    assert np.allclose(model.transimpedance(freq), expected, rtol=1e-6)


def test_ideal_amplifier_leaves_the_rf_cf_pole():
    model = loop.LoopModel(1e12, 1e15, 1e30, 1e30, 1e30, RF, CF, C_INPUT)
    freq = np.logspace(3, 8, 501)
    bandwidth = measure.bandwidth(freq, np.abs(model.transimpedance(freq)))
    assert bandwidth == pytest.approx(1 / (2 * math.pi * RF * CF), rel=5e-3)
    assert abs(model.transimpedance(np.array([1e3]))[0]) == pytest.approx(RF, rel=1e-3)


def test_feedback_factor_limits():
    model = miller_loop(4.0)
    assert abs(model.feedback(np.array([1.0]))[0]) == pytest.approx(1.0, rel=1e-4)
    assert abs(model.feedback(np.array([1e10]))[0]) == pytest.approx(CF / (CF + C_INPUT), rel=1e-3)


def test_second_pole_is_recovered_from_the_phase():
    model = miller_loop(12.0)
    freq = np.logspace(0, 9, 9 * 100 + 1)
    phase = np.degrees(np.unwrap(np.angle(model.amplifier(freq))))
    result = loop.second_pole(freq, phase, model.rhp_zero, model.mirror_pole)
    assert result == pytest.approx(model.p2, rel=0.02)
