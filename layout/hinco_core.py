# klayout -zz -r layout/hinco_core.py -rd out=build/layout/hinco_core.gds
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Drawing, Frame  # noqa: E402

drawing = Drawing("hinco_core")
top = drawing.top
pcell = drawing.pcell
label = drawing.label

# tank spines and bank capacitors share this axis on each side
XC = 8.12
PITCH = 0.83

# vertical plan, um: pair quad about 0, varactors, seven bank rows, drivers, decoupling
Y_VARACTOR = -16.0
Y_BANK = -25.0
ROW = 9.0
PULL_DOWN_W = 2.0
Y_GATE_JOG = (-82.0, -82.0, -81.4)
Y_CELLS = -83.0
Y_BIAS = (-88.0, -88.8, -89.6)
Y_CODE = (-90.5, -91.3, -92.1)
Y_RING = (-93.7, 12.5)
X_RING = 47.2
Y_DECAP = -95.1

# bank rows top to bottom, binary weights about the middle row
ROW_CODES = (2, 1, 2, 0, 2, 1, 2)
X_GATE_LINE = (-1.66, 0.0, 1.66)
X_BIAS_LINE = (43.2, 44.2, 45.2)


PLAIN = Frame(drawing)
MIRROR = Frame(drawing, pya.DTrans(pya.DTrans.M90))


def nmos(frame, x0, y0, width, fingers):
    """hv NMOS with its active from (x0, y0): strip and gate centres, and the finger width."""
    frame.place(pcell("nmosHV", w=f"{width}u", l="0.45u", ng=fingers), x0, y0)
    strips = [x0 + 0.15 + i * PITCH for i in range(fingers + 1)]
    gates = [x0 + 0.565 + i * PITCH for i in range(fingers)]
    return strips, gates, width / fingers


def gate_bar(frame, gates, y_top, left, right):
    """Poly bar above the fingers, a contact on each gate, and a metal1 bar from left to right."""
    for x in gates:
        frame.rect("GatPoly", x - 0.225, y_top + 0.1, x + 0.225, y_top + 0.5)
        frame.rect("Cont", x - 0.08, y_top + 0.6, x + 0.08, y_top + 0.76)
    frame.rect("GatPoly", gates[0] - 0.225, y_top + 0.5, gates[-1] + 0.225, y_top + 0.86)
    frame.rect("Metal1", left, y_top + 0.55, right, y_top + 0.81)
    return y_top + 0.68


def riser(frame, x, y_edge, inward, y_to, width=0.29):
    """Two via1 at the strip's end at y_edge (the strip lies on the inward side), and metal2 on to y_to.

    Only the strip's end is widened and only the riser leaves it, so neighbouring strips of the other net see
    no metal2 alongside them over the fingers.
    """
    frame.rect("Metal1", x - 0.145, y_edge, x + 0.145, y_edge + inward * 0.9)
    for depth in (0.245, 0.655):
        frame.via1(x, y_edge + inward * depth)
    frame.rect("Metal2", x - width / 2, y_edge + inward * 0.9, x + width / 2, y_to)


def down_to_bar(frame, strips, y0):
    """Strips run down into a metal1 bar below the active."""
    for x in strips:
        frame.rect("Metal1", x - 0.08, y0 - 0.9, x + 0.08, y0 + 0.1)
    frame.rect("Metal1", strips[0] - 0.08, y0 - 0.9, strips[-1] + 0.08, y0 - 0.6)
    return y0 - 0.75


