# =============================================================================
# plot_layout.py
# PNG of the drawn delay loop
# =============================================================================

# Run by make layout-plot in KLayout's batch mode, which sets gds and png.
import pya

LAYERS = [  # (layer, datatype, colour, dither pattern); drawn bottom first
    (64, 20, 0x8CB4D8, 9), (65, 20, 0x3CB043, 2), (65, 44, 0x1F6E2A, 2), (75, 20, 0xD8C878, 12),
    (125, 44, 0xE08020, 5), (86, 20, 0xC06060, 13), (66, 20, 0xE03030, 3), (67, 20, 0x9060C0, 8),
    (68, 20, 0x3060E0, 10), (69, 20, 0xC040C0, 11), (70, 20, 0x20A0A0, 4),
]

view = pya.LayoutView()
view.load_layout(gds, False)  # noqa: F821 (set by -rd)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "1.2")
view.clear_layers()
for layer, datatype, colour, pattern in LAYERS:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = props.frame_color = colour
    props.dither_pattern = pattern
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
for layer in (68, 69, 70):
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/5@1"
    props.frame_color = 0x000000
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
view.save_image_with_options(png, 1050, 1000, 0, 0, 0, pya.DBox(), False)  # noqa: F821
