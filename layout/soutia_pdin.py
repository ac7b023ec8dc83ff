import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from draw import WIRE, Drawing, Row, size  # noqa: E402

# DEVICE SIZES
# instance: width and length in um, as in circuits/soutia_pdin.spice
SIZES = {
    "xmn1": (1.0, 0.13),
    "xmn2": (1.0, 0.13),
    "xmn3": (0.5, 0.13),
    "xmp1": (2.0, 0.13),
    "xmp2": (2.0, 0.13),
    "xmp3": (1.0, 0.13),
    "xmo_n": (0.5, 0.13),
    "xmo_p": (1.0, 0.13),
}
GAP = 0.8                           # between neighbouring devices in a row



def pair(first, second):
    if SIZES[first] != SIZES[second]:
        raise SystemExit(f"{first} and {second} share one PCell and need one size: {SIZES[first]}, {SIZES[second]}")
    return SIZES[first]


def draw():
    d = Drawing("soutia_pdin")

    # ROW HEIGHTS
    # NMOS tops and PMOS bottoms line up, so every gate head sits in the channel between the rows.
    n_tall = max(SIZES[name][0] for name in ("xmn1", "xmn3", "xmo_n"))
    p_tall = max(SIZES[name][0] for name in ("xmp1", "xmp3", "xmo_p"))
    y_vss = 0.8                                     # VSS rail centre
    y_mid_n = y_vss + 1.2
    y_n_top = y_mid_n + 0.5 + n_tall
    y_p = y_n_top + 2.1
    y_mid_p = y_p + p_tall + 0.5
    y_vdd = y_mid_p + 1.5                           # VDD rail centre
    y_channel = (y_n_top + y_p) / 2

    # NMOS ROW
    # xmn1 and xmn2 are the two fingers of one PCell around mid_n.
    x = 1.2
    w, l = pair("xmn1", "xmn2")
    stack_n = Row(d, "nmos", w, l, ["PD", "PD"], x, y_n_top - w)
    w, l = SIZES["xmn3"]
    feedback_n = Row(d, "nmos", w, l, ["decision"], stack_n.right + GAP + 0.3, y_n_top - w)
    w, l = SIZES["xmo_n"]
    out_n = Row(d, "nmos", w, l, ["decision"], feedback_n.right + GAP, y_n_top - w)

    # PMOS ROW
    # xmp3 sits 0.3 um left of xmn3, so that the two supply jumps over the rows stay apart.
    w, l = pair("xmp1", "xmp2")
    stack_p = Row(d, "pmos", w, l, ["PD", "PD"], stack_n.x, y_p)
    w, l = SIZES["xmp3"]
    feedback_p = Row(d, "pmos", w, l, ["decision"], feedback_n.x - 0.3, y_p)
    w, l = SIZES["xmo_p"]
    out_p = Row(d, "pmos", w, l, ["decision"], out_n.x, y_p)
    right = max(row.right for row in (out_n, out_p)) + 1.0

    # SUPPLY RAILS AND TIES
    d.place(d.pcell("ptap1", w=size(right - 1.0), l="0.78u"), 0.5, y_vss - 0.39)
    d.box("Metal1", 0.0, y_vss - 0.4, right, y_vss + 0.4)
    d.place(d.pcell("ntap1", w=size(right - 1.0), l="1u"), 0.5, y_vdd - 0.5)
    d.box("Metal1", 0.0, y_vdd - 0.4, right, y_vdd + 0.4)
    d.box("NWell", 0.0, y_p - 0.31, right, y_vdd + 0.9)
    x_vdd, x_vss = feedback_n.sx(1), feedback_p.sx(0)
    for y in (y_vss, y_vdd):
        d.box("Metal2", 0.0, y - 0.4, right, y + 0.4)
        x = 0.8
        while x < right - 0.5:
            if min(abs(x - x_vdd), abs(x - x_vss)) > 0.8:
                d.via(x, y, "Metal1", "Metal2")
            x += 1.6

    # STACKS
    stack_n.stripe(0, y_vss)
    stack_n.stripe(1, y_mid_n)
    stack_p.stripe(0, y_vdd)
    stack_p.stripe(1, y_mid_p)
    feedback_n.stripe(0, y_mid_n)
    feedback_p.stripe(1, y_mid_p)
    d.hline("Metal1", stack_n.sx(1), feedback_n.sx(0), y_mid_n)
    d.hline("Metal1", stack_p.sx(1), feedback_p.sx(1), y_mid_p)

    # FEEDBACK DRAINS
    # xmn3 drains into VDD and xmp3 into VSS, each on Metal3 across the other row.
    y_in_n = y_n_top - SIZES["xmn3"][0] / 2
    y_in_p = y_p + SIZES["xmp3"][0] / 2
    d.via(x_vdd, y_in_n, "Metal1", "Metal3")
    d.via(x_vdd, y_vdd, "Metal1", "Metal3")
    d.vline("Metal3", x_vdd, y_in_n, y_vdd)
    d.via(x_vss, y_in_p, "Metal1", "Metal3")
    d.via(x_vss, y_vss, "Metal1", "Metal3")
    d.vline("Metal3", x_vss, y_vss, y_in_p)

    # PD GATES
    pd_n = stack_n.bar([0, 1], +1)
    pd_p = stack_p.bar([0, 1], -1)
    d.vline("Metal1", stack_n.gx(0), pd_n[1], pd_p[1])
    d.via(stack_n.gx(0), y_channel, "Metal1", "Metal2")
    d.hline("Metal2", 0.0 + WIRE / 2, stack_n.gx(0), y_channel)

    # DECISION
    # The decision joins the stack drains on Metal2 and the four gates on Metal1.
    decision_n = stack_n.sx(2), y_n_top - SIZES["xmn1"][0] / 2
    decision_p = stack_p.sx(2), y_p + SIZES["xmp1"][0] / 2
    stack_n.tap(2, decision_n[1])
    stack_p.tap(2, decision_p[1])
    d.vline("Metal2", stack_n.sx(2), decision_n[1], decision_p[1])
    gate_n = feedback_n.bar([0], +1)
    gate_p = feedback_p.bar([0], -1)
    out_n.bar([0], +1)
    out_p.bar([0], -1)
    d.hline("Metal1", feedback_n.gx(0), out_n.gx(0), gate_n[1], width=0.32)
    d.hline("Metal1", feedback_p.gx(0), out_p.gx(0), gate_p[1], width=0.32)
    d.vline("Metal1", feedback_n.gx(0), gate_n[1], gate_p[1])
    d.via(feedback_n.gx(0), y_channel, "Metal1", "Metal2")
    d.hline("Metal2", stack_n.sx(2), feedback_n.gx(0), y_channel)

    # OUTPUT
    out_n.stripe(1, y_vss)
    out_p.stripe(1, y_vdd)
    y_out_n = y_n_top - SIZES["xmo_n"][0] / 2
    y_out_p = y_p + SIZES["xmo_p"][0] / 2
    out_n.tap(0, y_out_n)
    out_p.tap(0, y_out_p)
    d.vline("Metal2", out_n.sx(0), y_out_n, y_out_p)
    d.hline("Metal2", out_n.sx(0), right - WIRE / 2, y_channel)

    # PINS
    d.label("Metal2", 0.3, y_vss, "VSS")
    d.label("Metal2", 0.3, y_vdd, "VDD")
    d.label("Metal2", 0.3, y_channel, "PD")
    d.label("Metal2", right - 0.3, y_channel, "pd_int")
    d.box("prBoundary", 0.0, 0.0, right, y_vdd + 0.9)
    return d


if __name__ == "__main__":
    draw().write()
