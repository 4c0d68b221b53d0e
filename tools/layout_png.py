# ------------------------------------------------------------------------------
# layout_png.py  Small PNG of a drawn cell
# ------------------------------------------------------------------------------

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# Drawing layers shown, as GDS layer and datatype. Implants, markers and
# labels are left out to keep the picture readable.
SHOWN = {
    (64, 20), (65, 20), (65, 44), (66, 20), (67, 20),
    (68, 20), (69, 20), (70, 20), (71, 20), (89, 44),
}


def render(gds, cell, png, width, height):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if os.path.exists(layers):
        view.load_layer_props(layers)
    layout = view.cellview(0).layout()
    top = layout.cell(cell)
    if top is None:
        raise SystemExit(f"layout_png: no cell {cell} in {gds}")
    view.select_cell(top.cell_index(), 0)
    view.max_hier()

    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        visible = info is not None and (info.layer, info.datatype) in SHOWN
        if node.visible != visible:
            node.visible = visible
            view.set_layer_properties(iterator, node)
        iterator.next()

    view.zoom_fit()
    view.save_image(png, width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a PNG of one cell of a GDS file")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=700)
    args = parser.parse_args(argv)
    if not os.path.exists(args.gds):
        raise SystemExit(f"layout_png: {args.gds} does not exist")
    render(args.gds, args.cell, args.png, args.width, args.height)
    if not os.path.exists(args.png) or os.path.getsize(args.png) == 0:
        raise SystemExit(f"layout_png: {args.png} was not written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
