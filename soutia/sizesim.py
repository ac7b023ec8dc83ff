import math
import re

import numpy as np

from soutia import measure, ngspice
from soutia.netlist import CircuitError

BENCHES = ngspice.REPOSITORY / "benches"
BLOCKS = ["soutia_amp", "soutia_fb", "soutia_clamp", "soutia_bias", "soutia_core"]
NOISE_BAND = (1e3, 1e6)
MISMATCH_SAMPLES = 30

# soutia_afe pins as bench nodes, VOUT on the core's OUT
AFE_PINS = {"bp": "bp", "vout": "vout", "iin": "iin", "vref": "vref"}

# printed by benches/size_circuit.sp
CIRCUIT_PRINTS = [
    "ibias", "i5", "i7", "total", "gm1", "gm6", "cgd6", "mirror_pole", "vout_4ua", "vsd5_4ua", "vsd7_4ua",
]


# DECKS FROM THE BENCH FILES

def standard_cells():
    path = ngspice.kit_folder().parent.parent / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    if not path.is_file():
        raise ngspice.SimulationError("kit file missing: $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice")
    return f".include {path}"


def bench_deck(file_name, run_name, title_end, header):
    # ngspice runs in the run folder, so the bench's includes get their full path
    path = BENCHES / file_name
    if not path.is_file():
        raise ngspice.SimulationError(f"bench missing: benches/{file_name}")
    title, _, body = path.read_text().partition("\n")

    def include(match):
        target = ngspice.REPOSITORY / match.group(1)
        if not target.is_file():
            raise ngspice.SimulationError(f"{file_name}: included file missing: {match.group(1)}")
        return f".include {target}"

    body = re.sub(r"^\.include\s+(\S+)\s*$", include, body, flags=re.MULTILINE)
    if len(re.findall(r"^\.control\s*$", body, re.MULTILINE)) != 1:
        raise ngspice.SimulationError(f"{file_name}: expected one .control section")
    control = f"{ngspice.control_start()}\nset run_name = {run_name}"
    body = re.sub(r"^\.control\s*$", lambda match: f".control\n{control}", body, flags=re.MULTILINE)
    return "\n".join([f"{title} {title_end}", *header, body])


# PASSIVES

def passives_deck(corner, circuit):
    cc_w, cc_l = circuit.cc_size
    header = [
        ngspice.model_lines(corner),
        f".param cc_w={cc_w * 1e6:g}u cc_l={cc_l * 1e6:g}u",
        ngspice.circuit_includes(["soutia_fb"]),
    ]
    return bench_deck("size_passives.sp", f"passives_{corner.name}", f"at {corner.describe()}", header)


def read_passives(log):
    values = ngspice.read_prints(log, ["vout_4ua", "rf_ohm", "cf_farad", "cc_farad"])
    for name in ("rf_ohm", "cf_farad", "cc_farad"):
        if values[name] <= 0:
            raise ngspice.SimulationError(f"passives: {name} is {values[name]:g}")
    return values


# CORE AND BIAS

def afe_wire_lines(circuit):
    lines = []
    for name, pin, value in circuit.afe_wires:
        if pin.lower() not in AFE_PINS:
            raise CircuitError(f"soutia_afe load {name} on {pin} has no place in the bench")
        lines.append(f"{name} {AFE_PINS[pin.lower()]} 0 {value:g}")
    return "\n".join(lines)


def circuit_deck(corner, name, circuit):
    header = [
        ngspice.model_lines(corner),
        f".param vdd={corner.vdd:g}",
        standard_cells(),
        ngspice.circuit_includes(BLOCKS),
        "",
        "* TOP-LEVEL WIRE LOADS OF SOUTIA_AFE",
        afe_wire_lines(circuit),
    ]
    return bench_deck("size_circuit.sp", name, f"at {corner.describe()}", header)


