import re
from pathlib import Path

import pytest

from soutia import routed, seqnet

CASES = Path(__file__).resolve().parent / "cases"


# BITS INTO VECTORS

def test_bits_become_a_vector():
    text = routed.bundle((CASES / "routed_small.v").read_text())
    assert re.findall(r"^[ \t]*wire .*;$", text, re.M) == [
        " wire [1:0] stage;", " wire clknet_0_clk;", " wire open;"]
    assert ".Q(stage[0] )" in text and ".D(stage[0] )" in text and ".A(stage[1] )" in text
    assert "\\stage[0]$_DFF_PP0_ " in text
    assert "\\stage[0] " not in text and "\\stage[1] " not in text


def test_netlist_without_bits_is_unchanged():
    text = "module m (A);\n input A;\n wire n;\nendmodule\n"
    assert routed.bundle(text) == text


def test_scalar_with_the_name_of_a_vector():
    text = (CASES / "routed_small.v").read_text().replace(" wire open;", " wire stage;")
    with pytest.raises(routed.NetlistError):
        routed.bundle(text)


def test_bit_outside_a_pin():
    text = (CASES / "routed_small.v").read_text().replace(
        "endmodule", " assign Q = \\stage[1] ;\nendmodule")
    with pytest.raises(routed.NetlistError):
        routed.bundle(text)


# CLOCK TREE IN THE SPICE NETLIST

def cell(kind, connections, directions):
    return {"type": kind, "hide_name": 0, "connections": connections, "port_directions": directions}


def flop(clock, q=5):
    connections = {"CLK": [clock], "D": [2], "RESET_B": [3]}
    if q is not None:
        connections["Q"] = [q]
    return cell("sg13g2_dfrbpq_1", connections,
                {"CLK": "input", "D": "input", "RESET_B": "input", "Q": "output"})


def buffer(a, x):
    return cell("sg13g2_buf_2", {"A": [a], "X": [x]}, {"A": "input", "X": "output"})


GATE = cell("sg13g2_lgcp_1", {"CLK": [1], "GATE": [3], "GCLK": [10]},
            {"CLK": "input", "GATE": "input", "GCLK": "output"})
NETS = {1: "CLK", 2: "D", 3: "awake", 5: "Q", 10: "gated_clock", 11: "clknet_0", 12: "clknet_1"}


def write(cells):
    pins = seqnet.read_pin_orders(CASES / "seq_cell_pins.spice")
    return seqnet.instances({"cells": cells}, pins, NETS)


def test_flop_behind_clock_tree():
    lines, flops = write({"gate": GATE, "root": buffer(10, 11), "leaf": buffer(11, 12),
                          "flop": flop(12)})
    assert flops == 1
    assert "xflop Q clknet_1 D awake VDD VSS sg13g2_dfrbpq_1" in lines
    assert "xleaf clknet_1 clknet_0 VDD VSS sg13g2_buf_2" in lines


def test_flop_on_the_ungated_clock():
    with pytest.raises(seqnet.NetlistError):
        write({"gate": GATE, "root": buffer(1, 11), "flop": flop(11)})


def test_unused_output_gets_its_own_node():
    lines, _ = write({"gate": GATE, "flop": flop(10, q=None)})
    assert "xflop flop_Q_open gated_clock D awake VDD VSS sg13g2_dfrbpq_1" in lines


def test_unconnected_input():
    gate = cell("sg13g2_lgcp_1", {"CLK": [1], "GCLK": [10]}, {"CLK": "input", "GCLK": "output"})
    with pytest.raises(seqnet.NetlistError):
        write({"gate": gate, "flop": flop(10)})
