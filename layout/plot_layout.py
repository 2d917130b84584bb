# Array layout picture

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# Layers shown, bottom first: name, GDS layer and datatype, fill, frame, stipple
LAYERS = [
    ("NWell", 31, 0, 0xE0E0E0, 0xA0A0A0, 1),
    ("Activ", 1, 0, 0x30B030, 0x208020, 1),
    ("GatPoly", 5, 0, 0xD02020, 0xA01010, 1),
    ("Metal1", 8, 0, 0x3060E0, 0x2040C0, 2),
    ("Metal2", 10, 0, 0xC060E0, 0x9040B0, 2),
    ("Metal3", 30, 0, 0xE0A020, 0xB07010, 2),
    ("Metal4", 50, 0, 0x20C0C0, 0x109090, 2),
    ("TopMetal1", 126, 0, 0xF0D000, 0xB09000, 3),
    ("TopMetal2", 134, 0, 0xFF7070, 0xC04040, 3),
]


def main():
    parser = argparse.ArgumentParser(description="Write a PNG of the array layout")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1400)
    parser.add_argument("--height", type=int, default=1000)
    args = parser.parse_args()

    # Load the layout
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "4")
    view.load_layout(args.gds, True)
    layout = view.cellview(0).layout()
    if layout.top_cell() is None:
        sys.exit(f"{args.gds}: no top cell")

    # Show the chosen layers only
    view.clear_layers()
    for name, layer, datatype, fill, frame, stipple in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = fill
        props.frame_color = frame
        props.dither_pattern = stipple
        props.transparent = True
        view.insert_layer(view.end_layers(), props)

    # Show every level of the hierarchy
    view.max_hier()
    view.zoom_fit()

    # Save the picture
    print(f"writing {args.png} ({args.width} x {args.height}) from {args.gds}")
    view.save_image(args.png, args.width, args.height)


if __name__ == "__main__":
    main()
