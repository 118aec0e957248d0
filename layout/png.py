import os
import pya

# drawing layers (layer, datatype)
shown = {
    (64, 20): "nwell",
    (65, 20): "diff",
    (65, 44): "tap",
    (66, 20): "poly",
    (66, 44): "licon",
    (67, 20): "li1",
    (67, 44): "mcon",
    (68, 20): "met1",
    (68, 44): "via",
    (69, 20): "met2",
    (69, 44): "via2",
    (70, 20): "met3",
    (70, 44): "via3",
    (71, 20): "met4",
    (75, 20): "hvi",
    (89, 44): "capm",
}

# gds and png are set by klayout's -rd options
view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()

# keep the drawing layers, hide implants, markers and labels
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    node.visible = (node.source_layer, node.source_datatype) in shown
    view.set_layer_properties(layers, node)
    layers.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

box = view.cellview(0).layout().top_cell().dbbox().enlarged(1.0, 1.0)
width = 480
height = round(width * box.height() / box.width())
view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
