"""Generates doc/column_layout.png, a picture of the drawn column, from build/layout/esswin_column.gds.

Run from the project root with a Python that has the klayout module:
    $PYTHON_EXE layout/column_png.py
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

SOURCE = "build/layout/esswin_column.gds"
TARGET = "doc/column_layout.png"

# kit layer numbers and colours, back to front
LAYERS = [
    ((31, 0), 0x9ec5e8, "NWell"),
    ((1, 0), 0x2e8b57, "Activ"),
    ((14, 0), 0xd9a0a0, "pSD"),
    ((5, 0), 0xd03030, "GatPoly"),
    ((6, 0), 0x202020, "Cont"),
    ((8, 0), 0x4060e0, "Metal1"),
    ((10, 0), 0xc060c0, "Metal2"),
    ((30, 0), 0xe0a030, "Metal3"),
    ((50, 0), 0x30b0b0, "Metal4"),
]


def main():
    if not os.path.isfile(SOURCE):
        sys.exit(f"{SOURCE} is missing; run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(SOURCE, True)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 2 if layer in (31, 14) else 0
        props.visible = True
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = 1400
    width = max(200, int(height * box.width() / box.height()))
    view.save_image_with_options(TARGET, width, height, 0, 1, 0, db.DBox(), False)
    print(f"wrote {TARGET}, {width} x {height}")


if __name__ == "__main__":
    main()
