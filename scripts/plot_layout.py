"""Draws a GDS cell to a PNG with the kit's layer colours (doc/cmp_array.png comes from here)."""
import argparse
import os

import klayout.db as db
import klayout.lay as lay

parser = argparse.ArgumentParser()
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("--width", type=int, default=1200)
parser.add_argument("--box", type=float, nargs=4, metavar=("X1", "Y1", "X2", "Y2"), help="window in um")
parser.add_argument("--hide", default="", help="layer names to leave out, comma separated")
arguments = parser.parse_args()

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(arguments.gds)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()

hidden = {name for name in arguments.hide.split(",") if name}
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    if any(node.name.startswith(name) for name in hidden):
        node.visible = False
    layers.next()

layout = view.cellview(0).layout()
top = layout.top_cell()
box = db.DBox(*arguments.box) if arguments.box else top.dbbox()
view.zoom_box(box)
height = int(arguments.width * box.height() / box.width())
view.save_image(arguments.png, arguments.width, height)
