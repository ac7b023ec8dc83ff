import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from soutia import netlist, ngspice, size, sizesim

REPOSITORY = Path(__file__).resolve().parent.parent
BENCHES = REPOSITORY / "benches"
CIRCUITS = REPOSITORY / "circuits"
TYP = ngspice.CORNERS["typ"]


def copy_circuits(folder):
    for path in CIRCUITS.glob("*.spice"):
        shutil.copy(path, folder / path.name)


# WIRE LOADS OF SOUTIA_AFE

def test_afe_loads_go_into_the_bench():
    circuit = netlist.read_circuit(CIRCUITS)
    lines = sizesim.afe_wire_lines(circuit).splitlines()
    assert len(lines) == len(circuit.afe_wires) > 0
    assert all(line.split()[2] == "0" for line in lines)


@pytest.mark.parametrize("extra", ["cw_sleep sleep VSS 10f", "cw_across VOUT IIN 10f"])
def test_afe_load_without_a_place_is_refused(tmp_path, extra):
    copy_circuits(tmp_path)
    path = tmp_path / "soutia_afe.spice"
    path.write_text(path.read_text().replace(".ends soutia_afe", f"{extra}\n.ends soutia_afe"))
    with pytest.raises(netlist.CircuitError):
        sizesim.afe_wire_lines(netlist.read_circuit(tmp_path))


# DECKS FROM THE BENCH FILES

def test_decks_are_filled_from_the_bench_files():
    circuit = netlist.read_circuit(CIRCUITS)
    decks = {
        "passives": sizesim.passives_deck(TYP, circuit),
        "circuit": sizesim.circuit_deck(TYP, "circuit_typ", circuit),
        "offset": sizesim.offset_deck(TYP, 7, "offset_typ_07"),
    }
    endings = {"passives": TYP.describe(), "circuit": TYP.describe(), "offset": f"{TYP.describe()}, mismatch sample 7"}
    for name, deck in decks.items():
        title = deck.splitlines()[0]
        assert title.startswith(f"soutia size_{name}:") and title.endswith(endings[name])
        includes = re.findall(r"^\.include (\S+)$", deck, re.MULTILINE)
        assert includes and all(Path(path).is_absolute() and Path(path).is_file() for path in includes)
        assert deck.count("set num_threads=1") == 1

    cc_w, cc_l = circuit.cc_size
    assert f".param cc_w={cc_w * 1e6:g}u cc_l={cc_l * 1e6:g}u" in decks["passives"]
    for name in ("circuit", "offset"):
        assert ".param vdd=1.2" in decks[name]
        assert f".include {BENCHES / 'fixture.sp'}" in decks[name]
    assert "set run_name = circuit_typ" in decks["circuit"]
    assert all(line in decks["circuit"] for line in sizesim.afe_wire_lines(circuit).splitlines())
    assert ".option seed=7" in decks["offset"] and "mos_tt_mismatch" in decks["offset"]


def test_offset_samples_have_their_own_seeds(tmp_path):
    jobs = sizesim.offset_jobs(TYP, tmp_path)
    seeds = {re.search(r"^\.option seed=(\d+)$", deck, re.MULTILINE).group(1) for deck, _, _ in jobs}
    assert len(jobs) == len(seeds) == len({name for _, name, _ in jobs}) == sizesim.MISMATCH_SAMPLES


def test_circuit_bench_prints_what_is_read():
    text = (BENCHES / "size_circuit.sp").read_text()
    printed = set(" ".join(re.findall(r"^print (.+)$", text, re.MULTILINE)).split())
    assert set(sizesim.CIRCUIT_PRINTS) <= printed


@pytest.mark.parametrize("text", [
    "title\n.include benches/absent.sp\n.control\nop\n.endc\n.end\n",
    "title\nr1 a 0 1k\n.control\nop\n.endc\n.control\nop\n.endc\n.end\n",
    "title\nr1 a 0 1k\n.end\n",
])
def test_broken_bench_file_fails(tmp_path, monkeypatch, text):
    (tmp_path / "size_passives.sp").write_text(text)
    monkeypatch.setattr(sizesim, "BENCHES", tmp_path)
    with pytest.raises(ngspice.SimulationError):
        sizesim.bench_deck("size_passives.sp", "run", "at typ", [])


def test_missing_bench_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sizesim, "BENCHES", tmp_path)
    with pytest.raises(ngspice.SimulationError):
        sizesim.passives_deck(TYP, netlist.read_circuit(CIRCUITS))


# BENCH CONDITIONS

def element_values(path):
    text = path.read_text()
    parameters = dict(re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE))
    values = {}
    for line in text.splitlines():
        tokens = line.split()
        if len(tokens) >= 4 and tokens[0][0].lower() in "virc":
            value = tokens[3]
            if value.startswith("{") and value.endswith("}"):
                value = parameters.get(value[1:-1], value)
            values[tokens[0].lower()] = value
    return values


def test_fixture_holds_the_hand_conditions():
    fixture = element_values(BENCHES / "fixture.sp")
    assert netlist.parse_value(fixture["vref_src"]) == pytest.approx(size.VREF)
    assert netlist.parse_value(fixture["iref"]) == pytest.approx(size.IBIAS)
    assert netlist.parse_value(fixture["cpd"]) == pytest.approx(size.C_PHOTODIODE)
    assert netlist.parse_value(fixture["cadc"]) == pytest.approx(size.C_ADC)


