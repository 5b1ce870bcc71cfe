# Renders a GDS to a PNG with the kit's layer colours (KLayout), for the generated pictures:
#   make layout-png  build/gds/gainstage.gds -> doc/gainstage_layout.png
#   make flow-png    the flow's routed calibration logic -> doc/kowgain_cal_layout.png
# Run as: klayout -zz -rd gds=... -rd png=... -rd size=N -rd note="..." -r layout/gds_png.py
# The PNG carries a tEXt "Comment" chunk with the note: that it is generated, and from what.
import os
import struct
import zlib

import pya

gds, png, size, note = gds, png, size, note  # noqa: F821  (given with -rd)
lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech",
                   "sg13g2.lyp")
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, int(size), int(size))

text = ("Comment\0" + note).encode()
data = open(png, "rb").read()
chunk = struct.pack(">I", len(text)) + b"tEXt" + text + \
    struct.pack(">I", zlib.crc32(b"tEXt" + text) & 0xffffffff)
i = 8 + 25                       # after the signature and the IHDR chunk
open(png, "wb").write(data[:i] + chunk + data[i:])
