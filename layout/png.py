"""Writes doc/pumpcore_layout.png, a picture of build/layout/pumpcore.gds."""

import pathlib

import klayout.lay as lay

root = pathlib.Path(__file__).resolve().parent.parent
gds = root / "build/layout/pumpcore.gds"
png = root / "doc/pumpcore_layout.png"

# wells, diffusion, poly and the four metals, numbered as in the kit's GDS map
layers = {
    (64, 18): "#d0d0ff",
    (64, 20): "#c0e0c0",
    (65, 20): "#40a040",
    (66, 20): "#ff4040",
    (67, 20): "#a040ff",
    (68, 20): "#4060ff",
    (69, 20): "#e0a000",
    (70, 20): "#30c0c0",
    (71, 20): "#c03080",
    (89, 44): "#808080",
}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(str(gds), True)
view.clear_layers()
for (layer, datatype), color in layers.items():
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = int(color[1:], 16)
    props.frame_color = int(color[1:], 16)
    props.dither_pattern = 1
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
png.parent.mkdir(parents=True, exist_ok=True)
view.save_image(str(png), 1400, 800)
