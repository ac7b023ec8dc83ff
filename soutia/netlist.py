import re
from dataclasses import dataclass, field
from pathlib import Path

from soutia import gmid, ngspice

CIRCUITS = ngspice.REPOSITORY / "circuits"


class CircuitError(Exception):
    pass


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
BIAS_ROLES = {"MB": (("xmb",), "IBIAS", "BP", "VDD")}  # diode closed through Rg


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


# WIRE ESTIMATES
# soutia_afe is drawn, so its schematic carries no wire loads and its extraction holds
# the real ones. The sizing procedure keeps these estimates of the wiring between the
# core, the bias and the macro's pins: (name, pin of soutia_afe, farad) to VSS.
WIRE_ESTIMATES = [
    ("cw_bp", "BP", 40e-15),
    ("cw_vout", "VOUT", 50e-15),
    ("cw_iin", "IIN", 50e-15),
    ("cw_vref", "VREF", 30e-15),
]


@dataclass
class Circuit:
    devices: dict
    cc_size: tuple
    rf_size: tuple
    cf_size: tuple
    c_wire_n2: float
    c_wire_iin: float
    c_wire_out: float
    afe_wires: list  # (name, pin, farad) to VSS, estimated or in soutia_afe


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
        c_wire_iin=_capacitance_on(core, ["IIN"]) + _capacitance_on(afe, ["IIN"]) + _estimate(["IIN"]),
        c_wire_out=_capacitance_on(core, ["OUT", "FB"]) + _capacitance_on(afe, ["OUT", "FB"]) + _estimate(["VOUT"]),
        afe_wires=_wires_to_ground(afe) + WIRE_ESTIMATES,
    )


def _estimate(pins):
    return sum(value for _, pin, value in WIRE_ESTIMATES if pin in pins)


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
