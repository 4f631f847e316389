# klayout -zz -r layout/hinco_analog.py -rd out=build/layout/hinco_analog.gds
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Drawing, Frame  # noqa: E402

drawing = Drawing("hinco_analog")
layout = drawing.layout
label = drawing.label
PLAIN = Frame(drawing)
MIRROR = Frame(drawing, pya.DTrans(pya.DTrans.M90))

# the blocks are read from beside the output; x = 0 is the core's axis
BLOCKS = os.path.dirname(os.path.abspath(out))
X_LEFT = -47.7

# vertical plan, um: core, kick on the core's top, signal channel, buffer, centre-tap strip
Y_CORE_TOP = 170.9
Y_KICK = 169.65
# the buffer clears the kick's top by 6.8 um, so the extraction couples no kick node to a buffer node
Y_BUFFER = 188.0
Y_STRIP = (Y_BUFFER + 43.5, Y_BUFFER + 46.5)
HEADER = (64.8, 52.4)
X_HEADER = 27.63
Y_HEADER = Y_STRIP[1] - HEADER[1]

# the blocks' own pins and rail ends in this cell's frame
X_KICK, X_BUFFER = -24.6, -23.63
X_KICK_PIN = 6.2
X_KICK_RAILS = 3.36
X_BUFFER_VDD = 9.8
Y_RING = 168.9
Y_SOURCE_BAR = (155.9, 157.9)
CORE_VDD = (47.3, 70.12)

# tank wiring: the core's spine line, the kick's pins and the buffer's capacitor column; the lines off the
# spines are TopMetal2's least width, because their fringe to the substrate is most of the tank's load here
X_SPINE = 8.12
X_COLUMN = 17.8
SPINE_HALF = 1.5
LINE_HALF = 1.0
Y_JOG = Y_KICK + 5.4

# feeders between the buffer and the header
X_VSS = (24.0, 25.2)
X_VDD = (25.8, 27.0)
Y_VDD_RUN = (173.3, 174.3)
X_CORE_VDD = (48.5, 49.7)

# the schematic's instance names, and the blocks' port labels, which stay in the blocks
INSTANCES = {"hinco_core": "xcore", "hinco_kick": "xkick", "hinco_buffer": "xbuf", "hinco_header": "xhdr"}
PORTS = {"vdd", "vss", "tank_p", "tank_n", "vtune", "code0", "code1", "code2", "fire", "tank", "other", "pd", "en",
         "out_p", "out_n", "ct"}

# channel tracks under the buffer, bottom to top: each stub ends on its own track, so none crosses another,
# and the outputs keep a micron from the static controls, which at the least spacing added 7 fF to each
TRACKS = {"out_n": 180.55, "buf_en": 181.8, "buf_pd": 182.3, "out_p": 183.55}
TRACK = 0.24


def block(name):
    """The block's cell tree copied in, where the copy renames any subcell whose name is taken."""
    source = pya.Layout()
    source.read(f"{BLOCKS}/{name}.gds")
    target = layout.create_cell(name)
    target.copy_tree(source.top_cell())
    return target


def share_standard_cells():
    """The kit's standard cells that two blocks brought in are kept once."""
    for cell in list(layout.each_cell()):
        original = layout.cell(cell.name.split("$")[0])
        if not cell.name.startswith("sg13g2_") or original.cell_index() == cell.cell_index():
            continue
        for parent in list(cell.each_parent_cell()):
            for instance in list(layout.cell(parent).each_inst()):
                if instance.cell_index == cell.cell_index():
                    instance.cell_index = original.cell_index()
        layout.delete_cell(cell.cell_index())


def place(cell, x, y, turn=None):
    """Places a block and carries its labels of inner nets up under its instance name, because the flat
    extraction keeps this cell's labels only and the benches probe those nets."""
    trans = pya.DTrans(pya.DVector(x, y)) * (turn or pya.DTrans())
    PLAIN.place(cell, x, y, turn)
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype != 25:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text() and shape.text_string not in PORTS:
                text = shape.dtext.transformed(trans)
                text.string = f"{INSTANCES[cell.name]}/{shape.text_string}"
                drawing.top.shapes(index).insert(text)


