"""A small PNG of the routed logic, drawn by KLayout from the flow's GDS.

    $PYTHON_EXE flow/draw.py FLOW_DIR OUT.png
"""

import os
import pathlib
import sys

import klayout.lay as lay

NICKNAME = "navduo"
SIZE = 480

# routing metals only, each in its own colour, so the routing shows above the cells
COLOURS = {"M2": 0x3060ff, "M3": 0x30c030, "M4": 0xff4040, "M5": 0xffa000, "M6": 0xd040d0, "M7": 0x40d0d0}


def draw(work, out):
    gds = pathlib.Path(work) / "results" / "asap7" / NICKNAME / "base" / "6_final.gds"
    if not os.environ.get("FLOW_HOME"):
        raise SystemExit("draw: FLOW_HOME is not set")
    layers = pathlib.Path(os.environ["FLOW_HOME"]) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
    for path in (gds, layers):
        if not path.is_file():
            raise SystemExit(f"draw: {path} is missing")
    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layers))
    shown = 0
    for layer in view.each_layer():
        words = layer.name.split()
        metal = next((word for word in words if word in COLOURS), None)
        layer.visible = "drawing" in words and metal is not None
        if layer.visible:
            layer.fill_color = layer.frame_color = COLOURS[metal]
            layer.dither_pattern = 0
            layer.transparent = True
        shown += layer.visible
    if not shown:
        raise SystemExit("draw: no routing layer found in the layer properties")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(out), SIZE, SIZE)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    draw(sys.argv[1], sys.argv[2])
