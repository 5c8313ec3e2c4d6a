"""Generates doc/npn_array.png and doc/ota_input.png from the GDS under build/layout."""

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(
    os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"
)


def snapshot(gds, png, width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(png, width, height)


def main(argv):
    cells = argv[1:] or ["npn_array", "ota_input"]
    for cell in cells:
        gds = os.path.join("build", "layout", f"{cell}.gds")
        if not os.path.isfile(gds):
            sys.exit(f"{gds} is missing; run make layout first")
        snapshot(gds, os.path.join("doc", f"{cell}.png"))
        print(f"wrote doc/{cell}.png")


if __name__ == "__main__":
    main(sys.argv)
