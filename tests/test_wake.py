from pathlib import Path

import pytest

from soutia import ngspice

REPOSITORY = Path(__file__).resolve().parent.parent

# SOURCES IN PLACE OF THE MACRO
# PD falls at 0.5 us, the clamp opens at 0.885 us and READY rises at 2.885 us, as in a
# wake at phase 0. The output sits 0.2 V above VREF at 2 uA and 0.4 V above it at 4 uA.
WAVES = """\
vdd vdd 0 1.2
rdd vdd 0 10k
iwake vdd 0 pwl(0 0 0.7u 0 0.701u 300u 0.8u 300u 0.801u 0 1.2u 0 1.2001u 1m 1.2011u 1m 1.2012u 0)
vpd pd 0 pwl(0 1.2 0.5u 1.2 0.501u 0 7.6u 0 7.601u 1.2)
vready ready 0 pwl(0 0 2.885u 0 2.886u 1.2 7.6u 1.2 7.601u 0)
vref_src vref_s 0 0.45
rref vref_s vref 100
rload vref 0 1meg
vout vout 0 pwl(0 0.45 0.5u 0.45 2.0u 0.65 {OUTPUT} 4.0u 0.65 4.01u 0.85)
vpin ibias 0 pwl(0 0 0.5u 0 0.6u {PIN_AT_RELEASE} 1.0u {PIN_AT_RELEASE} 1.5u 0.6)
vibias ibias ibias_sink 0
rsink ibias_sink 0 60k
.subckt sequencer vss
vclamp clamp_en vss pwl(0 1.2 0.885u 1.2 0.886u 0)
.ends sequencer
xdut 0 sequencer
"""
SETTLED_OUTPUT = "2.1u 0.65"


def wake_text():
    return (REPOSITORY / "benches" / "wake.sp").read_text()


def supply_filter():
    lines = [line for line in wake_text().splitlines() if line.split()[:1] in (["fidd"], ["ridd"], ["cidd"])]
    assert len(lines) == 3
    return "\n".join(lines)


def control_block():
    text = wake_text()
    start = text.index(".control")
    end = text.index(".endc") + len(".endc")
    return text[start:end].replace(".control\n", ".control\n" + ngspice.control_start() + "\n", 1)


def run_wake(tmp_path, pin_at_release=0.595, output=SETTLED_OUTPUT, replace=None):
    waves = WAVES.replace("{PIN_AT_RELEASE}", str(pin_at_release)).replace("{OUTPUT}", output)
    if replace:
        old, new = replace
        assert old in waves
        waves = waves.replace(old, new)
    deck = "\n".join(["wake measures on sources", waves, supply_filter(), control_block(), ".end", ""])
    log = ngspice.run(deck, "wake", tmp_path)
    return ngspice.read_prints(log, ["ibias_err_mv", "ready_window_pct", "idd_wake_peak_ua"])


# IBIAS AT THE CLAMP'S RELEASE

@pytest.mark.parametrize("pin_at_release", [0.595, 0.605])
def test_ibias_error_is_the_distance_from_the_settled_pin(tmp_path, pin_at_release):
    figures = run_wake(tmp_path, pin_at_release=pin_at_release)
    assert figures["ibias_err_mv"] == pytest.approx(5.0, abs=0.05)


# OUTPUT AFTER READY

def test_ready_window_takes_the_largest_error_after_ready(tmp_path):
    # 2 mV above the settled output 0.3 us after READY, 10 mV before READY and 6 mV
    # after the window, on 0.2 V above VREF
    output = "2.1u 0.65 2.3u 0.66 2.5u 0.65 3.1u 0.65 3.185u 0.652 3.3u 0.65 3.9u 0.65 3.93u 0.656 3.96u 0.65"
    figures = run_wake(tmp_path, output=output)
    assert figures["ready_window_pct"] == pytest.approx(1.0, abs=0.02)


def test_ready_window_counts_an_error_below_the_output(tmp_path):
    output = "2.1u 0.65 3.1u 0.65 3.185u 0.647 3.3u 0.65"
    figures = run_wake(tmp_path, output=output)
    assert figures["ready_window_pct"] == pytest.approx(1.5, abs=0.02)


# SUPPLY AT WAKE

def test_supply_peak_at_wake_passes_a_long_pulse_and_damps_a_spike(tmp_path):
    # 120 uA steady, 300 uA more for 100 ns, and a spike of 1 mA for 1 ns, which
    # 10 ns of low-pass brings to about 100 uA above the steady current
    figures = run_wake(tmp_path)
    assert figures["idd_wake_peak_ua"] == pytest.approx(420.0, abs=2.0)


# BROKEN INPUT

def test_wake_without_ready_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="t_ready"):
        run_wake(tmp_path, replace=("vready ready 0 pwl(0 0 2.885u 0 2.886u 1.2 7.6u 1.2 7.601u 0)", "vready ready 0 0"))


def test_wake_without_the_clamp_release_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="t_clamp_open"):
        run_wake(tmp_path, replace=("vclamp clamp_en vss pwl(0 1.2 0.885u 1.2 0.886u 0)", "vclamp clamp_en vss 1.2"))