def test_both_decks_take_vout_at_the_same_photocurrent():
    passives = element_values(BENCHES / "size_passives.sp")
    assert netlist.parse_value(passives["vin4"]) == pytest.approx(size.VREF)
    match = re.search(r"^alter ipd dc = (\S+)$", (BENCHES / "size_circuit.sp").read_text(), re.MULTILINE)
    assert netlist.parse_value(match.group(1)) == pytest.approx(netlist.parse_value(passives["ifb4"]))


# RESULTS OF THE CIRCUIT DECK

A0, GB, P2, BETA, RF, BANDWIDTH, NOISE_DENSITY = 1000.0, 10e6, 100e6, 0.3, 100e3, 1.5e6, 1e-7
LOADING = 0.25  # amplifier output resistance over the input impedance of the network at FB


def amplifier(freq):
    s = 1j * freq
    return A0 / ((1 + s * A0 / GB) * (1 + s / P2))


def write_complex(path, freq, columns):
    header = " frequency " + " ".join(f"{name} {name}" for name in columns)
    rows = [" ".join([f"{f:.8e}"] + [f"{part:.8e}" for value in values for part in (value.real, value.imag)])
            for f, *values in zip(freq, *columns.values())]
    path.write_text(header + "\n" + "\n".join(rows) + "\n")


def write_circuit_results(folder, name, tian_freq=None):
    freq = np.logspace(0, 9, 9 * 50 + 1)
    write_complex(folder / f"{name}_tz.txt", freq, {"v(vout)": RF / (1 + 1j * freq / BANDWIDTH)})

    # PROBE ON A LOADED LOOP
    # The network at FB loads the amplifier's output resistance, so the loop gain
    # is amplifier(f) BETA, with an unloaded gain of (1 + LOADING) times that.
    unloaded = amplifier(freq) * BETA * (1 + LOADING)
    v_fb = 1 / (1 + unloaded + LOADING)
    load_current = 1 / ((1 + unloaded) / LOADING + 1)
    tian = freq if tian_freq is None else tian_freq
    write_complex(folder / f"{name}_tianv.txt", tian, {"v(vout)": v_fb - 1, "v(fb)": v_fb, "v(iin)": BETA * v_fb})
    write_complex(folder / f"{name}_tiani.txt", tian, {"i(vprobe)": -load_current})

    noise_freq = np.logspace(3, 6, 3 * 50 + 1)
    rows = [f" {f:.8e} {NOISE_DENSITY:.8e}" for f in noise_freq]
    (folder / f"{name}_noise.txt").write_text(" frequency onoise_spectrum\n" + "\n".join(rows) + "\n")
    return "\n".join(f"{print_name} = {index + 1}e-06" for index, print_name in enumerate(sizesim.CIRCUIT_PRINTS))


def test_circuit_results_of_a_known_loop(tmp_path):
    log = write_circuit_results(tmp_path, "known")
    results = sizesim.read_circuit_results(log, tmp_path, "known")

    fc = BETA * GB
    margin = 180 - 90 - math.degrees(math.atan(fc / P2))
    assert results["fc"] == pytest.approx(fc, rel=0.01)
    assert results["phase_margin"] == pytest.approx(margin, abs=0.3)
    assert results["loop_1k_db"] == pytest.approx(20 * math.log10(abs(amplifier(1e3)) * BETA), abs=0.05)
    assert results["dc_gain_db"] == pytest.approx(60.0, abs=0.01)
    assert results["gb"] == pytest.approx(GB, rel=0.01)
    assert results["bandwidth"] == pytest.approx(BANDWIDTH, rel=0.01)
    assert results["noise"] == pytest.approx(NOISE_DENSITY / RF * math.sqrt(1e6 - 1e3), rel=0.01)
    assert results["phase"][-1] == pytest.approx(math.degrees(np.angle(amplifier(1e9))), abs=0.1)
    assert results["ibias"] == pytest.approx(1e-6) and results["vsd7_4ua"] == pytest.approx(11e-6)


def test_circuit_results_on_different_frequencies_fail(tmp_path):
    log = write_circuit_results(tmp_path, "shifted", tian_freq=np.logspace(0, 9, 9 * 50 + 1) * 1.01)
    with pytest.raises(ngspice.SimulationError):
        sizesim.read_circuit_results(log, tmp_path, "shifted")


@pytest.mark.parametrize("missing", ["vsd5_4ua", "_tiani.txt"])
def test_circuit_results_with_a_missing_part_fail(tmp_path, missing):
    log = write_circuit_results(tmp_path, "part")
    if missing.endswith(".txt"):
        (tmp_path / f"part{missing}").unlink()
    else:
        log = "\n".join(line for line in log.splitlines() if not line.startswith(missing))
    with pytest.raises(ngspice.SimulationError):
        sizesim.read_circuit_results(log, tmp_path, "part")


# OFFSET SAMPLES

def test_offset_statistics_of_known_samples():
    logs = [f"offset_mv = {value}\n" for value in (1.0, -1.0, 3.0, -3.0)]
    mean, sigma = sizesim.offset_statistics(logs)
    assert mean == pytest.approx(0, abs=1e-12)
    assert sigma == pytest.approx(math.sqrt(20 / 3) * 1e-3)


@pytest.mark.parametrize("logs", [
    ["offset_mv = 1.5\n"] * 3,
    ["offset_mv = 1.5\n", "offset_mv = 2.5\n", "no figure\n"],
])
def test_offset_samples_without_mismatch_or_figure_fail(logs):
    with pytest.raises(ngspice.SimulationError):
        sizesim.offset_statistics(logs)
