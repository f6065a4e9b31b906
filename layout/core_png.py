# Makes doc/core_layout.png from build/gds/core.gds (make core-png); the GDS itself is never committed.
import argparse
import os

import klayout.db as db
import klayout.lay as lay

parser = argparse.ArgumentParser()
parser.add_argument("--gds", default="build/gds/core.gds")
parser.add_argument("--out", default="doc/core_layout.png")
parser.add_argument("--width", type=int, default=800)
parser.add_argument("--box", type=float, nargs=4, metavar=("X0", "Y0", "X1", "Y1"), help="a window in um")
args = parser.parse_args()

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(args.gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()

box = db.DBox(*args.box) if args.box else view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
height = round(args.width * box.height() / box.width())
view.save_image_with_options(args.out, args.width, height, 0, 0, 0, box, False)
print(f"{args.out}: {args.width} x {height} px of {box.width():.1f} x {box.height():.1f} um")
