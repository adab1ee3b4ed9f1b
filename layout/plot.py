"""Gatsen core layout picture"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH_PX = 1400


def main(gds, png):
    # Load the GDS with the kit's layer colours
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    # Size the picture to the cell's aspect ratio
    box = view.active_cellview().cell.dbbox()
    height_px = max(1, round(WIDTH_PX * box.height() / box.width()))
    view.zoom_box(box.enlarged(2.0, 2.0))
    print(f"writing {png}: {box.width():.1f} x {box.height():.1f} um, {WIDTH_PX} x {height_px} px")
    view.save_image(png, WIDTH_PX, height_px)


if __name__ == "__main__":
    main(*sys.argv[1:3])