# pair: common-centroid quad of 20 um halves, dummies at the row ends
# a half's drain goes to one bus and its gate to the other; buses sit 1.45 and 2.45 um above the fingers
def pair_row(frame, sequence, roles):
    sources = []
    x = -6.25
    for kind in ("dummy", *sequence, "dummy"):
        if kind == "dummy":
            strips, gates, finger = nmos(frame, x, 0.0, 5, 1)
            gate_bar(frame, gates, finger, strips[0] - 0.08, gates[0] + 0.13)
            frame.rect("Metal1", strips[0] - 0.08, finger - 0.1, strips[0] + 0.08, finger + 0.81)
            sources += strips
            x += 2.13
            continue
        drain_bus, gate_bus = roles[kind]
        strips, gates, finger = nmos(frame, x, 0.0, 20, 4)
        gate_y = gate_bar(frame, gates, finger, strips[0] - 0.145, strips[-1] + 0.145)
        sources += strips[0::2]

        # drains joined at the fingers' top end, one wide riser up; one gate riser two strips away
        first, second = strips[1], strips[3]
        for strip in (first, second):
            riser(frame, strip, finger, -1, finger - 0.9)
        frame.rect("Metal2", first - 0.4, finger - 0.9, second + 0.145, finger)
        frame.rect("Metal2", first - 0.4, finger - 0.9, first + 0.4, drain_bus + 0.25)
        for offset in (-0.21, 0.21):
            frame.via2(first + offset, drain_bus)
        frame.via1(second, gate_y)
        frame.rect("Metal2", second - 0.145, gate_y - 0.145, second + 0.145, gate_bus + 0.25)
        frame.via2(second, gate_bus)
        x += 4.62
    down_to_bar(frame, sorted(sources), 0.0)


def pair():
    low, high = 6.45, 7.45
    upper = Frame(drawing, pya.DTrans(pya.DVector(0, 2.0)))
    lower = Frame(drawing, pya.DTrans(pya.DTrans.M0, pya.DVector(0, -2.0)))

    # half a (drain tank_p) and half b (drain tank_n); the mirrored row swaps the buses
    for frame, sequence, p_bus, n_bus in ((upper, "ab", low, high), (lower, "ba", high, low)):
        pair_row(frame, sequence, {"a": (p_bus, n_bus), "b": (n_bus, p_bus)})
        for bus in (low, high):
            frame.rect("Metal3", -XC - 0.7, bus - 0.25, XC + 0.7, bus + 0.25)
        frame.via("Metal3", "TopMetal2", -XC, p_bus, 2, 2)
        frame.via("Metal3", "TopMetal2", XC, n_bus, 2, 2)

    # one thick-oxide region a row, since the halves sit closer than its spacing
    for y in (1.48, -7.52):
        PLAIN.rect("ThickGateOx", -6.6, y, 6.6, y + 6.04)

    # shared source bar and its substrate tie between the rows
    PLAIN.rect("Metal1", -6.4, -1.4, 6.4, 1.4)
    PLAIN.place(pcell("ptap1", w="12u", l="1u"), -6.0, -0.5)

    # the sources' own metal path to the ring
    PLAIN.rect("Metal1", -X_RING, -1.0, X_RING, 1.0)


# varactors: gates on the spines, both ends on the vtune bar, mirrored about the axis
def varactors():
    for frame in (PLAIN, MIRROR):
        x0 = -XC - 5.96
        strips, gates, finger = nmos(frame, x0, Y_VARACTOR, 42, 14)
        gate_y = gate_bar(frame, gates, Y_VARACTOR + finger, gates[0] - 0.13, gates[-1] + 0.13)
        frame.via("Metal1", "TopMetal2", -XC, gate_y, 2, 2)
        frame.rect("TopMetal1", -XC - 1.05, gate_y, -XC + 1.05, -9.45)
        bar = down_to_bar(frame, strips, Y_VARACTOR)
        frame.rect("Metal1", strips[-1], bar - 0.15, 0.0, bar + 0.15)
    PLAIN.via("Metal1", "TopMetal1", 0.0, bar, 2, 2)
    return bar


