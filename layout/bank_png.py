"""Picture of the comparator bank layout: python3 layout/bank_png.py GDS PNG (needs the klayout module)."""
import sys

import klayout.db as db
import klayout.lay as lay

# layer, colour, hatched
LAYERS = [
    ((64, 20), 0xb0b0ff, True),   # nwell
    ((65, 20), 0x30a030, False),  # diffusion
    ((65, 44), 0x909000, False),  # taps
    ((66, 20), 0xe03030, False),  # poly
    ((67, 20), 0xa070e0, False),  # li
    ((68, 20), 0x3070f0, False),  # metal1
    ((69, 20), 0xe000e0, False),  # metal2
    ((70, 20), 0x00b0b0, False),  # metal3
    ((71, 20), 0xff8000, False),  # metal4
]


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.clear_layers()
    for (layer, datatype), colour, hatched in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1 if hatched else 5
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(1.0, 1.0)
    view.zoom_box(box)
    width = 1800
    view.save_image(png, width, int(width * box.height() / box.width()))


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
