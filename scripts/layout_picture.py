# Layout picture of the reference core

import klayout.lay as lay

# Layers drawn, bottom to top: GDS layer, datatype, colour
LAYERS = [
    (64, 20, 0x7fbf7f),   # n-well
    (65, 20, 0x2f8f2f),   # diffusion
    (66, 20, 0xd04040),   # poly
    (67, 20, 0xa060d0),   # local interconnect
    (68, 20, 0x4080ff),   # metal1
    (69, 20, 0xe0a000),   # metal2
    (70, 20, 0x40c0c0),   # metal3
    (89, 44, 0x806040),   # MIM capacitor
    (71, 20, 0xc060a0),   # metal4
]

# Load the layout
# klayout's options -rd gds=... and -rd png=... set the two paths.
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.max_hier()

# Show the layers
view.clear_layers()
for layer, datatype, colour in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 0 if layer in (64, 89) else 1
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()

# Write a small picture, 1000 pixels high
box = view.active_cellview().cell.dbbox()
view.save_image(png, round(1000 * box.width() / box.height()), 1000)
print(f"vref_core_layout: wrote {png}")
