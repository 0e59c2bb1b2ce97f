#!/usr/bin/env python3
# =============================================================================
# layout_plot.py: picture of the drawn integrator pair from its GDS
# =============================================================================
"""Draws the top cell of a GDS with KLayout's Python module, which is the one
in $PYTHON_EXE on this machine, and prints the cell's size.

    $PYTHON_EXE scripts/layout_plot.py build/gds/glemira_integrator.gds OUTPUT.png
"""

import sys

import klayout.db as db
import klayout.lay as lay

# ------------------------------------------------------------------ layers
# GDS layer and datatype, fill colour
LAYERS = [
    ((64, 20), 0xb8e0b8),   # nwell
    ((65, 20), 0x40a040),   # diffusion
    ((66, 20), 0xd04040),   # poly
    ((86, 20), 0xf0a0a0),   # poly resistor marker
    ((68, 20), 0x4060ff),   # metal1
    ((69, 20), 0xc040c0),   # metal2
    ((70, 20), 0xc0a000),   # metal3
    ((89, 44), 0xff8000),   # MIM capacitor
    ((71, 20), 0x00a0a0),   # metal4
    ((72, 20), 0x808080),   # metal5
]


def main(argv):
    if len(argv) != 3:
        print("usage: layout_plot.py LAYOUT.gds OUTPUT.png", file=sys.stderr)
        return 2
    source, output = argv[1], argv[2]

    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    box = top.dbbox()
    if box.empty():
        print(f"layout_plot: {source} has an empty top cell", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(source, True)
    view.max_hier()
    colours = dict(LAYERS)
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current().dup()
        key = (node.source_layer, node.source_datatype)
        node.visible = key in colours
        if node.visible:
            node.fill_color = node.frame_color = colours[key]
            node.dither_pattern = 1
        view.set_layer_properties(layer, node)
        layer.next()

    # keep the picture's aspect ratio that of the cell
    height = 1000
    width = max(200, round(height * box.width() / box.height()))
    view.zoom_box(box.enlarged(2.0, 2.0))
    view.save_image(output, width, height)
    print(f"{top.name}: {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height():.0f} um2, drawn to {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
