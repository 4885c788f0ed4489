"""Render the routed sar_cal (6_final.gds of flow/flow.sh) to a small PNG with KLayout's Python module.

    $PYTHON_EXE flow/render_png.py build/flow/results/ihp-sg13g2/sar_cal/base/6_final.gds docs/sar_cal_routed.png

The drawing is layout/render_png.py's render(), with the layers of a routed standard-cell block. The image
carries its own caption, naming this script as its generator.
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout"))
from render_png import render  # noqa: E402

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
    render(gds, png, width, LAYERS,
           lambda box: f"sar_cal routed, {box.width():.0f} x {box.height():.0f} um (flow/render_png.py)",
           text_size=2.5, margin=2.0, top_room=8.0)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) > 3 else 600)
