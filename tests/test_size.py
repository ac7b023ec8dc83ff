import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from soutia import gmid, measure, ngspice, size

CASES = Path(__file__).resolve().parent / "cases"
CIRCUITS = Path(__file__).resolve().parent.parent / "circuits"


# SPICE NUMBERS AND SUBCIRCUITS

@pytest.mark.parametrize("text, value", [
    ("12u", 12e-6), ("1meg", 1e6), ("1M", 1e-3), ("10f", 10e-15), ("2.5", 2.5), ("1e-6", 1e-6), (".5n", 0.5e-9),
])
def test_spice_numbers(text, value):
    assert size.parse_value(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "u", "1uu", "1x", "w=1u", "nan"])
def test_garbled_spice_numbers(text):
    with pytest.raises(size.CircuitError):
        size.parse_value(text)


def test_subcircuit_with_continuation_and_comment():
    elements = size.read_subckt(CASES / "small_amp.spice", "small_amp")
    assert set(elements) == {"xm1", "xm2", "cw_out", "rload"}
    pair = elements["xm1"]
    assert pair.nodes == ("n1", "INP", "tail", "tail")
    assert pair.model == "sg13_lv_pmos"
    assert pair.params == {"w": pytest.approx(12e-6), "l": pytest.approx(1e-6), "ng": 2}
    assert elements["xm2"].params["l"] == pytest.approx(0.5e-6)
    assert elements["cw_out"].value == pytest.approx(10e-15)
    assert elements["rload"].value == pytest.approx(1e6)


def test_only_the_named_subcircuit_is_read():
    elements = size.read_subckt(CASES / "small_amp.spice", "other")
    assert set(elements) == {"r1"}


@pytest.mark.parametrize("file_name, name", [
    ("small_amp.spice", "absent"),
    ("no_ends.spice", "small_amp"),
    ("unknown_element.spice", "small_amp"),
    ("bad_number.spice", "small_amp"),
    ("missing.spice", "small_amp"),
])
def test_garbled_subcircuits_raise(file_name, name):
    with pytest.raises(size.CircuitError):
        size.read_subckt(CASES / file_name, name)


# THE COMMITTED CIRCUIT

def test_committed_circuit_reads():
    circuit = size.read_circuit(CIRCUITS)
    devices = circuit.devices
    assert {device.kind for role, device in devices.items() if role in ("M1", "M2", "M5", "M7", "MB")} == {"pmos"}
    assert {device.kind for role, device in devices.items() if role in ("M3", "M4", "M6", "M8")} == {"nmos"}
    assert devices["M1"].instances == 2
    assert devices["M1"].width == devices["M2"].width
    # the core's own wiring now comes from its extraction, only the top level's estimates remain
    assert circuit.c_wire_n2 == 0
    assert circuit.c_wire_iin > 0 and circuit.c_wire_out > 0
    assert all(value > 0 for value in circuit.cc_size + circuit.rf_size + circuit.cf_size)


def copy_circuits(folder):
    for path in CIRCUITS.glob("*.spice"):
        shutil.copy(path, folder / path.name)


@pytest.mark.parametrize("old, new", [
    ("xm4 n2 n1 VSS VSS", "xm4 n2 n2 VSS VSS"),
    ("xm7 OUT BP VDD VDD", "xm7 OUT BP VDD VDD extra"),
    ("xm2b n2 INP tail tail sg13_lv_pmos w=12u", "xm2b n2 INP tail tail sg13_lv_pmos w=10u"),
    ("xcc n2 OUT cap_cmim", "xcc n2 OUT cap_rfcmim"),
])
def test_changed_topology_is_refused(tmp_path, old, new):
    copy_circuits(tmp_path)
    path = tmp_path / "soutia_amp.spice"
    text = path.read_text()
    if old not in text:
        pytest.fail(f"the amplifier no longer holds {old!r}: update this case")
    path.write_text(text.replace(old, new))
    with pytest.raises(size.CircuitError):
        size.read_circuit(tmp_path)


def test_afe_loads_go_into_the_bench():
    circuit = size.read_circuit(CIRCUITS)
    lines = size.afe_wire_lines(circuit).splitlines()
    assert len(lines) == len(circuit.afe_wires) > 0
    assert all(line.split()[2] == "0" for line in lines)


