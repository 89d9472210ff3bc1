"""Generates doc/sakmix_core_layout.png from the built GDS (make layout first).

Usage: $PYTHON_EXE doc/layout_png.py [GDS] [PNG] [--window x1,y1,x2,y2] [--width PIXELS]
"""

import argparse

import klayout.db as db
import klayout.lay as lay

# layer, datatype, fill colour, outline colour, stipple index (1 is solid, 0 hollow)
STYLES = [
    ((1, 0), 0x3c8c3c, 0x2e6b2e, 1),     # Activ
    ((31, 0), 0xb8b8b8, 0x808080, 5),    # NWell
    ((5, 0), 0xc83232, 0x8c1e1e, 1),     # GatPoly
    ((128, 0), 0xe07020, 0xa04a10, 1),   # PolyRes
    ((8, 0), 0x3c64c8, 0x28468c, 5),     # Metal1
    ((10, 0), 0x8a4bc8, 0x5e3290, 5),    # Metal2
    ((30, 0), 0x2aa6a6, 0x1c7070, 5),    # Metal3
    ((50, 0), 0xc8a02a, 0x8c701c, 5),    # Metal4
    ((67, 0), 0x909090, 0x505050, 9),    # Metal5, the bottom plates
    ((36, 0), 0xd04090, 0x902a64, 0),    # MIM
    ((126, 0), 0xe8c070, 0xa08040, 13),  # TopMetal1, the top plates
]


def render(gds, png, window=None, width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    view.clear_layers()
    for (layer, datatype), fill, frame, stipple in STYLES:
        if layout.find_layer(layer, datatype) is None:
            continue
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.fill_color, node.frame_color, node.dither_pattern = fill, frame, stipple
        node.transparent = stipple != 1
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    box = db.DBox(*window) if window else layout.top_cell().dbbox().enlarged(2, 2)
    view.zoom_box(box)
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(png, width, height)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", nargs="?", default="build/layout/sakmix_core.gds")
    parser.add_argument("png", nargs="?", default="doc/sakmix_core_layout.png")
    parser.add_argument("--window", help="x1,y1,x2,y2 in um")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()
    window = [float(value) for value in args.window.split(",")] if args.window else None
    render(args.gds, args.png, window, args.width)


if __name__ == "__main__":
    main()
