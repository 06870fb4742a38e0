# PNG of a drawn cell from its GDS, for the documents
#   klayout -zz -r layout/plot.py -rd gds=build/layout/warh12t.gds -rd png=doc/layout_warh12t.png

import pya

# SG13G2 layer numbers and the colours they are shown in, drawn in this order
LAYERS = [
    (31, 0, "#c8e6c9", "NWell"),
    (1, 0, "#66bb6a", "Activ"),
    (5, 0, "#e53935", "GatPoly"),
    (6, 0, "#212121", "Cont"),
    (8, 0, "#1e88e5", "Metal1"),
    (10, 0, "#ab47bc", "Metal2"),
    (30, 0, "#f9a825", "Metal3"),
    (50, 0, "#00897b", "Metal4"),
    (67, 0, "#8d6e63", "Metal5"),
    (36, 0, "#ff7043", "MIM"),
    (126, 0, "#546e7a", "TopMetal1"),
]


def main():
    gds = globals()["gds"]
    png = globals()["png"]
    width = int(globals().get("width", "900"))
    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    view.select_cell(top.cell_index(), index)
    view.clear_layers()
    for layer, datatype, colour, name in LAYERS:
        node = pya.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.name = name
        node.fill_color = int(colour[1:], 16)
        node.frame_color = int(colour[1:], 16)
        node.dither_pattern = 0 if layer in (31, 67) else 2
        node.transparent = True
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    if "window" in globals():
        box = pya.DBox(*[float(value) for value in globals()["window"].split(",")])
    height = max(200, int(width * box.height() / box.width()))
    view.save_image_with_options(png, width, height, 0, 0, 0, box.enlarged(0.3, 0.3), False)


main()
