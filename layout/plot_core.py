import klayout.lay as lay

GDS = "build/gds/umbgate_core.gds"
PNG = "doc/umbgate_core_layout.png"

# LAYERS SHOWN
# name, GDS layer, colour, dither pattern (0 solid, 1 hollow)
LAYERS = [
    ("nwell", (64, 20), 0xc8c8c8, 1),
    ("diff", (65, 20), 0x22aa22, 0),
    ("tap", (65, 44), 0x88cc44, 0),
    ("poly", (66, 20), 0xdd2222, 0),
    ("met1", (68, 20), 0x3366ff, 1),
    ("met2", (69, 20), 0xcc44cc, 1),
    ("met3", (70, 20), 0x22bbbb, 1),
    ("capm", (89, 44), 0xffaa00, 1),
    ("met4", (71, 20), 0x886600, 1),
    ("met5", (72, 20), 0x555555, 1),
]

view = lay.LayoutView()
view.load_layout(GDS)
view.clear_layers()
for name, (layer, datatype), colour, dither in LAYERS:
    props = lay.LayerPropertiesNode()
    props.name = name
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = props.frame_color = colour
    props.dither_pattern = dither
    props.width = 1
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")
view.zoom_fit()

box = view.active_cellview().layout().top_cell().dbbox()
width = 1400
height = round(width * box.height() / box.width())
view.save_image(PNG, width, height)
print(f"wrote {PNG} ({width} x {height}) of {box.width():.1f} x {box.height():.1f} um")
