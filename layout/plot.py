import sys

import klayout.db as db
import klayout.lay as lay

# LAYER COLOURS, bottom up
STYLE = {
    (64, 20): (0x9999ff, 1),   # nwell
    (65, 20): (0x00aa00, 5),   # diff
    (65, 44): (0x006600, 5),   # tap
    (66, 20): (0xdd0000, 5),   # poly
    (67, 20): (0x9900cc, 5),   # li1
    (68, 20): (0x3355ff, 5),   # met1
    (69, 20): (0xff44ff, 5),   # met2
    (70, 20): (0xffaa00, 9),   # met3
    (89, 44): (0x00cccc, 9),   # capm
    (71, 20): (0x66ffcc, 5),   # met4
    (72, 20): (0xffff66, 9),   # met5
}


def plot(gds, png, width=1000, height=720):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        key = (properties.source_layer, properties.source_datatype)
        new = lay.LayerProperties()
        new.source = properties.source
        new.visible = key in STYLE
        if key in STYLE:
            colour, pattern = STYLE[key]
            new.fill_color = colour
            new.frame_color = colour
            new.dither_pattern = pattern
        view.set_layer_properties(layer, new)
        layer.next()
    view.zoom_box(view.active_cellview().cell.dbbox().enlarged(db.DVector(2, 2)))
    view.save_image(png, width, height)


if __name__ == "__main__":
    plot(sys.argv[1], sys.argv[2])