def read_circuit_results(log, folder, name):
    results = ngspice.read_prints(log, CIRCUIT_PRINTS)
    tz = ngspice.read_table(folder / f"{name}_tz.txt", ["v(vout)"], True)
    noise = ngspice.read_table(folder / f"{name}_noise.txt", ["onoise_spectrum"])
    tian_v = ngspice.read_table(folder / f"{name}_tianv.txt", ["v(vout)", "v(fb)", "v(iin)"], True)
    tian_i = ngspice.read_table(folder / f"{name}_tiani.txt", ["i(vprobe)"], True)
    freq = tz["scale"]
    for other in (tian_v, tian_i):
        if other["scale"].size != freq.size or not np.allclose(other["scale"], freq):
            raise ngspice.SimulationError(f"{name}: AC runs differ in frequency")

    # LOOP GAIN BY THE TIAN PROBE
    voltage_ratio = -tian_v["v(vout)"] / tian_v["v(fb)"]
    # i(vprobe) flows from FB to OUT through the probe, against the loop direction
    load_current = -tian_i["i(vprobe)"]
    driver_current = load_current - 1
    loop = measure.tian_loop_gain(voltage_ratio, -driver_current / load_current)
    results["fc"], results["phase_margin"] = measure.phase_margin(freq, loop)
    results["loop_1k_db"] = 20 * math.log10(measure.lookup(freq, np.abs(loop), 1e3, log_x=True))

    # OPEN LOOP AS THE LOOP GAIN OVER THE FEEDBACK FACTOR
    # The probe drives FB from an ideal source, so v(iin)/v(fb) is the network
    # with the photodiode and the pair's gate. A drive on VREF would mix in the
    # first stage's common-mode gain, which is large at slow_cold where M5 is
    # near the edge of saturation.
    gain = loop / (tian_v["v(iin)"] / tian_v["v(fb)"])
    magnitude = np.abs(gain)
    if abs(20 * math.log10(magnitude[0] / magnitude[5])) > 0.1:
        raise measure.MeasureError(f"{name}: open-loop gain is not flat at {freq[0]:g} Hz")
    results["dc_gain_db"] = 20 * math.log10(magnitude[0])
    results["freq"] = freq
    results["phase"] = np.degrees(np.unwrap(np.angle(gain)))
    # GB as f |A| where |A| falls through 20 dB, far from p1 and p2
    results["gb"] = measure.crossing_frequency(freq, 20 * np.log10(magnitude), 20.0) * 10

    # TRANSIMPEDANCE AND NOISE
    transimpedance = np.abs(tz["v(vout)"])
    results["bandwidth"] = measure.bandwidth(freq, transimpedance)
    z_1k = measure.lookup(freq, transimpedance, 1e3, log_x=True)
    results["noise"] = measure.integrated_noise(noise["scale"], noise["onoise_spectrum"] / z_1k, *NOISE_BAND)
    return results


# OFFSET

def offset_deck(corner, seed, name):
    header = [
        ngspice.model_lines(corner, mismatch=True),
        f".option seed={seed}",
        f".param vdd={corner.vdd:g}",
        standard_cells(),
        ngspice.circuit_includes(BLOCKS),
    ]
    return bench_deck("size_offset.sp", name, f"at {corner.describe()}, mismatch sample {seed}", header)


def offset_jobs(corner, folder):
    jobs = []
    for seed in range(1, MISMATCH_SAMPLES + 1):
        name = f"offset_{corner.name}_{seed:02d}"
        jobs.append((offset_deck(corner, seed, name), name, folder))
    return jobs


def offset_statistics(logs):
    samples = np.array([ngspice.read_prints(log, ["offset_mv"])["offset_mv"] for log in logs]) / 1e3
    if samples.size < 2 or np.ptp(samples) == 0:
        raise ngspice.SimulationError("mismatch samples do not differ: mismatch is not applied")
    return float(np.mean(samples)), float(np.std(samples, ddof=1))
