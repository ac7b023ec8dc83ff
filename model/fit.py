import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares, nnls

from soutia import measure, ngspice

REPOSITORY = ngspice.REPOSITORY
MODEL_SOURCE = REPOSITORY / "model" / "soutia.va"
MODEL_NAME = "soutia_fit"
BOLTZMANN = 1.380649e-23

GAIN_FLOOR = 1.0                    # fit the open loop down to unity gain
MAX_GAIN_RESIDUAL = 0.1             # rms of log gain and phase in radians
ADMITTANCE_LIMIT = 3e6              # highest frequency of the Rf and Cf fit, Hz
NOISE_BAND = (1e3, 1e6)


class FitError(ValueError):
    pass


# INPUT CHECKS

def _vector(values, name, complex_values=False):
    return measure.vector(values, name, complex_values, minimum=3, error=FitError)


def _frequency(freq, values, name, complex_values=False):
    freq = _vector(freq, "frequency")
    values = _vector(values, name, complex_values)
    if freq.size != values.size:
        raise FitError(f"frequency and {name} differ in length")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise FitError("frequency must be positive and rise strictly")
    return freq, values


def _positive(value, name):
    if not (np.isfinite(value) and value > 0):
        raise FitError(f"{name} must be positive, got {value:g}")
    return float(value)


# AMPLIFIER

@dataclass(frozen=True)
class TwoPole:
    a0: float
    p1: float
    p2: float
    residual: float


def two_pole_gain(freq, a0, p1, p2):
    freq = np.asarray(freq, dtype=float)
    return a0 / ((1 + 1j * freq / p1) * (1 + 1j * freq / p2))


def fit_two_pole(freq, gain, floor=GAIN_FLOOR):
    """DC gain and two poles (Hz) of a complex open-loop gain.

    Only the points above `floor` are fitted, in log magnitude and phase, since
    the closed loop does not see the response far beyond its crossover.
    """
    freq, gain = _frequency(freq, gain, "gain", complex_values=True)
    if gain[0].real <= 0 or abs(np.angle(gain[0])) > np.radians(30):
        raise FitError("gain is not positive at the lowest frequency")
    magnitude = np.abs(gain)
    if magnitude[0] <= floor:
        raise FitError(f"gain starts below {floor:g}")
    below = np.nonzero(magnitude < floor)[0]
    end = below[0] if below.size else gain.size
    if end < 6:
        raise FitError("too few points above the gain floor")
    freq, gain = freq[:end], gain[:end]

    # starting point
    try:
        p1 = measure.bandwidth(freq, np.abs(gain))
    except measure.MeasureError as error:
        raise FitError(f"gain has no first pole in the sweep: {error}") from error
    excess = -np.unwrap(np.angle(gain))[-1] - np.arctan(freq[-1] / p1)
    p2 = freq[-1] / np.tan(excess) if 0.01 < excess < 1.5 else 100 * freq[-1]
    start = np.log([abs(gain[0]), p1, max(p2, 2 * p1)])

    def residual(x):
        difference = np.log(two_pole_gain(freq, *np.exp(x)) / gain)
        return np.concatenate([difference.real, difference.imag])

    result = least_squares(residual, start, x_scale=1.0)
    if not result.success:
        raise FitError(f"two-pole fit did not converge: {result.message}")
    a0, first, second = np.exp(result.x)
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    if rms > MAX_GAIN_RESIDUAL:
        raise FitError(f"gain is no two-pole response: residual {rms:.3g} over {MAX_GAIN_RESIDUAL}")
    p1, p2 = sorted([first, second])
    return TwoPole(float(a0), float(p1), float(p2), rms)


# FEEDBACK NETWORK

def fit_parallel_rc(freq, admittance, limit=ADMITTANCE_LIMIT):
    """R and C of a parallel R-C from its admittance, up to `limit` Hz."""
    freq, admittance = _frequency(freq, admittance, "admittance", complex_values=True)
    inside = freq <= limit
    if np.count_nonzero(inside) < 3:
        raise FitError("too few admittance points below the fit limit")
    conductance = _positive(np.mean(admittance[inside].real), "conductance")
    return 1 / conductance, fit_capacitance(freq[inside], admittance[inside])


def fit_capacitance(freq, admittance):
    """Capacitance of the imaginary part of an admittance, least squares in omega."""
    freq, admittance = _frequency(freq, admittance, "admittance", complex_values=True)
    omega = 2 * np.pi * freq
    capacitance = np.sum(omega * admittance.imag) / np.sum(omega ** 2)
    return _positive(capacitance, "capacitance")


# INPUT NOISE

