import os
import sys

import klayout.lay as lay

# Generates doc/lna_core_layout.png from build/gds/lna_core.gds (make doc/lna_core_layout.png)
# LAYERS: (layer, datatype, colour, dither), bottom up
STYLE = [
    (31, 0, "#c8c8c8", 1), (1, 0, "#30b030", 0), (5, 0, "#d02020", 0), (128, 0, "#d02020", 0), (8, 0, "#2050d0", 5),
    (10, 0, "#a050d0", 6), (30, 0, "#d09020", 7), (50, 0, "#20a0a0", 8), (67, 0, "#808080", 9),
    (36, 0, "#e0b000", 2), (126, 0, "#e06000", 10), (134, 0, "#20a040", 11),
]


def main(gds, png, width=900, limit=200_000):
    if not os.path.exists(gds):
        raise SystemExit(f"no layout at {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, False)
    view.clear_layers()
    for layer, datatype, colour, dither in STYLE:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = node.frame_color = int(colour[1:], 16)
        node.dither_pattern = dither
        node.transparent = True
        view.insert_layer(view.end_layers(), node)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
    height = round(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
    size = os.path.getsize(png)
    if size > limit:
        raise SystemExit(f"{png} is {size} bytes, over {limit}")
    print(f"{png}: {width} x {height} px, {size} bytes")


if __name__ == "__main__":
    main(*(sys.argv[1:3] if len(sys.argv) >= 3 else ("build/gds/lna_core.gds", "doc/lna_core_layout.png")))
