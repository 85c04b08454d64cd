#!/usr/bin/env python3
"""Pictures of the drawn blocks for the datasheet."""

import os
import sys

import klayout.lay as lay

PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def picture(gds, png, width=640):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = max(160, int(width * box.height() / box.width()))
    view.save_image(png, width, height)


def main(arguments):
    if len(arguments) < 2:
        print("usage: plot_layout.py GDS_FOLDER PNG_FOLDER [CELL ...]", file=sys.stderr)
        return 2
    source, target = arguments[0], arguments[1]
    names = arguments[2:] or sorted(name[:-4] for name in os.listdir(source) if name.endswith(".gds"))
    if not names:
        print(f"plot_layout: no GDS in {source}", file=sys.stderr)
        return 1
    os.makedirs(target, exist_ok=True)
    for name in names:
        png = os.path.join(target, f"layout_{name}.png")
        picture(os.path.join(source, name + ".gds"), png)
        print(f"plot_layout: {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
