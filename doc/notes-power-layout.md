# Power switches and CTRL driver

The power switches (pswitch) and the CTRL driver (ctrldrv) are drawn by layout/draw.py, beside the tile, with the kit's PCells under the ordinary logic rules. Each block is a row of pMOS above a channel of horizontal Metal2 tracks and a row of nMOS below it, mirrored about the channel. Drains and sources drop to their tracks on Metal1 and every gate strap drops on Metal3. PS1 and PS3 are each drawn as two halves, the second mirrored about the middle of the switch. Every device keeps its schematic size, and no layout rule forced a change.

## 1. Layout

The layouts are written by `make layout` into build/layout/. The sign-off runs of 23 December 2026 (`signoff run signoff/pswitch.toml -j 2 --out build/power/run_pswitch` and the same for ctrldrv, on the layout script before the tile and the switches were joined in one file) gave the results below. Both configurations ended SIGNOFF PASS again after the join (`signoff run signoff/pswitch.toml -j 1`, and the same for ctrldrv, 23 December 2026).

| block | area | wiring | DRC | LVS |
|-------|------|--------|-----|-----|
| pswitch | 1151.5 um2 | 80.7 fF | no violation | 19 devices and 11 ports match |
| ctrldrv | 187.3 um2 | 13.7 fF | no violation | 7 devices and 6 ports match |

The figures doc/layout-pswitch.png and doc/layout-ctrldrv.png show the layouts of these runs. They are drawn from build/layout/*.gds by layout/pictures.py (`make pictures`), last on 2026-12-24.

A further leg on PS4 fits in the pMOS row above PS4, whose drain and source stripes then fall on the same x as those of PS4. The gap to the thick-oxide marker of PS1 is 0.36 um for a device up to 1.32 um across its fingers.

## 2. Rows

Each block has a configuration of kind analog with one row on the block alone, simulated on the extracted netlist. The run folders are those of section 1.

| row | bench | limit | tt | slow_cold | fast_hot | sf_hot | fs_hot |
|-----|-------|-------|----|-----------|----------|--------|--------|
| switch_drop | bench/power/pswitch_drop.sp | at most 50 mV | 22.2 mV | 16.7 mV | 28.8 mV | 22.8 mV | 24.2 mV |
| vfb_settle | bench/power/ctrldrv_settle.sp | at most 200 ns | | 22.6 ns | | | |

The vfb_settle figure is from `signoff run signoff/ctrldrv.toml -j 1` on 23 December 2026, with the 0.60 pF load of section 2; the first run, with 0.44 pF, gave 16.6 ns.

The drop bench stands one row of 16 schematic cells with WL high and every bitline held by a pull-up for the array. The schematic switches give the same 28.8 mV at fast_hot, because only capacitance is extracted.

The settling bench loads V_FB with 0.60 pF. This is the charge delivered to the V_FB net of array16x16 built of the extracted tile, on a ramp from 0 to VDDL - dvret at slow_cold, 0.595 pF, rounded up (`signoff sim signoff/sawram.toml vfb_load --corner slow_cold`, 23 December 2026). Before the tile was drawn, the schematic array with estimated wire loads gave 0.44 pF at slow_cold, 0.42 pF at tt and 0.41 pF at fast_hot, and the schematic driver settled in 16.3 ns into that load.

## 3. Planted fault

The patch tests/faults/layout_ps3_drain_track.patch names VSSH in place of VSSV for the drains of both PS3 halves. The row switch_drop catches it at every corner, with 654 mV to 1113 mV of drop (run_pswitch above). LVS flags it as well: port VSSH gains a thick-oxide nMOS drain that port VSSV lacks (`signoff run --only drc,lvs` on a copy of signoff/pswitch.toml pointed at the GDS of a patched copy of the script).

## 4. Design failures

The first layouts failed DRC three times. Each failure and its fix is listed below. All were seen in `signoff run --only drc,lvs` on a first copy of signoff/pswitch.toml on 23 December 2026.

| rule | cause | fix |
|------|-------|-----|
| NBL.a | The kit deck grows nBuLay under every NWell wider than 3 um. The ntap1's own nBuLay overlapped the grown one only in part and left slivers under 1 um. | The well reaches 1.3 um past each well tap, so the tap's nBuLay lies inside the grown one. |
| pSD.b | The two PS1 halves were 0.6 um apart, which left 0.24 um between their pSD. | The halves are 1.0 um apart. |
| V1.a, V2.a | The kit's 0.15 um nMOS has its drain 30 nm off the drain of the pMOS above it, so two vias of one net overlapped on a track. | A via lands on a track only where no via of that net lies within 0.41 um. |

The settling budget of the CTRL driver rests on a V_FB load of 0.60 pF. This is more than twice the 0.27 pF of the design review's estimate, because the drawn tile puts 1.11 fF of wire on V_FB in every cell. The whole CTRL driver bench (blk_ctrldrv, whole array on the extracted tile) settles in 42.9 ns at slow_cold (`signoff sim signoff/sawram.toml blk_pswitch blk_ctrldrv --corner slow_cold`, 23 December 2026), within the 200 ns budget.
