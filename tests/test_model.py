import os
from pathlib import Path

import numpy as np
import pytest

from model import fit
from model.fit import FitError
from soutia import measure, ngspice

REPOSITORY = Path(__file__).resolve().parent.parent
CASES = REPOSITORY / "tests" / "cases"
FREQ = np.logspace(0, 9, 9 * 20 + 1)
KELVIN = 300.15

# fixture values that the closed-loop checks need
C_PHOTODIODE = 2e-12
R_ADC = 500.0
C_ADC = 1e-12

def two_pole(freq, a0, p1, p2):
    return a0 / ((1 + 1j * freq / p1) * (1 + 1j * freq / p2))


def noise_density(freq, en, fc, rf, capacitance, kelvin):
    # Rf's thermal current and en across the admittance that IIN sees
    admittance = np.abs(1 / rf + 2j * np.pi * freq * capacitance)
    return np.sqrt(4 * 1.380649e-23 * kelvin / rf + (en * admittance) ** 2 * (1 + fc / freq))


CARD = {
    "a0": 765.0, "p1": 11.6e3, "p2": 32.5e6, "rf": 99.5e3, "cf": 1.06e-12, "cin": 0.186e-12,
    "en": 26.5e-9, "fc": 197e3, "vos": 2e-3, "idd": 73.7e-6,
}


# TWO-POLE FIT

@pytest.mark.parametrize("a0, p1, p2", [
    (800.0, 10e3, 35e6),
    (2000.0, 3e3, 60e6),
    (300.0, 50e3, 8e6),
])
def test_two_pole_fit_returns_known_poles(a0, p1, p2):
    result = fit.fit_two_pole(FREQ, two_pole(FREQ, a0, p1, p2))
    assert result.a0 == pytest.approx(a0, rel=1e-4)
    assert result.p1 == pytest.approx(p1, rel=1e-4)
    assert result.p2 == pytest.approx(p2, rel=1e-4)
    assert result.residual < 1e-6


def test_two_pole_fit_ignores_the_response_below_unity():
    gain = two_pole(FREQ, 800.0, 10e3, 35e6)
    below = np.abs(gain) < 1
    # feedforward beyond unity gain, as the transistors show past the crossover
    gain[below] = 0.5 * np.exp(1j * np.linspace(0, 20, np.count_nonzero(below)))
    result = fit.fit_two_pole(FREQ, gain)
    assert result.p1 == pytest.approx(10e3, rel=1e-4)
    assert result.p2 == pytest.approx(35e6, rel=1e-4)


def test_two_pole_fit_refuses_an_inverted_gain():
    with pytest.raises(FitError, match="not positive"):
        fit.fit_two_pole(FREQ, -two_pole(FREQ, 800.0, 10e3, 35e6))


def test_two_pole_fit_refuses_a_response_of_another_shape():
    gain = two_pole(FREQ, 800.0, 10e3, 35e6) * (1 + 1j * FREQ / 1e5)
    with pytest.raises(FitError, match="no two-pole"):
        fit.fit_two_pole(FREQ, gain)


def test_two_pole_fit_refuses_a_gain_below_the_floor():
    with pytest.raises(FitError):
        fit.fit_two_pole(FREQ, two_pole(FREQ, 0.8, 10e3, 35e6))


@pytest.mark.parametrize("freq, gain", [
    (FREQ[:2], two_pole(FREQ[:2], 800, 10e3, 35e6)),
    (FREQ, np.where(FREQ == FREQ[40], np.nan, two_pole(FREQ, 800, 10e3, 35e6))),
    (FREQ[::-1], two_pole(FREQ[::-1], 800, 10e3, 35e6)),
    (FREQ, two_pole(FREQ, 800, 10e3, 35e6)[:-1]),
    (-FREQ, two_pole(FREQ, 800, 10e3, 35e6)),
    (FREQ, ["gain"] * FREQ.size),
])
def test_two_pole_fit_rejects_garbled_input(freq, gain):
    with pytest.raises(FitError):
        fit.fit_two_pole(freq, gain)


