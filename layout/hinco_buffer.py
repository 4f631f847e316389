# klayout -zz -r layout/hinco_buffer.py -rd out=build/layout/hinco_buffer.gds
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Drawing, Frame  # noqa: E402

drawing = Drawing("hinco_buffer")
PLAIN = Frame(drawing)
MIRROR = Frame(drawing, pya.DTrans(pya.DTrans.M90))
PITCH = 0.51

# vertical plan, um: vss rail, nmos row, crossing tracks, pmos row, rails, capacitors
Y_NMOS = 0.8
Y_HOLD = 2.2
Y_PD = 3.9
Y_AMP = 5.0
Y_WELL = 5.4
Y_PMOS = 6.4
Y_VDRIVE = 9.55
Y_VBUF = 10.4
Y_VDD = 12.2
Y_BIAS = 13.7
Y_CAPS = 13.6
X_EDGE = 23.6

# side p is drawn at negative x and mirrored for side n
X_AMP = -16.3
X_DRIVE = -10.0
X_LOW = -11.2
X_COUPLE = -20.0
X_RESISTOR = -23.3


def mos(frame, kind, x0, y0, width, fingers):
    frame.place(drawing.pcell(kind, w=f"{width}u", l="0.13u", ng=fingers), x0, y0)
    strips = [x0 + 0.15 + i * PITCH for i in range(fingers + 1)]
    gates = [x0 + 0.405 + i * PITCH for i in range(fingers)]
    return strips, gates, width / fingers


def gate_bar(frame, x0, y0, gates, finger, above):
    """Poly bar beside the fingers, a contact on each gate, and metal1 out to a tab at x0 - 0.45."""
    sign = 1 if above else -1
    edge = y0 + finger if above else y0
    near, far = edge + sign * 0.18, edge + sign * 0.52
    frame.rect("GatPoly", gates[0] - 0.15, near, gates[-1] + 0.15, far)
    for x in gates:
        frame.rect("Cont", x - 0.08, edge + sign * 0.29, x + 0.08, edge + sign * 0.45)
    frame.rect("Metal1", x0 - 0.6, edge + sign * 0.22, gates[-1] + 0.15, far)
    return edge + sign * 0.37


def via_pad(frame, x, y):
    frame.rect("Metal1", x - 0.155, y - 0.155, x + 0.155, y + 0.155)
    frame.via1(x, y)


