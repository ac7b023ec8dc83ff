import pytest

from soutia import ngspice
from soutia.follower import GATE_PORT, PROBED, probed_core

EXTRACTED = """* cells
.subckt soutia_core VDD VSS IIN VREF OUT FB BP clamp_en sleep
X7 xamp_n1 IIN xamp_tail xamp_tail sg13_lv_pmos w=6u l=1u
X19 IIN clamp_en OUT VSS sg13_lv_nmos w=2u
+ l=0.13u
X54 xamp_tail IIN xamp_n1 xamp_tail sg13_lv_pmos w=6u l=1u
C1 IIN VSS 10f
.ends
"""

SCHEMATIC = """.subckt soutia_core VDD VSS IIN VREF OUT FB BP clamp_en sleep
xamp VDD VSS VREF IIN OUT BP sleep soutia_amp
xfb FB IIN VSS soutia_fb
.ends soutia_core
"""


def body(text):
    return [line.split() for line in text.splitlines()[2:-1]]


def test_extracted_pair_gates_move_to_their_own_port():
    text, moved = probed_core(EXTRACTED)
    assert moved == 2
    lines = text.splitlines()
    assert lines[1].split() == [".subckt", PROBED, "VDD", "VSS", "IIN", "VREF", "OUT", "FB", "BP", "clamp_en", "sleep", GATE_PORT]
    devices = {tokens[0]: tokens for tokens in body(text)}
    assert devices["X7"][2] == GATE_PORT
    assert devices["X54"][2] == GATE_PORT
    assert devices["X19"][1:4] == ["IIN", "clamp_en", "OUT"]
    assert devices["C1"][1] == "IIN"


def test_schematic_amplifier_input_moves_to_its_own_port():
    text, moved = probed_core(SCHEMATIC)
    assert moved == 1
    devices = {tokens[0]: tokens for tokens in body(text)}
    assert devices["xamp"][4] == GATE_PORT
    assert devices["xfb"][2] == "IIN"


def test_core_without_gates_on_iin_is_refused():
    with pytest.raises(ngspice.SimulationError):
        probed_core(SCHEMATIC.replace("VREF IIN OUT", "VREF OUT IIN"))