@pytest.mark.parametrize("extra", ["cw_sleep sleep VSS 10f", "cw_across VOUT IIN 10f"])
def test_afe_load_without_a_place_is_refused(tmp_path, extra):
    copy_circuits(tmp_path)
    path = tmp_path / "soutia_afe.spice"
    path.write_text(path.read_text().replace(".ends soutia_afe", f"{extra}\n.ends soutia_afe"))
    with pytest.raises(size.CircuitError):
        size.afe_wire_lines(size.read_circuit(tmp_path))


# MISMATCH

def test_kit_coefficients_are_read():
    coefficients = size.read_mismatch(CASES / "moslv_mismatch.lib")
    assert coefficients["nmos"]["delvto"] == pytest.approx(3.9e-3)
    assert coefficients["pmos"]["delvto"] == pytest.approx(2.2e-3)
    assert coefficients["pmos"]["factuo"] == pytest.approx(3.3e-3)
    assert coefficients["nmos"]["dw"] == pytest.approx(4e-9)


@pytest.mark.parametrize("file_name", ["mismatch_without_pmos.lib", "missing.lib"])
def test_incomplete_coefficients_raise(file_name):
    with pytest.raises(size.CircuitError):
        size.read_mismatch(CASES / file_name)


def test_offset_sigma_of_a_known_stage():
    coefficients = size.read_mismatch(CASES / "moslv_mismatch.lib")
    pair = size.Transistor(("a", "b"), "pmos", 24e-6, 1e-6, 4)
    mirror = size.Transistor(("c",), "nmos", 2.5e-6, 1e-6, 1)
    # worked by hand: 0.449 mV VT and 0.158% beta a side for the pair, 2.467 mV and 0.407% for the mirror
    assert size.offset_sigma(pair, mirror, 20.0, 0.75, coefficients) == pytest.approx(2.7098e-3, rel=1e-3)


def test_offset_of_split_devices_averages():
    coefficients = size.read_mismatch(CASES / "moslv_mismatch.lib")
    whole = size.Transistor(("a",), "pmos", 24e-6, 1e-6, 4)
    split = size.Transistor(("a", "b"), "pmos", 24e-6, 1e-6, 4)
    assert size.side_mismatch(whole, coefficients)[0] == pytest.approx(size.side_mismatch(split, coefficients)[0])


# LOOP MODEL

RF, CF, C_INPUT = 100e3, 1.06e-12, 2.1e-12


def miller_loop(p2_over_fc, gb=10e6):
    fc = CF / (CF + C_INPUT) * gb
    return size.LoopModel(
        dc_gain=1000.0, gb=gb, p2=p2_over_fc * fc, mirror_pole=10 * gb, rhp_zero=10 * gb,
        rf=RF, cf=CF, c_input=C_INPUT,
    )


def test_textbook_second_pole_leaves_under_50_degrees():
    figures = size.loop_figures(miller_loop(2.2))
    assert figures["phase_margin"] < 50
    assert figures["phase_margin"] > 40


def test_four_times_fc_restores_the_margin():
    low = size.loop_figures(miller_loop(2.2))["phase_margin"]
    high = size.loop_figures(miller_loop(4.0))["phase_margin"]
    assert high > 55
    assert high > low + 5


def test_crossover_sits_near_beta_gb():
    figures = size.loop_figures(miller_loop(100.0))
    beta_gb = CF / (CF + C_INPUT) * 10e6
    assert 0.95 * beta_gb < figures["fc"] < 1.25 * beta_gb


def test_one_pole_transimpedance_matches_the_closed_form():
    model = size.LoopModel(1e9, 10e6, 1e30, 1e30, 1e30, RF, CF, C_INPUT)
    freq = np.logspace(3, 8, 51)
    s = 2j * math.pi * freq
    omega_gb = 2 * math.pi * 10e6
    expected = RF / (1 + s * (RF * CF + 1 / omega_gb) + s ** 2 * RF * (CF + C_INPUT) / omega_gb)
    assert np.allclose(model.transimpedance(freq), expected, rtol=1e-6)


def test_ideal_amplifier_leaves_the_rf_cf_pole():
    model = size.LoopModel(1e12, 1e15, 1e30, 1e30, 1e30, RF, CF, C_INPUT)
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
    result = size.second_pole(freq, phase, model.rhp_zero, model.mirror_pole)
    assert result == pytest.approx(model.p2, rel=0.02)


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


# GM/ID TABLES

