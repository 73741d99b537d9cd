# ------------------------------------------------------------------------------
# plot.py    Picture of the drawn PA core
# ------------------------------------------------------------------------------

import os

import pya

# ------------------------------------------------------------------------------
# View with the kit's layer colours
# ------------------------------------------------------------------------------

tech = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech")

view = pya.LayoutView()
view.load_layout(gds_file, True)

view.load_layer_props(os.path.join(tech, "sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# Fill and marker layers hide the devices, so only drawn metals, vias and
# device layers are shown
shown = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (19, 0), (29, 0), (30, 0), (36, 0),
         (49, 0), (50, 0), (66, 0), (67, 0), (125, 0), (126, 0), (128, 0), (8, 25),
         (10, 25), (30, 25), (67, 25)}
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    key = (properties.source_layer, properties.source_datatype)
    properties.source = f"{key[0]}/{key[1]}@1"
    properties.visible = key in shown
    view.set_layer_properties(layer, properties)
    layer.next()

# ------------------------------------------------------------------------------
# Picture
# ------------------------------------------------------------------------------

# 1000 pixels on the longer side of the cell
box = view.cellview(0).layout().top_cell().dbbox()
scale = 1000 / max(box.width(), box.height())
width = int(box.width() * scale) + 40
height = int(box.height() * scale) + 40

view.zoom_fit()
view.max_hier()
view.save_image_with_options(png_file, width, height, 0, 2, 0, pya.DBox(), False)
