"""Render a cell of a GDS file to a small PNG with the kit's layer colours."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# Layers shown, by GDS layer/datatype; implants, markers and labels stay hidden
SHOWN = {
    (64, 20),  # nwell
    (65, 20),  # diff
    (65, 44),  # tap
    (66, 20),  # poly
    (67, 20),  # li1
    (68, 20),  # met1
    (69, 20),  # met2
    (70, 20),  # met3
    (71, 20),  # met4
    (89, 44),  # capm
}


def render(gds, out, width, height, layers, cell=None):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), True)
    if cell is not None:
        layout = view.cellview(index).layout()
        if not layout.has_cell(cell):
            raise ValueError(f"{gds}: no cell {cell}")
        view.select_cell(layout.cell_by_name(cell), index)
    view.load_layer_props(str(layers))
    view.max_hier()

    shown = 0
    for node in view.each_layer():
        visible = (node.source_layer, node.source_datatype) in SHOWN
        node.visible = visible
        shown += visible
    if not shown:
        raise ValueError(f"{layers}: none of the shown layers is in the layer table")

    view.zoom_fit()
    view.save_image_with_options(str(out), width, height, 1, 2, 0, db.DBox(), False)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python layout/picture.py")
    parser.add_argument("gds")
    parser.add_argument("out")
    parser.add_argument("--cell", help="cell to show (default: the top cell)")
    parser.add_argument("--width", type=int, default=560)
    parser.add_argument("--height", type=int, default=860)
    arguments = parser.parse_args(argv)

    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
    layers = pdk / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not Path(arguments.gds).is_file():
        print(f"error: {arguments.gds} does not exist; run make layout first", file=sys.stderr)
        return 1
    try:
        render(arguments.gds, arguments.out, arguments.width, arguments.height, layers, arguments.cell)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {arguments.out} ({Path(arguments.out).stat().st_size} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
