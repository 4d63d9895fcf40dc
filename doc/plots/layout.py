"""Writes doc/plots/nestar_ref_layout.png from build/layout/nestar_ref.gds (make layout_plot)."""
import sys
import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]

# GDS layer and datatype of SKY130, fill colour, dither pattern
LAYERS = {
    (64, 20): (0x2e7d32, 2),   # nwell
    (64, 18): (0x5d4037, 2),   # deep nwell
    (65, 20): (0x66bb6a, 1),   # diffusion
    (65, 44): (0xfdd835, 1),   # tap
    (66, 20): (0xe53935, 1),   # poly
    (67, 20): (0x42a5f5, 2),   # li
    (68, 20): (0x1e40ff, 2),   # metal 1
    (69, 20): (0xd500f9, 3),   # metal 2
    (70, 20): (0x00e5ff, 3),   # metal 3
    (71, 20): (0xff9100, 3),   # metal 4
    (89, 44): (0x9e9e9e, 1),   # capm
}

view = lay.LayoutView()
view.load_layout(gds, True)
view.max_hier()
properties = view.begin_layers()
while not properties.at_end():
    layer = properties.current()
    style = LAYERS.get((layer.source_layer, layer.source_datatype))
    layer.visible = style is not None
    if style:
        layer.fill_color, layer.dither_pattern = style
        layer.frame_color = style[0]
    view.set_layer_properties(properties, layer)
    properties.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
width = 1000
height = int(width * box.height() / box.width())
view.resize(width, height)
view.zoom_box(box)
view.save_image(png, width, height)
