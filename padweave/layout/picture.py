import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

from padweave.tech import sky130 as tech


def layer_properties():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ValueError("PDK_ROOT is not set")
    path = Path(root) / tech.KIT / "libs.tech" / "klayout" / "tech" / f"{tech.KIT}.lyp"
    if not path.is_file():
        raise ValueError(f"layer properties {path} are missing")
    return path


def picture(gds, png, width=1600):
    """A PNG of the whole top cell of a GDS, drawn with the kit's layer colours."""
    gds = Path(gds)
    if not gds.is_file():
        raise ValueError(f"no layout {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise ValueError(f"{gds} is not a readable GDS: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{gds} has {len(tops)} top cells, not one")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layer_properties()))
    view.active_cellview().cell = layout.cell(tops[0].name)
    view.max_hier()
    view.zoom_fit()
    box = tops[0].dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(str(png), width, height)
    return width, height


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m padweave.layout.picture",
                                     description="Write a PNG of a built layout.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1600, help="picture width in pixels")
    arguments = parser.parse_args(argv)
    try:
        width, height = picture(arguments.gds, arguments.png, arguments.width)
    except ValueError as error:
        print(f"padweave.layout.picture: {error}", file=sys.stderr)
        return 1
    print(f"padweave.layout.picture: {arguments.png}, {width} x {height} pixels")
    return 0


if __name__ == "__main__":
    sys.exit(main())
