# ==============================================================================
# picture.py    Layout picture of a drawn cell
# ==============================================================================

import pya

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, 0)
view.max_hier()

# Implants, markers and cut layers clutter a small picture
hidden = {(14, 0), (7, 0), (28, 0), (111, 0), (128, 0), (189, 4), (6, 0), (19, 0), (29, 0), (49, 0), (66, 0), (129, 0), (125, 0)}
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    if (node.source_layer, node.source_datatype) in hidden:
        node.visible = False
    layer.next()

view.zoom_fit()
view.save_image(png, 900, 700)
