from pathlib import Path

import pytest

from soutia import netlist, ngspice, size

CASES = Path(__file__).resolve().parent / "cases"


# MISMATCH

def test_offset_sigma_of_a_known_stage():
    coefficients = netlist.read_mismatch(CASES / "moslv_mismatch.lib")
    pair = netlist.Transistor(("a", "b"), "pmos", 24e-6, 1e-6, 4)
    mirror = netlist.Transistor(("c",), "nmos", 2.5e-6, 1e-6, 1)
    # worked by hand: 0.449 mV VT and 0.158% beta a side for the pair, 2.467 mV and 0.407% for the mirror
    assert size.offset_sigma(pair, mirror, 20.0, 0.75, coefficients) == pytest.approx(2.7098e-3, rel=1e-3)


def test_offset_of_split_devices_averages():
    coefficients = netlist.read_mismatch(CASES / "moslv_mismatch.lib")
    whole = netlist.Transistor(("a",), "pmos", 24e-6, 1e-6, 4)
    split = netlist.Transistor(("a", "b"), "pmos", 24e-6, 1e-6, 4)
    assert size.side_mismatch(whole, coefficients)[0] == pytest.approx(size.side_mismatch(split, coefficients)[0])


# HAND CHECKS

def hand_figures(**changes):
    figures = {
        "cc": 1.4e-12, "cl": 1.8e-12, "beta_high": 0.33, "gm1": 88e-6, "gm6": 0.9e-3, "mirror_pole": 150e6,
        "gb": 10e6, "p2": 45e6, "fc": 3.3e6, "dc_gain_db": 65.0, "phase_margin": 62.0, "total": 75e-6,
        "vsd5_4ua": 0.18, "vdsat5": 0.11, "vsd7_4ua": 0.19, "vdsat7": 0.11,
    }
    figures.update(changes)
    return figures


def test_all_rules_met():
    checks = size.hand_checks(ngspice.CORNERS["typ"], hand_figures())
    assert all(passed for _, passed in checks)


@pytest.mark.parametrize("changes, words", [
    ({"dc_gain_db": 57.4}, "DC gain"),
    ({"gm6": 0.8e-3}, "gm6/gm1"),
    ({"cc": 0.3e-12}, "Cc"),
    ({"mirror_pole": 90e6}, "mirror pole"),
    ({"p2": 2.2 * 3.3e6}, "p2 / fc"),
    ({"phase_margin": 55.0}, "phase margin"),
    ({"total": 90e-6}, "total current"),
    ({"vsd7_4ua": 0.10}, "VSD7"),
])
def test_missed_rule_is_flagged(changes, words):
    checks = size.hand_checks(ngspice.CORNERS["typ"], hand_figures(**changes))
    missed = [text for text, passed in checks if not passed]
    assert len(missed) == 1 and words in missed[0]


def test_margin_rule_is_looser_at_the_slow_corners():
    checks = size.hand_checks(ngspice.CORNERS["slow_hot"], hand_figures(phase_margin=55.0))
    assert all(passed for _, passed in checks)


# MAIN

def test_missing_kit_fails_the_run(monkeypatch, capsys, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ngspice.SimulationError):
        ngspice.kit_folder()
    assert size.main(tmp_path) == 1
    assert "PDK_ROOT" in capsys.readouterr().err
