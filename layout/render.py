"""Renders a GDS to a PNG with the kit's layer colours (make layout-png)."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1000)
    parser.add_argument("--height", type=int, default=1000)
    args = parser.parse_args(argv)
    props = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not Path(args.gds).is_file():
        print(f"render: no file {args.gds}", file=sys.stderr)
        return 1
    if not props.is_file():
        print(f"render: no layer properties at {props}", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(args.gds, 0)
    view.load_layer_props(str(props))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.save_image(args.png, args.width, args.height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
