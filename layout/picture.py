# ----------------------------------------------------------------------------
# picture.py
# PNG of the read_core layout, for the documents
# ----------------------------------------------------------------------------

# Run as: klayout -zz -rd gds=GDS -rd png=PNG -r layout/picture.py

import os

import pya

SHOWN = {
    (64, 20): 0x9ec9e2, (65, 20): 0x2ca02c, (65, 44): 0x8c564b,
    (66, 20): 0xd62728, (67, 20): 0x9467bd, (68, 20): 0x1f77b4,
    (69, 20): 0xe377c2, (70, 20): 0xbcbd22, (70, 5): 0x000000,
}

view = pya.LayoutView()
view.load_layout(gds, False)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("text-color", "#000000")
view.max_hier()

# layer colours, solid fill for wells and diffusion only
layout = view.cellview(0).layout()
view.clear_layers()
for layer in layout.layer_indexes():
    info = layout.get_info(layer)
    key = (info.layer, info.datatype)
    if key not in SHOWN:
        continue
    props = pya.LayerPropertiesNode()
    props.source = f"{info.layer}/{info.datatype}@1"
    props.fill_color = SHOWN[key]
    props.frame_color = SHOWN[key]
    props.dither_pattern = 0 if key in [(64, 20), (65, 20), (65, 44)] else 5
    props.transparent = key not in [(64, 20)]
    view.insert_layer(view.end_layers(), props)

view.zoom_fit()
os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
view.save_image(png, 420, 980)
