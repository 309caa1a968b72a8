#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_layout.py  renders a GDS cell to a PNG in the kit colours
# ------------------------------------------------------------------------------

import argparse
import os
import struct
import sys
import zlib
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LAYER_PROPERTIES = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def add_text(png, key, text):
    """Insert a tEXt chunk after the header chunk of a PNG file."""
    data = Path(png).read_bytes()
    body = key.encode("latin-1") + b"\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    header_end = 8 + 4 + 4 + 13 + 4
    Path(png).write_bytes(data[:header_end] + chunk + data[header_end:])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Render a layout cell to a PNG")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", help="top cell (default: the only top cell)")
    parser.add_argument("--width", type=int, default=1000, help="image width in pixels")
    parser.add_argument("--window", nargs=4, type=float, metavar=("X1", "Y1", "X2", "Y2"),
                        help="area to show in um (default: the whole cell)")
    args = parser.parse_args(argv)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(args.gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    cellview = view.cellview(index)
    if args.cell:
        cellview.set_cell_name(args.cell)
    view.max_hier()

    box = db.DBox(*args.window) if args.window else cellview.cell.dbbox()
    box = box.enlarged(0.5, 0.5)
    height = max(1, round(args.width * box.height() / box.width()))
    view.save_image_with_options(args.png, args.width, height, 0, 0, 0, box, False)

    # The image is a build product: it records its source and says so.
    add_text(args.png, "Software", "scripts/plot_layout.py")
    add_text(args.png, "Comment", f"Generated from {args.gds} by scripts/plot_layout.py; "
                                  "regenerate it rather than editing it.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
