"""Picture of the drawn bank_ring from its GDS"""
import sys

import klayout.db as db
import klayout.lay as lay

# Draw these layers, bottom to top: (layer, datatype), fill colour
LAYERS = [
    ((1, 0), 0x40a040),    # Activ
    ((5, 0), 0xd03030),    # GatPoly
    ((128, 0), 0xe0a000),  # PolyRes
    ((8, 0), 0x3060d0),    # Metal1
    ((10, 0), 0xa040c0),   # Metal2
    ((30, 0), 0x30b0b0),   # Metal3
    ((67, 0), 0x808080),   # Metal5
    ((36, 0), 0xf06080),   # MIM
    ((126, 0), 0xc08040),  # TopMetal1
]


def main(gds, png):
    print(f"plot: reading {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()

    # Show only the listed layers, half transparent
    view.clear_layers()
    for (layer, datatype), colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 2
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()

    # Save a small image
    box = layout.top_cell().dbbox()
    view.save_image(png, 900, 900)
    print(f"plot: {box.width():.1f} x {box.height():.1f} um written to {png}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
