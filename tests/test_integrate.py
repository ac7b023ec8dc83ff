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
