# generates doc/core_layout.png from build/gds/core.gds; run with the klayout python module ($PYTHON_EXE)
import pathlib
import sys

import klayout.lay as lay

root = pathlib.Path(__file__).resolve().parent.parent
gds = root / "build" / "gds" / "core.gds"
png = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else root / "doc" / "core_layout.png"

COLOURS = {
    (64, 18): 0x606060, (64, 20): 0xa0a0a0, (65, 20): 0x20a020, (65, 44): 0x80c040, (66, 20): 0xd02020,
    (66, 13): 0xff8040, (67, 20): 0x8060c0, (68, 20): 0x2060e0, (69, 20): 0xe0a020, (70, 20): 0x20c0c0,
    (71, 20): 0xc040c0, (89, 44): 0x404040,
}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(str(gds))
view.max_hier()
view.clear_layers()
for (layer, datatype), colour in COLOURS.items():
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 1 if layer in (64, 89) else 0
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()
view.save_image(str(png), 900, 900)
