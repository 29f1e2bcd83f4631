"""Draw the ct_drivers GDS as a small PNG for the documentation (needs the klayout module)."""

import argparse
import os
import struct
import sys
import zlib
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH = 1000
HEIGHT = 520

# drawn layers shown, by GDS layer/datatype; everything else is hidden
SHOWN = {(31, 0), (1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0)}


def add_text_chunk(path, key, text):
    """Insert a PNG tEXt chunk after IHDR."""
    data = Path(path).read_bytes()
    body = key.encode("latin-1") + b"\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    ihdr_end = 8 + 4 + 4 + 13 + 4
    Path(path).write_bytes(data[:ihdr_end] + chunk + data[ihdr_end:])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("png")
    args = parser.parse_args(argv)
    if not Path(args.gds).is_file():
        print(f"png: no GDS at {args.gds}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    lyp = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if lyp.is_file():
        view.load_layer_props(str(lyp))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    for layer in view.each_layer():
        shown = (layer.source_layer, layer.source_datatype) in SHOWN
        layer.visible = shown
        if shown:
            layer.dither_pattern = 5 if layer.source_layer in (30, 50, 67) else layer.dither_pattern
    view.zoom_fit()
    view.save_image(args.png, WIDTH, HEIGHT)
    add_text_chunk(args.png, "Comment", f"Drawn by layout/png.py from {args.gds} (layout, not extracted)")
    print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
