"""Write a PNG of the core's GDS with the kit's layer colours."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH = 520
HEIGHT = 760


def main(arguments):
    if len(arguments) != 2:
        print("usage: plot_layout.py CORE.gds OUTPUT.png", file=sys.stderr)
        return 2
    source, target = map(Path, arguments)
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    for path in (source, properties):
        if not path.is_file():
            print(f"error: {path}: no such file", file=sys.stderr)
            return 1

    view = lay.LayoutView()
    view.load_layout(str(source), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()

    # labels and the fill of the huge implant and well layers hide the devices
    hidden = {(14, 0), (7, 0), (31, 0), (1, 0), (189, 0), (189, 4)}
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        if (node.source_layer, node.source_datatype) in hidden or node.source_datatype == 25:
            node.visible = False
        iterator.next()

    partial = target.with_name(target.name + ".partial")
    view.save_image(str(partial), WIDTH, HEIGHT)
    partial.replace(target)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