def edge_pin(name, y, metal="Metal3"):
    """A wire's end at y brought onto metal4 at the left edge and labelled there."""
    PLAIN.via(metal, "Metal4", X_LEFT + 0.6, y)
    PLAIN.rect("Metal4", X_LEFT, y - TRACK / 2, X_LEFT + 0.75, y + TRACK / 2)
    label("Metal4", name, pya.DBox(X_LEFT, y - TRACK / 2, X_LEFT + 0.3, y + TRACK / 2))


# blocks: the core and the buffer on the axis, the kick's devices on it, the header turned so its ct plates
# face the buffer
core = block("hinco_core")
kick = block("hinco_kick")
buffer = block("hinco_buffer")
header = block("hinco_header")
share_standard_cells()
place(core, X_LEFT, 0.0)
place(kick, X_KICK, Y_KICK)
place(buffer, X_BUFFER, Y_BUFFER)
place(header, X_HEADER, Y_HEADER + HEADER[1], pya.DTrans(pya.DTrans.R270))

# tank nets: drawn once and mirrored, so both see the same wiring; the spine line runs up past the kick's
# pins, jogs out below the kick's cell row and climbs the buffer's capacitor column to the coil pin
for frame in (PLAIN, MIRROR):
    frame.rect("TopMetal2", -X_SPINE - SPINE_HALF, Y_CORE_TOP - 1.0, -X_SPINE + SPINE_HALF, Y_JOG + LINE_HALF)
    frame.rect("TopMetal2", -X_COLUMN - LINE_HALF, Y_JOG - LINE_HALF, -X_SPINE + SPINE_HALF, Y_JOG + LINE_HALF)
    frame.rect("TopMetal2", -X_COLUMN - LINE_HALF, Y_JOG - LINE_HALF, -X_COLUMN + LINE_HALF, Y_STRIP[1])
    frame.via("Metal2", "TopMetal2", -X_SPINE, Y_JOG, 2, 2)
    frame.rect("Metal2", -X_SPINE, Y_JOG - 0.2, -X_KICK_PIN, Y_JOG + 0.2)
    for y in (Y_BUFFER + 38.6, Y_BUFFER + 40.6):
        frame.via("TopMetal1", "TopMetal2", -X_COLUMN, y)

    # ct passes under both coil leads, so the crossing loads each side alike
    frame.rect("TopMetal1", -X_COLUMN - LINE_HALF - 6.0, Y_STRIP[0], 0.0, Y_STRIP[1])
for side, net in ((-1, "tank_p"), (1, "tank_n")):
    x = side * X_COLUMN
    label("TopMetal2", net, pya.DBox(x - LINE_HALF, Y_STRIP[1] - 2.0, x + LINE_HALF, Y_STRIP[1]))

# centre tap: the strip reaches into the header's upper plates, all on ct, and comes up on the axis
PLAIN.rect("TopMetal1", 0.0, Y_STRIP[0], X_HEADER + 14.4, Y_STRIP[1])
PLAIN.rect("TopMetal2", -3.0, Y_STRIP[0], 3.0, Y_STRIP[1])
for x in (-2.0, 0.0, 2.0):
    PLAIN.via("TopMetal1", "TopMetal2", x, sum(Y_STRIP) / 2)
label("TopMetal2", "ct", pya.DBox(-3.0, Y_STRIP[0], 3.0, Y_STRIP[1]))

# buffer outputs and controls: down into the channel, then left along it to the edge
for net, (x, metal) in {"out_p": (-9.34, "Metal2"), "buf_pd": (-7.6, "Metal4"), "buf_en": (-4.685, "Metal4"),
                        "out_n": (9.34, "Metal2")}.items():
    y = TRACKS[net]
    width = 0.29 if metal == "Metal2" else 0.4
    PLAIN.rect(metal, x - width / 2, y - 0.1, x + width / 2, Y_BUFFER + 0.6)
    PLAIN.via(*sorted((metal, "Metal3")), x, y)
    PLAIN.rect("Metal3", X_LEFT + 0.45, y - TRACK / 2, x + 0.145, y + TRACK / 2)
    edge_pin(net, y)

# kick's fire out to the edge on its own metal2 row
y_fire = Y_KICK + 9.2
PLAIN.rect("Metal2", X_LEFT + 0.45, y_fire - 0.145, X_KICK + 0.2, y_fire + 0.145)
edge_pin("kick", y_fire, "Metal2")

