#!/usr/bin/env python3
"""Renders a GDS top cell to a PNG with the kit's layer colours."""

import argparse
import os
import pathlib
import sys

import klayout.lay as lay

LIMIT_BYTES = 150_000


def main(argv=None):
    parser = argparse.ArgumentParser(description="Render a layout to a PNG.")
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("png", type=pathlib.Path)
    parser.add_argument("--height", type=int, default=1400, help="image height in pixels")
    args = parser.parse_args(argv)

    layers = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not args.gds.is_file():
        print(f"render.py: error: no such file: {args.gds}", file=sys.stderr)
        return 1
    if not layers.is_file():
        print(f"render.py: error: no layer properties at {layers} (is PDK_ROOT set?)", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(args.gds), True)
    view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    width = max(200, round(args.height * box.width() / box.height()))
    args.png.parent.mkdir(parents=True, exist_ok=True)

    # Shrink the image until it fits, because a committed picture must stay small.
    height = args.height
    while True:
        view.save_image(str(args.png), round(width * height / args.height), height)
        size = args.png.stat().st_size
        if size < LIMIT_BYTES or height < 200:
            break
        height = height * 3 // 4
    if size >= LIMIT_BYTES:
        print(f"render.py: error: {args.png} is {size} bytes, above {LIMIT_BYTES}", file=sys.stderr)
        return 1
    print(f"wrote {args.png}: {size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
