# ------------------------------------------------------------------
# plot_layout.py   Picture of the drawn core from its GDS
# ------------------------------------------------------------------

# Usage: plot_layout.py CORE.gds OUT.png

import sys

import klayout.db as db
import klayout.lay as lay

# Layer, colour, drawn in this order
LAYERS = [
    ((31, 0),  0xb0b0ff, "NWell"),
    ((1, 0),   0x00cc00, "Activ"),
    ((5, 0),   0xff0000, "GatPoly"),
    ((128, 0), 0xff8000, "rppd body"),
    ((8, 0),   0x0060ff, "Metal1"),
    ((10, 0),  0xa000ff, "Metal2"),
    ((30, 0),  0x00a0a0, "Metal3"),
    ((67, 0),  0x808000, "Metal5"),
    ((36, 0),  0xff40ff, "MIM"),
    ((126, 0), 0x606060, "TopMetal1"),
]


def render(source, target, width=1400, height=700):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(source, True)
    layout = view.cellview(index).layout()
    for (layer, datatype), colour, name in LAYERS:
        if layout.find_layer(layer, datatype) is None:
            continue
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 5
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(target, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py CORE.gds OUT.png")
    render(sys.argv[1], sys.argv[2])
