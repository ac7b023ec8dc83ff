import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from draw import PAD, STRIPE, Drawing, Row, size  # noqa: E402

# DEVICE SIZES
# instance: finger width and length in um and fingers, as in circuits/soutia_bias.spice
SIZES = {
    "xmb": (8.0, 1.0, 5),
    "xms_n": (0.5, 0.13, 1),
    "xms_p": (1.0, 0.13, 1),
    "xmu": (1.0, 0.13, 1),
    "xmi_n": (0.5, 0.13, 1),
    "xmi_p": (1.0, 0.13, 1),
    "xrg": (0.5, 124.8),            # rppd w and total l
    "xmd": (0.5, 1.0, 1),
    "xmd_p": (0.5, 0.13, 1),
    "xmd_n": (0.15, 5.0, 1),
    "xmd_c": (2.0, 2.0, 1),
    "xmj_n": (0.5, 0.13, 1),
    "xmj_p": (1.0, 0.13, 1),
    "xmk_p": (2.0, 0.13, 4),
    "xmk_n": (2.0, 0.13, 2),
}
RG_SEGMENTS = 12                    # even, so that both ends of Rg are at its top
RG_PITCH = 1.5
RG_Y = 14.0                         # Rg between the detector and the devices

# DETECTOR AND BYPASS ROWS
# under Rg, with rails of their own
RAIL_VSS_LOW = (0.3, 1.85)
Y_NMOS_LOW = 2.9
RAIL_VDD_LOW = (7.2, 8.8)
Y_PMOS_LOW = 9.7
WELL_LOW = (Y_PMOS_LOW - 3.2, Y_PMOS_LOW + 2.6)
Y_FAR = 6.0                         # Metal2 bus of far between the rows

# ROW HEIGHTS
# MB's row, its rail and its well sit at the offsets of the core's M7 and M5 row
# from the core's VDD, VSS and BP pins, so that the rails and the BP bar run on
# straight across the boundary when the two cells abut.
Y_ROW = RG_Y + SIZES["xrg"][1] / RG_SEGMENTS + 11.8     # MB and the small PMOS
Y_NMOS = Y_ROW - 7.6
RAIL_VDD = (Y_ROW - 2.5, Y_ROW - 0.9)
RAIL_VSS = (Y_ROW - 10.2, Y_ROW - 8.65)
WELL = (Y_ROW - 3.2, Y_ROW + SIZES["xmb"][0] + 0.6)
TOP = Y_ROW + SIZES["xmb"][0] + 1.22

# COLUMNS
X_RG = 0.45
X_SWITCH = 1.6                      # xms_n under xms_p
X_INVERTER = 4.6                    # xmi_n under xmi_p
X_PULLUP = 7.6
X_MB = 10.1
X_GATE = 0.9                        # Metal3 verticals
X_BP = 3.0
X_ENABLE = 6.0
X_SLEEP = 6.9
X_IBIAS = 9.2
Y_IBIAS = Y_ROW + 4.8               # Metal2 along MB's drains

# Metal3 columns down to the detector and bypass, clear of the supply taps
X_VSS_LOW = 10.1
X_NEAR = 11.1
X_BP_LOW = 12.1
X_FAR_BYPASS = 13.1
X_VDD_LOW = 14.1
X_IBIAS_LOW = 16.1

# SUPPLY TAPS
# columns where a level above can drop vias onto the rails, clear of the Metal2
# and Metal3 that cross them
SUPPLY_TAPS = {"VDD": (4.5, 11.1, 13.1, 15.1), "VSS": (4.5, 11.1, 13.1, 15.1)}



def row(d, name, kind, gate, x, y):
    w, l, ng = SIZES[name]
    return Row(d, kind, w, l, [gate] * ng, x, y)


class Narrow:
    # A device narrower than a contact, which the PCell widens at both ends. Its
    # contacts and gate sit off the pitch that Row assumes, so it is drawn here.
    def __init__(self, drawing, dimensions, x, y):
        width, length, _ = dimensions
        self.drawing = drawing
        self.x, self.y = x, y
        self.ends = (x + 0.15, x + length + 0.59)
        self.gate = (x + 0.37 + length / 2, y + 0.72)
        self.contact_y = (y + 0.02, y + 0.28)
        drawing.place(drawing.pcell("nmos", w=size(width), l=size(length), ng="1"), x, y)

    def sx(self, k):
        return self.ends[k]

    def stripe(self, k, y):
        low, high = self.contact_y
        self.drawing.box("Metal1", self.sx(k) - STRIPE / 2, min(y - 0.155, low), self.sx(k) + STRIPE / 2, max(y + 0.155, high))

    def head_y(self, side):
        return self.gate[1]

    def head(self, k, side):
        d = self.drawing
        x, y = self.gate
        d.box("GatPoly", x - 0.27, self.y + 0.35, x + 0.27, y + 0.15)
        d.place(d.pcell("via_stack", b_layer="GatPoly", t_layer="Metal1", vn_columns=1, vn_rows=1), x, y)
        d.box("Metal1", x - 0.15, y - PAD, x + 0.15, y + PAD)
        return x, y


