"""Draw a GDS to a small PNG with the kit's layer colours.

    python layout/plot.py CELL.gds OUT.png
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    gds, png = argv[1], argv[2]
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    for path in (gds, lyp):
        if not os.path.isfile(path):
            print(f"error: {path} not found", file=sys.stderr)
            return 1
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.bbox().to_dtype(view.active_cellview().layout().dbu)
    width = 900
    height = max(200, int(width * box.height() / max(box.width(), 1e-9)))
    view.save_image(png, width, height)
    print(f"wrote {png} ({width} x {height}), cell {box.width():.1f} x {box.height():.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
