# ---------------------------------------------------------------------------
# plot_layout.py : small PNG of a drawn layout from its GDS
# ---------------------------------------------------------------------------
import sys

import klayout.lay as lay

# sky130 drawing layers shown: well, diffusion, poly, li, met1, met2, met3
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20)}


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.add_missing_layers()
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        properties.visible = (properties.source_layer, properties.source_datatype) in SHOWN
        view.set_layer_properties(layer, properties)
        layer.next()
    # long side 1000 pixels, the other to the layout's aspect
    box = view.cellview(0).layout().top_cell().dbbox()
    scale = 1000.0 / max(box.width(), box.height())
    view.zoom_fit()
    view.save_image(png, round(box.width() * scale) + 40, round(box.height() * scale) + 40)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