# bank unit: cmim on each side, the hv switch between, rppd from each side node to the bias line
def bank_row(y0, code, name=None):
    strips, gates, finger = nmos(PLAIN, -3.47, y0, 44, 8)
    top_y = y0 + finger
    gate_y = gate_bar(PLAIN, gates, top_y, gates[0] - 0.13, gates[-1] + 0.13)
    PLAIN.via("Metal1", "Metal4", X_GATE_LINE[code], gate_y)

    # drains (side_p) up to the upper bus, sources (side_n) down to the lower bus
    upper, lower = top_y + 1.55, y0 - 0.75
    for i, strip in enumerate(strips):
        if i % 2:
            riser(PLAIN, strip, top_y, -1, upper + 0.25)
            PLAIN.via2(strip, upper)
        else:
            riser(PLAIN, strip, y0, 1, lower - 0.25)
            PLAIN.via2(strip, lower)
    y_cap = y0 + 3.6
    PLAIN.rect("Metal3", -5.35, upper - 0.25, strips[-2] + 0.2, upper + 0.25)
    PLAIN.rect("Metal3", -5.35, y_cap - 0.3, -4.65, upper + 0.25)
    PLAIN.rect("Metal3", strips[0] - 0.2, lower - 0.25, 5.35, lower + 0.25)
    PLAIN.rect("Metal3", 4.65, lower - 0.25, 5.35, y_cap + 0.3)
    if name:
        for net, y in (("side_p", upper), ("side_n", lower)):
            top.shapes(drawing.layout.layer(30, 25)).insert(pya.DText(f"xbank/{name}/{net}", 0.0, y))

    for frame in (PLAIN, MIRROR):
        frame.place(pcell("cmim", w="4.9u", l="4.9u"), -XC - 2.45, y_cap - 2.45)
        frame.via("Metal3", "Metal5", -5.0, y_cap, 2, 2)
        frame.via("TopMetal1", "TopMetal2", -XC, y_cap)

    # the resistor's near end meets the plate's outer edge, its far end the code's bias line
    resistor = pcell("rppd", w="0.5u", l="28.92u", b=4, ps="0.35u")
    turn = pya.DTrans(pya.DTrans.R90)
    near, far = sorted((box.transformed(turn) for box in drawing.pins(resistor)), key=lambda box: -box.center().x)
    x_r, y_r = -11.6 - near.center().x, y0 + 1.7 - near.center().y
    near_y, bias_y = near.center().y + y_r, far.center().y + y_r
    for frame in (PLAIN, MIRROR):
        frame.place(resistor, x_r, y_r, turn)
        frame.rect("Metal1", near.left + x_r, near.bottom + y_r, -11.3, near.top + y_r)
        frame.via("Metal1", "Metal5", -11.3, near_y, 2, 2)
        x_bias = -X_BIAS_LINE[code]
        frame.rect("Metal1", x_bias, far.bottom + y_r, far.right + x_r, far.top + y_r)
        frame.via("Metal1", "Metal3", x_bias, bias_y)

    # side-node pull-downs, mirrored below the plates: drain into the plate's rim, source to the tie line,
    # gate by metal2 across the switch's middle, where its risers leave room, to the code's gate line
    y_pull = y0 - 0.4 - PULL_DOWN_W
    x_pull = -7.4
    PLAIN.rect("Metal2", -5.9 - 0.13, y0 + 2.37, 5.9 + 0.13, y0 + 2.63)
    PLAIN.via("Metal2", "Metal4", X_GATE_LINE[code], y0 + 2.5)
    for frame in (PLAIN, MIRROR):
        (drain, source), (gate,), _ = nmos(frame, x_pull, y_pull, PULL_DOWN_W, 1)
        frame.rect("Metal1", drain - 0.08, y0 - 0.4, drain + 0.08, y0 + 0.55)
        frame.via("Metal1", "Metal5", drain, y0 + 0.55)
        frame.rect("Metal1", source - 0.08, y0 - 1.55, -4.3, y0 - 1.25)

        frame.rect("GatPoly", gate - 0.225, y_pull - 0.86, gate + 0.225, y_pull - 0.1)
        frame.rect("Cont", gate - 0.08, y_pull - 0.76, gate + 0.08, y_pull - 0.6)
        frame.rect("Metal1", gate - 0.2, y_pull - 0.86, gate + 0.2, y_pull - 0.5)
        frame.via1(gate, y_pull - 0.68)
        frame.rect("Metal2", gate - 0.2, y_pull - 0.81, -5.9 + 0.13, y_pull - 0.55)
        frame.rect("Metal2", -5.9 - 0.13, y_pull - 0.81, -5.9 + 0.13, y0 + 2.63)
    return gate_y, bias_y


