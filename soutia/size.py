import math
import sys
import time

import numpy as np

from soutia import gmid, loop, measure, netlist, ngspice, sizesim
from soutia.sizesim import MISMATCH_SAMPLES, NOISE_BAND

RUN_FOLDER = ngspice.REPOSITORY / "build" / "size"

# BENCH CONDITIONS
# the values of benches/fixture.sp that the hand procedure needs
VREF = 0.45
IBIAS = 10e-6
C_PHOTODIODE = 2e-12
C_ADC = 1e-12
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

FAILURES = (netlist.CircuitError, ngspice.SimulationError, measure.MeasureError, gmid.TableError)


# MISMATCH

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
    model = loop.LoopModel(dc_gain, gb, p2, mirror_pole, rhp_zero, passives["rf_ohm"], cf, c_source)
    figures = loop.loop_figures(model)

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
        "feedback_pole": model.feedback_pole, **figures,
        "ibias": IBIAS, "i5": bias["i5"], "i7": i7, "total": bias["total"],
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


# REPORT

def corner_rows(hand, sim):
    """Rows of label, unit, print scale, hand value and simulated value."""
    return [
        ("bias current MB", "uA", 1e6, hand["ibias"], sim["ibias"]),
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
    "Simulated figures come from ngspice on circuits/ in benches/size_*.sp, on the bench fixture, whose",
    "mirror sets the current out of IBIAS (first row) where the hand figures take exactly {ibias:g} uA:",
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
    circuit = netlist.read_circuit()
    coefficients = netlist.read_mismatch()
    corners = list(ngspice.CORNERS.values())
    lengths = gmid.table_lengths(device.length for device in circuit.devices.values())

    # KIT TABLES AND PASSIVES
    jobs = []
    for corner in corners:
        jobs.append(gmid.sweep_job(corner, lengths, folder))
        jobs.append((sizesim.passives_deck(corner, circuit), f"passives_{corner.name}", folder))
    logs = ngspice.run_all(jobs)
    tables, passives = {}, {}
    for index, corner in enumerate(corners):
        tables[corner.name] = gmid.read_tables(corner, lengths, folder)
        tables[corner.name].write_csv(folder / f"gmid_{corner.name}.csv")
        passives[corner.name] = sizesim.read_passives(logs[2 * index + 1])

    # CIRCUIT AND MISMATCH SAMPLES
    jobs = [(sizesim.circuit_deck(corner, f"circuit_{corner.name}", circuit), f"circuit_{corner.name}", folder)
            for corner in corners]
    for corner in corners:
        jobs += sizesim.offset_jobs(corner, folder)
    logs = ngspice.run_all(jobs)

    report = []
    summary = []
    for index, corner in enumerate(corners):
        name = f"circuit_{corner.name}"
        sim = sizesim.read_circuit_results(logs[index], folder, name)
        start = len(corners) + index * MISMATCH_SAMPLES
        sim["offset_mean"], sim["offset_sigma"] = sizesim.offset_statistics(logs[start:start + MISMATCH_SAMPLES])
        cc_total = passives[corner.name]["cc_farad"] + sim["cgd6"]
        sim["rhp_zero"] = sim["gm6"] / (2 * math.pi * cc_total)
        sim["p2"] = loop.second_pole(sim["freq"], sim["phase"], sim["rhp_zero"], sim["mirror_pole"])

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
