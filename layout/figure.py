# ==============================================================================
# figure.py : PNG picture of the drawn ramp core
# ==============================================================================
import os
import struct
import sys
import zlib

import klayout.db as db
import klayout.lay as lay

LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# drawn layers shown; implants, markers and fill blockages are left out
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (31, 0), (36, 0)}


def add_text_chunk(path, keyword, text):
    """PNG tEXt chunk placed after the header, to say how the file was made."""
    data = open(path, "rb").read()
    body = keyword.encode("latin-1") + b"\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xFFFFFFFF)
    header_end = 8 + 25
    open(path, "wb").write(data[:header_end] + chunk + data[header_end:])


def main():
    gds, png, note = sys.argv[1], sys.argv[2], sys.argv[3]

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    layout = view.cellview(0).layout()
    for layer in view.each_layer():
        info = layout.get_info(layer.layer_index()) if layer.layer_index() >= 0 else None
        layer.visible = info is not None and (info.layer, info.datatype) in SHOWN
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = view.cellview(0).cell.dbbox()
    height = 1100
    view.save_image(png, int(height * box.width() / box.height()) + 40, height)
    add_text_chunk(png, "Comment", note)


if __name__ == "__main__":
    main()
