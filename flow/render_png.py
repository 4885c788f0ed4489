"""Render the routed sar_cal (6_final.gds of flow/flow.sh) to a small PNG with KLayout's Python module.

    $PYTHON_EXE flow/render_png.py build/flow/results/ihp-sg13g2/sar_cal/base/6_final.gds docs/sar_cal_routed.png

The image carries its own caption, naming this script as its generator.
"""
import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer (layer, datatype) -> (colour, dither pattern index, name). IHP SG13G2 numbers; the power
# ring and straps on TopMetal1/2 are drawn as outlines so that the cells and signal wires stay visible.
LAYERS = [
    ((1, 0), 0x30a030, 2, "Activ"),
    ((5, 0), 0xe02020, 2, "GatPoly"),
    ((8, 0), 0x3050ff, 3, "Metal1"),
    ((10, 0), 0xb040e0, 4, "Metal2"),
    ((30, 0), 0x20b0b0, 6, "Metal3"),
    ((50, 0), 0xe08020, 7, "Metal4"),
    ((67, 0), 0x808080, 8, "Metal5"),
    ((126, 0), 0x606060, 1, "TopMetal1"),
    ((134, 0), 0xa0a0a0, 1, "TopMetal2"),
]


def main(gds, png, width=600):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "2.5")
    view.load_layout(gds, True)
    view.clear_layers()
    for (ln, dt), colour, dither, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{ln}/{dt}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    cv = view.active_cellview()
    box = cv.cell.dbbox()
    caption = f"sar_cal routed, {box.width():.0f} x {box.height():.0f} um (flow/render_png.py)"
    text_layer = cv.layout().layer(63, 0)
    cv.cell.shapes(text_layer).insert(db.DText(caption, db.DTrans(box.left, box.top + 2.0)))
    props = lay.LayerPropertiesNode()
    props.source = "63/0@1"
    props.name = "caption"
    props.fill_color = 0x000000
    props.frame_color = 0x000000
    view.insert_layer(view.end_layers(), props)
    view.zoom_box(db.DBox(box.left - 2.0, box.bottom - 2.0, box.right + 2.0, box.top + 8.0))
    view.save_image(png, width, int(width * (box.height() + 10.0) / (box.width() + 4.0)))


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) > 3 else 600)
