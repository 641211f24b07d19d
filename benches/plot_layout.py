#!/usr/bin/env python3
# Layout picture from a GDS
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH = 800
MARGIN = 0.04
TITLE_SHARE = 0.05

# Drawn layers, bottom up: GDS layer, datatype, name, colour, KLayout fill pattern
LAYERS = (
    (31, 0, "NWell", 0xb0b0b0, 3),
    (1, 0, "Activ", 0x2ca02c, 5),
    (5, 0, "GatPoly", 0xd62728, 0),
    (128, 0, "PolyRes", 0xe377c2, 0),
    (8, 0, "Metal1", 0x1f77b4, 9),
    (10, 0, "Metal2", 0xff7f0e, 5),
    (30, 0, "Metal3", 0x9467bd, 9),
    (50, 0, "Metal4", 0x17becf, 5),
    (36, 0, "MIM", 0x8c564b, 13),
)
TITLE = (255, 0, "title", 0x000000, 0)


def image_height(box, width=WIDTH):
    """Pixel height that keeps the drawing's aspect ratio at the given width."""
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise ValueError("the layout has no area")
    return max(1, round(width * box.height() / box.width()))


def drawn_box(layout, top):
    """Bounding box of the listed layers in the top cell, in um."""
    box = db.DBox()
    for number, datatype, *_ in LAYERS:
        index = layout.find_layer(number, datatype)
        if index is not None:
            box += top.dbbox_per_layer(index)
    if box.empty():
        raise ValueError("none of the plotted layers holds a shape")
    return box


def add_title(layout, top, box, text):
    """The title as polygons on a layer of its own, above the drawing."""
    height = TITLE_SHARE * max(box.width(), box.height())
    glyphs = db.TextGenerator.default_generator().text(text, layout.dbu, height / 1.0)
    glyphs.merge()
    placed = glyphs.moved(db.DVector(box.left, box.top + 0.5 * height).to_itype(layout.dbu))
    top.shapes(layout.layer(*TITLE[:2])).insert(placed)
    return box + placed.bbox().to_dtype(layout.dbu)


def plot(gds, png, title):
    layout = db.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{gds} has {len(tops)} top cells, one needed")
    top = tops[0]
    drawn = drawn_box(layout, top)
    box = add_title(layout, top, drawn, f"{title}: {top.name}, {drawn.width():.1f} x {drawn.height():.1f} um")
    box = box.enlarged(MARGIN * box.width(), MARGIN * box.height())

    # set up a view with the listed layers only
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.show_layout(layout, False)
    view.clear_layers()
    for number, datatype, name, colour, pattern in LAYERS + (TITLE,):
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@1"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = pattern
        view.insert_layer(view.end_layers(), node)
    view.max_hier()

    # write the picture
    view.save_image_with_options(str(png), WIDTH, image_height(box), 0, 0, 0, box, False)
    print(f"wrote {png} ({WIDTH} px wide) from {gds}, cell {top.name}", file=sys.stderr)


def main(argv):
    if len(argv) != 3:
        print("usage: plot_layout.py LAYOUT.gds OUT.png", file=sys.stderr)
        return 2
    gds, png = Path(argv[1]), Path(argv[2])
    if not gds.is_file():
        print(f"plot_layout.py: missing {gds}", file=sys.stderr)
        return 1
    try:
        plot(gds, png, Path(__file__).name)
    except (ValueError, RuntimeError) as error:
        print(f"plot_layout.py: {gds}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