def detector(d, bp_y):
    y_n, y_p = Y_NMOS_LOW, Y_PMOS_LOW
    cap = row(d, "xmd_c", "nmos", "far", 0.5, y_n)
    limit = Narrow(d, SIZES["xmd_n"], 3.6, y_n)
    inverter_n = row(d, "xmj_n", "nmos", "far", 9.9, y_n)
    bypass_n = row(d, "xmk_n", "nmos", "near", 11.4, y_n)
    hold = row(d, "xmd_p", "pmos", "bias_en", 5.0, y_p)
    inverter_p = row(d, "xmj_p", "pmos", "far", 7.4, y_p)
    bypass_p = row(d, "xmk_p", "pmos", "far", 11.3, y_p)
    sense = row(d, "xmd", "pmos", "IBIAS", 15.0, y_p)
    edge = sense.right + 0.6

    # RAILS, TIES AND WELL
    d.box("Metal1", 0.0, RAIL_VSS_LOW[0], edge, RAIL_VSS_LOW[1])
    d.place(d.pcell("ptap1", w=size(edge - 1.2), l="0.78u"), 0.6, RAIL_VSS_LOW[0] - 0.05)
    d.box("Metal1", hold.x - 0.6, RAIL_VDD_LOW[0], edge, RAIL_VDD_LOW[1])
    d.place(d.pcell("ntap1", w=size(sense.right - hold.x), l="1u"), hold.x, y_p - 2.9)
    d.box("NWell", hold.x - 0.6, WELL_LOW[0], edge, WELL_LOW[1])
    for device, k in ((cap, 0), (cap, 1), (inverter_n, 0)):
        device.stripe(k, RAIL_VSS_LOW[1] - 0.155)
    limit.stripe(1, RAIL_VSS_LOW[1] - 0.155)
    for device in (hold, inverter_p, sense):
        device.stripe(1 if device is hold else 0, RAIL_VDD_LOW[1] - 0.155)

    # SUPPLIES FROM THE RAILS ABOVE
    for x, low, high in ((X_VSS_LOW, RAIL_VSS_LOW, RAIL_VSS), (X_VDD_LOW, RAIL_VDD_LOW, RAIL_VDD)):
        d.vline("Metal3", x, sum(low) / 2, sum(high) / 2)
        d.via(x, sum(low) / 2, "Metal1", "Metal3")
        d.via(x, sum(high) / 2, "Metal1", "Metal3")

    # FAR
    d.hline("Metal2", cap.gx(0), sense.sx(1), Y_FAR)
    for device in (cap, inverter_n):
        x, y = device.head(0, +1)
        d.vline("Metal1", x, y, Y_FAR)
        d.via(x, Y_FAR, "Metal1", "Metal2")
    limit.stripe(0, Y_FAR)
    d.via(limit.sx(0), Y_FAR, "Metal1", "Metal2")
    for device, k in ((hold, 0), (sense, 1)):
        device.tap(k, y_p + 0.25)
        d.vline("Metal2", device.sx(k), Y_FAR, y_p + 0.25)
    x, y = inverter_p.head(0, +1)
    d.via(x, y, "Metal1", "Metal3")
    d.vline("Metal3", x, Y_FAR, y)
    d.via(x, Y_FAR, "Metal2", "Metal3")
    _, y = bypass_p.bar(range(bypass_p.ng), +1)
    d.via(X_FAR_BYPASS, y, "Metal1", "Metal3")
    d.vline("Metal3", X_FAR_BYPASS, Y_FAR, y)
    d.via(X_FAR_BYPASS, Y_FAR, "Metal2", "Metal3")

    # NEAR
    y_near_p, y_near_n = y_p + 0.8, y_n + 0.25
    inverter_p.tap(1, y_near_p)
    inverter_n.tap(1, y_near_n)
    for x, y in ((inverter_p.sx(1), y_near_p), (inverter_n.sx(1), y_near_n)):
        d.hline("Metal2", x, X_NEAR, y)
        d.via(X_NEAR, y, "Metal2", "Metal3")
    _, y = bypass_n.bar(range(bypass_n.ng), +1)
    d.box("Metal1", X_NEAR - 0.15, y - PAD, bypass_n.gx(0), y + PAD)
    d.via(X_NEAR, y, "Metal1", "Metal3")
    d.vline("Metal3", X_NEAR, y_near_n, y_near_p)

    # BP
    for device, y in ((bypass_p, y_p + 0.25), (bypass_n, y_n + 1.7)):
        for k in range(0, device.ng + 1, 2):
            device.tap(k, y)
        d.hline("Metal2", device.sx(0), device.sx(device.ng), y)
        d.via(X_BP_LOW, y, "Metal2", "Metal3")
    d.vline("Metal3", X_BP_LOW, y_n + 1.7, bp_y)
    d.via(X_BP_LOW, bp_y, "Metal1", "Metal3")

    # IBIAS
    for device, y in ((bypass_p, y_p + 1.75), (bypass_n, y_n + 0.6)):
        for k in range(1, device.ng + 1, 2):
            device.tap(k, y)
        d.hline("Metal2", device.sx(1), X_IBIAS_LOW, y)
        d.via(X_IBIAS_LOW, y, "Metal2", "Metal3")
    x, y = sense.head(0, +1)
    d.box("Metal1", x - 0.15, y - PAD, X_IBIAS_LOW, y + PAD)
    d.via(X_IBIAS_LOW, y, "Metal1", "Metal3")
    d.vline("Metal3", X_IBIAS_LOW, y_n + 0.6, Y_IBIAS)
    d.via(X_IBIAS_LOW, Y_IBIAS, "Metal2", "Metal3")

    # ENABLE
    for device in (hold, limit):
        x, y = device.head(0, +1)
        d.box("Metal1", min(x, X_ENABLE) - 0.15, y - PAD, max(x, X_ENABLE) + 0.15, y + PAD)
        d.via(X_ENABLE, y, "Metal1", "Metal3")
    return limit.head_y(+1)


