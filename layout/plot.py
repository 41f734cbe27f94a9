"""Renders a GDS cell to a PNG, drawing layers only."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# drawing layers shown, lowest first, with their fill colours
SHOWN = [
    ((64, 20), 0xd8d8a8),   # nwell
    ((65, 20), 0x40a040),   # diffusion
    ((66, 20), 0xd04040),   # poly
    ((67, 20), 0x9070c0),   # local interconnect
    ((68, 20), 0x4060e0),   # metal1
    ((69, 20), 0xe060e0),   # metal2
    ((70, 20), 0x20b0b0),   # metal3
    ((89, 44), 0xe0a020),   # mim capacitor
    ((71, 20), 0x806030),   # metal4
    ((72, 20), 0x404040),   # metal5
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default=None)
    parser.add_argument("--width", type=int, default=1400)
    args = parser.parse_args()

    if not os.path.exists(args.gds):
        sys.exit(f"plot: {args.gds} is missing; run make layout first")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, True)
    layout = view.cellview(index).layout()
    cell = layout.cell(args.cell) if args.cell else layout.top_cell()
    if cell is None:
        sys.exit(f"plot: no cell {args.cell} in {args.gds}")
    view.select_cell(cell.cell_index(), index)

    view.clear_layers()
    for (layer, datatype), colour in SHOWN:
        node = lay.LayerProperties()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 0
        node.transparent = False
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()

    box = cell.dbbox()
    height = max(200, int(args.width * box.height() / box.width()))
    view.save_image_with_options(args.png, args.width, height, 1, 1, 0, db.DBox(), False)


if __name__ == "__main__":
    main()
