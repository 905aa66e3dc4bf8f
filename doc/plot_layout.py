# ============================================================================
# plot_layout.py  draws a built GDS to a PNG
# ============================================================================
"""Run as ``klayout -zz -r doc/plot_layout.py -rd gds=IN -rd png=OUT``."""

import klayout.db as db
import klayout.lay as lay

# ----------------------------------------------------------------------------
# Layers drawn, bottom to top
# ----------------------------------------------------------------------------
#   GDS layer/datatype, name, fill colour
LAYERS = [
    ((31, 0), "NWell", 0x7F9FBF),
    ((1, 0), "Activ", 0x3CB043),
    ((5, 0), "GatPoly", 0xD03030),
    ((8, 0), "Metal1", 0x4060E0),
    ((10, 0), "Metal2", 0xC060C0),
    ((30, 0), "Metal3", 0x20A0A0),
    ((50, 0), "Metal4", 0xE09020),
    ((67, 0), "Metal5", 0x808080),
    ((36, 0), "MIM", 0xF0D000),
    ((126, 0), "TopMetal1", 0xB07040),
]

WIDTH = 1100


def main():
    gds = globals().get("gds", "build/layout/asdm_osc.gds")
    png = globals().get("png", "doc/asdm_osc_layout.png")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()

    for (layer, datatype), name, colour in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 5 if name in ("TopMetal1", "Metal5") else 1
        view.insert_layer(view.end_layers(), node)

    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = int(WIDTH*box.height()/box.width()) + 1
    view.save_image(png, WIDTH, height)
    print(f"wrote {png}, {box.width():.1f} x {box.height():.1f} um")


main()
