"""Draws doc/levrik_bias.png, the picture of the bias block in its design notes, from build/gds/levrik_bias.gds."""

import argparse
import sys
from pathlib import Path

import klayout.lay as lay

from levrik.bias import schematic


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m levrik.bias.picture")
    parser.add_argument("--gds", default=f"build/gds/{schematic.CELL}.gds")
    parser.add_argument("--to", default=f"doc/{schematic.CELL}.png")
    parser.add_argument("--width", type=int, default=1200, help="pixels")
    args = parser.parse_args(argv)
    if not Path(args.gds).is_file():
        print(f"picture: no layout {args.gds}; run make first", file=sys.stderr)
        return 2
    view = lay.LayoutView()
    view.load_layout(args.gds)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    view.save_image(args.to, args.width, round(args.width * box.height() / box.width()) + 20)
    return 0


if __name__ == "__main__":
    sys.exit(main())
