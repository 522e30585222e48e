#!/usr/bin/env python3
import glob
import os
import sys

import klayout.lay as lay

TOP_CELL = "tatrec_slice"
LONG_SIDE = 900

# layer/datatype, name, fallback colour and stipple (bottom to top)
LAYERS = [
    ((31, 0), "NWell", 0x9a9a9a, 0),
    ((1, 0), "Activ", 0x00cc00, 5),
    ((5, 0), "GatPoly", 0xd40000, 9),
    ((6, 0), "Cont", 0x303030, 1),
    ((8, 0), "Metal1", 0x2f6fd0, 6),
    ((19, 0), "Via1", 0x1a2f80, 1),
    ((10, 0), "Metal2", 0xe0a000, 8),
    ((29, 0), "Via2", 0x805000, 1),
    ((30, 0), "Metal3", 0xb030c0, 7),
    ((49, 0), "Via3", 0x601070, 1),
    ((50, 0), "Metal4", 0x00a0a0, 12),
]

gds_path = sys.argv[1] if len(sys.argv) > 1 else "build/layout/tatrec_slice.gds"
png_path = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/slice_layout.png"
if not os.path.isfile(gds_path):
    sys.exit(f"plot_layout: no GDS file at {gds_path}")

# LOAD
view = lay.LayoutView()
index = view.load_layout(gds_path, False)
top = view.cellview(index).layout().cell(TOP_CELL)
if top is None:
    sys.exit(f"plot_layout: top cell {TOP_CELL} not found in {gds_path}")
view.cellview(index).cell = top
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# LAYER STYLES
wanted = {source for source, *_ in LAYERS}
kit_tech = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech")
kit_props = glob.glob(os.path.join(kit_tech, "*.lyp"))

# The kit file lists every layer, so only the plotted ones are left visible.
# Without a readable kit file each layer gets its own translucent stipple.
try:
    view.load_layer_props(kit_props[0])
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        props.visible = (props.source_layer, props.source_datatype) in wanted
        layer.next()
except (IndexError, RuntimeError):
    view.clear_layers()
    for (number, datatype), name, colour, stipple in LAYERS:
        props = lay.LayerPropertiesNode()
        props.name, props.source = name, f"{number}/{datatype}@{index + 1}"
        props.frame_color = props.fill_color = colour
        props.dither_pattern, props.transparent = stipple, True
        view.insert_layer(view.end_layers(), props)

# CELL OUTLINE
box = top.dbbox()
outline = lay.Annotation()
outline.p1, outline.p2 = box.p1, box.p2
outline.outline, outline.style = lay.Annotation.OutlineBox, lay.Annotation.StyleLine
outline.fmt = outline.fmt_x = outline.fmt_y = ""
view.insert_annotation(outline)

# RENDER
view.max_hier()
frame = box.enlarged(0.03 * max(box.width(), box.height()))
scale = LONG_SIDE / max(frame.width(), frame.height())
width, height = round(frame.width() * scale), round(frame.height() * scale)
os.makedirs(os.path.dirname(png_path) or ".", exist_ok=True)
view.save_image_with_options(png_path, width, height, 0, 1, 0, frame, False)
print(f"plot_layout: wrote {png_path} ({width} x {height})")
