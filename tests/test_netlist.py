import shutil
from pathlib import Path

import pytest

from soutia import netlist

CASES = Path(__file__).resolve().parent / "cases"
CIRCUITS = Path(__file__).resolve().parent.parent / "circuits"


# SPICE NUMBERS AND SUBCIRCUITS

@pytest.mark.parametrize("text, value", [
    ("12u", 12e-6), ("1meg", 1e6), ("1M", 1e-3), ("10f", 10e-15), ("2.5", 2.5), ("1e-6", 1e-6), (".5n", 0.5e-9),
])
def test_spice_numbers(text, value):
    assert netlist.parse_value(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "u", "1uu", "1x", "w=1u", "nan"])
def test_garbled_spice_numbers(text):
    with pytest.raises(netlist.CircuitError):
        netlist.parse_value(text)


def test_subcircuit_with_continuation_and_comment():
    elements = netlist.read_subckt(CASES / "small_amp.spice", "small_amp")
    assert set(elements) == {"xm1", "xm2", "cw_out", "rload"}
    pair = elements["xm1"]
    assert pair.nodes == ("n1", "INP", "tail", "tail")
    assert pair.model == "sg13_lv_pmos"
    assert pair.params == {"w": pytest.approx(12e-6), "l": pytest.approx(1e-6), "ng": 2}
    assert elements["xm2"].params["l"] == pytest.approx(0.5e-6)
    assert elements["cw_out"].value == pytest.approx(10e-15)
    assert elements["rload"].value == pytest.approx(1e6)


def test_only_the_named_subcircuit_is_read():
    elements = netlist.read_subckt(CASES / "small_amp.spice", "other")
    assert set(elements) == {"r1"}


@pytest.mark.parametrize("file_name, name", [
    ("small_amp.spice", "absent"),
    ("no_ends.spice", "small_amp"),
    ("unknown_element.spice", "small_amp"),
    ("bad_number.spice", "small_amp"),
    ("missing.spice", "small_amp"),
])
def test_garbled_subcircuits_raise(file_name, name):
    with pytest.raises(netlist.CircuitError):
        netlist.read_subckt(CASES / file_name, name)


# THE COMMITTED CIRCUIT

def test_committed_circuit_reads():
    circuit = netlist.read_circuit(CIRCUITS)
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
    with pytest.raises(netlist.CircuitError):
        netlist.read_circuit(tmp_path)


# MISMATCH

def test_kit_coefficients_are_read():
    coefficients = netlist.read_mismatch(CASES / "moslv_mismatch.lib")
    assert coefficients["nmos"]["delvto"] == pytest.approx(3.9e-3)
    assert coefficients["pmos"]["delvto"] == pytest.approx(2.2e-3)
    assert coefficients["pmos"]["factuo"] == pytest.approx(3.3e-3)
    assert coefficients["nmos"]["dw"] == pytest.approx(4e-9)


@pytest.mark.parametrize("file_name", ["mismatch_without_pmos.lib", "missing.lib"])
def test_incomplete_coefficients_raise(file_name):
    with pytest.raises(netlist.CircuitError):
        netlist.read_mismatch(CASES / file_name)