# FEEDBACK NETWORK

@pytest.mark.parametrize("resistance, capacitance", [(100e3, 1.06e-12), (110e3, 0.95e-12)])
def test_parallel_rc_fit_returns_known_values(resistance, capacitance):
    freq = np.logspace(3, 7, 81)
    admittance = 1 / resistance + 2j * np.pi * freq * capacitance
    r, c = fit.fit_parallel_rc(freq, admittance)
    assert r == pytest.approx(resistance, rel=1e-9)
    assert c == pytest.approx(capacitance, rel=1e-9, abs=0)


def test_parallel_rc_fit_stops_at_its_limit():
    freq = np.logspace(3, 7, 81)
    admittance = 1 / 100e3 + 2j * np.pi * freq * 1e-12
    admittance[freq > fit.ADMITTANCE_LIMIT] *= 3
    assert fit.fit_parallel_rc(freq, admittance) == pytest.approx((100e3, 1e-12), rel=1e-9, abs=0)


def test_capacitance_fit_returns_a_known_value():
    freq = np.logspace(3, 7, 81)
    assert fit.fit_capacitance(freq, 2j * np.pi * freq * 0.186e-12) == pytest.approx(0.186e-12, rel=1e-9, abs=0)


@pytest.mark.parametrize("admittance", [
    -(1 / 100e3 + 2j * np.pi * np.logspace(3, 7, 81) * 1e-12),
    1 / 100e3 - 2j * np.pi * np.logspace(3, 7, 81) * 1e-12,
    -1 / 100e3 + 2j * np.pi * np.logspace(3, 7, 81) * 1e-12,
])
def test_parallel_rc_fit_refuses_swapped_signs(admittance):
    with pytest.raises(FitError, match="positive"):
        fit.fit_parallel_rc(np.logspace(3, 7, 81), admittance)


def test_parallel_rc_fit_rejects_garbled_input():
    freq = np.logspace(3, 7, 81)
    admittance = 1 / 100e3 + 2j * np.pi * freq * 1e-12
    admittance[10] = np.nan
    with pytest.raises(FitError):
        fit.fit_parallel_rc(freq, admittance)
    with pytest.raises(FitError):
        fit.fit_parallel_rc(freq[:-1], 1 / 100e3 + 2j * np.pi * freq * 1e-12)
    with pytest.raises(FitError):
        fit.fit_parallel_rc(np.logspace(7, 8, 5), np.ones(5))


# INPUT NOISE

NOISE_FREQ = np.logspace(3, 6, 61)


@pytest.mark.parametrize("en, fc", [(26.5e-9, 197e3), (30e-9, 0.0), (15e-9, 20e3)])
def test_noise_fit_returns_known_density(en, fc):
    density = noise_density(NOISE_FREQ, en, fc, 99.5e3, 3.25e-12, KELVIN)
    white, corner = fit.fit_input_noise(NOISE_FREQ, density, 99.5e3, 3.25e-12, KELVIN)
    assert white == pytest.approx(en, rel=1e-4, abs=0)
    assert corner == pytest.approx(fc, rel=1e-4, abs=1.0)


def test_noise_fit_refuses_a_density_below_the_resistor_noise():
    density = np.full(NOISE_FREQ.size, 0.5 * np.sqrt(4 * 1.380649e-23 * KELVIN / 99.5e3))
    with pytest.raises(FitError, match="thermal"):
        fit.fit_input_noise(NOISE_FREQ, density, 99.5e3, 3.25e-12, KELVIN)


@pytest.mark.parametrize("change", ["nan", "negative", "short", "outside", "temperature"])
def test_noise_fit_rejects_garbled_input(change):
    freq = NOISE_FREQ.copy()
    density = noise_density(freq, 26.5e-9, 197e3, 99.5e3, 3.25e-12, KELVIN)
    temperature = KELVIN
    if change == "nan":
        density[5] = np.nan
    elif change == "negative":
        density[5] = -density[5]
    elif change == "short":
        density = density[:-1]
    elif change == "outside":
        freq = freq * 1e4
    elif change == "temperature":
        temperature = -KELVIN
    with pytest.raises(FitError):
        fit.fit_input_noise(freq, density, 99.5e3, 3.25e-12, temperature)


