import sys

import klayout.db as db
import klayout.lay as lay

# layer, colour and stipple, from the substrate up; stipple 0 is solid, 1 hollow, 5 sparse dots
LAYERS = [
    ("NWell", 31, 0, "#c8c8c8", 1),
    ("Activ", 1, 0, "#00cc66", 0),
    ("GatPoly", 5, 0, "#d62728", 0),
    ("PolyRes", 128, 0, "#ff7f0e", 0),
    ("Cont", 6, 0, "#000000", 0),
    ("Metal1", 8, 0, "#1f77b4", 5),
    ("Metal2", 10, 0, "#9467bd", 5),
    ("Metal3", 30, 0, "#8c564b", 5),
    ("Metal4", 50, 0, "#e377c2", 5),
    ("Metal5", 67, 0, "#bcbd22", 1),
    ("MIM", 36, 0, "#17becf", 5),
    ("TopMetal1", 126, 0, "#7f7f7f", 1),
    ("Metal3 labels", 30, 25, "#000000", 1),
    ("Metal2 labels", 10, 25, "#000000", 1),
]

source, target = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-font", "0")
view.set_config("apply-text-trans", "false")
view.set_config("default-text-size", "0.8")
view.load_layout(source, False)
view.clear_layers()
for name, number, datatype, colour, stipple in LAYERS:
    node = lay.LayerPropertiesNode()
    node.name = name
    node.source = f"{number}/{datatype}@1"
    node.fill_color = node.frame_color = 0xff000000 | int(colour[1:], 16)
    node.dither_pattern = stipple
    node.width = 1
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.zoom_fit()
view.save_image_with_options(target, 600, 1000, 0, 0, 0, db.DBox(), False)
