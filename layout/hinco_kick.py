# klayout -zz -r layout/hinco_kick.py -rd out=build/layout/hinco_kick.gds
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Drawing, Frame

drawing = Drawing("hinco_kick")
PLAIN = Frame(drawing)
MIRROR = Frame(drawing, pya.DTrans(pya.DTrans.M90))

# kick device right of the axis, its dummy mirrored to the left
X_DEVICE = 2.0
PITCH = 0.83
Y_DRAIN = 4.5
X_PIN = 6.6

# cell row above the devices, its vss rail facing them
X_ROW = -24.0
Y_ROW = 6.5
ROW = (("xd1", "sg13g2_dlygate4sd3_1"), ("xd2", "sg13g2_dlygate4sd3_1"), ("xi1", "sg13g2_inv_1"),
       ("xi2", "sg13g2_inv_1"), ("xi3", "sg13g2_inv_1"), ("xi4", "sg13g2_inv_1"), ("xi5", "sg13g2_inv_1"),
       ("xg1", "sg13g2_nand2_1"), ("xg2", "sg13g2_inv_2"), ("xg3", "sg13g2_inv_4"), ("xg4", "sg13g2_inv_8"))

# pin points in each cell's own coordinates, on its metal1 pins
PINS = {
    "sg13g2_dlygate4sd3_1": {"A": (0.6, 1.8), "X": (3.84, 2.9)},
    "sg13g2_inv_1": {"A": (0.47, 1.685), "Y": (0.97, 1.685)},
    "sg13g2_nand2_1": {"A": (1.435, 1.685), "B": (0.475, 1.685), "Y": (0.96, 3.0)},
    "sg13g2_inv_2": {"A": (0.45, 1.685), "Y": (1.3, 1.685)},
    "sg13g2_inv_4": {"A": (0.75, 1.71), "Y": (2.39, 1.71)},
    "sg13g2_inv_8": {"A": (1.2, 1.71), "Y": (3.59, 1.685)},
}


def via1(x, y):
    """Via1 with a metal2 pad 0.05 past it above and below."""
    PLAIN.via1(x, y)
    PLAIN.rect("Metal2", x - 0.1, y - 0.145, x + 0.1, y + 0.145)


