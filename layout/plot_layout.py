import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent

# LAYERS
# layer, datatype, colour, KLayout dither pattern (1 hollow, 2 dotted, 5 and 9 hatched)
SHOWN = [
    (31, 0, 0xb0b0b0, 1),   # NWell
    (1, 0, 0x00a000, 2),    # Activ
    (128, 0, 0xc06000, 2),  # PolyRes
    (5, 0, 0xd00000, 2),    # GatPoly
    (8, 0, 0x0050ff, 5),    # Metal1
    (10, 0, 0xc000c0, 9),   # Metal2
    (30, 0, 0x00a0a0, 9),   # Metal3
    (50, 0, 0xe0a000, 5),   # Metal4
    (67, 0, 0x806000, 1),   # Metal5
    (36, 0, 0x606060, 2),   # MIM
    (126, 0, 0x202020, 1),  # TopMetal1
]


def main():
    gds = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "gds" / "preamp.gds")
    png = Path(sys.argv[2] if len(sys.argv) > 2 else ROOT / "doc" / "plots" / "preamp_layout.png")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    index = view.load_layout(str(gds), False)
    view.clear_layers()
    for layer, datatype, colour, pattern in SHOWN + [(number, 2, 0x000000, 1) for number in (30, 126)]:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = pattern
        node.width = 1
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), 1200, 1200, 0, 0, 0, view.box(), False)


if __name__ == "__main__":
    main()