# OFFSET

@pytest.mark.parametrize("output_offset", [-0.5e-3, 2e-3])
def test_input_offset_keeps_its_sign(output_offset):
    a0 = 765.0
    result = fit.input_offset(output_offset, a0)
    assert result == pytest.approx(output_offset * 766 / 765, rel=1e-12, abs=0)
    # the model's loop gives back the measured output offset
    assert result * a0 / (1 + a0) == pytest.approx(output_offset, rel=1e-12, abs=0)


# SIMULATOR OUTPUT

def test_openloop_table_is_read():
    freq, gain = fit.read_openloop(CASES / "model_openloop.txt")
    assert freq == pytest.approx([1e3, 1e4, 1e5, 1e6, 1e7])
    assert gain == pytest.approx(two_pole(freq, 800, 10e3, 35e6), rel=1e-7)


@pytest.mark.parametrize("reader, file_name", [
    (fit.read_openloop, "model_openloop_nan.txt"),
    (fit.read_openloop, "model_openloop_short_row.txt"),
    (fit.read_openloop, "missing.txt"),
    (fit.read_openloop, "model_admittance_no_source.txt"),
    (fit.read_admittance, "model_admittance_no_source.txt"),
    (fit.read_noise, "model_openloop.txt"),
    (fit.read_noise, "garbled_table.txt"),
])
def test_garbled_simulator_output_raises(reader, file_name):
    with pytest.raises(ngspice.SimulationError):
        reader(CASES / file_name)


def test_wrong_operating_point_raises():
    log = (CASES / "model_op_wrong.log").read_text()
    with pytest.raises(ngspice.SimulationError, match="operating point wrong"):
        fit.check_log(log, "openloop")


def test_log_without_figure_raises():
    log = (CASES / "model_op_wrong.log").read_text()
    with pytest.raises(ngspice.SimulationError, match="bw_mhz"):
        ngspice.read_prints(log, ["tz_dbohm", "bw_mhz"])


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert fit.main() == 1
    assert "not run by signoff" in capsys.readouterr().err


# DECKS

def test_deck_takes_the_model_in_place_of_the_transistors(tmp_path):
    afe = tmp_path / "afe.spice"
    text = fit.deck_text(REPOSITORY / "benches" / "ac.sp", tmp_path / "header.spice",
                         afe=afe, osdi=tmp_path / "soutia.osdi")
    lines = text.splitlines()
    assert lines[0].startswith("soutia ac:")
    assert lines[1] == f".include {tmp_path / 'header.spice'}"
    assert f".include {afe}" in lines
    assert f".include {REPOSITORY / 'benches' / 'fixture.sp'}" in lines
    assert f"pre_osdi {tmp_path / 'soutia.osdi'}" in lines
    assert not any("circuits/soutia_afe.spice" in line for line in lines)


