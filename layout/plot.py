"""Writes a PNG of a built GDS with the kit's layer colours: python3 layout/plot.py GDS PNG."""

import os
import sys
from pathlib import Path

import klayout.lay as lay


def main(gds, png, pixels=900):
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise SystemExit("plot: PDK_ROOT is not set")
    if not Path(gds).exists():
        raise SystemExit(f"plot: {gds} is missing")
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(f"{kit}/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, pixels, pixels)
    size = Path(png).stat().st_size
    print(f"plot: wrote {png}, {size // 1024} kB")
    return 0 if size < 200 * 1024 else 1


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3]))
