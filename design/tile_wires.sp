* ============================================================================
* tile_wires.sp  estimated wire loads of one tile2x4
* ============================================================================
* Estimate for an undrawn cell of 3.0 um (along WL) by 2.4 um (along BL) at
* 0.2 fF/um of routed metal. Removed once the tile is drawn and extracted.

.subckt tile_wires BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 WL0 WL1 VFB VSUB

* bitlines, two cells each
XCBL0   BL0   VSUB cparasitic c=0.96f
XCBL1   BL1   VSUB cparasitic c=0.96f
XCBL2   BL2   VSUB cparasitic c=0.96f
XCBL3   BL3   VSUB cparasitic c=0.96f
XCBLB0  BLB0  VSUB cparasitic c=0.96f
XCBLB1  BLB1  VSUB cparasitic c=0.96f
XCBLB2  BLB2  VSUB cparasitic c=0.96f
XCBLB3  BLB3  VSUB cparasitic c=0.96f

* wordlines, four cells each
XCWL0   WL0   VSUB cparasitic c=2.4f
XCWL1   WL1   VSUB cparasitic c=2.4f

* feedback bias line, eight cells
XCVFB   VFB   VSUB cparasitic c=4.8f

.ends tile_wires
