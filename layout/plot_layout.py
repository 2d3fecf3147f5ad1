# ladder_core layout picture

import os
import struct
import zlib

import pya

WIDTH, HEIGHT = 1100, 680
# Layers drawn: wells, diffusion, poly, metals 1 to 4 and the MIM plate
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def add_text_chunk(path, key, text):
    """Put a tEXt chunk after IHDR, so that the picture names its generator."""
    data = open(path, "rb").read()
    body = key.encode("latin-1") + b"\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xFFFFFFFF)
    end_of_header = 8 + 8 + struct.unpack(">I", data[8:12])[0] + 4
    open(path, "wb").write(data[:end_of_header] + chunk + data[end_of_header:])


# Load the layout with the kit's colours
print(f"plotting {gds}")
view = pya.LayoutView()
view.load_layout(gds, True)
view.max_hier()
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
if os.path.exists(properties):
    view.load_layer_props(properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Hide what would only clutter the picture
layout = view.active_cellview().layout()
for layer in view.each_layer():
    info = layout.get_info(layer.layer_index()) if layer.layer_index() >= 0 else None
    layer.visible = info is not None and (info.layer, info.datatype) in SHOWN

# Write it
view.zoom_fit()
view.save_image(png, WIDTH, HEIGHT)
add_text_chunk(png, "Software", "layout/plot_layout.py from the GDS that layout/ladder_core.py writes")
print(f"wrote {png}: {os.path.getsize(png) // 1024} kB")
