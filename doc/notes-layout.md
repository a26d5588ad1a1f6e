# Layout notes

## 1. Tile

The tile2x4 layout is drawn by layout/draw.py with the kit's nmos and pmos PCells (library SG13_dev) under the ordinary logic rules, and `make layout` writes build/layout/tile2x4.gds. Its configuration of kind analog is signoff/tile2x4.toml. Device sizes are those of design/dminv.sp and design/cell10t.sp.

### 1.1 Floorplan

One cell is 2.80 um along the wordline by 5.02 um along the bitline. Each half holds one dminv and its pass gate in a single column. The four inverter devices share one vertical gate line, with the pass gate below it, and the right half is the left half mirrored about the cell's centre line. The tile is 2 rows by 4 columns of that cell, with odd columns mirrored and row 1 mirrored onto row 0, so that rows share the n-well band and the VNW taps at the tile's middle and the VSUB taps at its top and bottom edges.

The nets are routed on the following layers.

| net | layer | direction | shared with |
|-----|-------|-----------|-------------|
| BL, BLB | Metal2 | along the column | every cell of the column |
| WL | Metal1, poly to each pass gate | along the row | every cell of the row |
| VSUB | Metal1 over p+ taps, on the row edge | along the row | the mirrored row |
| VNW | Metal1 over n+ taps, on the row edge | along the row | the mirrored row |
| VDDV | Metal1, joined to the mirrored row on Metal2 | along the row | the whole tile |
| VSSV, VFB | Metal3, joined to the mirrored row on Metal4 | along the row | the whole tile |
| Q, QB | Metal2 track in each half, Metal1 to the other gate line | inside the cell | none |

The two halves cannot be exact mirror images in their wiring, because Q and QB would then cross the centre line at the same point. The devices, gate lines, rails and storage-node tracks are mirrored, and only the two cross-coupling wires differ. Q reaches the right gate line at 2.76 um and QB reaches the left one at 3.15 um, both in the gap between the lower driver and the feedback pMOS.

The image doc/layout-tile2x4.png shows the tile with every level of hierarchy. It is drawn from build/layout/tile2x4.gds by layout/pictures.py (`make pictures`), last on 2026-12-24.

### 1.2 Extracted loads

The table below compares the wire capacitance of the extracted tile with the estimates that the array carried before (design/tile_wires.sp). Each figure is the sum of every capacitor on the net in build/extracted/tile2x4.spice, including coupling to other nets, divided by the number of cells on that net in the tile. Device junctions are in the transistor models and are not included. The extraction was made on 2026-12-23 by `signoff extract signoff/tile2x4.toml tile2x4`.

| net | estimate per cell | extracted per cell | largest parts |
|-----|-------------------|--------------------|---------------|
| BL, BLB, inner column | 0.48 fF | 1.22 fF | 0.38 fF to the neighbouring column's bitline, 0.45 fF to the cell's own storage node |
| BL0, BL3, tile edge | 0.48 fF | 0.98 fF | 0.21 fF to VSUB by fringe in place of the neighbour |
| WL | 0.6 fF | 1.06 fF | 0.70 fF to VSUB |
| VFB | 0.6 fF | 1.11 fF | 0.25 fF to VSSV |

Note that each tile is extracted alone, so the coupling between BL3 of one tile and BL0 of the next is replaced by fringe capacitance to VSUB in the macro's netlist. This understates the load of those bitlines by about 0.2 fF per cell.

### 1.3 Results

The following runs were made on 2026-12-23 with the extracted tile.

| run | corner | figure | limit | result |
|-----|--------|--------|-------|--------|
| `signoff run signoff/tile2x4.toml -j 1` | all five | DRC, LVS, split.split_mv | 0 errors, match, >= 68 mV | pass, 392.5 mV at slow_cold (worst) |
| `signoff sim build/tile/try.toml access --corner slow_cold -j 1` | slow_cold | access.t_access_ns | <= 5 ns | 2.685 ns (schematic tile: 2.66 ns) |
| `signoff sim build/tile/try.toml blk_pswitch --corner tt` | tt | access_drop_mv | | 22.2 mV, every figure measured |

The split bench (bench/tile/split.sp) stacks eight tiles into one 16-row column and reads cell 0 of column 1 holding 0 while the rest of the column and the neighbouring columns hold the opposite data. The precharge, clamp, write driver and sense amplifier are a 16 fF bench capacitor on each bitline. Its bar of 68 mV is 5 sigma of the sense amplifier's offset plus 25 mV, taken 1 ns after the wordline rises as in the access budget. The splits were 710.5 mV at tt, 392.5 mV at slow_cold, 943.9 mV at fast_hot, 446.9 mV at sf_hot and 563.2 mV at fs_hot.

The array's initial conditions (bench/array_ic.inc, bench/macro_ic.inc) name the storage nodes as the flat extracted tile does (xc0_1_q). ngspice ignores an .ic on a node it cannot find and only prints a warning, so these files set nothing in a run that simulates the tile's schematic (`--schematic`).

### 1.4 Design failures

**Rails split at the row edge.** The first tile (2026-12-23, `signoff run signoff/tile2x4.toml --only drc,lvs`) failed DRC four ways. The Metal1 stub from the pass gate to the bitline via was 0.079 um2 (M1.d), and the Metal2 pads of the VSSV and VFB via stacks were 0.084 um2 (M2.d). The n+ tap contacts of a row and of its mirror were 0.14 um apart across the shared edge (Cnt.b). VDDV ran 0.18 um from the merged VNW rail, which is wider than 0.3 um and needs 0.22 um (M1.e). The tap rails, taps and contacts are now drawn centred on the row edge, so that the mirrored row lays identical shapes. Rails wider than 0.3 um keep 0.22 um to their neighbours, and the small pads were enlarged.

**Bitline coupling between columns.** With the bitline tracks 0.25 um from the cell edge, adjacent columns' bitlines were 0.30 um apart, and extraction gave 1.64 fF of coupling between BL1 and BL2 in one tile, 0.82 fF per cell. The tracks were moved to 0.40 um from the edge, which cut that coupling to 0.77 fF per tile but raised the coupling to the cell's own storage node track from 0.29 fF to 0.45 fF per cell.

**Second write of the split bench.** The first version of the split bench precharged both bitlines of a column together and wrote the other fifteen rows at once. The bitline that had been pulled low in the first write was not restored, and fifteen open cells holding 0 then held it near 0 V, so the second write failed (scratch run at tt, every other cell of column 1 still at 0). The bench now precharges each side separately and keeps the side that must stay high precharged during a write, with 4 um bench devices.
