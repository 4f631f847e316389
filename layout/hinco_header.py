# klayout -zz -r layout/hinco_header.py -rd out=build/layout/hinco_header.gds
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Drawing, Frame  # noqa: E402

drawing = Drawing("hinco_header")
RIGHT = Frame(drawing)
LEFT = Frame(drawing, pya.DTrans(pya.DTrans.M90))

# each half is one pmos PCell of 12 fingers of 5 um, strips on a 0.51 um pitch
X_HALF = 0.5
FINGERS = 12
PITCH = 0.51
FINGER = 5.0
STRIPS = [X_HALF + 0.15 + i * PITCH for i in range(FINGERS + 1)]
GATES = [X_HALF + 0.405 + i * PITCH for i in range(FINGERS)]
X_ROW = X_HALF + 6.42

# via rows: sources at the fingers' lower end, drains at their upper end
SOURCE_VIAS = (0.2, 0.61, 1.02, 1.43)
DRAIN_VIAS = (3.57, 3.98, 4.39, 4.8)
Y_SOURCE_BAR = (-1.9, -0.45)
Y_VDD = (-1.5, 1.65)
Y_GATE = 5.39
Y_CT = (3.3, 7.6)

# decoupling: 2 x 2 cmim of 25 um above the device, bottom plates on one metal5 sheet
CAP = 25.0
Y_CAP = 10.5
X_VSS = (9.5, 11.5)


def half(frame):
    frame.place(drawing.pcell("pmos", w=f"{FINGERS * FINGER:g}u", l="0.13u", ng=FINGERS), X_HALF, 0.0)

    # sources down into the bar over the well tie, and up through vias onto the vdd strap
    for x in STRIPS[0::2]:
        frame.rect("Metal1", x - 0.145, Y_SOURCE_BAR[1], x + 0.145, SOURCE_VIAS[-1] + 0.22)
        for y in SOURCE_VIAS:
            frame.via1(x, y)

    # drains through vias onto the ct strap, which runs on over the gate bar
    for x in STRIPS[1::2]:
        frame.rect("Metal1", x - 0.145, DRAIN_VIAS[0] - 0.27, x + 0.145, FINGER)
        for y in DRAIN_VIAS:
            frame.via1(x, y)

    # gate bar: poly above the fingers, a contact on each gate, metal1 on to the axis
    frame.rect("GatPoly", GATES[0] - 0.15, FINGER + 0.18, GATES[-1] + 0.15, FINGER + 0.6)
    for x in GATES:
        frame.rect("Cont", x - 0.08, Y_GATE - 0.08, x + 0.08, Y_GATE + 0.08)
    frame.rect("Metal1", 0.0, Y_GATE - 0.13, GATES[-1] + 0.13, Y_GATE + 0.13)

    # the halves' straps meet on the axis, so every finger sees the same length to its pin
    frame.rect("Metal2", 0.0, Y_VDD[0], X_ROW + 0.2, Y_VDD[1])
    frame.rect("Metal2", 0.0, Y_CT[0], X_ROW + 0.2, Y_CT[1])
    for x in (1.5, 4.5):
        frame.via("Metal2", "TopMetal1", x, Y_CT[1] - 0.9, 4, 4)

    # source bar to the vdd strap
    frame.rect("Metal1", 0.0, Y_SOURCE_BAR[0], X_ROW + 0.2, Y_SOURCE_BAR[1])
    for x in (1.2, 3.2, 5.2):
        frame.via("Metal1", "Metal2", x, -1.175, 4, 2)

    # substrate tie beside the well, up a metal5 leg to the vss sheet
    frame.place(drawing.pcell("ptap1", w="1u", l="7u"), X_VSS[0] + 0.5, -1.5)
    frame.rect("Metal5", X_VSS[0], -2.5, X_VSS[1], Y_CAP)
    for y in (-0.5, 1.5, 3.5):
        frame.via("Metal1", "Metal5", X_VSS[0] + 1.0, y, 2, 2)

    # decoupling column: the lower cap next to the ct pin, the upper one above it
    for row in range(2):
        frame.place(drawing.pcell("cmim", w=f"{CAP:g}u", l=f"{CAP:g}u"), 0.6, Y_CAP + row * (CAP + 1.2))


for frame in (LEFT, RIGHT):
    half(frame)

# well and its tie under the source bar, one for both halves
RIGHT.place(drawing.pcell("ntap1", w=f"{2 * X_ROW:.2f}u", l="1u"), -X_ROW, -1.9)
RIGHT.rect("NWell", -X_ROW - 0.31, -2.14, X_ROW + 0.31, FINGER + 0.31)
RIGHT.rect("pSD", -X_ROW - 0.18, -0.3, X_ROW + 0.18, FINGER + 0.3)

# ct: a topmetal1 cross over the top plates, down onto the via stacks
top_of_caps = Y_CAP + 2 * CAP + 1.2
RIGHT.rect("TopMetal1", -6.0, Y_CT[1] - 2.0, 6.0, Y_CAP + 3.0)
RIGHT.rect("TopMetal1", -3.0, Y_CT[1] - 2.0, 3.0, top_of_caps - 3.0)
RIGHT.rect("TopMetal1", -CAP, Y_CAP + CAP - 2.0, CAP, Y_CAP + CAP + 3.2)
drawing.label("TopMetal1", "ct", pya.DBox(-3.0, Y_CT[1] - 2.0, 3.0, Y_CT[1]))

# vdd out at the bottom on the axis, pd out to the right edge
RIGHT.rect("Metal2", -2.0, Y_VDD[0] - 1.0, 2.0, Y_VDD[0])
drawing.label("Metal2", "vdd", pya.DBox(-2.0, Y_VDD[0] - 1.0, 2.0, Y_VDD[0] - 0.5))
RIGHT.rect("Metal1", GATES[-1], Y_GATE - 0.13, 8.4, Y_GATE + 0.13)
RIGHT.via("Metal1", "Metal2", 8.2, Y_GATE)
RIGHT.rect("Metal2", 8.0, Y_GATE - 0.2, CAP + 1.2, Y_GATE + 0.2)
drawing.label("Metal2", "pd", pya.DBox(CAP + 0.8, Y_GATE - 0.2, CAP + 1.2, Y_GATE + 0.2))
drawing.label("Metal5", "vss", pya.DBox(-X_VSS[1], -2.5, -X_VSS[0], -1.5))

drawing.write(out)
