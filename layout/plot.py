import os
import pya

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")

view = pya.LayoutView()
view.load_layout(globals()["gds"], True)
view.load_layer_props(os.path.join(KIT, "libs.tech/klayout/tech/sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
# fill layers, implants and markers hide the devices at this size
hidden = {(14, 0), (31, 0), (40, 0), (51, 0), (189, 4), (63, 0), (36, 0), (129, 0)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    if (props.source_layer, props.source_datatype) in hidden:
        props.visible = False
        view.set_layer_properties(layer, props)
    layer.next()
view.zoom_fit()
view.save_image(globals()["png"], 1000, 900)
