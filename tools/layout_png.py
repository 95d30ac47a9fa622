"""Layout picture of a drawn block."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent

# Layers shown, bottom to top: name, GDS layer and datatype, colour
LAYERS = [
    ("dnwell", 64, 18, 0x9080ff),
    ("nwell", 64, 20, 0xc0c0ff),
    ("diff", 65, 20, 0x20b020),
    ("tap", 65, 44, 0x60d060),
    ("poly", 66, 20, 0xe02020),
    ("li1", 67, 20, 0xa040c0),
    ("met1", 68, 20, 0x2060ff),
    ("met2", 69, 20, 0xe0a000),
    ("met3", 70, 20, 0x00b0b0),
    ("capm", 89, 44, 0x905020),
    ("met4", 71, 20, 0x808080),
]


def parse_arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell", nargs="?", default="bootswitch")
    parser.add_argument("--gds", help="default: build/layout/CELL.gds")
    parser.add_argument("--png", help="default: doc/layout_CELL.png")
    parser.add_argument("--width", type=int, default=800)
    return parser.parse_args()


def main():
    arguments = parse_arguments()
    gds = Path(arguments.gds or ROOT / "build" / "layout" / f"{arguments.cell}.gds")
    png = Path(arguments.png or ROOT / "doc" / f"layout_{arguments.cell}.png")
    if not gds.is_file():
        sys.exit(f"layout_png: no layout at {gds}; run 'make layout' first")

    # Load the layout and find its top cell
    print(f"layout_png: reading {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(str(gds), False)
    layout = view.cellview(index).layout()
    tops = [cell for cell in layout.top_cells() if cell.name == arguments.cell] or list(layout.top_cells())
    if len(tops) != 1:
        sys.exit(f"layout_png: {gds} has no single top cell named {arguments.cell}")
    view.select_cell(tops[0].cell_index(), index)

    # Show the chosen layers as translucent fills with outlines
    for name, layer, datatype, colour in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 1 if name in {"dnwell", "nwell", "met3", "met4"} else 0
        properties.transparent = name in {"dnwell", "nwell", "capm", "met3", "met4"}
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()

    # Keep the aspect ratio of the cell within the requested width
    box = tops[0].dbbox()
    if box.empty() or box.width() <= 0:
        sys.exit(f"layout_png: cell {tops[0].name} in {gds} is empty")
    width = arguments.width
    height = max(1, round(width * box.height() / box.width()))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), width, height, 0, 2, 0, box.enlarged(1.0, 1.0), False)
    print(f"layout_png: wrote {png} ({width} x {height} px, {os.path.getsize(png)} bytes)")


if __name__ == "__main__":
    main()
