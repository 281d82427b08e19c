#!/usr/bin/env python3
"""PNG of a GDS top cell with the kit's layer colours.

    python3 scripts/plot_layout.py CELL.gds OUTPUT.png

Needs the klayout Python module (the PYTHON_EXE of the machine has it).
"""

import os
import sys

import klayout.lay as lay

WIDTH = 900


def main(arguments):
    if len(arguments) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    source, output = arguments
    if not os.path.isfile(source):
        print(f"plot_layout: {source}: no such file", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(source, True)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout",
                              "tech", "sky130A.lyp")
    if os.path.isfile(properties):
        view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = max(200, int(WIDTH * box.height() / max(box.width(), 1e-9)))
    view.save_image(output, WIDTH, height)
    print(f"plot_layout: wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
