import argparse
import os
import struct
import zlib

import klayout.lay as lay

SIZE = 900  # pixels on each side


def add_text(path, key, value):
    """Adds a tEXt chunk after the PNG header, so the picture names what made it."""
    data = open(path, "rb").read()
    body = key.encode("latin-1") + b"\0" + value.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    header_end = 8 + 8 + 13 + 4  # signature, then the IHDR chunk
    open(path, "wb").write(data[:header_end] + chunk + data[header_end:])


def main():
    parser = argparse.ArgumentParser(description="Draws a GDS file to a PNG with the kit's layer colours.")
    parser.add_argument("gds")
    parser.add_argument("png")
    arguments = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(arguments.gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(arguments.png, SIZE, SIZE)
    add_text(arguments.png, "Software", "layout/plot_layout.py (make layout-png) from " + arguments.gds)


if __name__ == "__main__":
    main()
