# klayout -zz -r doc/make_layout_plot.py -rd gds=build/layout/hinco_core.gds -rd out=doc/hinco_core_layout.png
import os
import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# the fill patterns of the front-end layers hide the wiring at this scale
hidden = {"Cont", "Substrate", "HeatTrans", "HeatRes", "TEXT", "EXTBlock", "SalBlock", "PolyRes", "ThickGateOx"}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.visible = props.source_layer >= 0 and props.name.split(".")[0] not in hidden
    view.set_layer_properties(layer, props)
    layer.next()

# the longer side 1000 pixels, the other to scale
box = view.active_cellview().layout().top_cell().dbbox()
scale = 1000 / max(box.width(), box.height())
view.zoom_fit()
view.save_image(out, max(200, round(box.width() * scale)), max(200, round(box.height() * scale)))
print(f"wrote {out}")
