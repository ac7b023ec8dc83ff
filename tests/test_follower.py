import pytest

from soutia import ngspice
from soutia.follower import GATE_PORT, PROBED, probed_core, run_bench, with_parameters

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


# DECK CASES
# The follower bench runs at typ on the schematic, with soutia_core's blocks
# placed straight in soutia_afe, so that the bench's own netlist edit finds
# the amplifier's IIN input.

CIRCUITS = ngspice.REPOSITORY / "circuits"
SECOND_STAGE = {
    "xm6 OUT n2 VSS VSS sg13_lv_nmos w=37.5u l=1u ng=30": "xm6 OUT n2 VSS VSS sg13_lv_nmos w=18.75u l=1u ng=15",
    "xm7 OUT BP VDD VDD sg13_lv_pmos w=240u l=1u ng=30": "xm7 OUT BP VDD VDD sg13_lv_pmos w=120u l=1u ng=15",
}
MILLER = {"xcc n2 OUT cap_cmim w=30.5u l=30.5u": "xcc n2 OUT cap_cmim w=43.1u l=43.1u"}


def subcircuit_body(text):
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("*")]
    return [line for line in lines if not line.lower().startswith((".subckt", ".ends"))]


def schematic_netlist(edits):
    amplifier = (CIRCUITS / "soutia_amp.spice").read_text()
    for old, new in edits.items():
        assert old in amplifier, f"soutia_amp no longer holds: {old}"
        amplifier = amplifier.replace(old, new)
    afe = (CIRCUITS / "soutia_afe.spice").read_text()
    bias_line = next(line for line in subcircuit_body(afe) if line.split()[-1] == "soutia_bias")
    return "\n".join([
        amplifier,
        *((CIRCUITS / f"{name}.spice").read_text() for name in ("soutia_fb", "soutia_clamp", "soutia_bias")),
        ".subckt soutia_afe VDD VSS IIN VREF OUT FB IBIAS bias_en clamp_en",
        *subcircuit_body((CIRCUITS / "soutia_core.spice").read_text()),
        bias_line,
        ".ends soutia_afe",
        "",
    ])


def follower_margin(folder, monkeypatch, edits=None, cpd=None):
    folder.mkdir(parents=True, exist_ok=True)
    corner = ngspice.CORNERS["typ"]
    cells = ngspice.kit_folder().parent.parent / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    header = folder / "header.spice"
    header.write_text("\n".join([ngspice.model_lines(corner), f".param vdd={corner.vdd:g}", f".include {cells}", ""]))
    netlist = folder / "cells.spice"
    netlist.write_text(schematic_netlist(edits or {}))
    for name, value in (("HEADER", header), ("NETLIST", netlist), ("DIR", folder), ("TEMP", corner.temp)):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    if cpd:
        monkeypatch.setenv("SIGNOFF_CPD", cpd)
    else:
        monkeypatch.delenv("SIGNOFF_CPD", raising=False)
    return dict(run_bench())["pm_deg"]


@pytest.fixture(scope="module")
def reference_margin(tmp_path_factory):
    with pytest.MonkeyPatch.context() as monkeypatch:
        return follower_margin(tmp_path_factory.mktemp("as_drawn"), monkeypatch)


def test_reference_margin_is_plausible(reference_margin):
    assert 60 < reference_margin < 75


def test_weaker_second_stage_lowers_the_margin(tmp_path, monkeypatch, reference_margin):
    # half the output stage's current halves its gm and the second pole
    margin = follower_margin(tmp_path, monkeypatch, SECOND_STAGE)
    assert margin < reference_margin - 8


def test_larger_miller_capacitor_raises_the_margin(tmp_path, monkeypatch, reference_margin):
    margin = follower_margin(tmp_path, monkeypatch, MILLER)
    assert margin > reference_margin + 4


def test_photodiode_capacitance_reaches_the_deck(tmp_path, monkeypatch, reference_margin):
    margin = follower_margin(tmp_path, monkeypatch, cpd="8p")
    assert margin < reference_margin - 6


# PARAMETERS

DECK_TEXT = "title\n.control\n.endc\n.end\n"


def test_parameter_goes_before_end():
    deck = with_parameters(DECK_TEXT, {"SIGNOFF_CPD": "4.5p", "SIGNOFF_VDD": "1.2"})
    assert deck.splitlines()[-2:] == [".param cpd=4.5p", ".end"]
    assert "vdd" not in deck.split(".endc")[1]


def test_deck_without_parameters_is_unchanged():
    assert with_parameters(DECK_TEXT, {}) == DECK_TEXT


@pytest.mark.parametrize("deck, value", [(DECK_TEXT, "4.5p; .include x"), (DECK_TEXT, ""), ("title\n", "4p")])
def test_garbled_parameter_or_deck_is_refused(deck, value):
    with pytest.raises(ngspice.SimulationError):
        with_parameters(deck, {"SIGNOFF_CPD": value})
