"""Render a GDS to a small PNG with the kit's layer colours (KLayout, headless).

    $PYTHON_EXE layout/render_png.py build/layout/forcel_pole.gds doc/forcel_pole_layout.png

Written by `make layout`; the PNG is committed as the datasheet's picture of the pole.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(gds: str, png: str, width: int = 480) -> int:
    view = lay.LayoutView()
    view.load_layout(gds, True)
    lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    cell = view.active_cellview().cell
    box = cell.dbbox()
    height = max(200, int(width * box.height() / max(box.width(), 1e-9)))
    view.save_image(png, width, height)
    print(f"{png}: {width} x {height} px of {box.width():.1f} x {box.height():.1f} um")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2]))
