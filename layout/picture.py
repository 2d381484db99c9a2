# Renders doc/gs_igen_layout.png from build/layout/gs_igen.gds (make layout first):
#   $PYTHON_EXE layout/picture.py
# KLayout draws it, because Magic's plot pnm has no layer colours without a display.

import os
import struct
import zlib

import klayout.lay as lay

source = "build/layout/gs_igen.gds"
target = "doc/gs_igen_layout.png"

view = lay.LayoutView()
view.load_layout(source, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")
view.set_config("background-color", "#000000")
view.max_hier()
view.zoom_fit()
view.save_image(target, 1200, 800)

# name the generator inside the PNG, in a tEXt chunk after IHDR
with open(target, "rb") as file:
    data = file.read()
text = b"Comment\0Drawn by layout/picture.py from build/layout/gs_igen.gds"
chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text))
end_of_header = 8 + 8 + 13 + 4
with open(target, "wb") as file:
    file.write(data[:end_of_header] + chunk + data[end_of_header:])
print(f"wrote {target}")
