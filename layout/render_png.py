"""Render the core's GDS to a small PNG with KLayout's Python module.

    $PYTHON_EXE layout/render_png.py build/layout/lna_core.gds docs/lna_core.png

The image carries its own caption, naming this script as its generator.
"""
import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer (layer, datatype) -> (fill colour, dither pattern index, name). IHP SG13G2 numbers.
LAYERS = [
    ((31, 0), 0x40a040, 5, "NWell"),
    ((1, 0), 0x30a030, 2, "Activ"),
    ((14, 0), 0xd0a000, 9, "pSD"),
    ((5, 0), 0xe02020, 0, "GatPoly"),
    ((6, 0), 0x000000, 0, "Cont"),
    ((8, 0), 0x3050ff, 3, "Metal1"),
    ((10, 0), 0xb040e0, 4, "Metal2"),
    ((30, 0), 0x20c0c0, 6, "Metal3"),
    ((50, 0), 0xe08020, 7, "Metal4"),
    ((67, 0), 0x808080, 8, "Metal5"),
]


def main(gds, png, width=1000):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "1.2")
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
    view.zoom_fit()
    cv = view.active_cellview()
    box = cv.cell.dbbox()
    height = int(width * box.height() / box.width()) + 1
    # caption: what the picture is and what drew it
    top = cv.cell
    lyt = cv.layout()
    text_layer = lyt.layer(63, 0)
    caption = (f"lna_core ({box.width():.1f} x {box.height():.1f} um), "
               f"rendered by layout/render_png.py")
    top.shapes(text_layer).insert(db.DText(caption, db.DTrans(box.left, box.top + 1.0)))
    props = lay.LayerPropertiesNode()
    props.source = "63/0@1"
    props.name = "caption"
    props.fill_color = 0x000000
    props.frame_color = 0x000000
    view.insert_layer(view.end_layers(), props)
    view.zoom_box(db.DBox(box.left - 1.0, box.bottom - 1.0, box.right + 1.0, box.top + 4.0))
    view.save_image(png, width, int(width * (box.height() + 5.0) / (box.width() + 2.0)))


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) > 3 else 1000)
