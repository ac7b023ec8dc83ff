import math
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from soutia import gmid, measure, ngspice

RUN_FOLDER = ngspice.REPOSITORY / "build" / "size"
CIRCUITS = ngspice.REPOSITORY / "circuits"

# BENCH CONDITIONS
VREF = 0.45
IBIAS = 10e-6
PHOTOCURRENT = 4e-6
C_PHOTODIODE = 2e-12
C_ADC = 1e-12
R_ADC = 500.0
NOISE_BAND = (1e3, 1e6)
MISMATCH_SAMPLES = 30
BOLTZMANN = 1.380649e-23

# TARGETS OF THE FIRST CUT
TARGET_GM1 = 88e-6
TARGET_I1 = 4e-6
TARGET_CC = 1.4e-12
TARGET_I5 = 8e-6
TARGET_I7 = 60e-6
TARGET_VSD1 = 0.4
BUDGET_ACTIVE = 80e-6

# PROCEDURE RULES
CC_OVER_CL = 0.22
GM6_OVER_GM1 = 10
MIRROR_OVER_GB = 10
P2_OVER_FC = 4
MIN_DC_GAIN_DB = 60
MIN_GB = 7e6
MIN_PHASE_MARGIN = {"typ": 60.0}
DEFAULT_MIN_PHASE_MARGIN = 50.0
DISAGREEMENT = 0.30

FREQUENCIES = np.logspace(0, 9, 9 * 50 + 1)


class CircuitError(Exception):
    pass


FAILURES = (CircuitError, ngspice.SimulationError, measure.MeasureError, gmid.TableError)


# CIRCUIT FILES

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


