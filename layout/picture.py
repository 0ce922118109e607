# Picture of the drawn core: klayout -zz -r layout/picture.py -rd gds=GDS -rd png=PNG

import os

import pya

# GDS layer, datatype: colour; diffusion filled, the rest outlined
LAYERS = {
    (31, 0): 0x909090,   # NWell
    (1, 0): 0xb8e0b8,    # Activ
    (5, 0): 0xd02020,    # GatPoly
    (8, 0): 0x3050f0,    # Metal1
    (10, 0): 0xf08000,   # Metal2
    (30, 0): 0x00a0a0,   # Metal3
    (50, 0): 0xa000c0,   # Metal4
    (67, 0): 0x808000,   # Metal5
}
WIDTH, HEIGHT = 1400, 1160


def main():
    if not os.path.isfile(gds):
        raise RuntimeError(f"no layout {gds}")
    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, 0)
    layout = view.active_cellview().layout()
    top = layout.cell("core")
    if top is None:
        raise RuntimeError(f"no cell core in {gds}")
    view.select_cell(top.cell_index(), 0)
    view.max_hier()
    shown = set()
    properties = view.begin_layers()
    while not properties.at_end():
        layer = properties.current()
        key = (layer.source_layer, layer.source_datatype)
        layer.visible = key in LAYERS
        if layer.visible:
            shown.add(key)
            layer.fill_color = layer.frame_color = LAYERS[key]
            layer.dither_pattern = 0 if key == (1, 0) else 1
            layer.width = 1
        view.set_layer_properties(properties, layer)
        properties.next()
    if not shown:
        raise RuntimeError(f"none of the expected layers in {gds}")
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)
    if not os.path.isfile(png) or os.path.getsize(png) == 0:
        raise RuntimeError(f"{png} was not written")


main()