# drivers: kit cells in one row, flipped so that the vss rail faces the bank
def drivers():
    cells = {name: drawing.stdcell(name) for name in ("sg13g2_inv_1", "sg13g2_buf_1")}

    flip = pya.DTrans(pya.DTrans.M0)
    x = -5.04
    for code in range(3):
        PLAIN.place(cells["sg13g2_inv_1"], x, Y_CELLS, flip)
        PLAIN.place(cells["sg13g2_buf_1"], x + 1.44, Y_CELLS, flip)
        inv_a, buf_a = (x + 0.47, Y_CELLS - 1.685), (x + 1.92, Y_CELLS - 2.095)
        inv_y, buf_x = (x + 0.97, Y_CELLS - 2.6), (x + 2.89, Y_CELLS - 2.5)
        for point in (inv_a, buf_a, inv_y, buf_x):
            PLAIN.via("Metal1", "Metal2", *point)

        # code input to both cells, then out to the left edge on metal4
        PLAIN.rect("Metal2", inv_a[0] - 0.145, inv_a[1] - 0.1, buf_a[0] + 0.145, inv_a[1] + 0.1)
        PLAIN.rect("Metal2", buf_a[0] - 0.145, Y_CODE[code], buf_a[0] + 0.145, inv_a[1] + 0.1)
        PLAIN.via("Metal2", "Metal4", buf_a[0], Y_CODE[code])
        PLAIN.rect("Metal4", -X_RING - 0.5, Y_CODE[code] - 0.15, buf_a[0], Y_CODE[code] + 0.15)
        label("Metal4", f"code{code}", pya.DBox(-X_RING - 0.5, Y_CODE[code] - 0.15,
                                                 -X_RING - 0.2, Y_CODE[code] + 0.15))

        # bias: down to its bus, which reaches both resistor columns
        bias = X_BIAS_LINE[code]
        PLAIN.rect("Metal2", inv_y[0] - 0.145, Y_BIAS[code] - 0.2, inv_y[0] + 0.145, inv_y[1] + 0.1)
        PLAIN.via2(inv_y[0], Y_BIAS[code])
        PLAIN.rect("Metal3", -bias - 0.15, Y_BIAS[code] - 0.2, bias + 0.15, Y_BIAS[code] + 0.2)

        # gate: up to the jog, across to its line
        line, jog = X_GATE_LINE[code], Y_GATE_JOG[code]
        PLAIN.rect("Metal2", buf_x[0] - 0.145, buf_x[1] - 0.1, buf_x[0] + 0.145, jog + 0.1)
        PLAIN.rect("Metal2", min(line, buf_x[0]) - 0.145, jog - 0.1, max(line, buf_x[0]) + 0.145, jog + 0.1)
        PLAIN.via("Metal2", "Metal4", line, jog)
        x += 3.36

    # vss rail to the ring, vdd rail out on metal2
    PLAIN.rect("Metal1", -X_RING + 0.5, Y_CELLS - 0.2, X_RING - 0.5, Y_CELLS + 0.2)
    y_vdd = Y_CELLS - 3.78
    PLAIN.rect("Metal1", 5.0, y_vdd - 0.2, 45.5, y_vdd + 0.2)
    PLAIN.via("Metal1", "Metal2", 45.5, y_vdd)
    PLAIN.rect("Metal2", 45.5, y_vdd - 0.2, X_RING + 0.5, y_vdd + 0.2)
    label("Metal2", "vdd", pya.DBox(X_RING + 0.1, y_vdd - 0.2, X_RING + 0.5, y_vdd + 0.2))


