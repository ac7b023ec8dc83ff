import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from draw import HEAD, LAYERS, PAD, STRIPE, TM1, TRACK, WIRE, Drawing, Row, size  # noqa: E402

# DEVICE SIZES
# instance: total width and length in um and fingers, as in circuits/
SIZES = {
    "xm1a": (12.0, 1.0, 2),
    "xm1b": (12.0, 1.0, 2),
    "xm2a": (12.0, 1.0, 2),
    "xm2b": (12.0, 1.0, 2),
    "xm3": (2.5, 1.0, 2),
    "xm4": (2.5, 1.0, 2),
    "xm5": (32.0, 1.0, 4),
    "xm6": (37.5, 1.0, 30),
    "xm7": (240.0, 1.0, 30),
    "xm8": (0.5, 0.5, 1),
    "xmi_n": (0.5, 0.13, 1),
    "xmi_p": (1.0, 0.13, 1),
    "xms_n": (0.5, 0.13, 1),
    "xms_p": (1.0, 0.13, 1),
    "xmr_n": (4.0, 0.13, 2),
    "xmr_p": (4.0, 0.13, 2),
    "xmf_n": (16.0, 0.13, 8),
    "xmf_p": (4.0, 0.13, 2),
    "xcc": (30.5, 30.5),            # cap_cmim w and l
    "xcf": (26.6, 26.6),
    "xrf": (1.0, 384.0),            # rppd w and total l
}
RF_SEGMENTS = 12                    # even, so that both ends of Rf are at its top



def finger(*names):
    shapes = {(round(SIZES[name][0] / SIZES[name][2], 4), SIZES[name][1]) for name in names}
    if len(shapes) != 1:
        raise SystemExit(f"{', '.join(names)} must have one finger width and length: {sorted(shapes)}")
    return shapes.pop()


def fingers(name, expected=None):
    count = SIZES[name][2]
    if expected is not None and count != expected:
        raise SystemExit(f"{name} is drawn with {expected} fingers, the table gives {count}")
    return count


def cap(drawing, name, x, y):
    w, l = SIZES[name]
    cell = drawing.pcell("cmim", w=size(w), l=size(l))
    drawing.place(cell, x, y)
    plate = cell.dbbox_per_layer(drawing.layout.layer(*LAYERS["TopMetal1"])).moved(x, y)
    return x, y, x + w, y + l, plate


