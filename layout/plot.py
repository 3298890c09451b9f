"""Write a PNG of the drawn core from its GDS (run with $PYTHON_EXE)."""

import argparse

import klayout.db as db
import klayout.lay as lay

# GDS layer, fill colour, frame colour, dither pattern
LAYERS = [
    ((64, 20), 0x40a040, 0x207020, 1),   # nwell
    ((64, 18), 0x806040, 0x604020, 1),   # deep nwell
    ((65, 20), 0x30c030, 0x108010, 0),   # diffusion
    ((65, 44), 0xc0c030, 0x808010, 0),   # tap
    ((66, 20), 0xd03030, 0x901010, 0),   # poly
    ((67, 20), 0xa050d0, 0x703090, 2),   # local interconnect
    ((68, 20), 0x3060f0, 0x1030b0, 2),   # metal 1
    ((69, 20), 0xe060e0, 0xa030a0, 3),   # metal 2
    ((70, 20), 0x20c0c0, 0x108080, 3),   # metal 3
    ((71, 20), 0xf0a020, 0xb07010, 5),   # metal 4
    ((72, 20), 0xa0a0a0, 0x606060, 5),   # metal 5
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(args.gds, True)
    layout = view.cellview(index).layout()
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), fill, frame, dither in LAYERS:
        if layout.find_layer(layer, datatype) is None:
            continue
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = fill
        props.frame_color = frame
        props.dither_pattern = dither
        props.transparent = True
        view.insert_layer(view.end_layers(), props)

    top = view.cellview(index).cell
    box = top.dbbox()
    height = int(args.width * box.height() / box.width())
    view.zoom_box(box.enlarged(2.0, 2.0))
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