def via12(x, y):
    via1(x, y)
    PLAIN.via2(x, y)
    PLAIN.rect("Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    PLAIN.rect("Metal3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def jumper(start, end):
    """Metal2 from one pin to another: up or down at the start, then across."""
    (x1, y1), (x2, y2) = start, end
    via1(x1, y1)
    via1(x2, y2)
    PLAIN.rect("Metal2", x1 - 0.145, min(y1, y2) - 0.145, x1 + 0.145, max(y1, y2) + 0.145)
    PLAIN.rect("Metal2", min(x1, x2) - 0.1, y2 - 0.145, max(x1, x2) + 0.1, y2 + 0.145)


# standard cells abutted in schematic order
pin = {}
x = X_ROW
for instance, name in ROW:
    cell = drawing.stdcell(name)
    PLAIN.place(cell, x, Y_ROW)
    for port, (px, py) in PINS[name].items():
        pin[instance, port] = (x + px, Y_ROW + py)
    x += cell.dbbox().width() - 0.48

# delay gates and the inverter chain
jumper(pin["xd1", "X"], pin["xd2", "A"])
jumper(pin["xd2", "X"], pin["xi1", "A"])
for first, second in (("xi1", "xi2"), ("xi2", "xi3"), ("xi3", "xi4"), ("xi4", "xi5")):
    jumper(pin[first, "Y"], pin[second, "A"])
jumper(pin["xi5", "Y"], pin["xg1", "B"])

# driver stages
jumper(pin["xg2", "Y"], pin["xg3", "A"])
jumper(pin["xg3", "Y"], pin["xg4", "A"])

# armed reaches the nand from below on metal3, clear of pulse_n, which moves the other way
armed, nand_a = pin["xd2", "X"], pin["xg1", "A"]
via12(*armed)
via12(*nand_a)
y_armed = Y_ROW + 0.9
PLAIN.rect("Metal3", armed[0] - 0.15, y_armed - 0.15, armed[0] + 0.15, armed[1])
PLAIN.rect("Metal3", armed[0] - 0.15, y_armed - 0.15, nand_a[0] + 0.15, y_armed + 0.15)
PLAIN.rect("Metal3", nand_a[0] - 0.15, y_armed - 0.15, nand_a[0] + 0.15, nand_a[1])

# pulse_n passes above the nand's own input
pulse_n, driver_a = pin["xg1", "Y"], pin["xg2", "A"]
via1(*pulse_n)
via1(*driver_a)
PLAIN.rect("Metal2", pulse_n[0] - 0.1, pulse_n[1] - 0.145, driver_a[0] + 0.145, pulse_n[1] + 0.145)
PLAIN.rect("Metal2", driver_a[0] - 0.145, driver_a[1] - 0.145, driver_a[0] + 0.145, pulse_n[1] + 0.145)

# fire in from the left edge on metal2
fire = pin["xd1", "A"]
via1(*fire)
PLAIN.rect("Metal2", X_ROW - 0.6, fire[1] - 0.145, fire[0] + 0.1, fire[1] + 0.145)
drawing.label("Metal2", "fire", pya.DBox(X_ROW - 0.6, fire[1] - 0.145, X_ROW - 0.2, fire[1] + 0.145))


# kick device and dummy: one nmosHV each, drawn once and mirrored about the axis, so both drains see the same
# wiring to their pins
def device(frame, gate_to):
    device_cell = drawing.pcell("nmosHV", w="12u", l="0.45u", ng=4)
    frame.place(device_cell, X_DEVICE, 0.0)
    strips = [X_DEVICE + 0.15 + i * PITCH for i in range(5)]
    gates = [X_DEVICE + 0.565 + i * PITCH for i in range(4)]
    finger = 3.0

    # gate bar above the fingers, contacted on every gate
    for gate in gates:
        frame.rect("GatPoly", gate - 0.225, finger + 0.1, gate + 0.225, finger + 0.5)
        frame.rect("Cont", gate - 0.08, finger + 0.6, gate + 0.08, finger + 0.76)
    frame.rect("GatPoly", gates[0] - 0.225, finger + 0.5, gates[-1] + 0.225, finger + 0.86)
    frame.rect("Metal1", strips[0] - 0.145, finger + 0.55, gates[-1] + 0.13, finger + 0.81)
    gate_y = finger + 0.68

    # sources down to the shared bar
    for strip in strips[0::2]:
        frame.rect("Metal1", strip - 0.08, -0.9, strip + 0.08, 0.1)

    # drains up from the fingers' top end and out to the pin on metal2, away from the gate riser
    for strip in strips[1::2]:
        frame.rect("Metal1", strip - 0.145, finger - 0.9, strip + 0.145, finger)
        for depth in (0.245, 0.655):
            frame.via1(strip, finger - depth)
        frame.rect("Metal2", strip - 0.145, finger - 0.9, strip + 0.145, Y_DRAIN + 0.2)
    frame.rect("Metal2", strips[1] - 0.145, Y_DRAIN - 0.2, X_PIN, Y_DRAIN + 0.2)

    # gate riser on the inner strip, up to the driver or the vss rail
    frame.via1(strips[0], gate_y)
    frame.rect("Metal2", strips[0] - 0.145, gate_y - 0.145, strips[0] + 0.145, gate_to + 0.145)
    frame.via1(strips[0], gate_to)
    return strips


# the kick's gate riser ends on the last driver's output, the dummy's on the vss rail
strips = device(PLAIN, pin["xg4", "Y"][1])
device(MIRROR, Y_ROW)
assert abs(strips[0] - pin["xg4", "Y"][0]) < 1e-6
PLAIN.rect("Metal1", -strips[0] - 0.145, Y_ROW - 0.145, -strips[0] + 0.145, Y_ROW + 0.145)

# the wake bench probes pulse by name
drawing.top.shapes(drawing.layout.layer(10, 25)).insert(pya.DText("pulse", strips[0], Y_ROW - 1.0))

# shared source bar, substrate tie on the axis, and its line up to the cells' vss rail
PLAIN.rect("Metal1", -strips[-1] - 0.08, -0.9, strips[-1] + 0.08, -0.6)
PLAIN.place(drawing.pcell("ptap1", w="1u", l="3u"), -0.5, 0.0)
PLAIN.rect("Metal1", -0.42, -0.9, 0.42, Y_ROW)

# pins
for frame, net in ((PLAIN, "tank"), (MIRROR, "other")):
    box = pya.DBox(X_PIN - 0.4, Y_DRAIN - 0.2, X_PIN, Y_DRAIN + 0.2).transformed(frame.trans)
    drawing.label("Metal2", net, box)
rail_top = Y_ROW + 3.78
PLAIN.rect("Metal1", X_ROW, rail_top - 0.22, X_ROW + 0.5, rail_top + 0.22)
drawing.label("Metal1", "vdd", pya.DBox(X_ROW, rail_top - 0.22, X_ROW + 0.5, rail_top + 0.22))
PLAIN.rect("Metal1", X_ROW, Y_ROW - 0.22, X_ROW + 0.5, Y_ROW + 0.22)
drawing.label("Metal1", "vss", pya.DBox(X_ROW, Y_ROW - 0.22, X_ROW + 0.5, Y_ROW + 0.22))

drawing.write(out)
