# ============================================================================
# picture.py                 PNG of the drawn amplifier and discriminator
# ============================================================================
# Writes doc/layout.png from build/layout/csa.gds and disc.gds (make picture).

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

# Layer, fill colour, stipple (KLayout's numbering), drawn bottom first
LAYERS = [
    ((64, 20),  0xd9ead3, 1),    # nwell
    ((125, 44), 0xfce5cd, 1),    # lvtn
    ((65, 20),  0x38a34a, 0),    # diff
    ((65, 44),  0x7fbf7f, 0),    # tap
    ((66, 20),  0xd62728, 0),    # poly
    ((67, 20),  0x9c6ade, 5),    # li1
    ((68, 20),  0x1f77b4, 5),    # met1
    ((69, 20),  0xe377c2, 9),    # met2
    ((70, 20),  0x17becf, 9),    # met3
    ((89, 44),  0xff7f0e, 2),    # capm
    ((71, 20),  0x8c564b, 13),   # met4
]
WIDTH   = 1400
HEIGHT  = 420
SPACING = 4.0      # um between the two cells

# ----------------------------------------------------------------------------
# Both cells side by side
# ----------------------------------------------------------------------------


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
    target = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/layout.png")

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    x = 0.0
    for name in ("csa", "disc"):
        part = db.Layout()
        part.read(str(folder / f"{name}.gds"))
        cell = layout.create_cell(name)
        cell.copy_tree(part.top_cell())
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + SPACING

    view = lay.LayoutView()
    index = view.show_layout(layout, False)
    view.active_cellview().cell = top
    view.clear_layers()
    for (layer, datatype), colour, stipple in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(str(target), WIDTH, HEIGHT, 1, 1, 0, db.DBox(), False)
    del index


if __name__ == "__main__":
    main()
