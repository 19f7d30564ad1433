"""Picture of the routed block."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw a GDS as a PNG with the kit's layer colours.")
    parser.add_argument("--gds", required=True, help="merged GDS of the block")
    parser.add_argument("--out", required=True, help="PNG to write")
    parser.add_argument("--width", type=int, default=1600, help="picture width in pixels")
    args = parser.parse_args(argv)
    properties = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    for path, what in ((Path(args.gds), "GDS"), (properties, "kit layer properties")):
        if not path.is_file():
            print(f"picture: {path}: {what} not found", file=sys.stderr)
            return 1

    # Load the layout with the kit's colours
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()

    # Keep the block's aspect ratio
    box = view.active_cellview().cell.dbbox()
    height = max(1, round(args.width * box.height() / box.width()))
    view.save_image(args.out, args.width, height)
    print(f"picture: {args.gds} -> {args.out} ({args.width} by {height} pixels)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
