from pathlib import Path

import pytest

from soutia import integrate
from soutia.flowcheck import FlowError

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def log():
    return (CASES / "integrate_connectivity.log").read_text()


# COUNTS

def test_clean_run(log):
    assert integrate.unconnected_pins(log) == 0


def test_unrouted_net_counts_its_terminals(log):
    broken = log.replace("connectivity_done", "unrouted VOUT 2\nunrouted clk 3\nconnectivity_done")
    assert integrate.unconnected_pins(broken) == 5


def test_open_macro_pin(log):
    broken = log.replace("macro_pin tia/READY ready", "open_pin tia/READY")
    assert integrate.unconnected_pins(broken) == 1


def test_supply_not_reaching_the_macro(log):
    assert integrate.unconnected_pins(log.replace("supply_connected VSS", "supply_open VSS")) == 1
    both = log.replace("supply_connected", "supply_open")
    assert integrate.unconnected_pins(both) == 2


# MISSING OR GARBLED INPUT

def test_check_that_stopped_early(log):
    with pytest.raises(FlowError):
        integrate.unconnected_pins(log.replace("connectivity_done", ""))
    with pytest.raises(FlowError):
        integrate.unconnected_pins("")


def test_supply_left_unchecked(log):
    with pytest.raises(FlowError):
        integrate.unconnected_pins(log.replace("supply_connected VDD", ""))


def test_top_without_the_macro(log):
    with pytest.raises(FlowError):
        integrate.unconnected_pins("no_macro tia\n" + log)
    without_pins = "\n".join(line for line in log.splitlines() if not line.startswith("macro_pin"))
    with pytest.raises(FlowError):
        integrate.unconnected_pins(without_pins)


def test_garbled_count(log):
    with pytest.raises(ValueError):
        integrate.unconnected_pins(log.replace("connectivity_done", "unrouted VOUT two\nconnectivity_done"))


# PINS AGAINST THE NETLIST

LEF = """MACRO soutia
  CLASS BLOCK ;
  PIN VDD
  END VDD
  PIN IIN
  END IIN
  OBS
  END
END soutia
"""


def test_pins_agree_in_any_order():
    netlist = ".subckt soutia IIN\n+ VDD\nX0 a b c d sg13_lv_nmos w=1u\n.ends\n"
    assert integrate.check_pins(LEF, netlist) == ["VDD", "IIN"]


def test_pin_missing_from_either_side():
    with pytest.raises(FlowError):
        integrate.check_pins(LEF, ".subckt soutia VDD IIN VREF\n.ends\n")
    with pytest.raises(FlowError):
        integrate.check_pins(LEF, ".subckt soutia VDD\n.ends\n")


def test_missing_macro_or_subcircuit():
    with pytest.raises(FlowError):
        integrate.check_pins(LEF.replace("soutia", "other"), ".subckt soutia VDD IIN\n.ends\n")
    with pytest.raises(FlowError):
        integrate.check_pins(LEF, ".subckt soutia_afe VDD IIN\n.ends\n")
    with pytest.raises(FlowError):
        integrate.check_pins("", "")


# WIRES OVER THE MACRO

OVER = "over_macro west\\[0\\] Metal5 118000 98760 163400 99040\n"


def test_no_wire_over_the_macro(log):
    assert integrate.wires_over_macro(log) == 0


def test_wires_over_the_macro_are_counted(log):
    three = log.replace("wires_done", OVER * 2 + OVER.replace("Metal5", "Metal4") + "wires_done")
    assert integrate.wires_over_macro(three) == 3


def test_wire_check_that_stopped_early(log):
    with pytest.raises(FlowError):
        integrate.wires_over_macro(log.replace("wires_done", ""))
    with pytest.raises(FlowError):
        integrate.wires_over_macro("")


def test_garbled_wire_line(log):
    with pytest.raises(FlowError):
        integrate.wires_over_macro(log.replace("wires_done", "over_macro west Metal5 118000 x 1 2\nwires_done"))


# CELLS ON THE ANALOG NETS

def test_analog_nets_clean(log):
    assert integrate.analog_net_cells(log) == 0


def test_buffer_on_vout(log):
    buffered = log.replace("analog_net VOUT", "analog_net VOUT\nanalog_cell VOUT output5 sg13g2_buf_1\n"
                           "analog_net net7\nanalog_cell net7 output5 sg13g2_buf_1")
    assert integrate.analog_net_cells(buffered) == 1
    both = buffered.replace("analog_net IIN", "analog_net IIN\nanalog_cell IIN ANTENNA_1 sg13g2_antennanp")
    assert integrate.analog_net_cells(both) == 2


def test_analog_check_that_stopped_early(log):
    with pytest.raises(FlowError):
        integrate.analog_net_cells(log.replace("analog_done", ""))
    with pytest.raises(FlowError):
        integrate.analog_net_cells(log.replace("analog_net IBIAS\n", ""))


def test_garbled_analog_line(log):
    with pytest.raises(FlowError):
        integrate.analog_net_cells(log.replace("analog_net VOUT", "analog_net VOUT\nanalog_cell VOUT"))


# STUB AGAINST THE LEF

DIRECTED_LEF = """MACRO soutia
  PIN IIN
    DIRECTION INOUT ;
    USE ANALOG ;
  END IIN
  PIN PD
    DIRECTION INPUT ;
  END PD
  PIN READY
    DIRECTION OUTPUT ;
  END READY
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
  END VDD
  OBS
  END
END soutia
"""

STUB = """// Port view.
module soutia (
`ifdef USE_POWER_PINS
    inout  VDD,  // supply
`endif
    inout  IIN,
    input  PD,
    output READY
);
endmodule
"""


def test_stub_agrees_with_the_lef():
    ports = integrate.check_stub(DIRECTED_LEF, STUB)
    assert ports == {"VDD": "inout", "IIN": "inout", "PD": "input", "READY": "output"}


def test_stub_with_an_analog_output():
    with pytest.raises(FlowError, match="IIN output"):
        integrate.check_stub(DIRECTED_LEF, STUB.replace("inout  IIN", "output IIN"))
    with pytest.raises(FlowError):
        integrate.check_stub(DIRECTED_LEF.replace("DIRECTION INOUT ;\n    USE ANALOG", "DIRECTION OUTPUT ;\n    USE ANALOG"), STUB)


def test_stub_missing_a_port():
    with pytest.raises(FlowError):
        integrate.check_stub(DIRECTED_LEF, STUB.replace("    inout  IIN,\n", ""))
    with pytest.raises(FlowError):
        integrate.check_stub(DIRECTED_LEF, STUB.replace("`ifdef USE_POWER_PINS\n    inout  VDD,  // supply\n`endif\n", ""))


def test_unreadable_stub_or_lef():
    with pytest.raises(FlowError):
        integrate.check_stub(DIRECTED_LEF, STUB.replace("module soutia", "module other"))
    with pytest.raises(FlowError):
        integrate.check_stub(DIRECTED_LEF, STUB.replace("input  PD", "input [1:0] PD"))
    with pytest.raises(FlowError):
        integrate.check_stub(DIRECTED_LEF.replace("    DIRECTION INPUT ;\n", ""), STUB)
    with pytest.raises(FlowError):
        integrate.check_stub("", STUB)


def test_delivered_stub():
    ports = integrate.stub_ports(integrate.STUB.read_text())
    assert ports == {"VDD": "inout", "VSS": "inout", "IIN": "inout", "VREF": "inout", "VOUT": "inout",
                     "IBIAS": "inout", "PD": "input", "CLK": "input", "READY": "output"}
