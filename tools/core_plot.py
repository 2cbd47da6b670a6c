# ---------------------------------------------------------------------------
# core_plot.py        picture of the drawn core layout
# ---------------------------------------------------------------------------
import argparse

import klayout.db as db
import klayout.lay as lay

parser = argparse.ArgumentParser()
parser.add_argument("gds", nargs="?", default="build/layout/core.gds")
parser.add_argument("png", nargs="?", default="doc/img/core_layout.png")
parser.add_argument("--cell", default="core")
parser.add_argument("--window", type=float, nargs=4, metavar=("X1", "Y1", "X2", "Y2"))
parser.add_argument("--size", type=int, default=700)
args = parser.parse_args()

# sky130 drawing layers and colours
LAYERS = [
    ("nwell", 64, 20, 0x9090ff, 0),
    ("diff", 65, 20, 0x40c040, 0),
    ("tap", 65, 44, 0x208020, 0),
    ("poly", 66, 20, 0xd03030, 0),
    ("li", 67, 20, 0xa0a0a0, 0),
    ("met1", 68, 20, 0x3050f0, 0),
    ("met2", 69, 20, 0xe080e0, 0),
    ("met3", 70, 20, 0x40d0d0, 0),
    ("met4", 71, 20, 0xe0a020, 0),
    ("via1", 68, 44, 0x000000, 0),
    ("via2", 69, 44, 0x600060, 0),
]

view = lay.LayoutView()
index = view.load_layout(args.gds)
layout = view.cellview(index).layout()
view.select_cell(layout.cell(args.cell).cell_index(), index)
for name, layer, datatype, colour, _ in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 5 if name in ("nwell", "met3", "met4") else 0
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
if args.window:
    x1, y1, x2, y2 = args.window
    view.zoom_box(db.DBox(x1, y1, x2, y2))
else:
    view.zoom_fit()
view.save_image(args.png, args.size, args.size)
print(f"wrote {args.png}")