def test_deck_with_a_missing_include_raises(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include benches/none.sp\n.end\n")
    with pytest.raises(ngspice.SimulationError, match="missing"):
        fit.deck_text(deck, tmp_path / "header.spice")


def test_model_card_holds_every_parameter():
    text = fit.model_afe(CARD)
    card = next(line for line in text.splitlines() if line.startswith(".model"))
    assert card.split()[:3] == [".model", fit.MODEL_NAME, "soutia"]
    values = dict(item.split("=") for item in card.split()[3:])
    assert {name: float(value) for name, value in values.items()} == pytest.approx(CARD, rel=1e-5, abs=0)


# MODEL IN NGSPICE

@pytest.fixture(scope="module")
def model_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    stdcells = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not stdcells.is_file():
        raise ngspice.SimulationError("the kit's standard-cell SPICE is missing")
    header = folder / "header.spice"
    header.write_text("\n".join([
        ngspice.model_lines(ngspice.CORNERS["typ"]), ".param vdd=1.2", f".include {stdcells}", ""]))
    osdi = fit.compile_model(folder)

    def run(deck, name, card=CARD):
        afe = folder / f"{name}_afe.spice"
        afe.write_text(fit.model_afe(card))
        return ngspice.run(fit.deck_text(deck, header, afe=afe, osdi=osdi), name, folder)

    return run, folder


def closed_loop(freq, card, r_out=100.0):
    """Transimpedance of the model's equations in the ac fixture, by nodal analysis."""
    s = 2j * np.pi * freq
    gain = two_pole(freq, card["a0"], card["p1"], card["p2"])
    feedback = 1 / card["rf"] + s * card["cf"]
    load = 1 / (R_ADC + 1 / (s * C_ADC))
    shunt = s * (card["cin"] + C_PHOTODIODE)
    result = []
    for index in range(freq.size):
        # unknowns VOUT and IIN; 1 A drawn out of IIN
        matrix = np.array([
            [1 / r_out + load[index] + feedback[index], gain[index] / r_out - feedback[index]],
            [-feedback[index], feedback[index] + shunt[index]],
        ])
        vout, _ = np.linalg.solve(matrix, np.array([0, -1]))
        result.append(vout)
    return np.array(result)


def test_model_bandwidth_follows_its_equations(model_run):
    run, _ = model_run
    log = run(REPOSITORY / "benches" / "ac.sp", "ac")
    figures = ngspice.read_prints(log, ["tz_dbohm", "bw_mhz"])
    freq = np.logspace(3, 8, 5 * 50 + 1)
    response = np.abs(closed_loop(freq, CARD))
    assert figures["tz_dbohm"] == pytest.approx(20 * np.log10(response[0]), abs=0.01)
    assert figures["bw_mhz"] == pytest.approx(measure.bandwidth(freq, response) / 1e6, rel=0.01)


@pytest.mark.parametrize("fc", [CARD["fc"], 0.0])
def test_model_noise_follows_its_equations(model_run, fc):
    # without flicker noise, Rf's own noise is most of the density at 1 kHz
    run, folder = model_run
    card = dict(CARD, fc=fc)
    run(CASES / "model_noise.sp", "noise", card)
    columns = ngspice.read_table(folder / "model_noise.txt", ["inoise_spectrum"])
    capacitance = card["cf"] + card["cin"] + C_PHOTODIODE
    expected = noise_density(columns["scale"], card["en"], fc, card["rf"], capacitance, KELVIN)
    assert columns["inoise_spectrum"] == pytest.approx(expected, rel=0.005, abs=0)


def test_model_sleeps_wakes_and_settles(model_run):
    run, _ = model_run
    log = run(CASES / "model_wake.sp", "wake")
    figures = ngspice.read_prints(log, [
        "sleep_out_v", "sleep_vdd_a", "clamped_out_v", "awake_out_v", "asleep_out_v", "awake_supply_a"])
    loop = CARD["a0"] / (1 + CARD["a0"])
    clamp = 300 * CARD["rf"] / (300 + CARD["rf"])
    # asleep, the 2 uA comes from VREF through the 300 Ohm clamp
    assert figures["sleep_out_v"] == pytest.approx(-2e-6 * 300, abs=0.1e-3)
    assert abs(figures["sleep_vdd_a"]) < 1e-9
    assert abs(figures["asleep_out_v"]) < 1e-3
    # clamped, the amplifier follows VREF and the 2 uA crosses the OUT-to-IIN clamp beside Rf
    assert figures["clamped_out_v"] == pytest.approx((CARD["vos"] + 2e-6 * clamp) * loop, abs=0.05e-3)
    assert figures["awake_out_v"] == pytest.approx((CARD["vos"] + 2e-6 * CARD["rf"]) * loop, abs=0.05e-3)
    assert figures["awake_supply_a"] == pytest.approx(CARD["idd"], rel=0.01, abs=0)