def draw():
    d = Drawing("soutia_bias")

    # GATE RESISTOR
    rg_w, rg_l = SIZES["xrg"]
    segment = rg_l / RG_SEGMENTS
    rg_y = RG_Y
    resistor = d.pcell("rppd", w=size(rg_w), l=size(segment), b="0")
    for i in range(RG_SEGMENTS):
        d.place(resistor, X_RG + i * RG_PITCH, rg_y)
    for i in range(RG_SEGMENTS - 1):
        y1, y2 = (rg_y - 0.43, rg_y - 0.13) if i % 2 == 0 else (rg_y + segment + 0.13, rg_y + segment + 0.43)
        d.box("Metal1", X_RG + i * RG_PITCH + 0.02, y1, X_RG + (i + 1) * RG_PITCH + rg_w - 0.02, y2)
    rg_head = rg_y + segment + 0.28
    rg_gate = X_RG + rg_w / 2
    rg_ibias = X_RG + (RG_SEGMENTS - 1) * RG_PITCH + rg_w / 2

    # REFERENCE DIODE
    # Drains on the even stripes, so that the outer stripe next to the core's M7 is a source.
    mb = row(d, "xmb", "pmos", "BP", X_MB, Y_ROW)
    right = mb.right + 0.6
    bp_x, bp_y = mb.bar(range(mb.ng), +1)
    for k in range(1, mb.ng + 1, 2):
        mb.stripe(k, RAIL_VDD[1] - 0.155)
    for k in range(0, mb.ng + 1, 2):
        mb.tap(k, Y_IBIAS)

    # SMALL DEVICES
    switch_n = row(d, "xms_n", "nmos", "bias_en", X_SWITCH, Y_NMOS)
    switch_p = row(d, "xms_p", "pmos", "sleep", X_SWITCH, Y_ROW)
    inverter_n = row(d, "xmi_n", "nmos", "bias_en", X_INVERTER, Y_NMOS)
    inverter_p = row(d, "xmi_p", "pmos", "bias_en", X_INVERTER, Y_ROW)
    pullup = row(d, "xmu", "pmos", "bias_en", X_PULLUP, Y_ROW)
    y_n_in = Y_NMOS + SIZES["xms_n"][0] / 2
    y_p_in = Y_ROW + SIZES["xms_p"][0] / 2
    inverter_n.stripe(0, RAIL_VSS[1] - 0.155)
    inverter_p.stripe(0, RAIL_VDD[1] - 0.155)
    pullup.stripe(0, RAIL_VDD[1] - 0.155)

    # RAILS, TIES AND WELL
    d.box("Metal1", 0.0, RAIL_VSS[0], right, RAIL_VSS[1])
    d.place(d.pcell("ptap1", w=size(right - 1.2), l="0.78u"), 0.6, RAIL_VSS[0] - 0.05)
    d.box("Metal1", X_SWITCH - 0.6, RAIL_VDD[0], right, RAIL_VDD[1])
    d.place(d.pcell("ntap1", w=size(mb.right - X_SWITCH), l="1u"), X_SWITCH, Y_ROW - 2.9)
    d.box("NWell", X_SWITCH - 0.6, WELL[0], right, WELL[1])

    # ENABLE
    gate_y = switch_n.head_y(+1)
    switch_n.head(0, +1)
    inverter_n.head(0, +1)
    d.box("Metal1", switch_n.gx(0) - 0.15, gate_y - PAD, X_ENABLE + 0.15, gate_y + PAD)
    d.via(X_ENABLE, gate_y, "Metal1", "Metal3")
    gate_y = inverter_p.head_y(+1)
    inverter_p.head(0, +1)
    pullup.head(0, +1)
    d.box("Metal1", inverter_p.gx(0) - 0.15, gate_y - PAD, pullup.gx(0) + 0.15, gate_y + PAD)
    d.via(X_ENABLE, gate_y, "Metal1", "Metal3")
    d.vline("Metal3", X_ENABLE, switch_n.head_y(+1), TOP - 0.15)

    # SLEEP LINE
    for device in (inverter_n, inverter_p):
        y = y_n_in if device is inverter_n else y_p_in
        device.tap(1, y)
        d.hline("Metal2", device.sx(1), X_SLEEP, y)
        d.via(X_SLEEP, y, "Metal2", "Metal3")
    x, y = switch_p.head(0, +1)
    y_sleep = y + 0.78
    d.box("Metal1", x - 0.15, y, x + 0.15, y_sleep + 0.15)
    d.via(x, y_sleep, "Metal1", "Metal2")
    d.hline("Metal2", x, X_SLEEP, y_sleep)
    d.via(X_SLEEP, y_sleep, "Metal2", "Metal3")
    d.vline("Metal3", X_SLEEP, y_n_in, TOP - 0.15)

    # BP
    for device, y in ((switch_n, y_n_in), (switch_p, y_p_in)):
        device.tap(1, y)
        d.hline("Metal2", device.sx(1), X_BP, y)
        d.via(X_BP, y, "Metal2", "Metal3")
    d.vline("Metal3", X_BP, y_n_in, bp_y)
    d.box("Metal1", X_BP - 0.15, bp_y - PAD, right, bp_y + PAD)
    d.via(X_BP, bp_y, "Metal1", "Metal3")
    d.via(pullup.sx(1), y_p_in, "Metal1", "Metal3")
    d.vline("Metal3", pullup.sx(1), y_p_in, bp_y)
    d.via(pullup.sx(1), bp_y, "Metal1", "Metal3")

    # SWITCH TO RG
    y_low = (Y_NMOS - 0.5, Y_ROW - 0.45)
    for device, y in zip((switch_n, switch_p), y_low):
        device.tap(0, y)
        d.hline("Metal2", X_GATE, device.sx(0), y)
        d.via(X_GATE, y, "Metal2", "Metal3")
    d.vline("Metal3", X_GATE, rg_head, y_low[1])
    d.via(rg_gate, rg_head, "Metal1", "Metal3")
    d.hline("Metal3", rg_gate, X_GATE, rg_head)

    # IBIAS
    d.via(rg_ibias, rg_head, "Metal1", "Metal2")
    d.vline("Metal2", rg_ibias, Y_IBIAS, rg_head)
    d.hline("Metal2", X_IBIAS, rg_ibias, Y_IBIAS)
    d.via(X_IBIAS, Y_IBIAS, "Metal2", "Metal3")
    d.vline("Metal3", X_IBIAS, Y_IBIAS, TOP - 0.15)

    # DETECTOR AND BYPASS
    d.vline("Metal3", X_ENABLE, detector(d, bp_y), switch_n.head_y(+1))

    # PINS
    d.label("Metal1", right - 0.3, sum(RAIL_VDD) / 2, "VDD")
    d.label("Metal1", right - 0.3, sum(RAIL_VSS) / 2, "VSS")
    d.label("Metal1", right - 0.3, bp_y, "BP")
    d.label("Metal3", X_IBIAS, TOP - 0.3, "IBIAS")
    d.label("Metal3", X_ENABLE, TOP - 0.3, "bias_en")
    d.label("Metal3", X_SLEEP, TOP - 0.3, "sleep")
    d.box("prBoundary", 0.0, 0.0, right, TOP)
    return d


if __name__ == "__main__":
    draw().write()
