"""Render a drawn cell from its GDS to a PNG."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

SHOWN_LAYERS = {
    (1, 0),    # Activ
    (5, 0),    # GatPoly
    (8, 0),    # Metal1
    (10, 0),   # Metal2
    (30, 0),   # Metal3
    (50, 0),   # Metal4
    (31, 0),   # NWell
    (14, 0),   # pSD
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1000)
    parser.add_argument("--layers", default=os.path.join(
        os.environ.get("PDK_ROOT", "/opt/pdk"),
        "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    args = parser.parse_args()

    # Check the inputs
    if not os.path.isfile(args.gds):
        sys.exit(f"layout_png: no GDS at {args.gds}; run make layout first")
    if not os.path.isfile(args.layers):
        sys.exit(f"layout_png: no layer properties at {args.layers}")
    print(f"layout_png: reading {args.gds}")

    # Load the layout and keep the main layers
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(args.gds, True)
    view.load_layer_props(args.layers)
    view.max_hier()
    shown = 0
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        keep = (node.source_layer, node.source_datatype) in SHOWN_LAYERS
        node.visible = keep
        shown += keep
        layer.next()
    if shown == 0:
        sys.exit("layout_png: none of the shown layers is in the layer properties")
    view.zoom_fit()

    # Size the picture to the cell's aspect ratio
    box = view.active_cellview().cell.dbbox()
    if box.empty():
        sys.exit(f"layout_png: the top cell of {args.gds} is empty")
    height = max(100, round(args.width * box.height() / box.width()))
    view.save_image(args.png, args.width, height)
    print(f"layout_png: wrote {args.png} ({args.width} x {height}, "
          f"{box.width():.1f} um x {box.height():.1f} um, "
          f"{os.path.getsize(args.png) // 1024} kB)")


if __name__ == "__main__":
    main()
