# Core layout picture
#
# Run by "make png", which writes doc/ducaz_core_layout.png from the built
# GDS with KLayout in batch ($PYTHON_EXE has the klayout module).

import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(gds, png, width=560):
    layout = db.Layout()
    layout.read(gds)
    box = layout.top_cell().dbbox()
    height = round(width * box.height() / box.width())

    # Draw with the kit's layer colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, 0)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
    view.max_hier()
    view.zoom_box(box.enlarged(2, 2))
    view.save_image(png, width, height)
    print(f"wrote {png}, {width} x {height} pixels, {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: snapshot.py GDS PNG [WIDTH]")
    main(sys.argv[1], sys.argv[2], *(int(value) for value in sys.argv[3:]))