def ring():
    bottom, top_y = Y_RING
    height = top_y - bottom
    PLAIN.place(pcell("ptap1", w="1u", l=f"{height:.2f}u"), -X_RING, bottom)
    PLAIN.place(pcell("ptap1", w="1u", l=f"{height:.2f}u"), X_RING - 1.0, bottom)
    span = 2 * X_RING - 2.6
    PLAIN.place(pcell("ptap1", w=f"{span:.2f}u", l="1u"), -X_RING + 1.3, bottom)
    PLAIN.place(pcell("ptap1", w=f"{span:.2f}u", l="1u"), -X_RING + 1.3, top_y - 1.0)
    PLAIN.rect("Metal1", -X_RING, bottom, X_RING, bottom + 1.0)
    PLAIN.rect("Metal1", -X_RING, top_y - 1.0, X_RING, top_y)
    for side in (-1, 1):
        PLAIN.rect("Metal1", side * X_RING, bottom, side * (X_RING - 1.0), top_y)
        for y in (bottom, top_y - 1.0):
            PLAIN.rect("pSD", side * (X_RING - 0.9), y - 0.03, side * (X_RING - 1.4), y + 1.03)
    label("Metal1", "vss", pya.DBox(-X_RING, -40.5, -X_RING + 1.0, -39.5))


# vtune decoupling: six 30 um cmim, top plates on vtune, bottom plates on the ring
def decoupling():
    for row in range(2):
        for column in (-1, 0, 1):
            x, y = column * 31.2 - 15.0, Y_DECAP - 30.0 - row * 31.2
            PLAIN.place(pcell("cmim", w="30u", l="30u"), x, y)
        PLAIN.rect("TopMetal1", -46.0, y + 13.0, 46.0, y + 17.0)
    for column in (-1, 0, 1):
        PLAIN.rect("TopMetal1", column * 31.2 - 2.0, Y_DECAP - 50.0, column * 31.2 + 2.0, Y_DECAP - 10.0)
    for x in (-40.0, -20.0, 20.0, 40.0):
        PLAIN.via("Metal1", "Metal5", x, Y_RING[0] + 0.5, 2, 2)
        PLAIN.rect("Metal5", x - 0.35, Y_DECAP + 0.2, x + 0.35, Y_RING[0] + 0.8)


pair()
vtune_bar = varactors()

# substrate ties beside the switches, on a metal1 line down to the cells' vss rail
for frame in (PLAIN, MIRROR):
    bottom = Y_BANK - 6 * ROW - 0.5
    frame.place(pcell("ptap1", w="0.5u", l=f"{Y_BANK + 6.0 - bottom:.2f}u"), 4.05, bottom)
    frame.rect("Metal1", 4.05, Y_CELLS, 4.55, Y_BANK + 6.0)
# the units that the benches probe keep their schematic names, since copies of one code can't be told apart
for row, code in enumerate(ROW_CODES):
    gate_y, bias_y = bank_row(Y_BANK - row * ROW, code, {0: "xu2a", 3: "xu0"}.get(row))
    if row == 0:
        top_gate, top_bias = gate_y, bias_y
drivers()
ring()
decoupling()

# gate lines, bias lines, tank spines and the vtune line
for line in X_GATE_LINE:
    PLAIN.rect("Metal4", line - 0.15, min(Y_GATE_JOG) - 0.15, line + 0.15, top_gate + 0.1)
for code, bias in enumerate(X_BIAS_LINE):
    for x in (-bias, bias):
        PLAIN.rect("Metal3", x - 0.15, Y_BIAS[code] - 0.2, x + 0.15, top_bias + 0.1)
y_last_cap = Y_BANK - 6 * ROW + 3.6
for side, net in ((-1, "tank_p"), (1, "tank_n")):
    PLAIN.rect("TopMetal2", side * XC - 1.5, y_last_cap - 1.0, side * XC + 1.5, Y_RING[1] + 1.5)
    label("TopMetal2", net, pya.DBox(side * XC - 1.5, Y_RING[1] + 0.5, side * XC + 1.5, Y_RING[1] + 1.5))
PLAIN.rect("TopMetal1", -1.0, Y_DECAP - 1.0, 1.0, vtune_bar)
label("TopMetal1", "vtune", pya.DBox(-1.0, Y_RING[0] - 0.5, 1.0, Y_RING[0] + 1.5))

drawing.write(out)