def wire(frame, name, x1, y1, x2, y2, width=0.29):
    """A straight wire of one metal between two points, with its ends covering a via."""
    half = width / 2
    frame.rect(name, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def to_rail(frame, strips, y0, finger, rail):
    for x in strips:
        frame.rect("Metal1", x - 0.08, min(rail, y0), x + 0.08, max(rail, y0 + finger))


def drains(frame, strips, y0, finger):
    """Via1 on every drain strip at mid-finger and a metal2 bar across them."""
    y = y0 + finger / 2
    for x in strips:
        via_pad(frame, x, y)
    wire(frame, "Metal2", strips[0], y, strips[-1], y)
    return y


def inverter_side(frame):
    # first stage: gate bars join on the outer side, drains on one metal2 line
    strips_n, gates_n, finger_n = mos(frame, "nmos", X_AMP, Y_NMOS, 4, 2)
    strips_p, gates_p, finger_p = mos(frame, "pmos", X_AMP, Y_PMOS, 12, 6)
    bar_n = gate_bar(frame, X_AMP, Y_NMOS, gates_n, finger_n, True)
    bar_p = gate_bar(frame, X_AMP, Y_PMOS, gates_p, finger_p, False)
    x_gate = X_AMP - 0.45
    frame.rect("Metal1", x_gate - 0.15, bar_n, x_gate + 0.15, bar_p)
    to_rail(frame, strips_n[0::2], Y_NMOS, finger_n, 0.0)
    to_rail(frame, strips_p[0::2], Y_PMOS, finger_p, Y_VBUF)
    mid_n = drains(frame, strips_n[1::2], Y_NMOS, finger_n)
    mid_p = drains(frame, strips_p[1::2], Y_PMOS, finger_p)
    x_amp = strips_n[1]
    wire(frame, "Metal2", x_amp, mid_n, x_amp, mid_p)

    # vbuf well with its tie under the sources' rail
    frame.rect("NWell", X_AMP - 0.9, Y_WELL, strips_p[-1] + 0.65, Y_VBUF + 0.8)
    frame.place(drawing.pcell("ntap1", w="3.6u", l="1u"), X_AMP - 0.2, Y_VBUF - 0.5)
    frame.via("Metal1", "Metal3", (strips_p[0] + strips_p[-1]) / 2, Y_VBUF)

    # driver and the output hold device
    strips_dn, gates_dn, finger_dn = mos(frame, "nmos", X_DRIVE, Y_NMOS, 2.5, 1)
    strips_dp, gates_dp, finger_dp = mos(frame, "pmos", X_DRIVE, Y_PMOS, 7.5, 3)
    bar_dn = gate_bar(frame, X_DRIVE, Y_NMOS, gates_dn, finger_dn, True)
    bar_dp = gate_bar(frame, X_DRIVE, Y_PMOS, gates_dp, finger_dp, False)
    x_drive_gate = X_DRIVE - 0.45
    frame.rect("Metal1", x_drive_gate - 0.15, bar_dn, x_drive_gate + 0.15, bar_dp)
    to_rail(frame, strips_dn[0::2], Y_NMOS, finger_dn, 0.0)
    rail = Y_PMOS + finger_dp + 0.5
    to_rail(frame, strips_dp[0::2], Y_PMOS, finger_dp, rail)
    frame.rect("Metal1", strips_dp[0] - 0.08, rail, strips_dp[-1] + 0.08, rail + 0.3)
    frame.via("Metal1", "Metal3", strips_dp[1], Y_VDRIVE)
    drains(frame, strips_dn[1::2], Y_NMOS, finger_dn)
    mid_dp = drains(frame, strips_dp[1::2], Y_PMOS, finger_dp)

    strips_l, gates_l, finger_l = mos(frame, "nmos", X_LOW, Y_NMOS, 0.4, 1)
    bar_l = gate_bar(frame, X_LOW, Y_NMOS, gates_l, finger_l, True)
    to_rail(frame, strips_l[0::2], Y_NMOS, finger_l, 0.0)
    mid_l = drains(frame, strips_l[1::2], Y_NMOS, finger_l)
    x_out = strips_dn[1]
    wire(frame, "Metal2", strips_l[1], mid_l, x_out, mid_l)
    wire(frame, "Metal2", x_out, -0.85, x_out, mid_dp)
    x_hold = X_LOW - 0.45
    frame.via("Metal1", "Metal3", x_hold, bar_l)
    wire(frame, "Metal3", x_hold, bar_l, x_hold, Y_HOLD, 0.3)

    # amp: first-stage drains to the driver gate and out to the resistor
    x_far = X_RESISTOR + 0.25
    wire(frame, "Metal2", x_far, Y_AMP, x_drive_gate, Y_AMP)
    frame.via1(x_drive_gate, Y_AMP)

    # bias resistor, both ends at its foot
    frame.place(drawing.pcell("rppd", w="0.5u", l="23.5u", b=3), X_RESISTOR, Y_BIAS + 0.3)
    x_near = X_RESISTOR + 2.29
    wire(frame, "Metal2", x_far, Y_AMP, x_far, Y_BIAS)
    frame.via1(x_far, Y_BIAS)
    frame.via("Metal1", "Metal4", x_near, Y_BIAS)

    # gate: metal4 up from the gate tab, across to the resistor and to the capacitor column
    frame.via("Metal1", "Metal4", x_gate, Y_PD - 0.4)
    wire(frame, "Metal4", x_gate, Y_PD - 0.4, x_gate, Y_BIAS, 0.4)
    x_spine = X_COUPLE + 4.8
    wire(frame, "Metal4", x_near, Y_BIAS, x_spine, Y_BIAS, 0.4)
    frame.via("Metal4", "Metal5", x_spine, Y_BIAS)

    # coupling capacitor on top, shunt below, the gate spine on metal5 beside both
    y_couple = Y_CAPS + 26.0 - 4.4
    frame.place(drawing.pcell("cmim", w="4.4u", l="4.4u"), X_COUPLE, y_couple)
    y_shunt = y_couple - 4.0
    frame.place(drawing.pcell("cmim", w="2u", l="2u"), X_COUPLE, y_shunt)
    frame.rect("Metal5", x_spine - 0.8, Y_BIAS - 0.5, X_COUPLE + 5.0, y_couple)
    frame.rect("TopMetal1", X_COUPLE + 0.37, y_shunt + 0.18, x_spine + 0.82, y_shunt + 1.82)
    frame.via("Metal5", "TopMetal1", x_spine, y_shunt + 1.0)
    frame.rect("TopMetal1", X_COUPLE + 0.31, y_couple + 2.0, X_COUPLE + 4.09, Y_CAPS + 27.0)

    # shunt's lower plate to the decoupling's on metal4
    y_link = y_shunt - 0.3
    frame.via("Metal4", "Metal5", X_COUPLE - 0.3, y_link)
    wire(frame, "Metal4", X_COUPLE - 0.3, y_link, -13.3, y_link, 0.4)
    frame.via("Metal4", "Metal5", -13.3, y_link)
    return x_gate


def logic():
    # power-down inverter for awake, gate poly straight through both rows
    x_awake = -7.2
    strips_an, gates_an, _ = mos(PLAIN, "nmos", x_awake, Y_NMOS, 0.3, 1)
    strips_ap, gates_ap, _ = mos(PLAIN, "pmos", x_awake, Y_PMOS, 0.3, 1)
    x_pd = gates_an[0]
    PLAIN.rect("GatPoly", x_pd - 0.065, Y_NMOS + 0.48, x_pd + 0.065, Y_PMOS - 0.18)
    PLAIN.rect("GatPoly", x_pd - 0.15, Y_PD - 0.15, x_pd + 0.15, Y_PD + 0.15)
    PLAIN.rect("Cont", x_pd - 0.08, Y_PD - 0.08, x_pd + 0.08, Y_PD + 0.08)
    PLAIN.rect("Metal1", x_awake - 0.6, Y_PD - 0.13, x_pd + 0.13, Y_PD + 0.13)
    to_rail(PLAIN, strips_an[:1], Y_NMOS, 0.3, 0.0)
    to_rail(PLAIN, strips_ap[:1], Y_PMOS, 0.3, Y_VDD)
    low = drains(PLAIN, strips_an[1:], Y_NMOS, 0.3)
    high = drains(PLAIN, strips_ap[1:], Y_PMOS, 0.3)
    x_out = strips_an[1]
    wire(PLAIN, "Metal2", x_out, low, x_out, high)

    # hold nand: shared strips, one gate poly each for awake and en
    x_nand = -5.6
    strips_nn, gates_nn, _ = mos(PLAIN, "nmos", x_nand, Y_NMOS, 1.2, 2)
    strips_np, gates_np, _ = mos(PLAIN, "pmos", x_nand, Y_PMOS, 0.6, 2)
    for x, y in ((gates_nn[0], 4.2), (gates_nn[1], 3.0)):
        PLAIN.rect("GatPoly", x - 0.065, Y_NMOS + 0.78, x + 0.065, Y_PMOS - 0.18)
        PLAIN.rect("GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        PLAIN.rect("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        PLAIN.rect("Metal1", x - 0.155, y - 0.155, x + 0.155, y + 0.155)
    to_rail(PLAIN, strips_nn[:1], Y_NMOS, 0.6, 0.0)
    to_rail(PLAIN, strips_np[0::2], Y_PMOS, 0.3, Y_VDD)
    wire(PLAIN, "Metal2", x_out, 4.2, gates_nn[0], 4.2)
    PLAIN.via1(gates_nn[0], 4.2)

    # hold: nand output up to the pull-up drain, down to the bus
    x_hold = -4.0
    low = drains(PLAIN, strips_nn[2:], Y_NMOS, 0.6)
    high = drains(PLAIN, strips_np[1:2], Y_PMOS, 0.3)
    wire(PLAIN, "Metal2", strips_nn[2], low, x_hold, low)
    wire(PLAIN, "Metal2", x_hold, low, x_hold, 5.6)
    wire(PLAIN, "Metal2", x_hold, 5.6, strips_np[1], 5.6)
    wire(PLAIN, "Metal2", strips_np[1], 5.6, strips_np[1], high)
    PLAIN.via("Metal2", "Metal3", x_hold, Y_HOLD)

    # pins pd and en leave on metal4 at the lower edge
    x_pin = x_awake - 0.4
    PLAIN.via("Metal1", "Metal4", x_pin, Y_PD)
    wire(PLAIN, "Metal4", x_pin, -1.0, x_pin, Y_PD, 0.4)
    drawing.label("Metal4", "pd", pya.DBox(x_pin - 0.2, -1.0, x_pin + 0.2, -0.6))
    x_en = gates_nn[1]
    PLAIN.via("Metal1", "Metal4", x_en, 3.0)
    wire(PLAIN, "Metal4", x_en, -1.0, x_en, 3.0, 0.4)
    drawing.label("Metal4", "en", pya.DBox(x_en - 0.2, -1.0, x_en + 0.2, -0.6))
    wire(PLAIN, "Metal3", x_pin, Y_PD, -0.6, Y_PD, 0.3)
    drawing.top.shapes(drawing.layout.layer(10, 25)).insert(pya.DText("awake", x_out, 2.5))
    drawing.top.shapes(drawing.layout.layer(10, 25)).insert(pya.DText("hold", x_hold, 4.0))


def header():
    # header centred on the axis, its drains up to the vbuf bus
    x0 = -2.19
    strips, gates, finger = mos(PLAIN, "pmos", x0, Y_PMOS, 40, 8)
    bar = gate_bar(PLAIN, x0, Y_PMOS, gates, finger, False)
    to_rail(PLAIN, strips[0::2], Y_PMOS, finger, Y_VDD)
    mid = drains(PLAIN, strips[1::2], Y_PMOS, finger)
    for x in strips[1::2]:
        wire(PLAIN, "Metal2", x, mid, x, Y_VBUF)
        PLAIN.via("Metal2", "Metal3", x, Y_VBUF)
    PLAIN.via1(x0 - 0.45, bar)
    wire(PLAIN, "Metal2", x0 - 0.45, bar, x0 - 0.45, Y_PD)
    PLAIN.via("Metal2", "Metal3", x0 - 0.45, Y_PD)

    # clamp under the header, drain on the line of a header drain
    x_clamp = strips[5] - 0.66
    strips_c, gates_c, finger_c = mos(PLAIN, "nmos", x_clamp, Y_NMOS, 0.5, 1)
    bar_c = gate_bar(PLAIN, x_clamp, Y_NMOS, gates_c, finger_c, True)
    to_rail(PLAIN, strips_c[:1], Y_NMOS, finger_c, 0.0)
    low = drains(PLAIN, strips_c[1:], Y_NMOS, finger_c)
    wire(PLAIN, "Metal2", strips_c[1], low, strips_c[1], mid)
    PLAIN.via1(x_clamp - 0.45, bar_c)
    wire(PLAIN, "Metal2", x_clamp - 0.45, bar_c, x_clamp - 0.45, Y_PD)
    PLAIN.via("Metal2", "Metal3", x_clamp - 0.45, Y_PD)

    # enable device and the park device under it share the vdrive line
    x_enable = 3.2
    strips_e, gates_e, finger_e = mos(PLAIN, "pmos", x_enable, Y_PMOS, 24, 6)
    bar_e = gate_bar(PLAIN, x_enable, Y_PMOS, gates_e, finger_e, False)
    to_rail(PLAIN, strips_e[0::2], Y_PMOS, finger_e, Y_VDD)
    drains(PLAIN, strips_e[1::2], Y_PMOS, finger_e)
    strips_k, gates_k, finger_k = mos(PLAIN, "nmos", x_enable, Y_NMOS, 0.3, 1)
    bar_k = gate_bar(PLAIN, x_enable, Y_NMOS, gates_k, finger_k, True)
    to_rail(PLAIN, strips_k[:1], Y_NMOS, finger_k, 0.0)
    low = drains(PLAIN, strips_k[1:], Y_NMOS, finger_k)
    wire(PLAIN, "Metal2", strips_k[1], low, strips_k[1], Y_VDRIVE)
    PLAIN.via("Metal2", "Metal3", strips_k[1], Y_VDRIVE)
    x_tab = x_enable - 0.45
    PLAIN.via1(x_tab, bar_k)
    PLAIN.via1(x_tab, bar_e)
    wire(PLAIN, "Metal2", x_tab, bar_k, x_tab, bar_e)
    PLAIN.via("Metal2", "Metal3", x_tab, Y_HOLD)

    # one vdd well from driver to driver, its tie under the vdd rail
    PLAIN.rect("NWell", X_DRIVE - 0.6, Y_WELL, -X_DRIVE + 0.6, Y_VDD + 1.3)
    PLAIN.place(drawing.pcell("ntap1", w="19.6u", l="1u"), X_DRIVE + 0.2, Y_VDD)
    PLAIN.rect("Metal1", X_DRIVE + 0.2, Y_VDD, -X_DRIVE - 0.2, Y_VDD + 1.0)
    drawing.label("Metal1", "vdd", pya.DBox(X_DRIVE + 0.3, Y_VDD + 0.2, X_DRIVE + 0.9, Y_VDD + 0.8))

    # decoupling: upper plate on vbuf through a TopMetal1 tongue, lower plate to the vss rail
    PLAIN.place(drawing.pcell("cmim", w="26u", l="26u"), -13.0, Y_CAPS)
    PLAIN.via("Metal3", "TopMetal1", 0.0, Y_VBUF)
    PLAIN.rect("Metal4", -0.2, Y_VBUF - 0.2, 0.2, Y_VBUF + 0.2)
    PLAIN.rect("TopMetal1", -0.9, Y_VBUF - 0.5, 0.9, Y_CAPS + 0.6)
    for x in (-12.0, 12.0):
        PLAIN.via("Metal1", "Metal5", x, -0.5)
        PLAIN.rect("Metal5", x - 0.4, -0.9, x + 0.4, Y_CAPS)


for frame in (PLAIN, MIRROR):
    inverter_side(frame)
logic()
header()

# buses across the axis
wire(PLAIN, "Metal3", X_LOW - 0.45, Y_HOLD, -X_LOW + 0.45, Y_HOLD, 0.3)
wire(PLAIN, "Metal3", X_DRIVE + 0.66, Y_VDRIVE, -X_DRIVE - 0.66, Y_VDRIVE, 0.3)
wire(PLAIN, "Metal3", X_AMP + 1.68, Y_VBUF, -X_AMP - 1.68, Y_VBUF, 0.3)

# vss rail on a substrate tie along the lower edge
PLAIN.place(drawing.pcell("ptap1", w=f"{2 * X_EDGE:.2f}u", l="1u"), -X_EDGE, -1.0)
PLAIN.rect("Metal1", -X_EDGE, -1.0, X_EDGE, 0.0)
drawing.label("Metal1", "vss", pya.DBox(-X_EDGE + 0.2, -0.8, -X_EDGE + 0.8, -0.2))

# pins and the probed nets, whose sides the match can't tell apart
for frame, side, sign in ((PLAIN, "p", -1), (MIRROR, "n", 1)):
    x_out = sign * (-X_DRIVE - 0.66)
    drawing.label("Metal2", f"out_{side}", pya.DBox(x_out - 0.145, -0.99, x_out + 0.145, -0.7))
    x_tank = sign * -(X_COUPLE + 2.2)
    drawing.label("TopMetal1", f"tank_{side}", pya.DBox(x_tank - 1.0, Y_CAPS + 26.2, x_tank + 1.0, Y_CAPS + 27.0))
    text = drawing.layout.layer(10, 25)
    drawing.top.shapes(text).insert(pya.DText(f"amp_{side}", sign * -(X_RESISTOR + 0.25), 8.0))
    drawing.top.shapes(drawing.layout.layer(50, 25)).insert(pya.DText(f"gate_{side}", sign * -(X_AMP - 0.45), 8.0))
drawing.top.shapes(drawing.layout.layer(30, 25)).insert(pya.DText("vbuf", 6.0, Y_VBUF))
drawing.top.shapes(drawing.layout.layer(30, 25)).insert(pya.DText("vdrive", 6.0, Y_VDRIVE))

drawing.write(out)
