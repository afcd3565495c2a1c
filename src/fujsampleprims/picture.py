"""Picture of a cell's layout for the design report, drawn from its GDS."""

import argparse
import os
import struct
import sys
import zlib
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"
WIDTH = 900
# blank border around the cell, as a fraction of its larger side
MARGIN = 0.02

# drawing layers from bottom to top, with their fill colours
LAYERS = [
    ("nwell", (64, 20), 0x9ccf9c),
    ("diff", (65, 20), 0x1f9e3a),
    ("tap", (65, 44), 0x8a4fc2),
    ("poly", (66, 20), 0xd7302b),
    ("li", (67, 20), 0x9a6b32),
    ("met1", (68, 20), 0x2a5fd0),
    ("met2", (69, 20), 0xe07b10),
    ("met3", (70, 20), 0x12a4a8),
    ("capm", (89, 44), 0xc4258a),
    ("met4", (71, 20), 0x5a5a5a),
]
LABELS = [(68, 5), (69, 5), (70, 5), (71, 5)]
LABEL_COLOUR = 0x000000

# The fills use KLayout's checkerboard stipple, rendered at twice the resolution and averaged down.
# Every filled pixel then shows each layer at half strength, which reads as a translucent fill.
OVERSAMPLING = 2
CHECKERBOARD = 2
HOLLOW = 1


class PictureError(Exception):
    pass


def top_cell(path):
    """Name and bounding box in um of the GDS's one top cell."""
    path = Path(path)
    if not path.is_file():
        raise PictureError(f"{path} not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise PictureError(f"cannot read {path} as GDS: {error}") from None
    tops = layout.top_cells()
    if not tops:
        raise PictureError(f"{path} has no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise PictureError(f"{path} has {len(tops)} top cells ({names}), a picture takes exactly one")
    top = tops[0]

    indexes = [layout.find_layer(*number) for _, number, _ in LAYERS]
    if not any(index is not None and not top.begin_shapes_rec(index).at_end() for index in indexes):
        raise PictureError(f"cell {top.name} in {path} has no shapes on the drawn layers")
    return top.name, top.dbbox()


def _layer(source, colour, fill):
    properties = lay.LayerProperties()
    properties.source = source
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = CHECKERBOARD if fill else HOLLOW
    properties.transparent = True
    return properties


def render(gds, box, width):
    """The top cell with its whole hierarchy, as PNG data and the picture's height."""
    view = lay.LayoutView()
    settings = {
        "background-color": "#ffffff",
        "grid-visible": "false",
        "cell-box-visible": "false",
        "text-visible": "true",
        "text-lazy-rendering": "false",
        "text-color": f"#{LABEL_COLOUR:06x}",
        # a plain stroke font, which scales with the picture unlike the default bitmap font
        "text-font": "2",
        "apply-text-trans": "true",
    }
    margin = MARGIN * max(box.width(), box.height())
    frame = box.enlarged(margin, margin)
    # labels written without a size take one that scales with the cell, to stay legible in big cells
    settings["default-text-size"] = f"{max(box.width(), box.height()) / 40:.3f}"
    for key, value in settings.items():
        view.set_config(key, value)

    # The view reads the file again on its own. A Layout handed to show_layout is owned by the view and
    # destroyed with it, which left our cell objects dead.
    view.load_layout(str(gds), True)
    view.clear_layers()
    for _, (layer, datatype), colour in LAYERS:
        view.insert_layer(view.end_layers(), _layer(f"{layer}/{datatype}@1", colour, True))
    for layer, datatype in LABELS:
        view.insert_layer(view.end_layers(), _layer(f"{layer}/{datatype}@1", LABEL_COLOUR, False))
    view.max_hier()

    # the stipple stays at one virtual pixel (resolution 1) and the frames at one output pixel
    height = max(1, round(width * frame.height() / frame.width()))
    pixels = view.get_pixels_with_options(width, height, OVERSAMPLING, OVERSAMPLING, 1, frame)
    return pixels.to_png_data(), height


def with_comment(png, text):
    """PNG data with a tEXt chunk (key Comment) placed after the header chunk."""
    if not png.startswith(PNG_SIGNATURE) or png[12:16] != b"IHDR":
        raise PictureError("KLayout did not produce a PNG image")
    header_end = 8 + 12 + struct.unpack(">I", png[8:12])[0]
    body = b"tEXt" + b"Comment\0" + text.encode("latin-1", "replace")
    chunk = struct.pack(">I", len(body) - 4) + body + struct.pack(">I", zlib.crc32(body))
    return png[:header_end] + chunk + png[header_end:]


def write_atomic(path, data):
    """Write through a temporary file beside path, so that a failed run leaves no partial picture."""
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f"{path.name}.partial")
    try:
        temporary.write_bytes(data)
        os.replace(temporary, path)
    finally:
        temporary.unlink(missing_ok=True)


def picture(gds, out, width=WIDTH):
    gds, out = Path(gds), Path(out)
    name, box = top_cell(gds)
    try:
        png, height = render(gds, box, width)
    except RuntimeError as error:
        raise PictureError(f"KLayout could not draw {gds}: {error}") from None
    png = with_comment(png, f"Generated by fujsampleprims.picture from {gds.name}")
    try:
        write_atomic(out, png)
    except OSError as error:
        raise PictureError(f"cannot write {out}: {error}") from None
    return name, box, height


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fujsampleprims.picture")
    parser.add_argument("gds", help="GDS with exactly one top cell")
    parser.add_argument("--out", required=True, help="PNG to write")
    parser.add_argument("--width", type=int, default=WIDTH, help=f"picture width in pixels (default {WIDTH})")
    args = parser.parse_args(argv)
    if not 16 <= args.width <= 20000:
        parser.error("--width must be between 16 and 20000 pixels")

    try:
        name, box, height = picture(args.gds, args.out, args.width)
    except PictureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{args.out}: {args.width} x {height} pixels, cell {name}, {box.width():.3f} x {box.height():.3f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