# core_pd from the header's pd down beside the kick, and under both tank lines where they leave the core
x_pd = X_HEADER + 7.89
y_pd = Y_KICK + 1.0
PLAIN.rect("Metal2", x_pd - 0.15, y_pd - 0.1, x_pd + 0.15, Y_HEADER + 0.4)
PLAIN.via("Metal2", "Metal3", x_pd, y_pd)
PLAIN.rect("Metal3", X_LEFT + 0.45, y_pd - 0.15, x_pd + 0.15, y_pd + 0.15)
edge_pin("core_pd", y_pd)

# vss feeder: core ring, kick rail, buffer rail, header plates
PLAIN.rect("Metal2", X_VSS[0], Y_RING - 0.4, X_VSS[1], Y_HEADER + 15.7 + 0.5)
x = sum(X_VSS) / 2
PLAIN.via("Metal1", "Metal2", x, Y_RING, 2, 2)
for y_rail, x_from in ((Y_KICK + 7.4, X_KICK_RAILS), (Y_BUFFER + 0.7, -X_BUFFER - 0.1)):
    PLAIN.rect("Metal1", x_from, y_rail - 0.22, X_VSS[1], y_rail + 0.22)
    PLAIN.via("Metal1", "Metal2", x, y_rail, 2, 1)
PLAIN.via("Metal2", "Metal5", x, Y_HEADER + 15.7, 2, 2)
PLAIN.rect("Metal5", X_VSS[0], Y_HEADER + 15.2, X_HEADER + 1.0, Y_HEADER + 16.2)

# vdd feeder: kick rail, buffer rail, header source strap, and down the right side to the core
PLAIN.rect("Metal3", X_VDD[0], Y_VDD_RUN[0], X_VDD[1], Y_HEADER + 26.2 + 0.5)
x = sum(X_VDD) / 2
for y_rail, x_from, half in ((Y_KICK + 11.18, X_KICK_RAILS, 0.22), (Y_BUFFER + 13.9, X_BUFFER_VDD, 0.4)):
    PLAIN.rect("Metal1", x_from, y_rail - half, X_VDD[1], y_rail + half)
    PLAIN.via("Metal1", "Metal3", x, y_rail, 2, 1)
    PLAIN.rect("Metal2", x - 0.35, y_rail - 0.3, x + 0.35, y_rail + 0.3)
PLAIN.via("Metal2", "Metal3", x, Y_HEADER + 26.2, 2, 2)
PLAIN.rect("Metal2", x - 0.35, Y_HEADER + 25.2, X_HEADER + 1.0, Y_HEADER + 27.2)
x_right = X_HEADER + HEADER[0]
PLAIN.rect("Metal3", X_VDD[0], Y_VDD_RUN[0], x_right, Y_VDD_RUN[1])
label("Metal3", "vdd", pya.DBox(x_right - 0.5, Y_VDD_RUN[0], x_right, Y_VDD_RUN[1]))
x, y = CORE_VDD
PLAIN.rect("Metal3", X_CORE_VDD[0], y - 0.5, X_CORE_VDD[1], Y_VDD_RUN[1])
PLAIN.via("Metal2", "Metal3", sum(X_CORE_VDD) / 2, y, 2, 1)
PLAIN.rect("Metal2", x, y - 0.2, sum(X_CORE_VDD) / 2 + 0.35, y + 0.2)

# vss pin on the ring beside the pair's source bar, which carries the core's current
PLAIN.rect("Metal1", X_LEFT, Y_SOURCE_BAR[0], X_LEFT + 1.5, Y_SOURCE_BAR[1])
label("Metal1", "vss", pya.DBox(X_LEFT, Y_SOURCE_BAR[0], X_LEFT + 0.5, Y_SOURCE_BAR[1]))

# code pins stay where the core brings them out
for code, y in enumerate((66.4, 65.6, 64.8)):
    label("Metal4", f"code{code}", pya.DBox(X_LEFT, y - 0.15, X_LEFT + 0.3, y + 0.15))

# vtune leaves the decoupling's top plates below the core, far from the tank
x_tune = X_LEFT + 3.2
PLAIN.rect("TopMetal1", -45.8, -2.15, x_tune + 1.3, 2.0)
PLAIN.via("Metal4", "TopMetal1", x_tune, -1.1, 2, 2)
PLAIN.rect("Metal4", X_LEFT, -1.1 - 0.15, x_tune, -1.1 + 0.15)
label("Metal4", "vtune", pya.DBox(X_LEFT, -1.25, X_LEFT + 0.3, -0.95))

drawing.write(out)
