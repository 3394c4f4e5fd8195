# ------------------------------------------------------------------------------
# layout_png.py  picture of a GDS layout for the documents
# ------------------------------------------------------------------------------
# Usage: $PYTHON_EXE scripts/layout_png.py LAYOUT.gds OUT.png [WIDTH_PX]

import os
import sys

import klayout.db as db
import klayout.lay as lay

# SKY130 GDS layer, datatype, fill colour, frame colour, stipple
LAYERS = [
    (64, 20, 0xd8e8d0, 0x709060, 1, "nwell"),
    (65, 20, 0x40a040, 0x207020, 0, "diff"),
    (65, 44, 0x80c080, 0x207020, 0, "tap"),
    (66, 20, 0xd03030, 0xa01010, 0, "poly"),
    (67, 20, 0xb070d0, 0x804090, 0, "li1"),
    (68, 20, 0x3060e0, 0x1030a0, 0, "met1"),
    (69, 20, 0xe0a020, 0xa07000, 0, "met2"),
    (70, 20, 0x20b0b0, 0x107070, 0, "met3"),
    (89, 44, 0x606060, 0x303030, 0, "capm"),
    (71, 20, 0xe060a0, 0xa02060, 0, "met4"),
    (72, 20, 0xa0a0f0, 0x6060c0, 0, "met5"),
]


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: layout_png.py LAYOUT.gds OUT.png [WIDTH_PX]")
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) == 4 else 480
    if not os.path.isfile(gds):
        sys.exit(f"layout_png: no layout {gds}")

    view = lay.LayoutView()
    view.load_layout(gds, False)
    view.clear_layers()
    for layer, datatype, fill, frame, stipple, name in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.name = name
        properties.fill_color = 0xff000000 | fill
        properties.frame_color = 0xff000000 | frame
        properties.dither_pattern = stipple
        properties.transparent = True
        view.insert_layer(view.end_layers(), properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()

    cell = view.active_cellview().cell
    if cell is None or cell.bbox().empty():
        sys.exit(f"layout_png: {gds} holds no shapes")
    box = cell.dbbox()
    height = int(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(), False)


if __name__ == "__main__":
    main()
