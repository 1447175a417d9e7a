"""Layout picture

Run under the Python that has the klayout module:

    $PYTHON_EXE layout/render.py build/gds/louvik_core.gds doc/layout.png
"""

import os
import struct
import sys
import zlib

import klayout.db as db
import klayout.lay as lay


def add_text(path, key, text):
    """Add a tEXt chunk after the PNG header."""
    data = open(path, "rb").read()
    body = key.encode("latin-1") + b"\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xFFFFFFFF)
    end = 8 + 4 + 4 + 13 + 4
    with open(path, "wb") as handle:
        handle.write(data[:end] + chunk + data[end:])


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: render.py IN.gds OUT.png")
    source, output = arguments
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                              "klayout", "tech", "sg13g2.lyp")

    # Load the layout with the kit's colours
    view = lay.LayoutView()
    view.load_layout(source, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()

    # Write the picture
    view.save_image_with_options(output, 900, 700, 0, 0, 0, db.DBox(), False)
    name = os.path.splitext(os.path.basename(source))[0]
    add_text(output, "Description", f"{name} drawn by layout/{name}.py, rendered from {source} by layout/render.py")
    print(f"render.py: wrote {output}")


if __name__ == "__main__":
    main(sys.argv[1:])