def input_noise_density(freq, en, fc, rf, capacitance, temperature):
    """Input-referred current noise of Rf and a voltage noise en(1 + fc/f) at the input.

    capacitance is all that IIN sees to ground and to VOUT, Cf included.
    """
    freq = np.asarray(freq, dtype=float)
    admittance = np.abs(1 / rf + 2j * np.pi * freq * capacitance) ** 2
    return np.sqrt(4 * BOLTZMANN * temperature / rf + en ** 2 * (1 + fc / freq) * admittance)


def fit_input_noise(freq, density, rf, capacitance, temperature, band=NOISE_BAND):
    """White density en (V per root Hz) and flicker corner fc (Hz) of the input noise.

    The thermal noise of rf is taken out first. Errors are weighted relative to the
    measured power, so every part of the band counts alike.
    """
    freq, density = _frequency(freq, density, "noise density")
    for value, name in ((rf, "rf"), (capacitance, "capacitance"), (temperature, "temperature")):
        _positive(value, name)
    if np.any(density <= 0):
        raise FitError("noise density must be positive")
    inside = (freq >= band[0] * (1 - 1e-9)) & (freq <= band[1] * (1 + 1e-9))
    if np.count_nonzero(inside) < 3:
        raise FitError("too few noise points in the band")
    freq, power = freq[inside], density[inside] ** 2

    admittance = np.abs(1 / rf + 2j * np.pi * freq * capacitance) ** 2
    thermal = 4 * BOLTZMANN * temperature / rf
    matrix = np.column_stack([admittance, admittance / freq]) / power[:, None]
    (white, flicker), _ = nnls(matrix, (power - thermal) / power)
    if white <= 0:
        raise FitError("noise density is not above the thermal noise of rf")
    return float(np.sqrt(white)), float(flicker / white)


# OFFSET

def input_offset(output_offset, a0):
    """Input offset that leaves output_offset between VOUT and VREF in the closed loop."""
    return output_offset * (1 + 1 / _positive(a0, "a0"))


# SIMULATOR OUTPUT

def check_log(log, name):
    if "operating point wrong" in log:
        line = next(text for text in log.splitlines() if "operating point wrong" in text)
        raise ngspice.SimulationError(f"{name}: {line.strip()}")


def read_openloop(path):
    columns = ngspice.read_table(path, ["gain"], complex_values=True)
    return columns["scale"], columns["gain"]


def read_admittance(path):
    columns = ngspice.read_table(path, ["feedback", "input", "source"], complex_values=True)
    return columns["scale"], columns["feedback"], columns["input"], columns["source"]


def read_noise(path):
    columns = ngspice.read_table(path, ["inoise_spectrum"])
    return columns["scale"], columns["inoise_spectrum"]


# DECKS

def deck_text(template, header, netlist=None, afe=None, osdi=None):
    """A deck of the repository with the corner's header, the cells and absolute includes.

    afe, when given, takes the place of circuits/soutia_afe.spice. A netlist holds
    soutia_afe itself, extracted, so with one that include is dropped.
    """
    template = Path(template)
    if not template.is_file():
        raise ngspice.SimulationError(f"deck missing: {template}")
    title, *body = template.read_text().splitlines()
    lines = [title, f".include {header}"]
    if netlist:
        lines.append(f".include {netlist}")
    for line in body:
        include = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if include:
            name = include.group(1)
            if afe and name == "circuits/soutia_afe.spice":
                line = f".include {afe}"
            elif netlist and name == "circuits/soutia_afe.spice":
                continue
            else:
                path = REPOSITORY / name
                if not path.is_file():
                    raise ngspice.SimulationError(f"{template.name} includes a missing file: {name}")
                line = f".include {path}"
        elif line.strip().lower() == ".control":
            line = ".control\n" + ngspice.control_start()
            if osdi:
                line += f"\npre_osdi {osdi}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def model_afe(parameters):
    card = " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
    return "\n".join([
        "* soutia_afe as the fitted Verilog-A model, written by model/fit.py",
        f".model {MODEL_NAME} soutia {card}",
        ".subckt soutia_afe VDD VSS IIN VREF OUT FB IBIAS bias_en clamp_en",
        f"n1 VDD VSS IIN VREF OUT IBIAS bias_en clamp_en {MODEL_NAME}",
        ".ends soutia_afe",
        "",
    ])


