# =============================================================================
# pictures.py  the layout pictures of the datasheet, from build/layout/*.gds
# =============================================================================
# Run from the project's root after `make layout`:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/pictures.py
# Writes doc/layout-tile2x4.png, doc/layout-pswitch.png and doc/layout-ctrldrv.png,
# each with every level of hierarchy shown in the kit's layer colours.

import os
import sys

import klayout.lay as lay

PROPS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# block, picture size in pixels (width, height), near each block's aspect
PICTURES = [("tile2x4", (600, 550)), ("pswitch", (900, 520)), ("ctrldrv", (700, 460))]

for block, size in PICTURES:
    gds = f"build/layout/{block}.gds"
    if not os.path.exists(gds):
        sys.exit(f"pictures: {gds} is missing; run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(PROPS)
    view.max_hier()
    view.zoom_fit()
    view.save_image(f"doc/layout-{block}.png", *size)
    print(f"pictures: doc/layout-{block}.png")