def synthetic_table():
    vgs = np.round(np.arange(0, 1.2001, 0.01), 6)
    vds = np.round(np.arange(0.05, 1.2001, 0.05), 6)
    gate, drain = np.meshgrid(vgs, vds)
    slope, thermal, threshold, specific = 1.3, 0.02585, 0.35, 0.5e-6
    argument = (gate - threshold) / (2 * slope * thermal)
    squares = gmid.WIDTH / 1e-6
    current = specific * squares * np.log1p(np.exp(argument)) ** 2 * (1 + 0.1 * drain)
    gm = (specific * squares * 2 * np.log1p(np.exp(argument)) / (1 + np.exp(-argument))
          / (2 * slope * thermal) * (1 + 0.1 * drain))
    values = {name: np.ones_like(current) * 1e-15 for name in gmid.QUANTITIES}
    values.update(ids=current, gm=gm, gds=current * 0.1 / (1 + 0.1 * drain))
    return gmid.Table("nmos", 1e-6, gmid.WIDTH, vgs, vds, values)


def test_table_density_round_trip():
    table = synthetic_table()
    for density in (1e-8, 1e-7, 1e-6, 1e-5):
        vgs = table.vgs_for_density(density, 0.45)
        assert table.at("density", vgs, 0.45) == pytest.approx(density, rel=0.01)


def test_table_diode_voltage():
    table = synthetic_table()
    vgs = table.diode_vgs(1e-6)
    assert table.at("density", vgs, vgs) == pytest.approx(1e-6, rel=0.01)


def test_table_gm_id_round_trip():
    table = synthetic_table()
    vgs = table.vgs_for_gm_id(15.0, 0.5)
    assert table.at("gm_id", vgs, 0.5) == pytest.approx(15.0, rel=0.01)


def test_table_refuses_points_outside():
    table = synthetic_table()
    with pytest.raises(gmid.TableError):
        table.at("gm_id", 0.4, 1.5)
    with pytest.raises(measure.MeasureError):
        table.at("gm_id", 1.5, 0.5)
    with pytest.raises(gmid.TableError):
        table.column("unknown")
    tables = gmid.Tables(ngspice.CORNERS["typ"], {("nmos", 1e-6): table})
    with pytest.raises(gmid.TableError):
        tables.get("nmos", 2e-6)


def test_short_sweep_file_is_refused(tmp_path):
    lengths = [1e-6]
    names = ["v(gn)", "v(dn)"] + [
        f"@n.x{kind[0]}0.nsg13_lv_{kind}[{quantity}]" for kind in gmid.KINDS for quantity in gmid.QUANTITIES
    ]
    rows = [" ".join(["1.0"] * (len(names) + 1)) for _ in range(10)]
    path = tmp_path / "gmid_typ.txt"
    path.write_text(" ".join(["v-sweep"] + names) + "\n" + "\n".join(rows) + "\n")
    with pytest.raises(gmid.TableError):
        gmid.read_sweep(path, ngspice.CORNERS["typ"], lengths)


# NGSPICE RUNS AND FILES

def test_printed_figure_is_read(tmp_path):
    log = ngspice.run((CASES / "divider.sp").read_text(), "divider", tmp_path)
    assert ngspice.read_prints(log, ["ratio"])["ratio"] == pytest.approx(0.25)
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_prints(log, ["ratio", "absent"])


@pytest.mark.parametrize("deck", ["broken.sp", "missing_vector.sp"])
def test_failed_simulation_raises(tmp_path, deck):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run((CASES / deck).read_text(), deck[:-3], tmp_path)


def test_complex_table_is_read():
    columns = ngspice.read_table(CASES / "ac_table.txt", ["v(out)", "v(fb)"], complex_values=True)
    assert columns["scale"] == pytest.approx([1e3, 1e4, 1e5])
    assert columns["v(out)"][2] == pytest.approx(0.7169568 - 0.45047724j)
    assert columns["v(fb)"] == pytest.approx([1, 1, 1])


@pytest.mark.parametrize("file_name, names, complex_values", [
    ("garbled_table.txt", ["v(out)"], True),
    ("nan_table.txt", ["v(out)"], True),
    ("missing_table.txt", ["v(out)"], True),
    ("ac_table.txt", ["v(out)"], False),
    ("ac_table.txt", ["v(absent)"], True),
])
def test_garbled_tables_raise(file_name, names, complex_values):
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_table(CASES / file_name, names, complex_values)


def test_missing_kit_fails_the_run(monkeypatch, capsys, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ngspice.SimulationError):
        ngspice.kit_folder()
    assert size.main(tmp_path) == 1
    assert "PDK_ROOT" in capsys.readouterr().err