def compile_model(folder):
    target = Path(folder) / "soutia.osdi"
    target.unlink(missing_ok=True)
    try:
        result = subprocess.run(
            ["openvaf", str(MODEL_SOURCE), "-o", str(target)],
            stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120,
        )
    except FileNotFoundError as error:
        raise ngspice.SimulationError("openvaf is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise ngspice.SimulationError("openvaf ran past 120 s") from error
    if result.returncode != 0 or not target.is_file():
        raise ngspice.SimulationError(f"openvaf failed on model/soutia.va: {result.stderr.strip()}")
    return target


def timed_run(deck, name, folder):
    start = time.perf_counter()
    log = ngspice.run(deck, name, folder)
    return log, time.perf_counter() - start


# BENCH

def signoff_environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ngspice.SimulationError(f"not run by signoff: {', '.join(missing)} unset")
    try:
        temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    except ValueError as error:
        raise ngspice.SimulationError(f"SIGNOFF_TEMP is not a number: {os.environ['SIGNOFF_TEMP']}") from error
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise ngspice.SimulationError(f"signoff's file is missing: {path}")
    return header, netlist, Path(os.environ["SIGNOFF_DIR"]), temperature


def fit_blocks(header, netlist, folder, temperature):
    decks = {
        "openloop": deck_text(REPOSITORY / "model" / "openloop.sp", header, netlist),
        "admittance": deck_text(REPOSITORY / "model" / "admittance.sp", header, netlist),
        "noise": deck_text(REPOSITORY / "model" / "noise.sp", header, netlist),
    }
    logs = dict(zip(decks, ngspice.run_all([(deck, name, folder) for name, deck in decks.items()])))
    for name, log in logs.items():
        check_log(log, name)

    amplifier = fit_two_pole(*read_openloop(folder / "openloop.txt"))

    freq, feedback, pin, source = read_admittance(folder / "admittance.txt")
    rf, cf = fit_parallel_rc(freq, feedback)
    cin = fit_capacitance(freq, pin - feedback)
    photodiode = fit_capacitance(freq, source - pin)

    operating = ngspice.read_prints(logs["noise"], ["offset_v", "supply_a", "noise_rms_a"])
    en, fc = fit_input_noise(*read_noise(folder / "noise.txt"), rf, cf + cin + photodiode, temperature)

    parameters = {
        "a0": amplifier.a0,
        "p1": amplifier.p1,
        "p2": amplifier.p2,
        "rf": rf,
        "cf": cf,
        "cin": cin,
        "en": en,
        "fc": fc,
        "vos": input_offset(operating["offset_v"], amplifier.a0),
        "idd": operating["supply_a"],
    }
    extra = {"gain_residual": amplifier.residual, "noise_transistors_na": operating["noise_rms_a"] * 1e9}
    return parameters, extra


def run_bench():
    header, netlist, folder, temperature = signoff_environment()
    folder.mkdir(parents=True, exist_ok=True)
    osdi = compile_model(folder)
    parameters, extra = fit_blocks(header, netlist, folder, temperature)
    afe = folder / f"{MODEL_NAME}.spice"
    afe.write_text(model_afe(parameters))

    # the two timed runs go one at a time
    ac_deck = REPOSITORY / "benches" / "ac.sp"
    transistor_log, transistor_seconds = timed_run(deck_text(ac_deck, header, netlist), "ac_transistors", folder)
    model_log, model_seconds = timed_run(deck_text(ac_deck, header, afe=afe, osdi=osdi), "ac_model", folder)
    noise_log = ngspice.run(
        deck_text(REPOSITORY / "benches" / "noise.sp", header, afe=afe, osdi=osdi), "noise_model", folder)
    for name, log in (("ac_transistors", transistor_log), ("ac_model", model_log), ("noise_model", noise_log)):
        check_log(log, name)
    transistors = ngspice.read_prints(transistor_log, ["tz_dbohm", "bw_mhz"])
    model = ngspice.read_prints(model_log, ["tz_dbohm", "bw_mhz"])
    model_noise = ngspice.read_prints(noise_log, ["in_rms_na"])

    error = abs(model["bw_mhz"] - transistors["bw_mhz"]) / transistors["bw_mhz"] * 100
    return [
        ("bw_err_pct", error),
        ("bw_model_mhz", model["bw_mhz"]),
        ("bw_transistors_mhz", transistors["bw_mhz"]),
        ("tz_model_dbohm", model["tz_dbohm"]),
        ("tz_transistors_dbohm", transistors["tz_dbohm"]),
        ("noise_model_na", model_noise["in_rms_na"]),
        ("noise_transistors_na", extra["noise_transistors_na"]),
        ("a0_db", 20 * np.log10(parameters["a0"])),
        ("p1_khz", parameters["p1"] / 1e3),
        ("p2_mhz", parameters["p2"] / 1e6),
        ("gb_mhz", parameters["a0"] * parameters["p1"] / 1e6),
        ("gain_fit_residual", extra["gain_residual"]),
        ("rf_kohm", parameters["rf"] / 1e3),
        ("cf_pf", parameters["cf"] * 1e12),
        ("cin_pf", parameters["cin"] * 1e12),
        ("en_nv", parameters["en"] * 1e9),
        ("fc_khz", parameters["fc"] / 1e3),
        ("vos_mv", parameters["vos"] * 1e3),
        ("idd_ua", parameters["idd"] * 1e6),
        ("run_model_s", model_seconds),
        ("run_transistors_s", transistor_seconds),
    ]


def main():
    try:
        figures = run_bench()
    except (ngspice.SimulationError, FitError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