def parse_value(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise CircuitError(f"not a SPICE number: {text!r}")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


@dataclass
class Element:
    name: str
    nodes: tuple
    model: str = ""
    params: dict = field(default_factory=dict)
    value: float = 0.0


def read_subckt(path, name):
    path = Path(path)
    if not path.is_file():
        raise CircuitError(f"circuit file missing: {path}")

    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise CircuitError(f"{path.name}: continuation without a line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    elements = {}
    inside = found = closed = False
    for line in lines:
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if len(tokens) > 1 and tokens[1] == name:
                inside = found = True
            continue
        if keyword == ".ends":
            if inside:
                closed = True
                break
            continue
        if not inside:
            continue
        if keyword.startswith("."):
            raise CircuitError(f"{path.name}: unexpected line inside {name}: {line}")
        element = _element(tokens, path.name)
        if element.name in elements:
            raise CircuitError(f"{path.name}: {element.name} appears twice")
        elements[element.name] = element
    if not found:
        raise CircuitError(f"{path.name}: no subcircuit {name}")
    if not closed:
        raise CircuitError(f"{path.name}: subcircuit {name} has no .ends")
    return elements


def _element(tokens, file_name):
    name = tokens[0].lower()
    if name[0] == "x":
        positional = [token for token in tokens[1:] if "=" not in token]
        keyed = [token for token in tokens[1:] if "=" in token]
        if len(positional) < 2 or tokens[1:len(positional) + 1] != positional:
            raise CircuitError(f"{file_name}: can't read instance {' '.join(tokens)}")
        params = {}
        for token in keyed:
            key, _, text = token.partition("=")
            params[key.lower()] = parse_value(text)
        return Element(name, tuple(positional[:-1]), positional[-1].lower(), params)
    if name[0] in "crl":
        if len(tokens) != 4:
            raise CircuitError(f"{file_name}: can't read {' '.join(tokens)}")
        return Element(name, tuple(tokens[1:3]), value=parse_value(tokens[3]))
    raise CircuitError(f"{file_name}: unknown element {' '.join(tokens)}")


@dataclass
class Transistor:
    names: tuple
    kind: str
    width: float  # total over instances and fingers
    length: float
    fingers: int

    @property
    def instances(self):
        return len(self.names)

    @property
    def squares(self):
        return self.width / self.length

    def describe(self):
        fingers = self.fingers // self.instances
        return f"W {self.width * 1e6:g} um, L {self.length * 1e6:g} um, {self.instances} x ng {fingers}"


# Devices by role: instances, then drain, gate and source nodes
AMPLIFIER_ROLES = {
    "M1": (("xm1a", "xm1b"), "n1", "INN", "tail"),
    "M2": (("xm2a", "xm2b"), "n2", "INP", "tail"),
    "M3": (("xm3",), "n1", "n1", "VSS"),
    "M4": (("xm4",), "n2", "n1", "VSS"),
    "M5": (("xm5",), "tail", "BP", "VDD"),
    "M6": (("xm6",), "OUT", "n2", "VSS"),
    "M7": (("xm7",), "OUT", "BP", "VDD"),
    "M8": (("xm8",), "n2", "sleep", "VSS"),
}
BIAS_ROLES = {"MB": (("xmb",), "BP", "BP", "VDD")}


def _transistor(elements, role, names, drain, gate, source):
    devices = []
    for name in names:
        if name not in elements:
            raise CircuitError(f"{role}: instance {name} missing")
        element = elements[name]
        if element.model not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            raise CircuitError(f"{role}: {name} is a {element.model}")
        expected = (drain, gate, source)
        if len(element.nodes) != 4 or (
                tuple(node.lower() for node in element.nodes[:3]) != tuple(node.lower() for node in expected)):
            raise CircuitError(f"{role}: {name} connects {element.nodes[:3]}, expected {expected}")
        for key in ("w", "l"):
            if key not in element.params:
                raise CircuitError(f"{role}: {name} has no {key}")
        devices.append(element)
    kinds = {device.model for device in devices}
    lengths = {device.params["l"] for device in devices}
    if len(kinds) != 1 or len(lengths) != 1:
        raise CircuitError(f"{role}: instances differ in type or length")
    return Transistor(
        names=tuple(names),
        kind=kinds.pop().rsplit("_", 1)[1],
        width=sum(device.params["w"] for device in devices),
        length=lengths.pop(),
        fingers=int(sum(device.params.get("ng", 1) for device in devices)),
    )


def _capacitance_on(elements, nodes):
    nodes = {node.lower() for node in nodes}
    return sum(
        element.value for element in elements.values()
        if element.name.startswith("c") and {node.lower() for node in element.nodes} & nodes
    )


def _device(elements, name, model):
    element = elements.get(name)
    if element is None or element.model != model:
        raise CircuitError(f"{name} ({model}) missing")
    for key in ("w", "l"):
        if key not in element.params:
            raise CircuitError(f"{name} has no {key}")
    return element


@dataclass
class Circuit:
    devices: dict
    cc_size: tuple
    rf_size: tuple
    cf_size: tuple
    c_wire_n2: float
    c_wire_iin: float
    c_wire_out: float
    afe_wires: list  # (name, pin, farad) to VSS in soutia_afe


def read_circuit(folder=CIRCUITS):
    folder = Path(folder)
    amplifier = read_subckt(folder / "soutia_amp.spice", "soutia_amp")
    bias = read_subckt(folder / "soutia_bias.spice", "soutia_bias")
    feedback = read_subckt(folder / "soutia_fb.spice", "soutia_fb")
    core = read_subckt(folder / "soutia_core.spice", "soutia_core")
    afe = read_subckt(folder / "soutia_afe.spice", "soutia_afe")

    devices = {}
    for elements, roles in ((amplifier, AMPLIFIER_ROLES), (bias, BIAS_ROLES)):
        for role, (names, drain, gate, source) in roles.items():
            devices[role] = _transistor(elements, role, names, drain, gate, source)
    for first, second in (("M1", "M2"), ("M3", "M4")):
        a, b = devices[first], devices[second]
        if (a.kind, a.width, a.length) != (b.kind, b.width, b.length):
            raise CircuitError(f"{first} and {second} are not matched")

    cc = _device(amplifier, "xcc", "cap_cmim")
    rf = _device(feedback, "xrf", "rppd")
    cf = _device(feedback, "xcf", "cap_cmim")
    return Circuit(
        devices=devices,
        cc_size=(cc.params["w"], cc.params["l"]),
        rf_size=(rf.params["w"], rf.params["l"]),
        cf_size=(cf.params["w"], cf.params["l"]),
        c_wire_n2=_capacitance_on(amplifier, ["n2"]),
        c_wire_iin=_capacitance_on(core, ["IIN"]) + _capacitance_on(afe, ["IIN"]),
        c_wire_out=_capacitance_on(core, ["OUT", "FB"]) + _capacitance_on(afe, ["VOUT"]),
        afe_wires=_wires_to_ground(afe),
    )


def _wires_to_ground(elements):
    wires = []
    for element in elements.values():
        if not element.name.startswith("c"):
            continue
        nodes = [node for node in element.nodes if node.lower() != "vss"]
        if len(nodes) != 1:
            raise CircuitError(f"{element.name} is not a load to VSS")
        wires.append((element.name, nodes[0], element.value))
    return wires


# KIT MISMATCH

def read_mismatch(path=None):
    """Pelgrom coefficients of sg13_lv from the kit's mismatch parameters.

    The kit's sg13g2_moslv_mismatch.lib gives delvto_mm (V um), factuo_mm
    (um), dw_mm and dl_mm (m). sg13g2_moslv_mod_mismatch.lib draws, for
    each instance, delvto with sigma delvto_mm/sqrt(m l w in um2), factuo
    with sigma factuo_mm/sqrt(m l w in um2) around 1, and w and l with
    sigmas dw_mm and dl_mm.
    """
    if path is None:
        path = ngspice.kit_folder() / "models" / "sg13g2_moslv_mismatch.lib"
    path = Path(path)
    if not path.is_file():
        raise CircuitError(f"kit mismatch file missing: {path.name}")
    found = {}
    for match in re.finditer(r"^\s*\.param\s+sg13g2_lv_(nmos|pmos)_(delvto|factuo|dw|dl)_mm\s*=\s*(\S+)",
                             path.read_text(), re.MULTILINE | re.IGNORECASE):
        found[(match.group(1).lower(), match.group(2).lower())] = parse_value(match.group(3))
    coefficients = {}
    for kind in gmid.KINDS:
        try:
            coefficients[kind] = {key: found[(kind, key)] for key in ("delvto", "factuo", "dw", "dl")}
        except KeyError as error:
            raise CircuitError(f"{path.name}: no {kind} coefficient {error}") from error
    return coefficients


def side_mismatch(transistor, coefficients):
    """Sigmas of VT (V) and of relative beta for one side made of equal instances."""
    kit = coefficients[transistor.kind]
    instance_width = transistor.width / transistor.instances
    instance_area_um2 = instance_width * transistor.length * 1e12
    sigma_vt = kit["delvto"] / math.sqrt(instance_area_um2)
    sigma_beta = math.sqrt(
        (kit["factuo"] / math.sqrt(instance_area_um2)) ** 2
        + (kit["dw"] / instance_width) ** 2
        + (kit["dl"] / transistor.length) ** 2
    )
    # independent draws per instance average over the side
    share = math.sqrt(transistor.instances)
    return sigma_vt / share, sigma_beta / share


def offset_sigma(pair, mirror, gm_id_pair, gm3_over_gm1, coefficients):
    """Input offset sigma of the first stage: pair plus mirror referred through gm3/gm1."""
    vt_pair, beta_pair = side_mismatch(pair, coefficients)
    vt_mirror, beta_mirror = side_mismatch(mirror, coefficients)
    variance = 2 * (vt_pair ** 2 + (beta_pair / gm_id_pair) ** 2)
    variance += 2 * ((gm3_over_gm1 * vt_mirror) ** 2 + (beta_mirror / gm_id_pair) ** 2)
    return math.sqrt(variance)


# LOOP MODEL

@dataclass
class LoopModel:
    """Two-stage Miller amplifier in the transimpedance loop, frequencies in Hz."""

    dc_gain: float
    gb: float
    p2: float
    mirror_pole: float
    rhp_zero: float
    rf: float
    cf: float
    c_input: float  # photodiode, pair gate and wiring at IIN

    def amplifier(self, freq):
        s = 1j * np.asarray(freq, dtype=float)
        p1 = self.gb / self.dc_gain
        mirror = (1 + s / (2 * self.mirror_pole)) / (1 + s / self.mirror_pole)
        return self.dc_gain * (1 - s / self.rhp_zero) * mirror / ((1 + s / p1) * (1 + s / self.p2))

    @property
    def feedback_zero(self):
        return 1 / (2 * math.pi * self.rf * self.cf)

    @property
    def feedback_pole(self):
        return 1 / (2 * math.pi * self.rf * (self.cf + self.c_input))

    @property
    def beta_high(self):
        return self.cf / (self.cf + self.c_input)

    def feedback(self, freq):
        s = 1j * np.asarray(freq, dtype=float)
        return (1 + s / self.feedback_zero) / (1 + s / self.feedback_pole)

    def loop(self, freq):
        return self.amplifier(freq) * self.feedback(freq)

    def transimpedance(self, freq):
        omega = 2j * math.pi * np.asarray(freq, dtype=float)
        feedback = 1 / self.rf + omega * self.cf
        source = omega * self.c_input
        return 1 / (feedback + (feedback + source) / self.amplifier(freq))


def loop_figures(model, freq=FREQUENCIES):
    fc, margin = measure.phase_margin(freq, model.loop(freq))
    return {
        "fc": fc,
        "phase_margin": margin,
        "loop_1k_db": 20 * math.log10(abs(model.loop(np.array([1e3]))[0])),
        "bandwidth": measure.bandwidth(freq, np.abs(model.transimpedance(freq))),
    }


# PASSIVES

def passives_deck(corner, circuit):
    cc_w, cc_l = circuit.cc_size
    return f"""soutia size: feedback network and Cc at {corner.describe()}
{ngspice.model_lines(corner)}
{ngspice.circuit_includes(["soutia_fb"])}

* FEEDBACK AT 4 UA
vin4 iin4 0 {VREF}
ifb4 0 fb4 {PHOTOCURRENT}
xfb4 fb4 iin4 0 soutia_fb

* FEEDBACK SMALL SIGNAL AT 0 UA
vfb0 fb0 0 {VREF} ac 1
vin0 iin0 0 {VREF}
xfb0 fb0 iin0 0 soutia_fb

* COMPENSATION CAPACITOR
vcc cc 0 0 ac 1
xcc cc 0 cap_cmim w={cc_w * 1e6:g}u l={cc_l * 1e6:g}u

.control
{ngspice.control_start()}
op
let vout_4ua = v(fb4)
print vout_4ua
ac lin 1 100k 100k
let rf_ohm = 1 / real(i(vin0))
let cf_farad = imag(i(vin0)) / (2 * pi * 100k)
let cc_farad = abs(imag(i(vcc))) / (2 * pi * 100k)
print rf_ohm cf_farad cc_farad
.endc
.end
"""


def read_passives(log):
    values = ngspice.read_prints(log, ["vout_4ua", "rf_ohm", "cf_farad", "cc_farad"])
    for name in ("rf_ohm", "cf_farad", "cc_farad"):
        if values[name] <= 0:
            raise ngspice.SimulationError(f"passives: {name} is {values[name]:g}")
    return values


# HAND PROCEDURE

def solve_bias(circuit, tables, corner):
    """DC currents and voltages at 0 uA from the tables, VOUT at VREF."""
    devices = circuit.devices
    table = {role: tables.get(device.kind, device.length) for role, device in devices.items()}
    vdd = corner.vdd
    vout = VREF

    vsg_b = table["MB"].diode_vgs(IBIAS / devices["MB"].squares)
    vtail = vdd - 0.3
    for _ in range(50):
        vsd5 = vdd - vtail
        i5 = table["M5"].at("density", vsg_b, vsd5) * devices["M5"].squares
        i1 = i5 / 2
        vgs3 = table["M3"].diode_vgs(i1 / devices["M3"].squares)
        vsd1 = vtail - vgs3
        vsg1 = table["M1"].vgs_for_density(i1 / devices["M1"].squares, vsd1)
        new_tail = VREF + vsg1
        if abs(new_tail - vtail) < 1e-6:
            break
        vtail = new_tail
    else:
        raise gmid.TableError("tail voltage did not converge in 50 steps")

    vsd7 = vdd - vout
    i7 = table["M7"].at("density", vsg_b, vsd7) * devices["M7"].squares
    vgs6 = table["M6"].vgs_for_density(i7 / devices["M6"].squares, vout)
    return {
        "vsg_b": vsg_b, "vtail": vtail, "vsg1": vsg1, "vsd1": vsd1, "vgs3": vgs3,
        "vn2": vgs6, "vgs6": vgs6, "vsd7": vsd7, "vout": vout,
        "i5": i5, "i1": i1, "i7": i7, "total": IBIAS + i5 + i7, "table": table,
    }


def hand_design(circuit, tables, passives, corner, coefficients):
    devices = circuit.devices
    bias = solve_bias(circuit, tables, corner)
    table = bias["table"]
    i1, i7 = bias["i1"], bias["i7"]
    vsd2 = bias["vtail"] - bias["vn2"]

    # SMALL SIGNAL
    gm_id1 = table["M1"].at("gm_id", bias["vsg1"], bias["vsd1"])
    gm1 = gm_id1 * i1
    gm3 = table["M3"].at("gm_id", bias["vgs3"], bias["vgs3"]) * i1
    gm6 = table["M6"].at("gm_id", bias["vgs6"], bias["vout"]) * i7
    gds2 = table["M2"].at("gds_id", bias["vsg1"], vsd2) * i1
    gds4 = table["M4"].at("gds_id", bias["vgs3"], bias["vn2"]) * i1
    gds6 = table["M6"].at("gds_id", bias["vgs6"], bias["vout"]) * i7
    gds7 = table["M7"].at("gds_id", bias["vsg_b"], bias["vsd7"]) * i7
    dc_gain = gm1 / (gds2 + gds4) * gm6 / (gds6 + gds7)

    # CAPACITANCES
    def gate(role, vgs, vds):
        device = devices[role]
        return table[role].at("cgg_area", vgs, vds) * device.width * device.length

    def per_width(role, name, vgs, vds):
        return table[role].at(name, vgs, vds) * devices[role].width

    cgd6 = per_width("M6", "cgd_width", bias["vgs6"], bias["vout"])
    cc = passives["cc_farad"] + cgd6
    c1 = (gate("M6", bias["vgs6"], bias["vout"]) - cgd6
          + per_width("M2", "cdrain_width", bias["vsg1"], vsd2)
          + per_width("M4", "cdrain_width", bias["vgs3"], bias["vn2"])
          + per_width("M8", "cdrain_width", 0.0, bias["vn2"])
          + circuit.c_wire_n2)
    c_in = gate("M1", bias["vsg1"], bias["vsd1"]) + circuit.c_wire_iin
    cf = passives["cf_farad"]
    c_source = C_PHOTODIODE + c_in
    cl = C_ADC + cf * c_source / (cf + c_source) + circuit.c_wire_out
    c2 = (cl + per_width("M6", "cjunction_width", bias["vgs6"], bias["vout"])
          + per_width("M7", "cdrain_width", bias["vsg_b"], bias["vsd7"]))
    c_mirror = (gate("M3", bias["vgs3"], bias["vgs3"]) + gate("M4", bias["vgs3"], bias["vn2"])
                + per_width("M1", "cdrain_width", bias["vsg1"], bias["vsd1"])
                + per_width("M3", "cjunction_width", bias["vgs3"], bias["vgs3"]))

    # POLES AND ZEROS
    gb = gm1 / (2 * math.pi * cc)
    p2 = gm6 * cc / (c1 * c2 + cc * (c1 + c2)) / (2 * math.pi)
    mirror_pole = gm3 / (2 * math.pi * c_mirror)
    rhp_zero = gm6 / (2 * math.pi * cc)
    model = LoopModel(dc_gain, gb, p2, mirror_pole, rhp_zero, passives["rf_ohm"], cf, c_source)
    loop = loop_figures(model)

    # HEADROOM AT 4 UA
    vout_4ua = passives["vout_4ua"]
    vsd5_4ua = corner.vdd - VREF - bias["vsg1"]
    vsd7_4ua = corner.vdd - vout_4ua
    vdsat5 = table["M5"].at("vdss", bias["vsg_b"], corner.vdd - bias["vtail"])
    vdsat7 = table["M7"].at("vdss", bias["vsg_b"], bias["vsd7"])

    # OFFSET AND NOISE
    sigma_offset = offset_sigma(devices["M1"], devices["M3"], gm_id1, gm3 / gm1, coefficients)
    noise = hand_noise(devices, table, bias, gm1, model, corner)

    return {
        "bias": bias, "gm1": gm1, "gm3": gm3, "gm6": gm6, "dc_gain_db": 20 * math.log10(dc_gain),
        "cc": cc, "c1": c1, "c2": c2, "cl": cl, "c_in": c_in, "c_mirror": c_mirror,
        "gb": gb, "p2": p2, "mirror_pole": mirror_pole, "rhp_zero": rhp_zero,
        "beta_high": model.beta_high, "feedback_zero": model.feedback_zero,
        "feedback_pole": model.feedback_pole, **loop,
        "i5": bias["i5"], "i7": i7, "total": bias["total"],
        "vout_4ua": vout_4ua, "vsd5_4ua": vsd5_4ua, "vsd7_4ua": vsd7_4ua,
        "vdsat5": vdsat5, "vdsat7": vdsat7,
        "offset_sigma": sigma_offset, "noise": noise,
    }


def hand_noise(devices, table, bias, gm1, model, corner):
    """Input noise over the band: Rf, and the first stage's white and flicker noise on the input capacitance."""
    kelvin = corner.temp + 273.15
    freq = np.logspace(math.log10(NOISE_BAND[0]), math.log10(NOISE_BAND[1]), 3 * 50 + 1)

    def drain_noise(role, vgs, vds):
        scale = devices[role].width / table[role].width
        white = table[role].at("sid", vgs, vds) * scale
        flicker = table[role].at("sfl", vgs, vds) * scale
        return white + flicker / freq

    pair = drain_noise("M1", bias["vsg1"], bias["vsd1"])
    mirror = drain_noise("M3", bias["vgs3"], bias["vgs3"])
    voltage = 2 * (pair + mirror) / gm1 ** 2
    admittance = np.abs(1 / model.rf + 2j * math.pi * freq * (model.cf + model.c_input))
    current = 4 * BOLTZMANN * kelvin / model.rf + voltage * admittance ** 2
    return measure.integrated_noise(freq, np.sqrt(current), *NOISE_BAND)


# SIZES FROM THE TARGETS

def target_sizes(circuit, tables):
    devices = circuit.devices
    rows = []

    pair = tables.get("pmos", devices["M1"].length)
    vsg1 = pair.vgs_for_gm_id(TARGET_GM1 / TARGET_I1, TARGET_VSD1)
    width1 = TARGET_I1 / pair.at("density", vsg1, TARGET_VSD1) * devices["M1"].length
    rows.append(("M1, M2 (each side)", width1, devices["M1"]))

    gm6 = GM6_OVER_GM1 * TARGET_GM1
    second = tables.get("nmos", devices["M6"].length)
    vgs6 = second.vgs_for_gm_id(gm6 / TARGET_I7, VREF)
    width6 = TARGET_I7 / second.at("density", vgs6, VREF) * devices["M6"].length
    rows.append(("M6", width6, devices["M6"]))

    reference = devices["MB"]
    rows.append(("M5", reference.width * TARGET_I5 / IBIAS, devices["M5"]))
    rows.append(("M7", reference.width * TARGET_I7 / IBIAS, devices["M7"]))

    # widest mirror whose pole stays above 10 GB, for the least offset
    gb = TARGET_GM1 / (2 * math.pi * TARGET_CC)
    mirror = tables.get("nmos", devices["M3"].length)
    length3 = devices["M3"].length
    drain1 = pair.at("cdrain_width", vsg1, TARGET_VSD1) * width1

    def mirror_pole(width):
        vgs = mirror.diode_vgs(TARGET_I1 / (width / length3))
        gm = mirror.at("gm_id", vgs, vgs) * TARGET_I1
        node = (2 * mirror.at("cgg_area", vgs, vgs) * width * length3
                + mirror.at("cjunction_width", vgs, vgs) * width + drain1)
        return gm / (2 * math.pi * node)

    low, high = 0.3e-6, 50e-6
    if mirror_pole(low) < MIRROR_OVER_GB * gb:
        raise gmid.TableError("no mirror width meets the mirror pole rule")
    for _ in range(60):
        middle = math.sqrt(low * high)
        if mirror_pole(middle) >= MIRROR_OVER_GB * gb:
            low = middle
        else:
            high = middle
    rows.append(("M3, M4", low, devices["M3"]))
    return rows


# SIMULATION

# soutia_afe pins as bench nodes; OUT and FB are split for the probe, and the VOUT load sits on OUT
AFE_PINS = {"bp": "bp", "vout": "out", "iin": "iin", "vref": "vref"}


def afe_wire_lines(circuit):
    lines = []
    for name, pin, value in circuit.afe_wires:
        if pin.lower() not in AFE_PINS:
            raise CircuitError(f"soutia_afe load {name} on {pin} has no place in the bench")
        lines.append(f"{name} {AFE_PINS[pin.lower()]} 0 {value:g}")
    return "\n".join(lines)


def circuit_deck(corner, name, circuit):
    return f"""soutia size: operating point, loops and noise of soutia_core and soutia_bias at {corner.describe()}
{ngspice.model_lines(corner)}
{ngspice.circuit_includes(["soutia_amp", "soutia_fb", "soutia_clamp", "soutia_bias", "soutia_core"])}

* SUPPLY, REFERENCE AND CONTROLS
vdd vdd 0 {corner.vdd}
vref vref 0 {VREF}
vbias_en bias_en 0 {corner.vdd}
vclamp_en clamp_en 0 0
ibias ibias 0 {IBIAS}

* PHOTODIODE AND ADC
cpd iin 0 {C_PHOTODIODE}
ipd iin 0 dc 0 ac 0
rsw out vadc {R_ADC}
cadc vadc 0 {C_ADC}

* TOP-LEVEL WIRE LOADS OF SOUTIA_AFE
{afe_wire_lines(circuit)}

* TIAN PROBE
vprobe fb out dc 0 ac 0
iprobe 0 out dc 0 ac 0

xcore vdd 0 iin vref out fb bp clamp_en sleep soutia_core
xbias vdd 0 ibias bp bias_en sleep soutia_bias

.control
{ngspice.control_start()}
save v(out) v(fb) v(iin) v(vdd) v(xcore.xamp.tail) i(vdd) i(vprobe) onoise_spectrum {" ".join(OPERATING_POINT.values())}
op
{_operating_point_lets()}
alter ipd ac = 1
ac dec 50 1 1g
wrdata {name}_tz.txt v(out)
noise v(out) ipd dec 50 1k 1meg
setplot previous
wrdata {name}_noise.txt onoise_spectrum
alter ipd ac = 0
alter vprobe ac = 1
ac dec 50 1 1g
wrdata {name}_tianv.txt v(out) v(fb) v(iin)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 50 1 1g
wrdata {name}_tiani.txt i(vprobe)
alter iprobe ac = 0
alter ipd dc = {PHOTOCURRENT}
op
let vout_4ua = v(out)
let vsd5_4ua = v(vdd) - v(xcore.xamp.tail)
let vsd7_4ua = v(vdd) - v(out)
print vout_4ua vsd5_4ua vsd7_4ua
.endc
.end
"""


def _op(device, kind, quantity):
    return f"@n.xcore.xamp.{device}.nsg13_lv_{kind}[{quantity}]"


OPERATING_POINT = {
    "i5": _op("xm5", "pmos", "ids"),
    "i7": _op("xm7", "pmos", "ids"),
    "gm1a": _op("xm1a", "pmos", "gm"),
    "gm1b": _op("xm1b", "pmos", "gm"),
    "gm3": _op("xm3", "nmos", "gm"),
    "gm6": _op("xm6", "nmos", "gm"),
    "cgd6": _op("xm6", "nmos", "cgd"),
    "cgdol6": _op("xm6", "nmos", "cgdol"),
}


# Capacitance at n1: gates of M3 and M4, drains of M1, junction of M3
MIRROR_NODE = {
    f"{part}_{device}": _op(device, kind, part)
    for device, kind, parts in (
        ("xm3", "nmos", ("cgg", "cgsol", "cgdol", "cdd", "cjd")),
        ("xm4", "nmos", ("cgg", "cgsol", "cgdol")),
        ("xm1a", "pmos", ("cdd", "cjd", "cgdol")),
        ("xm1b", "pmos", ("cdd", "cjd", "cgdol")),
    )
    for part in parts
}
OPERATING_POINT.update(MIRROR_NODE)


def _operating_point_lets():
    lines = [f"let {name} = {vector}" for name, vector in OPERATING_POINT.items()]
    lines.append("let total = -i(vdd)")
    lines.append("let vout_0ua = v(out)")
    lines.append("print " + " ".join(list(OPERATING_POINT) + ["total", "vout_0ua"]))
    return "\n".join(lines)


def read_circuit_results(log, folder, name):
    op = ngspice.read_prints(log, list(OPERATING_POINT) + ["total", "vout_0ua", "vout_4ua", "vsd5_4ua", "vsd7_4ua"])
    tz = ngspice.read_table(folder / f"{name}_tz.txt", ["v(out)"], True)
    noise = ngspice.read_table(folder / f"{name}_noise.txt", ["onoise_spectrum"])
    tian_v = ngspice.read_table(folder / f"{name}_tianv.txt", ["v(out)", "v(fb)", "v(iin)"], True)
    tian_i = ngspice.read_table(folder / f"{name}_tiani.txt", ["i(vprobe)"], True)
    freq = tz["scale"]
    for other in (tian_v, tian_i):
        if other["scale"].size != freq.size or not np.allclose(other["scale"], freq):
            raise ngspice.SimulationError(f"{name}: AC runs differ in frequency")

    results = {
        "gm1": op["gm1a"] + op["gm1b"], "gm6": op["gm6"], "cgd6": op["cgd6"] + op["cgdol6"],
        "i5": op["i5"], "i7": op["i7"], "total": op["total"],
        "vout_4ua": op["vout_4ua"], "vsd5_4ua": op["vsd5_4ua"], "vsd7_4ua": op["vsd7_4ua"],
    }
    node_n1 = sum(op[name] for name in MIRROR_NODE)
    results["mirror_pole"] = op["gm3"] / (2 * math.pi * node_n1)

    # LOOP GAIN BY THE TIAN PROBE
    voltage_ratio = -tian_v["v(out)"] / tian_v["v(fb)"]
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
    transimpedance = np.abs(tz["v(out)"])
    results["bandwidth"] = measure.bandwidth(freq, transimpedance)
    z_1k = measure.lookup(freq, transimpedance, 1e3, log_x=True)
    results["noise"] = measure.integrated_noise(noise["scale"], noise["onoise_spectrum"] / z_1k, *NOISE_BAND)
    return results


def second_pole(freq, phase, rhp_zero, mirror_pole):
    """Frequency at which the phase of A reaches -135 deg once the right-half-plane
    zero and the mirror's pole-zero pair are taken out."""
    freq = np.asarray(freq, dtype=float)
    corrected = (np.asarray(phase) + np.degrees(np.arctan(freq / rhp_zero))
                 + np.degrees(np.arctan(freq / mirror_pole)) - np.degrees(np.arctan(freq / (2 * mirror_pole))))
    return measure.crossing_frequency(freq, corrected, -135.0)


def offset_deck(corner, seed):
    return f"""soutia size: offset of soutia_core and soutia_bias, mismatch sample {seed} at {corner.describe()}
{ngspice.model_lines(corner, mismatch=True)}
.option seed={seed}
{ngspice.circuit_includes(["soutia_amp", "soutia_fb", "soutia_clamp", "soutia_bias", "soutia_core"])}

vdd vdd 0 {corner.vdd}
vref vref 0 {VREF}
vbias_en bias_en 0 {corner.vdd}
vclamp_en clamp_en 0 0
ibias ibias 0 {IBIAS}
cpd iin 0 {C_PHOTODIODE}
ipd iin 0 0
xcore vdd 0 iin vref out out bp clamp_en sleep soutia_core
xbias vdd 0 ibias bp bias_en sleep soutia_bias

.control
{ngspice.control_start()}
op
let offset_mv = (v(out) - v(vref)) * 1000
print offset_mv
.endc
.end
"""


def offset_jobs(corner, folder):
    return [(offset_deck(corner, seed), f"offset_{corner.name}_{seed:02d}", folder)
            for seed in range(1, MISMATCH_SAMPLES + 1)]


def offset_statistics(logs):
    samples = np.array([ngspice.read_prints(log, ["offset_mv"])["offset_mv"] for log in logs]) / 1e3
    if samples.size < 2 or np.ptp(samples) == 0:
        raise ngspice.SimulationError("mismatch samples do not differ: mismatch is not applied")
    return float(np.mean(samples)), float(np.std(samples, ddof=1))


# REPORT

def corner_rows(hand, sim):
    """Rows of label, unit, print scale, hand value and simulated value."""
    return [
        ("tail current M5", "uA", 1e6, hand["i5"], sim["i5"]),
        ("second stage M7", "uA", 1e6, hand["i7"], sim["i7"]),
        ("total from VDD", "uA", 1e6, hand["total"], sim["total"]),
        ("gm1 (one side)", "uS", 1e6, hand["gm1"], sim["gm1"]),
        ("gm6", "uS", 1e6, hand["gm6"], sim["gm6"]),
        ("DC gain", "dB", 1, hand["dc_gain_db"], sim["dc_gain_db"]),
        ("GB", "MHz", 1e-6, hand["gb"], sim["gb"]),
        ("p2", "MHz", 1e-6, hand["p2"], sim["p2"]),
        ("mirror pole", "MHz", 1e-6, hand["mirror_pole"], sim["mirror_pole"]),
        ("RHP zero gm6/Cc", "MHz", 1e-6, hand["rhp_zero"], sim["rhp_zero"]),
        ("loop crossover fc", "MHz", 1e-6, hand["fc"], sim["fc"]),
        ("phase margin", "deg", 1, hand["phase_margin"], sim["phase_margin"]),
        ("loop gain at 1 kHz", "dB", 1, hand["loop_1k_db"], sim["loop_1k_db"]),
        ("closed-loop bandwidth", "MHz", 1e-6, hand["bandwidth"], sim["bandwidth"]),
        ("VOUT at 4 uA", "V", 1, hand["vout_4ua"], sim["vout_4ua"]),
        ("VSD5 at 4 uA", "V", 1, hand["vsd5_4ua"], sim["vsd5_4ua"]),
        ("VSD7 at 4 uA", "V", 1, hand["vsd7_4ua"], sim["vsd7_4ua"]),
        ("offset sigma", "mV", 1e3, hand["offset_sigma"], sim["offset_sigma"]),
        ("input noise 1k-1MHz", "nA", 1e9, hand["noise"], sim["noise"]),
    ]


def differs(unit, hand, sim):
    """True where hand and simulated figures disagree by more than 30%, dB compared as ratios."""
    if unit == "dB":
        return abs(10 ** ((sim - hand) / 20) - 1) > DISAGREEMENT
    if hand == 0:
        return sim != 0
    return abs(sim / hand - 1) > DISAGREEMENT


def format_corner(corner, hand, sim):
    lines = [
        f"CORNER {corner.describe()}",
        f"  {'quantity':<24}{'unit':<6}{'hand':>10}{'sim':>10}",
    ]
    for label, unit, scale, hand_value, sim_value in corner_rows(hand, sim):
        mark = "  differs by more than 30%" if differs(unit, hand_value, sim_value) else ""
        lines.append(f"  {label:<24}{unit:<6}{hand_value * scale:>10.4g}{sim_value * scale:>10.4g}{mark}")
    lines.append(f"  offset mean over {MISMATCH_SAMPLES} samples: {sim['offset_mean'] * 1e3:.2f} mV")
    lines.append("  hand checks:")
    for text, passed in hand_checks(corner, hand):
        lines.append(f"    {'ok    ' if passed else 'MISSED'} {text}")
    return lines


def hand_checks(corner, hand):
    minimum_margin = MIN_PHASE_MARGIN.get(corner.name, DEFAULT_MIN_PHASE_MARGIN)
    return [
        (f"Cc {hand['cc'] * 1e12:.2f} pF > {CC_OVER_CL} CL = {CC_OVER_CL * hand['cl'] * 1e12:.2f} pF "
         f"(CL {hand['cl'] * 1e12:.2f} pF, beta {hand['beta_high']:.3f})", hand["cc"] > CC_OVER_CL * hand["cl"]),
        (f"gm6/gm1 = {hand['gm6'] / hand['gm1']:.2f} >= {GM6_OVER_GM1}", hand["gm6"] >= GM6_OVER_GM1 * hand["gm1"]),
        (f"mirror pole / GB = {hand['mirror_pole'] / hand['gb']:.1f} > {MIRROR_OVER_GB}",
         hand["mirror_pole"] > MIRROR_OVER_GB * hand["gb"]),
        (f"p2 / fc = {hand['p2'] / hand['fc']:.2f} >= {P2_OVER_FC}", hand["p2"] >= P2_OVER_FC * hand["fc"]),
        (f"DC gain {hand['dc_gain_db']:.1f} dB > {MIN_DC_GAIN_DB} dB", hand["dc_gain_db"] > MIN_DC_GAIN_DB),
        (f"GB {hand['gb'] * 1e-6:.2f} MHz > {MIN_GB * 1e-6:g} MHz", hand["gb"] > MIN_GB),
        (f"phase margin {hand['phase_margin']:.1f} deg >= {minimum_margin:g} deg",
         hand["phase_margin"] >= minimum_margin),
        (f"total current {hand['total'] * 1e6:.1f} uA <= budget {BUDGET_ACTIVE * 1e6:g} uA",
         hand["total"] <= BUDGET_ACTIVE),
        (f"VSD5 {hand['vsd5_4ua']:.3f} V > VDSAT5 {hand['vdsat5']:.3f} V at 4 uA",
         hand["vsd5_4ua"] > hand["vdsat5"]),
        (f"VSD7 {hand['vsd7_4ua']:.3f} V > VDSAT7 {hand['vdsat7']:.3f} V at 4 uA",
         hand["vsd7_4ua"] > hand["vdsat7"]),
    ]


def format_sizes(circuit, tables):
    lines = [
        f"SIZES FROM THE TARGETS ({tables.corner.name} tables: gm1 {TARGET_GM1 * 1e6:g} uS at "
        f"{TARGET_I1 * 1e6:g} uA a side, Cc {TARGET_CC * 1e12:g} pF, gm6 >= {GM6_OVER_GM1} gm1, "
        f"M5 {TARGET_I5 * 1e6:g} uA, M7 {TARGET_I7 * 1e6:g} uA)",
        f"  {'device':<20}{'procedure':>16}   circuit",
    ]
    for label, width, device in target_sizes(circuit, tables):
        lines.append(f"  {label:<20}{'W ' + format(width * 1e6, '.1f') + ' um':>16}   {device.describe()}")
    return lines


# MAIN

NOTES = [
    "Hand figures use gm/ID tables from sg13_lv sweeps at the same corner (gmid_<corner>.csv), the",
    "kit's feedback network and Cc simulated at the corner, and the kit's mismatch coefficients.",
    "Simulated figures come from ngspice on circuits/ with an exact {ibias:g} uA out of IBIAS:",
    "- currents, gm and the mirror pole (gm3 over the capacitance at n1) from the operating point",
    "- loop gain, fc and phase margin from a Tian probe between OUT and FB",
    "- A as the loop gain over v(iin)/v(fb), GB as f |A| where |A| falls through 20 dB, and p2 where",
    "  the phase of A, less the RHP zero and the mirror pole-zero pair, reaches -135 deg",
    "- VOUT, VSD5 and VSD7 from an operating point at 4 uA",
    "- offset sigma from {samples} mismatch samples a corner (mos_*_mismatch, seeds 1 to {samples})",
    "- input noise from .noise, output noise over the transimpedance at 1 kHz",
]

def main(folder=RUN_FOLDER):
    started = time.monotonic()
    folder.mkdir(parents=True, exist_ok=True)
    # old results must never stand in for a run that wrote nothing
    for path in folder.iterdir():
        if path.is_file() and path.suffix in (".sp", ".log", ".txt", ".csv"):
            path.unlink()
    try:
        report = run(folder)
    except FAILURES as error:
        print(f"size: {error}", file=sys.stderr)
        return 1
    report.append(f"run time {time.monotonic() - started:.0f} s, files in {_shown(folder)}")
    text = "\n".join(report)
    print(text)
    (folder / "size_report.txt").write_text(text + "\n")
    return 0


def _shown(folder):
    try:
        return str(folder.relative_to(ngspice.REPOSITORY)) + "/"
    except ValueError:
        return str(folder)


def run(folder):
    circuit = read_circuit()
    coefficients = read_mismatch()
    corners = list(ngspice.CORNERS.values())
    lengths = gmid.table_lengths(device.length for device in circuit.devices.values())

    # KIT TABLES AND PASSIVES
    jobs = []
    for corner in corners:
        jobs.append(gmid.sweep_job(corner, lengths, folder))
        jobs.append((passives_deck(corner, circuit), f"passives_{corner.name}", folder))
    logs = ngspice.run_all(jobs)
    tables, passives = {}, {}
    for index, corner in enumerate(corners):
        tables[corner.name] = gmid.read_tables(corner, lengths, folder)
        tables[corner.name].write_csv(folder / f"gmid_{corner.name}.csv")
        passives[corner.name] = read_passives(logs[2 * index + 1])

    # CIRCUIT AND MISMATCH SAMPLES
    jobs = [(circuit_deck(corner, f"circuit_{corner.name}", circuit), f"circuit_{corner.name}", folder)
            for corner in corners]
    for corner in corners:
        jobs += offset_jobs(corner, folder)
    logs = ngspice.run_all(jobs)

    report = []
    summary = []
    for index, corner in enumerate(corners):
        name = f"circuit_{corner.name}"
        sim = read_circuit_results(logs[index], folder, name)
        start = len(corners) + index * MISMATCH_SAMPLES
        sim["offset_mean"], sim["offset_sigma"] = offset_statistics(logs[start:start + MISMATCH_SAMPLES])
        cc_total = passives[corner.name]["cc_farad"] + sim["cgd6"]
        sim["rhp_zero"] = sim["gm6"] / (2 * math.pi * cc_total)
        sim["p2"] = second_pole(sim["freq"], sim["phase"], sim["rhp_zero"], sim["mirror_pole"])

        hand = hand_design(circuit, tables[corner.name], passives[corner.name], corner, coefficients)
        report += format_corner(corner, hand, sim)
        report.append("")
        summary.append((corner.name, hand["phase_margin"], sim["phase_margin"], hand["gb"], sim["gb"]))

    names = [row[0] for row in summary]
    for column, label in ((1, "hand phase margin"), (2, "simulated phase margin")):
        index, value = measure.worst([row[column] for row in summary])
        report.append(f"lowest {label}: {value:.1f} deg at {names[index]}")
    for column, label in ((3, "hand GB"), (4, "simulated GB")):
        index, value = measure.worst([row[column] for row in summary])
        report.append(f"lowest {label}: {value * 1e-6:.2f} MHz at {names[index]}")
    report.append("")
    report += format_sizes(circuit, tables["typ"])
    report.append("")
    report += [line.format(ibias=IBIAS * 1e6, samples=MISMATCH_SAMPLES) for line in NOTES]
    return report


if __name__ == "__main__":
    sys.exit(main())
