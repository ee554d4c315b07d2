"""Draw the summer's GDS to a small PNG with the kit's layer colours."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=520)
    parser.add_argument("--box", type=float, nargs=4, metavar=("X1", "Y1", "X2", "Y2"),
                        help="window in um (default: the whole cell)")
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit(f"no layout at {args.gds}: run make layout first")
    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(layers):
        sys.exit(f"no layer properties at {layers}")

    view = lay.LayoutView()
    view.load_layout(args.gds)
    view.load_layer_props(layers)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")

    layout = view.cellview(0).layout()
    top = layout.top_cell()
    box = top.dbbox()
    if args.box:
        box = db.DBox(*args.box)
    view.zoom_box(box.enlarged(1.0, 1.0))
    height = max(200, int(args.width * box.height() / max(box.width(), 1e-3)))
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
