from pathlib import Path

import pytest

from soutia import rtlbench

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def model_log():
    return (CASES / "rtl_seq_model.log").read_text()


@pytest.fixture
def reset_log():
    return (CASES / "rtl_reset.log").read_text()


# KNOWN ANSWERS

def test_counts_of_the_model_bench(model_log):
    assert rtlbench.read_count(model_log, "failures") == 0
    assert rtlbench.read_count(model_log, "checks") == 34


def test_counts_of_the_model_bench_on_a_slip():
    log = (CASES / "rtl_seq_model_fault.log").read_text()
    assert rtlbench.read_count(log, "failures") == 5
    assert rtlbench.read_count(log, "checks") == 34


def test_counts_of_a_passing_reset_test(reset_log):
    assert rtlbench.read_count(reset_log, "failures") == 0
    assert rtlbench.read_count(reset_log, "reset_unknowns") == 0


def test_counts_of_a_reset_test_with_unknowns():
    log = (CASES / "rtl_reset_unknown.log").read_text()
    assert rtlbench.read_count(log, "failures") == 423
    assert rtlbench.read_count(log, "reset_unknowns") == 423


def test_count_in_exponent_form(model_log):
    log = model_log.replace("failures = 0.0000000000e+00", "failures = 1.200000e+01")
    assert rtlbench.read_count(log, "failures") == 12
    log = model_log.replace("failures = 0.0000000000e+00", "failures = 12")
    assert rtlbench.read_count(log, "failures") == 12


def test_name_is_matched_whole(reset_log):
    # reset_unknowns must not be read from a line of another name that ends alike
    log = reset_log.replace("reset_unknowns = 0", "state_reset_unknowns = 0")
    with pytest.raises(rtlbench.BenchError):
        rtlbench.read_count(log, "reset_unknowns")


# MISSING AND GARBLED LINES

@pytest.mark.parametrize("name", ["failures", "checks"])
def test_missing_line(model_log, name):
    log = "\n".join(line for line in model_log.splitlines() if not line.startswith(name))
    with pytest.raises(rtlbench.BenchError):
        rtlbench.read_count(log, name)


def test_empty_log():
    with pytest.raises(rtlbench.BenchError):
        rtlbench.read_count("", "failures")


@pytest.mark.parametrize("garbled", [
    "failures = O.000000e+00",
    "failures = nan",
    "failures = inf",
    "failures = -1.000000e+00",
    "failures = 1.500000e+00",
    "failures =",
    "failures = 0.0000000000e+00\nfailures = 0.0000000000e+00",
])
def test_garbled_line(model_log, garbled):
    log = model_log.replace("failures = 0.0000000000e+00", garbled)
    with pytest.raises(rtlbench.BenchError):
        rtlbench.read_count(log, "failures")


# CO-SIMULATION MESSAGES

@pytest.mark.parametrize("line", [
    "SDF ERROR: soutia_seq_delays.sdf:12: Unable to find decision_delay_3 in scope soutia_seq_cosim.sequencer.",
    'SDF WARNING: benches/soutia_seq_cosim.sv:20: Unable to open SDF file "soutia_seq_delays.sdf". '
    "Skipping this annotation.",
    "soutia_seq_cosim.vvp: Unable to open input file.",
    "d_cosim failed to load simulation binary.",
])
def test_cosim_failure_in_the_log(model_log, line):
    with pytest.raises(rtlbench.BenchError):
        rtlbench.check_cosim_log(model_log + line + "\n", "seq_model")


def test_clean_cosim_log(model_log):
    rtlbench.check_cosim_log(model_log, "seq_model")
