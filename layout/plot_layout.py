import os
import struct
import sys
import zlib

import klayout.lay as lay

HIDDEN = {(235, 4), (81, 4), (93, 44), (94, 20), (125, 44), (95, 20), (66, 44), (67, 44), (68, 44), (69, 44),
          (67, 5), (67, 16), (68, 5), (68, 16), (69, 5), (69, 16), (70, 5), (70, 16)}


def add_text(png, key, text):
    """Insert a tEXt chunk after the header, so that the file names its generator."""
    data = key.encode() + b"\0" + text.encode()
    chunk = struct.pack(">I", len(data)) + b"tEXt" + data + struct.pack(">I", zlib.crc32(b"tEXt" + data))
    with open(png, "rb") as file:
        image = file.read()
    header_end = 8 + 25
    with open(png, "wb") as file:
        file.write(image[:header_end] + chunk + image[header_end:])


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.set_config("grid-visible", "false")
    view.set_config("background-color", "#ffffff")

    # implants, cuts, pins and boundaries only clutter the plot at this scale
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current().dup()
        node.visible = (node.source_layer, node.source_datatype) not in HIDDEN
        view.set_layer_properties(layers, node)
        layers.next()

    box = view.active_cellview().cell.dbbox().enlarged(1.0)
    width = 900
    height = round(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 0, 1, 0, box, False)
    add_text(png, "Software", "layout/plot_layout.py from the layout drawn by layout/gralux_core.tcl")


if __name__ == "__main__":
    main(*sys.argv[1:3])