def draw():
    d = Drawing("soutia_core")

    # ROW SIZES
    for name in ("xm1a", "xm1b", "xm2a", "xm2b", "xm3", "xm4", "xmr_n", "xmr_p", "xmf_p"):
        fingers(name, 2)
    if fingers("xmf_n") % 2:
        raise SystemExit("xmf_n needs an even finger count, so that OUT is on its outer stripes")
    for name in ("xm8", "xmi_n", "xmi_p", "xms_n", "xms_p"):
        fingers(name, 1)
    pair_w, pair_l = finger("xm1a", "xm1b", "xm2a", "xm2b")
    mirror_w, mirror_l = finger("xm3", "xm4", "xm6")
    n5, n6, n7 = fingers("xm5"), fingers("xm6"), fingers("xm7")
    if n5 % 2 or n6 % 2 or n7 % 2:
        raise SystemExit("M5, M6 and M7 need even finger counts, so that their sources are the outer stripes")

    # PASSIVES
    cc_x1, cc_y1, cc_x2, cc_y2, _ = cap(d, "xcc", 2.1, 2.1)
    band_top = cc_y2 + 0.6
    cf_x1, cf_y1, cf_x2, cf_y2, cf_plate = cap(d, "xcf", cc_x2 + 5.0, band_top - 0.6 - SIZES["xcf"][1])
    rf_w, rf_l = SIZES["xrf"]
    segment = rf_l / RF_SEGMENTS
    rf_pitch = rf_w + 1.0
    rf_x = cf_x2 + 0.6 + 4.2
    rf_y = 2.2
    resistor = d.pcell("rppd", w=size(rf_w), l=size(segment), b="0")
    for i in range(RF_SEGMENTS):
        d.place(resistor, rf_x + i * rf_pitch, rf_y)
    for i in range(RF_SEGMENTS - 1):
        y1, y2 = (rf_y - 0.43, rf_y - 0.13) if i % 2 == 0 else (rf_y + segment + 0.13, rf_y + segment + 0.43)
        d.box("Metal1", rf_x + i * rf_pitch + 0.02, y1, rf_x + (i + 1) * rf_pitch + rf_w - 0.02, y2)
    rf_head = rf_y + segment + 0.28
    rf_iin = rf_x + rf_w / 2
    rf_fb = rf_x + (RF_SEGMENTS - 1) * rf_pitch + rf_w / 2
    passive_top = max(band_top, rf_head + 0.15)

    # ROW HEIGHTS
    y_n = passive_top + 10.8                            # mirror, M6 and M8
    y_p = y_n + mirror_w + 6.5                          # M7, M5 and the input pair
    tracks = {"IIN": passive_top + 6.3}
    tracks["VREF"] = tracks["IIN"] + TRACK
    tracks["OUT"] = tracks["VREF"] + TRACK
    y_r1 = tracks["OUT"] + 0.9                          # clamp switches
    y_r1_top = y_r1 + max(finger(name)[0] for name in ("xmr_n", "xmf_n", "xmr_p", "xmf_p"))
    y_clamp_tap = y_r1_top + 0.9
    y_r2 = y_r1_top + 4.5                               # clamp inverters

    # OUTPUT STAGE
    p_w, p_l = finger("xm7")
    m7 = Row(d, "pmos", p_w, p_l, ["BP"] * n7, 2.0, y_p)
    t_w, t_l = finger("xm5")
    m5 = Row(d, "pmos", t_w, t_l, ["BP"] * n5, m7.right + 1.0, y_p)
    bp_bar = m7.bar(range(n7), +1)
    m5_bar = m5.bar(range(n5), +1)
    bp_y = max(bp_bar[1], m5_bar[1])
    d.box("Metal1", 0.0, bp_bar[1] - PAD, m7.gx(0), bp_bar[1] + PAD)
    d.box("Metal1", m7.gx(n7 - 1), bp_y - PAD, m5.gx(0) + 0.15, bp_y + PAD)
    for x, y in ((m7.gx(n7 - 1), bp_bar[1]), (m5.gx(0), m5_bar[1])):
        if y < bp_y:
            d.box("Metal1", x - 0.15, y, x + 0.15, bp_y)
    rail_vdd = (y_p - 2.5, y_p - 0.9)
    d.box("Metal1", 0.0, rail_vdd[0], m5.right + 0.3, rail_vdd[1])
    d.place(d.pcell("ntap1", w=size(m5.right - m7.x), l="1u"), m7.x, y_p - 2.9)
    y_out_p = y_p + min(p_w * 0.6, p_w - 0.5)
    y_tail = y_p + pair_w * 0.53
    for row in (m7, m5):
        for k in range(0, row.ng + 1, 2):
            row.stripe(k, rail_vdd[1] - 0.155)
    for k in range(1, n7, 2):
        m7.tap(k, y_out_p)
    d.hline("Metal2", m7.sx(1), m7.sx(n7 - 1), y_out_p)
    for k in range(1, n5, 2):
        m5.tap(k, y_tail)
    vdd_well = (m7.x - 0.6, y_p - 3.2, m5.right + 0.6, max(m7.top, m5.top) + 0.6)
    d.box("NWell", *vdd_well)

    # INPUT PAIR
    # The halves sit as xm1a, xm2a, xm2b, xm1b. Each is two fingers around its
    # own drain, so the shared stripes between halves are all on the tail.
    # The pair's well is on the tail. Its edge keeps 4 um from the VDD well,
    # past NW.b1 and the 2.2 um of NBL.d that the ntap1 buried layer needs.
    pair_x = vdd_well[2] + 4.0 + 0.5 + 2.5
    halves = ["IIN", "IIN", "VREF", "VREF", "VREF", "VREF", "IIN", "IIN"]
    pair = Row(d, "pmos", pair_w, pair_l, ["tail"] + halves + ["tail"], pair_x, y_p)
    pair.dummy(0, +1)
    pair.dummy(pair.ng - 1, +1)
    a_gates = [k for k, net in enumerate(pair.gates) if net == "IIN"]
    b_gates = [k for k, net in enumerate(pair.gates) if net == "VREF"]
    iin_bar = pair.bar(a_gates, +1)
    vref_bar = pair.bar(b_gates, -1)
    y_n1_pair = y_p + 1.0
    y_n2_pair = pair.top - 1.0
    for k in (1, 3, 5, 7, 9):
        pair.tap(k, y_tail)
    for k in (2, 8):
        pair.tap(k, y_n1_pair)
    for k in (4, 6):
        pair.tap(k, y_n2_pair)
    d.hline("Metal2", pair.sx(2), pair.sx(8), y_n1_pair)
    d.hline("Metal2", pair.sx(2), pair.sx(8), y_n2_pair)
    pair_taps = (pair.x - 2.5, pair.right + 1.5)
    for x in pair_taps:
        d.place(d.pcell("ntap1", w="1u", l=size(pair_w)), x, y_p)
        d.via(x + 0.5, y_tail, "Metal1", "Metal2")
    d.hline("Metal2", m5.sx(1), pair_taps[1] + 0.5, y_tail)
    pair_well = (pair_taps[0] - 0.5, y_p - 0.8, pair_taps[1] + 1.5, pair.top + 0.8)
    d.box("NWell", *pair_well)
    centre = pair.x + pair.width / 2

    # MIRROR, M6 AND M8
    m8_w, m8_l, _ = SIZES["xm8"]
    m6 = Row(d, "nmos", mirror_w, mirror_l, ["n2"] * n6, 2.0, y_n)
    mirror_width = 6 * (mirror_l + 0.38) + 0.30
    mirror = Row(d, "nmos", mirror_w, mirror_l, ["n2", "n1", "n1", "n1", "n1", "n2"], centre - mirror_width / 2, y_n)
    m8 = Row(d, "nmos", m8_w, m8_l, ["sleep"], mirror.right + 1.0, y_n)
    rail_vss = (y_n - 2.45, y_n - 0.9)
    d.box("Metal1", 0.0, rail_vss[0], m8.right + 0.6, rail_vss[1])
    d.place(d.pcell("ptap1", w=size(m8.right + 0.6 - 1.5), l="0.78u"), 1.5, y_n - 2.5)
    y_mid = y_n + mirror_w / 2
    n2_bar = m6.bar(range(n6), +1)
    for k in range(0, n6 + 1, 2):
        m6.stripe(k, rail_vss[1] - 0.155)
    for k in range(1, n6, 2):
        m6.tap(k, y_mid)
    d.hline("Metal2", m6.sx(1), m6.sx(n6 - 1), y_mid)
    # The end dummies are off devices with gate and outer stripe on VSS, so
    # only M4's own drains stay on n2. Their gates leave downwards to keep the
    # top free for the n2 bar.
    for k, outer in ((0, 0), (5, 6)):
        x, y = mirror.head(k, -1)
        d.box("Metal1", min(x, mirror.sx(outer)) - STRIPE / 2, y - PAD, max(x, mirror.sx(outer)) + STRIPE / 2, y + PAD)
        mirror.stripe(outer, rail_vss[1] - 0.155)
    n1_bar = mirror.bar([1, 2, 3, 4], +1)
    mirror.stripe(3, n1_bar[1])
    for k in (2, 4):
        mirror.stripe(k, rail_vss[1] - 0.155)
    for k in (1, 5):
        mirror.tap(k, y_mid)
        mirror.stripe(k, n2_bar[1])
    d.hline("Metal2", mirror.sx(1), mirror.sx(5), y_mid)
    d.box("Metal1", m6.gx(n6 - 1), n2_bar[1] - PAD, mirror.sx(1) + STRIPE / 2, n2_bar[1] + PAD)
    d.box("Metal1", mirror.sx(5) - STRIPE / 2, n2_bar[1] - PAD, m8.sx(0) + STRIPE / 2, n2_bar[1] + PAD)
    m8.stripe(0, n2_bar[1])
    m8.stripe(1, rail_vss[1] - 0.155)
    sleep_m8 = m8.head(0, -1)
    d.via(*sleep_m8, "Metal1", "Metal2")

    # PAIR TO MIRROR
    n1_x, n2_x = centre - 1.5, centre + 1.5
    d.via(n1_x, n1_bar[1], "Metal1", "Metal3")
    d.via(n1_x, y_n1_pair, "Metal2", "Metal3")
    d.vline("Metal3", n1_x, n1_bar[1], y_n1_pair)
    d.via(n2_x, y_mid, "Metal2", "Metal3")
    d.via(n2_x, y_n2_pair, "Metal2", "Metal3")
    d.vline("Metal3", n2_x, y_mid, y_n2_pair)

    # OUT BETWEEN M6 AND M7
    y_out_trunk = y_n + mirror_w + 1.95
    straps = [min(m6.sx(k), m7.sx(n7 - 1)) for k in (1, n6 // 3 | 1, 2 * n6 // 3 | 1, n6 - 1)]
    for x in straps:
        d.via(x, y_mid, "Metal2", "Metal3")
        d.via(x, y_out_p, "Metal2", "Metal3")
        d.vline("Metal3", x, y_mid, y_out_p)
    d.via(straps[-1], y_out_trunk, "Metal3", "Metal4")

    # CLAMP SWITCHES
    x_out, x_vref, x_iin, x_vss = (pair_well[2] + offset for offset in (1.5, 2.5, 3.5, 4.7))
    clamp_x = x_vss + 0.8
    switches = {}
    x = clamp_x
    for name, gate in (("xmr_n", "sleep"), ("xmf_n", "clamp_en")):
        w, l = finger(name)
        switches[name] = Row(d, "nmos", w, l, [gate] * fingers(name), x, y_r1)
        x = switches[name].right + 0.8
    pin_x = (x + 0.3, x + 2.3)
    p_column = x + 3.6
    x = p_column
    for name, gate in (("xmr_p", "sleepb"), ("xmf_p", "clamp_enb")):
        w, l = finger(name)
        switches[name] = Row(d, "pmos", w, l, [gate, gate], x, y_r1)
        x = switches[name].right + 0.8
    bars = {}
    for name, row in switches.items():
        far = "VREF" if name.startswith("xmr") else "IIN"
        for k in range(row.ng + 1):
            row.tap(k, tracks[far if k % 2 else "OUT"])
        bars[row.gates[0]] = row.bar(range(row.ng), +1)
        d.via(*bars[row.gates[0]], "Metal1", "Metal3")

    # CLAMP INVERTERS
    inverters = {}
    x = clamp_x
    for name, gate, stripes, kind in (("xmi_n", "clamp_en", ["clamp_enb", "VSS"], "nmos"), ("xms_n", "sleep", ["VSS", "sleepb"], "nmos"),
                                      ("xmi_p", "clamp_en", ["clamp_enb", "VDD"], "pmos"), ("xms_p", "sleep", ["VDD", "sleepb"], "pmos")):
        if name == "xmi_p":
            x = p_column
        w, l = finger(name)
        inverters[name] = (Row(d, kind, w, l, [gate], x, y_r2), stripes)
        x = inverters[name][0].right + 0.8
    y_enb, y_sleepb, y_supply = y_r2 - 0.9, y_r2 - 0.9 - TRACK, y_r2 - 0.9 - 2 * TRACK
    y_clamp_en = max(row.top for row, _ in inverters.values()) + 1.2
    y_sleep = y_clamp_en + TRACK
    level = {"clamp_enb": y_enb, "sleepb": y_sleepb, "VSS": y_supply, "VDD": y_supply, "clamp_en": y_clamp_en, "sleep": y_sleep}
    for row, stripes in inverters.values():
        for k, net in enumerate(stripes):
            row.tap(k, level[net])
        x, y_head = row.head(0, +1)
        d.box("Metal1", x - 0.15, y_head, x + 0.15, level[row.gates[0]] + 0.155)
        d.via(x, level[row.gates[0]], "Metal1", "Metal2")
    tap_x = max(row.right for row in switches.values()) + 1.5
    xmi_n, xms_n = inverters["xmi_n"][0], inverters["xms_n"][0]
    xmi_p, xms_p = inverters["xmi_p"][0], inverters["xms_p"][0]
    d.hline("Metal2", xmi_n.gx(0), max(xmi_p.gx(0), pin_x[0]), y_clamp_en)
    d.hline("Metal2", bars["sleep"][0], max(xms_p.gx(0), pin_x[1]), y_sleep)
    d.hline("Metal2", xmi_n.sx(0), max(bars["clamp_enb"][0], xmi_p.sx(0)), y_enb)
    d.hline("Metal2", xms_n.sx(1), max(bars["sleepb"][0], xms_p.sx(1)), y_sleepb)
    d.hline("Metal2", x_vss, xms_n.sx(0), y_supply)
    d.hline("Metal2", xmi_p.sx(1), tap_x + 0.5, y_supply)

    # CLAMP GATE WIRING
    for net in ("sleep", "clamp_en", "sleepb", "clamp_enb"):
        x, y = bars[net]
        d.via(x, level[net], "Metal2", "Metal3")
        d.vline("Metal3", x, y, level[net])
    d.via(bars["sleep"][0], sleep_m8[1], "Metal2", "Metal3")
    d.vline("Metal3", bars["sleep"][0], sleep_m8[1], y_sleep)
    d.hline("Metal2", sleep_m8[0], bars["sleep"][0], sleep_m8[1])

    # CLAMP WELL AND TIES
    clamp_top = max(xmi_p.top, xms_p.top)
    d.place(d.pcell("ntap1", w="1u", l=size(clamp_top - y_r1)), tap_x, y_r1)
    clamp_well = (p_column - 0.6, y_r1 - 0.6, tap_x + 1.5, clamp_top + 0.8)
    d.box("NWell", *clamp_well)
    d.via(tap_x + 0.5, y_supply, "Metal1", "Metal3")
    n_right = max(switches["xmf_n"].right, xms_n.right)
    d.place(d.pcell("ptap1", w=size(n_right + 0.5 - (x_vss - 0.3)), l="0.78u"), x_vss - 0.3, y_clamp_tap)
    d.via(x_vss, y_clamp_tap + 0.39, "Metal1", "Metal3")
    d.via(x_vss, y_supply, "Metal2", "Metal3")

    # SUPPLIES TO THE CLAMP
    y_vdd4 = (rail_vdd[0] + rail_vdd[1]) / 2
    d.via(m5.right - 0.3, y_vdd4, "Metal1", "Metal4")
    d.hline("Metal4", m5.right - 0.3, tap_x + 0.5, y_vdd4)
    d.via(tap_x + 0.5, y_vdd4, "Metal3", "Metal4")
    d.vline("Metal3", tap_x + 0.5, y_supply, y_vdd4)
    y_vss4 = (rail_vss[0] + rail_vss[1]) / 2
    d.via(m8.right, y_vss4, "Metal1", "Metal4")
    d.hline("Metal4", m8.right, x_vss, y_vss4)
    d.via(x_vss, y_vss4, "Metal3", "Metal4")
    d.vline("Metal3", x_vss, min(y_vss4, y_clamp_tap + 0.39), y_supply)

    # SIGNALS TO THE CLAMP
    x_right = max(rf_x + (RF_SEGMENTS - 1) * rf_pitch + rf_w + 0.2, clamp_well[2]) + 0.8
    d.hline("Metal4", straps[-1], x_out, y_out_trunk)
    d.via(x_out, y_out_trunk, "Metal3", "Metal4")
    d.via(x_out, tracks["OUT"], "Metal2", "Metal3")
    d.vline("Metal3", x_out, tracks["OUT"], y_out_trunk)
    for x, net, bar, gates in ((x_vref, "VREF", vref_bar, b_gates), (x_iin, "IIN", iin_bar, a_gates)):
        d.via(x, tracks[net], "Metal2", "Metal3")
        d.via(x, bar[1], "Metal2", "Metal3")
        d.vline("Metal3", x, tracks[net], bar[1])
        d.via(pair.gx(gates[-1]), bar[1], "Metal1", "Metal2")
        d.hline("Metal2", pair.gx(gates[-1]), x, bar[1])
    cf_tab_x = cf_x2 + 2.8
    d.hline("Metal2", x_out, x_right - WIRE / 2, tracks["OUT"])
    d.hline("Metal2", x_vref, x_right - WIRE / 2, tracks["VREF"])
    d.hline("Metal2", rf_iin, x_right - WIRE / 2, tracks["IIN"])

    # COMPENSATION CAPACITOR
    n2_tab_x = cc_x1 + 6.7
    d.box("TopMetal1", n2_tab_x - TM1 / 2, cc_y2 - 1.6, n2_tab_x + TM1 / 2, band_top + 3.3)
    d.via(n2_tab_x, band_top + 2.5, "Metal3", "TopMetal1")
    d.via(n2_tab_x, n2_bar[1], "Metal1", "Metal3")
    d.vline("Metal3", n2_tab_x, band_top + 2.5, n2_bar[1])
    out_tab_x = cc_x1 + 18.4
    d.box("Metal5", out_tab_x - 0.5, cc_y2, out_tab_x + 0.5, band_top + 3.0)
    d.via(out_tab_x, band_top + 2.5, "Metal3", "Metal5")
    d.via(out_tab_x, y_mid, "Metal2", "Metal3")
    d.vline("Metal3", out_tab_x, band_top + 2.5, y_mid)

    # FEEDBACK NETWORK
    # Cf's Metal5 bottom plate and its 13 fF to the substrate go on FB, where
    # the output drives them, and its top plate goes on IIN. The top plate's
    # tab leaves flush with its right edge, because a notch or sliver beside
    # the plate's corner breaks TM1.a and TM1.b. The PCell shrinks the plate to
    # its Vmim grid, so the edge is read from it.
    y_plate = max(rf_head, cf_y2 + 0.7 + TM1 / 2)
    d.via(rf_iin, rf_head, "Metal1", "TopMetal1")
    d.box("TopMetal1", rf_iin - TM1 / 2, rf_head, rf_iin + TM1 / 2, y_plate + TM1 / 2)
    d.box("TopMetal1", cf_plate.right - TM1, cf_plate.top - 1.6, cf_plate.right, y_plate + TM1 / 2)
    d.box("TopMetal1", cf_plate.right - TM1, y_plate - TM1 / 2, rf_iin + TM1 / 2, y_plate + TM1 / 2)
    d.via(rf_iin, tracks["IIN"], "Metal2", "Metal3")
    d.vline("Metal3", rf_iin, rf_head, tracks["IIN"])

    y_bottom = cf_y2 - 4.5
    d.box("Metal5", cf_x2, y_bottom - 0.5, cf_tab_x + 0.5, y_bottom + 0.5)
    d.hline("Metal5", cf_tab_x, rf_fb, y_bottom)
    d.via(rf_fb, rf_head, "Metal1", "Metal5")
    d.vline("Metal5", rf_fb, min(rf_head, y_bottom), max(rf_head, y_bottom))

    # The FB pin stops short of the top plate by the TopMetal1 space and
    # joins the bottom plate through TopVia1.
    fb_pin_x = (cf_x1 + cf_x2) / 2
    y_pin_top = cf_plate.bottom - 1.64 - 0.2
    d.box("TopMetal1", fb_pin_x - TM1 / 2, 0.0, fb_pin_x + TM1 / 2, y_pin_top)
    d.via(fb_pin_x, y_pin_top - TM1 / 2, "Metal5", "TopMetal1")
    d.box("Metal5", fb_pin_x - TM1 / 2, y_pin_top - TM1, fb_pin_x + TM1 / 2, cf_y1 + 1.0)

    # PINS
    y_top = max(bp_y + 0.8, vdd_well[3] + 0.6, y_sleep + 1.0)
    for x, y in zip(pin_x, (y_clamp_en, y_sleep)):
        d.via(x, y, "Metal2", "Metal3")
        d.vline("Metal3", x, y, y_top - WIRE / 2)
    d.label("Metal1", 0.3, (rail_vdd[0] + rail_vdd[1]) / 2, "VDD")
    d.label("Metal1", 0.3, (rail_vss[0] + rail_vss[1]) / 2, "VSS")
    d.label("Metal1", 0.3, bp_bar[1], "BP")
    for net in ("OUT", "VREF", "IIN"):
        d.label("Metal2", x_right - 0.3, tracks[net], net)
    d.label("TopMetal1", fb_pin_x, 0.5, "FB")
    d.label("Metal3", pin_x[0], y_top - 0.3, "clamp_en")
    d.label("Metal3", pin_x[1], y_top - 0.3, "sleep")
    d.box("prBoundary", 0.0, 0.0, x_right, y_top)
    return d


if __name__ == "__main__":
    draw().write()
