# Column slice layout: precharge

## 1. Floorplan

The precharge leaf is the top leaf of the column slice, directly under the array's tile2x4. It is 2.80 um wide and 4.47 um tall, drawn by layout/precharge.py with the kit's pmos and nmos PCells, and `make layout` writes build/layout/precharge.gds. Every device keeps the size of design/precharge.sp, and the schematic was not changed.

The devices stand in three rows. The two precharge pMOS and the two clamp nMOS are each drawn as a pair mirrored about the slice's centre line (x = 1.40 um), with the bitline on the outer diffusion and the supply on the inner one. The equaliser sits on the centre line, and the n+ taps of the well sit on either side of it, so the well needs no tap row of its own. The p+ substrate tap is a row across the slice at the top. Every drawn layer is symmetric about the centre line. The only exception is the kit's own Substrate marker, which the pmos PCell draws over one diffusion of the equaliser.

The rows are listed below from the bottom edge (y = 0) up.

| y (um) | row | contents |
|--------|-----|----------|
| 0.83 to 1.03 | VNW rail | Metal1, full width |
| 1.21 to 1.51 | equaliser row | equaliser pMOS, n+ well taps at x = 0.24 to 0.78 and 2.02 to 2.56 |
| 1.62 to 1.92 | PREB bar | poly across the three PREB gates, contact at x = 1.40 |
| 1.99 to 2.49 | precharge row | precharge pMOS pair |
| 2.74 to 3.04 | CLAMP bar | poly across the two clamp gates, contact at x = 1.40 |
| 3.11 to 3.41 | clamp row | clamp nMOS pair |
| 3.74 to 4.04 | substrate tap | p+ tap under the VSS rail |

The NWell runs over the full width from y = 0.90 um to 2.80 um, 1.67 um below the top edge. It is 1.90 um tall, so the kit deck grows no nBuLay under it, and no ntap1 PCell is used. Apart from BL and BLB, every shape stays at least 0.40 um inside the top and bottom edges and at least 0.12 um inside the side edges, except the full-width rails, tracks and well.

## 2. Nets and layers

Each net is carried as follows. The rails and tracks run over the full width, so that neighbouring slices join by abutment. Each via stack from a device to Metal3 is a Via1 and a Via2 on one vertical Metal2 pad, 0.20 um wide.

| net | layer | position (um) | width (um) | joined to the devices by |
|-----|-------|---------------|------------|--------------------------|
| BL, BLB | Metal2 | x = 0.40 and 2.40, y = 0 to 4.47 | 0.20 | Via1 on the outer drains, and Metal2 stubs at y = 1.36 from the equaliser |
| VNW | Metal1 | y = 0.93 | 0.20 | Metal1 from each well tap |
| PREB | Metal3 | y = 1.89 | 0.20 | via stack at x = 1.40 |
| VDD | Metal3 | y = 2.30 | 0.20 | via stacks at x = 0.97 and 1.83 |
| CLAMP | Metal3 | y = 2.79 | 0.20 | via stack at x = 1.40 |
| VSSH | Metal3 | y = 3.26 | 0.20 | via stacks at x = 0.97 and 1.83 |
| VSS | Metal1 | y = 3.91 | 0.20 | the substrate tap row |

VDD is on Metal3 because a Metal1 rail between the equaliser and precharge rows would keep their gates from sharing one poly bar, and would cost 0.19 um of height. Metal4 is not used.

## 3. Results

The configuration is signoff/precharge.toml (kind analog). Its one row, restore_bl, is taken from bench/blocks/blk_precharge.sp at slow_cold only, the slowest corner for a pMOS restore. The run below was made on commit 837bbbd with `signoff run signoff/precharge.toml -j 2 --out build/precharge/run_signoff`, and ended SIGNOFF PASS.

| check | result |
|-------|--------|
| DRC | no violation |
| LVS | 5 devices and 8 ports match, ports in the configuration's order |
| extraction | 5.47 fF of wiring, 12.516 um2 |
| restore_bl at slow_cold | 0.340 ns, limit at most 1.0 ns |

The figure at each corner was taken from `signoff sim signoff/precharge.toml blk_precharge --corner X` on the same commit, with the extracted leaf (folders build/precharge/sim_X), and with `--schematic` for comparison (folder build/precharge/sim_schematic).

| figure | netlist | tt | slow_cold | fast_hot | sf_hot | fs_hot |
|--------|---------|----|-----------|----------|--------|--------|
| restore_bl_ns | extracted | 0.223 | 0.340 | 0.155 | 0.238 | 0.298 |
| restore_bl_ns | schematic | 0.211 | 0.322 | 0.146 | 0.225 | 0.282 |
| clamp_settle_ns | extracted | 0.856 | 4.001 | 0.425 | 1.917 | 1.210 |
| clamp_settle_ns | schematic | 0.813 | 3.820 | 0.403 | 1.828 | 1.149 |

The extracted leaf puts 1.10 fF of wiring on each bitline, of which 0.31 fF is to VSS and 0.21 fF to VNW. It slows the restore by about 6 % at every corner.

The rest of the column (wdriver, senseamp and the sixteen cell10t) is simulated from its schematics. The bench includes design/dminv.sp, design/wdriver.sp and design/senseamp.sp itself, as the drop bench of the power switches includes its cells, and the configuration lists only the precharge. signoff/sawram.toml lists these cells in its library and drops the deck's own copies, so its run of the bench is unchanged (restore_bl_ns = 0.21071 and clamp_settle_ns = 0.81301 at tt, before and after, `signoff sim signoff/sawram.toml blk_precharge --corner tt`).

## 4. Design failures

The failures met while the leaf was drawn are listed below with their fixes.

| seen in | failure | cause | fix |
|---------|---------|-------|-----|
| `signoff run --only drc,lvs`, first layout (5.22 um tall) | M1.d | The clamp drains with a Via1 on them were 0.30 um tall Metal1 stripes of 0.074 and 0.063 um2. | The bitline drains reach 0.12 um and the VSSH sources 0.13 um down into the well gap. |
| same run | Cnt.c, Cnt.g2 | The end contacts of both tap rows were placed 0.02 um inside the tap's active area and 0.05 um inside its pSD. | The contacts are spread at 0.45 um pitch from x = 0.50 um. |
| `signoff run --only drc,lvs`, taps beside the equaliser (4.66 um tall) | M1.d | The equaliser drains were 0.21 um wide Metal1 pads of 0.063 um2 once their bitline stubs moved to Metal2. | Each drain pad is 0.40 um wide, grown away from the centre line. |
| `signoff run signoff/precharge.toml -j 2`, first full run | restore_bl failed although met (0.341 ns) | wdriver, senseamp, cell10t and dminv were listed in the configuration's library without a layout, and signoff fails an analog row that simulates a listed cell from its schematic. | The bench includes those schematics itself, and the library entry was removed. |

The first layout kept a full tap row for the well and a Metal1 VDD rail, and was 5.22 um tall. Placing the well taps beside the equaliser took 0.56 um off, and VDD on Metal3 with both gate bars beside the well gap took a further 0.19 um.
