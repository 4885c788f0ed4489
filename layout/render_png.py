"""Render the core's GDS to a small PNG with KLayout's Python module.

    $PYTHON_EXE layout/render_png.py build/layout/lna_core.gds docs/lna_core.png

The image carries its own caption, naming this script as its generator. render() also draws the routed
logic (flow/render_png.py).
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
# the core's top metals (the source links), drawn over the rest
CORE_LAYERS = LAYERS + [
    ((126, 0), 0x006000, 12, "TopMetal1"),
    ((134, 0), 0xa00000, 13, "TopMetal2"),
]
# the core's blocks, named on the picture (text, x, y in um; the layout script's floorplan)
CORE_NOTES = [
    ("cascodes", -9.3, 90.5),
    ("pair", -9.3, 81.5),
    ("replica", 20.5, 85.2),
    ("buses", -9.3, 74.6),
    ("pair", -9.3, 64.8),
    ("cascodes", -9.3, 55.5),
    ("ties", -9.3, 47.2),
    ("tail", -9.3, 24.0),
    ("ties", -9.3, 0.2),
]


def render(gds, png, width, layers, caption, text_size, margin, top_room, notes=()):
    """Draw the top cell of gds with the given layers into png, width pixels wide, with a caption
    (caption(box) gives its text) margin um above the cell; the view has margin um of room on the
    left, right and bottom and top_room um above the cell for the caption."""
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", str(text_size))
    view.load_layout(gds, True)
    view.clear_layers()
    for (ln, dt), colour, dither, name in layers:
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
    # caption: what the picture is and what drew it
    text_layer = cv.layout().layer(63, 0)
    cv.cell.shapes(text_layer).insert(db.DText(caption(box), db.DTrans(box.left, box.top + margin)))
    for text, x, y in notes:
        cv.cell.shapes(text_layer).insert(db.DText(text, db.DTrans(x, y)))
    props = lay.LayerPropertiesNode()
    props.source = "63/0@1"
    props.name = "caption"
    props.fill_color = 0x000000
    props.frame_color = 0x000000
    view.insert_layer(view.end_layers(), props)
    view.zoom_box(db.DBox(box.left - margin, box.bottom - margin, box.right + margin, box.top + top_room))
    view.save_image(png, width, int(width * (box.height() + margin + top_room) / (box.width() + 2 * margin)))


def main(gds, png, width=1000):
    render(gds, png, width, CORE_LAYERS,
           lambda box: f"lna_core {box.width():.1f} x {box.height():.1f} um: make layout-png",
           text_size=1.2, margin=1.0, top_room=4.0, notes=CORE_NOTES)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) > 3 else 1000)
