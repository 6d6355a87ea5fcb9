import klayout.db as db
import klayout.lay as lay

shown = {
    (64, 20): 0xb8b8ff,  # nwell
    (64, 18): 0xe6e6a0,  # deep nwell
    (65, 20): 0x30a030,  # diffusion
    (65, 44): 0x606060,  # tap
    (66, 20): 0xd03030,  # poly
    (68, 20): 0x3050ff,  # metal 1
    (69, 20): 0xd040d0,  # metal 2
    (70, 20): 0x20b0b0,  # metal 3
    (71, 20): 0xc08000,  # metal 4
    (89, 44): 0x909090,  # MiM cap
}

view = lay.LayoutView()
view.load_layout("build/layout/divider_core.gds", 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    colour = shown.get((properties.source_layer, properties.source_datatype))
    properties.visible = colour is not None
    if colour is not None:
        properties.fill_color = properties.frame_color = colour
        properties.dither_pattern = 1
        properties.transparent = True
    view.set_layer_properties(layer, properties)
    layer.next()
view.zoom_fit()
view.save_image(globals().get("out", "build/layout/divider_core.png"), 800, 800)
