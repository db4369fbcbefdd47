"""Picture of the drawn detector, in the kit's layer colours.

    python3 layout/plot.py build/layout/sspd.gds doc/plots/layout.png
"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
# layers shown: wells, diffusion, poly, li, met1, met2, met3, resistor implant
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (86, 20), (125, 44)}
WIDTH = 700     # pixels across; the height follows the block's aspect


def plot(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "0.6")
    view.load_layout(str(gds), str(PROPERTIES), True)
    # hide what the picture does not need
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN or node.source_datatype == 5
        view.set_layer_properties(layer, node)
        layer.next()
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = int(WIDTH * box.height() / box.width())
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), WIDTH, height, 1, 1, 0, db.DBox(), False)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py LAYOUT.gds OUTPUT.png")
    plot(sys.argv[1], sys.argv[2])
