# ==============================================================================
# layout_png.py : generates the layout plot of one GDS cell
# ==============================================================================

import argparse

import klayout.db as db
import klayout.lay as lay

# ------------------------------------------------------------------------------
# Layers drawn, bottom up: GDS layer, datatype, colour
# ------------------------------------------------------------------------------

LAYERS = [
    (64, 20, 0xd8d8a0),   # nwell
    (65, 20, 0x40a040),   # diffusion
    (66, 20, 0xd04040),   # poly
    (67, 20, 0x9060c0),   # li
    (68, 20, 0x3060e0),   # metal1
    (69, 20, 0xe040e0),   # metal2
    (70, 20, 0x20b0b0),   # metal3
    (89, 44, 0xc03020),   # MIM capacitor
    (71, 20, 0xc08020),   # metal4
    (72, 20, 0x808080),   # metal5
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("png")
    parser.add_argument("--size", type=int, default=900)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, False)
    layout = view.cellview(index).layout()
    if not layout.has_cell(args.cell):
        raise SystemExit(f"{args.gds} has no cell {args.cell}")
    view.cellview(index).cell = layout.cell(args.cell)
    view.clear_layers()

    # hatched fill, frames in the same colour
    for number, datatype, colour in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@{index + 1}"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 5
        view.insert_layer(view.end_layers(), node)

    view.max_hier()
    view.zoom_box(layout.cell(args.cell).dbbox().enlarged(5.0, 5.0))
    view.save_image(args.png, args.size, args.size)


if __name__ == "__main__":
    main()
