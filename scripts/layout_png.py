#!/usr/bin/env python3
"""Layout picture of the drawn pump and buffer."""

import argparse
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

# kit layer, purpose, colour, stipple, label
LAYERS = [
    (64, 20, 0x74b816, 3, "nwell"),
    (65, 20, 0x2f9e44, 2, "diff"),
    (65, 44, 0x5c940d, 2, "tap"),
    (66, 20, 0xe8590c, 0, "poly"),
    (67, 20, 0x868e96, 5, "li1"),
    (68, 20, 0x1971c2, 9, "met1"),
    (69, 20, 0xae3ec9, 0, "met2"),
    (70, 20, 0xf08c00, 0, "met3"),
    (71, 20, 0x0c8599, 4, "met4"),
    (89, 44, 0xe03131, 1, "capm"),
]


def scale_length(width_um):
    """Pick a round scale bar near a fifth of the picture."""
    for step in (1, 2, 5, 10, 20, 50, 100, 200, 500):
        if step >= width_um / 5:
            return step
    return 1000


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/layout/cpbuf.gds")
    parser.add_argument("png", nargs="?", default="doc/cpbuf_layout.png")
    parser.add_argument("--width", type=int, default=1000)
    args = parser.parse_args()

    gds = pathlib.Path(args.gds)
    if not gds.is_file():
        sys.exit(f"layout_png: {gds} is missing, build the layout first")

    # load and colour the main layers
    print(f"layout_png: reading {gds}")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.clear_layers()
    for layer, purpose, colour, stipple, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{purpose}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()

    # add a scale bar under the cell
    box = view.active_cellview().cell.dbbox()
    length = scale_length(box.width())
    y = box.bottom - 0.04 * box.height()
    ruler = lay.Annotation()
    ruler.p1 = db.DPoint(box.left, y)
    ruler.p2 = db.DPoint(box.left + length, y)
    ruler.fmt = f"{length} um"
    ruler.style = lay.Annotation.StyleRuler
    view.insert_annotation(ruler)
    frame = box.enlarged(0.03 * box.width(), 0.08 * box.height())
    view.zoom_box(frame)

    # render small
    height = max(200, int(args.width * frame.height() / frame.width()))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    out = pathlib.Path(args.png)
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(out), args.width, height, 1, 2, 0, db.DBox(), False)
    print(f"layout_png: wrote {out} ({out.stat().st_size // 1024} kB, "
          f"{box.width():.1f} x {box.height():.1f} um)")


if __name__ == "__main__":
    main()
