# =============================================================================
# pictures.py  the layout pictures of the datasheet, from build/layout/*.gds
# =============================================================================
# Run from the project's root after `make layout`:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/pictures.py
# Writes doc/layout-tile2x4.png, doc/layout-pswitch.png, doc/layout-ctrldrv.png and
# doc/layout-column-slice.png, each with every level of hierarchy shown in the
# kit's layer colours.

import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

PROPS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# block, picture size in pixels (width, height), near each block's aspect
PICTURES = [("tile2x4", (600, 550)), ("pswitch", (900, 520)), ("ctrldrv", (700, 460))]


def side_by_side(gds, leaves, gap):
    """The column slice's leaves from bottom to top, set beside each other on one baseline, so that the tall
    and narrow stack shows at a readable scale."""
    layout = db.Layout()
    layout.read(gds)
    row = layout.create_cell("column_leaves")
    x = 0.0
    for name in leaves:
        leaf = layout.cell(name)
        row.insert(db.DCellInstArray(leaf.cell_index(), db.DTrans(x, 0)))
        x += leaf.dbbox().width() + gap
    path = os.path.join(tempfile.mkdtemp(), "column_leaves.gds")
    row.write(path)
    return path


for block, size in PICTURES + [("column-slice", (420, 1200))]:
    gds = f"build/layout/{block}.gds"
    if block == "column-slice":
        gds = "build/layout/column_slice.gds"
    if not os.path.exists(gds):
        sys.exit(f"pictures: {gds} is missing; run make layout first")
    if block == "column-slice":
        gds = side_by_side(gds, ["senseamp", "wdriver", "precharge"], 1.5)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(PROPS)
    view.max_hier()
    view.zoom_fit()
    view.save_image(f"doc/layout-{block}.png", *size)
    print(f"pictures: doc/layout-{block}.png")
