import os

import pya

gds = os.environ.get("GDS", "build/layout/rtwo_seg.gds")
png = os.environ.get("PNG", "doc/rtwo_seg.png")
width = int(os.environ.get("PNG_WIDTH", "1200"))

# LAYERS
# GDS layer, datatype, colour and KLayout dither pattern
layers = [
    (1, 0, 0x00c000, 1),     # Activ
    (31, 0, 0x909090, 9),    # NWell
    (5, 0, 0xe00000, 1),     # GatPoly
    (128, 0, 0xff6060, 5),   # PolyRes
    (8, 0, 0x0060ff, 9),     # Metal1
    (10, 0, 0xc000ff, 9),    # Metal2
    (30, 0, 0x00c0c0, 9),    # Metal3
    (50, 0, 0xd0a000, 9),    # Metal4
    (67, 0, 0x806000, 9),    # Metal5
    (36, 0, 0xff00ff, 5),    # MIM
    (126, 0, 0x404040, 9),   # TopMetal1
    (134, 0, 0xff8000, 9),   # TopMetal2
]

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, 0)
view.clear_layers()
for layer, datatype, colour, pattern in layers:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = pattern
    props.width = 1
    view.insert_layer(view.end_layers(), props)
view.max_hier()
box = view.active_cellview().cell.dbbox()
box = box.enlarged(pya.DVector(box.width() * 0.01, box.height() * 0.01))
height = max(1, int(width * box.height() / max(box.width(), 1e-9)))
view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
