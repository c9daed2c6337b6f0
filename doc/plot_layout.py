# Core layout picture
"""Draw the core's GDS as a small PNG for the README.

Run from the project root after make layout:
    python3 doc/plot_layout.py build/layout/satlo_core.gds doc/satlo_core_layout.png
"""
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# layers shown, bottom to top, with fill colours
SHOWN = [
    ((64, 20), 0x90c090, "nwell"),
    ((65, 20), 0x40a040, "diff"),
    ((66, 20), 0xd04040, "poly"),
    ((68, 20), 0x4060ff, "met1"),
    ((69, 20), 0xa040ff, "met2"),
    ((70, 20), 0x20c0c0, "met3"),
    ((89, 44), 0xffa020, "capm"),
    ((71, 20), 0xc0c020, "met4"),
    ((72, 20), 0x808080, "met5"),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=560)
    args = parser.parse_args()
    if not os.path.exists(args.gds):
        sys.exit("plot_layout: no GDS at %s (run make layout)" % args.gds)

    print("drawing %s" % args.gds)
    layout = db.Layout()
    layout.read(args.gds)
    cell = layout.top_cell()
    box = cell.dbbox()
    height = int(args.width * box.height() / box.width())

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.show_layout(layout, False)
    view.active_cellview().cell = cell
    for (number, datatype), colour, name in SHOWN:
        props = lay.LayerPropertiesNode()
        props.source = "%d/%d" % (number, datatype)
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1 if name != "met5" else 5
        props.name = name
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_box(box.enlarged(2.0, 2.0))
    view.save_image(args.png, args.width, height)
    print("wrote %s, %d x %d px, core %.1f x %.1f um (%.0f um2)" % (
        args.png, args.width, height, box.width(), box.height(), box.width() * box.height()))


if __name__ == "__main__":
    main()
