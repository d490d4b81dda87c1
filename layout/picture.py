#!/usr/bin/env python3
import os
import struct
import sys
import zlib

import klayout.db as db
import klayout.lay as lay

WIDTH = 1200
HEIGHT = 720
LIMIT_BYTES = 100_000
SOURCE = "layout/picture.py"


def text_chunk(key, value):
    data = key.encode("latin-1") + b"\0" + value.encode("latin-1")
    return struct.pack(">I", len(data)) + b"tEXt" + data + struct.pack(">I", zlib.crc32(b"tEXt" + data))


def with_text(png, pairs):
    # PNG signature, then IHDR (13 bytes of data), then the text before the image data
    header_end = 8 + 4 + 4 + 13 + 4
    if png[12:16] != b"IHDR":
        sys.exit("picture: KLayout wrote no PNG header")
    return png[:header_end] + b"".join(text_chunk(key, value) for key, value in pairs) + png[header_end:]


def main():
    gds, png = sys.argv[1], sys.argv[2]
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    # plain fills without anti-aliasing keep the file small
    view.set_config("no-stipple", "true")
    pixels = view.get_pixels_with_options(WIDTH, HEIGHT, 0, 1, 0.0, db.DBox())
    data = with_text(pixels.to_png_data(), [("Software", SOURCE), ("Source", os.path.basename(gds))])
    if len(data) > LIMIT_BYTES:
        sys.exit(f"picture: {len(data)} bytes, more than {LIMIT_BYTES}")
    with open(png, "wb") as out:
        out.write(data)
    print(f"picture: {png}, {len(data)} bytes")


if __name__ == "__main__":
    main()
