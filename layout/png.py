"""Generates doc/ota_layout.png: the drawn ota and cmfb side by side, from build/layout (make layout first).

Run: klayout -zz -r layout/png.py
"""
import pya

OUT = "doc/ota_layout.png"
# layer, colour; drawn bottom first
LAYERS = [
    ((31, 0), 0x9ad0f5, "NWell"), ((1, 0), 0x3cb44b, "Activ"), ((5, 0), 0xe6194b, "GatPoly"),
    ((8, 0), 0x4363d8, "Metal1"), ((10, 0), 0xf58231, "Metal2"), ((30, 0), 0x911eb4, "Metal3"),
    ((50, 0), 0x008080, "Metal4"), ((67, 0), 0x808000, "Metal5"), ((36, 0), 0xfabed4, "MIM"),
    ((126, 0), 0x800000, "TopMetal1"),
]


def main():
    """Places the two cells in one layout (ota left, cmfb right) and renders it at 1000 px wide."""
    layout = pya.Layout()
    top = layout.create_cell("ota_and_cmfb")
    x = 0.0
    for name in ("ota", "cmfb"):
        part = pya.Layout()
        part.read(f"build/layout/{name}.gds")
        cell = layout.create_cell(name + "_view")
        cell.copy_tree(part.cell(name))
        box = cell.dbbox()
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x - box.left, -box.bottom)))
        x += box.width() + 20.0
    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(_save(layout), True)
    view.max_hier()
    view.set_config("text-visible", "false")
    colours = {f"{ln}/{dt}": colour for (ln, dt), colour, _ in LAYERS}
    it = view.begin_layers()
    while not it.at_end():
        props = it.current().dup()
        colour = colours.get(props.source.split("@")[0])
        props.visible = colour is not None
        if colour is not None:
            props.fill_color = 0xff000000 | colour
            props.frame_color = 0xff000000 | colour
        view.set_layer_properties(it, props)
        it.next()
    view.zoom_fit()
    view.save_image_with_options(OUT, 1000, 400, 0, 0, 0, pya.DBox(), False)
    print(f"png: {OUT}")


def _save(layout):
    """Writes the combined layout to build/layout, since a LayoutView loads layouts from files."""
    path = "build/layout/ota_and_cmfb.gds"
    layout.write(path)
    return path


main()
