import numpy as np
import pytest

from soutia import ngspice
from soutia.pdcap import largest_capacitance, limits, sweep_points

CAPACITANCES = 1e-12 * np.arange(1, 11)


def falling(slope_deg_per_pf, start_deg=70):
    return start_deg - slope_deg_per_pf * (CAPACITANCES * 1e12 - 1)


def sweep_log(capacitances, margins):
    lines = ["Circuit: soutia pdcap", "v(vout) = 4.5e-01"]
    lines += [f"sweep_point {c:.6g} {m:.6g}" for c, m in zip(capacitances, margins)]
    return "\n".join(lines) + "\n"


def test_crossing_is_interpolated():
    # 70 deg at 1 pF, 4 deg less for each pF: 50 deg at 6 pF, 45 deg at 7.25 pF
    margins = falling(4)
    assert largest_capacitance(CAPACITANCES, margins, 50) == pytest.approx(6e-12)
    assert largest_capacitance(CAPACITANCES, margins, 45) == pytest.approx(7.25e-12)


def test_steeper_fall_halves_the_distance():
    assert largest_capacitance(CAPACITANCES, falling(8), 50) == pytest.approx(3.5e-12)


@pytest.mark.parametrize("margins", [
    falling(-1),                                    # rising, never crosses
    falling(1),                                     # 61 deg at 10 pF, never crosses
    falling(4, start_deg=48),                       # starts below
    np.array([70, 60, 45, 55, 40, 40, 40, 40, 40, 40.0]),  # crosses three times
], ids=["rising", "shallow", "below", "three_crossings"])
def test_sweep_without_one_crossing_is_refused(margins):
    with pytest.raises(ngspice.SimulationError):
        largest_capacitance(CAPACITANCES, margins, 50)


def test_limit_is_the_lower_loop():
    sweeps = {"main": (CAPACITANCES, falling(4)), "follower": (CAPACITANCES, falling(8))}
    figures = limits(sweeps)
    assert figures["main_cpd50_pf"] == pytest.approx(6)
    assert figures["follower_cpd45_pf"] == pytest.approx(1 + 25 / 8)
    assert figures["cpd_limit_pf"] == pytest.approx(3.5)


def test_sweep_points_are_read():
    capacitances, margins = sweep_points(sweep_log(CAPACITANCES, falling(4)), "main")
    assert capacitances == pytest.approx(CAPACITANCES)
    assert margins == pytest.approx(falling(4))


@pytest.mark.parametrize("log", [
    "no sweep here\n",
    sweep_log(CAPACITANCES[:1], [60]),
    sweep_log(CAPACITANCES, falling(4)).replace("sweep_point 3e-12 62", "sweep_point 3e-12 unmeasured"),
    sweep_log(CAPACITANCES[::-1], falling(4)),
    sweep_log(CAPACITANCES, falling(4)).replace("sweep_point 5e-12 54", "sweep_point 5e-12 nan"),
], ids=["empty", "one_point", "unmeasured", "falling_capacitance", "nan"])
def test_garbled_sweep_is_refused(log):
    with pytest.raises(ngspice.SimulationError):
        sweep_points(log, "main")
