# Column slice

The column slice is the periphery of one column: precharge with its equaliser and retention clamps next to the array, then the write driver, then the sense amplifier with its output latch. It is drawn as three leaves, one for each subcircuit of the schematic (precharge, wdriver, senseamp), stacked in that order below the tile. Each leaf is drawn by its own script (layout/precharge.py, layout/wdriver.py, layout/senseamp.py) with the shared helpers of layout/common.py, and `make layout` writes each into build/layout/ together with build/layout/column_slice.gds, the three stacked as the core will place them. The leaves' own notes are Column slice layout: precharge, Column slice: write driver and Column layout: sense amplifier (doc/).

## 1. Frame

Three leaves were drawn in place of one because each is one subcircuit of the macro's netlist, with its own configuration and row. The whole macro lists leaves only, since a listed parent would hide its children's layouts. A mirrored pair of columns at 5.60 um would let two columns share the rows of kit cells (four in the write driver and six in the sense amplifier) and save about a third of the height. This was not done here.

Every leaf keeps the rules below, so that the leaves abut each other, the tile above and the mirrored neighbouring columns.

| item | rule |
|------|------|
| width | 2.80 um, one cell of the array; centre line at x = 1.40 um |
| BL, BLB | Metal2, 0.20 um wide, at x = 0.40 and 2.40 um, over the leaf's full height |
| crossing signals (PREB, CLAMP, WE, SAE) | full-width Metal3 tracks |
| supplies | full-width Metal1 rails or Metal3 tracks |
| top and bottom edges | every shape but BL and BLB at least 0.40 um inside, n-wells at least 0.90 um inside |
| side edges | every shape but full-width tracks, rails and wells at least 0.12 um inside |
| Metal4 | left free for the core, which takes D over the sense amplifier at x = 1.40 um |
| kit cells | placed from the kit's own layout, one a row, on the kit's 0.48 um grid |

The sizes of the leaves are listed below. Each area is the one that signoff's LVS check reports.

| leaf | height | area | devices |
|------|--------|------|---------|
| precharge | 4.47 um | 12.5 um2 | 3 pMOS in an n-well on VNW, 2 clamp nMOS |
| wdriver | 24.75 um | 69.3 um2 | 4 kit cells, 2 pull-downs, 1 thick-oxide footer |
| senseamp | 41.17 um | 115.3 um2 | 14 amplifier devices, 6 kit cells |
| column_slice | 70.39 um | 197.1 um2 | the three leaves stacked |

The write driver's and the sense amplifier's VDD and VSS come in rail pieces that the leaves do not join. Their configurations list both nets as joined by the level above, and the core's straps must join them.

## 2. Sign-off

Each leaf and the stack have a configuration of kind analog, with DRC, LVS and one row on the block alone. The whole macro's configuration gives each leaf its layout key, so that every whole-macro row (rw, access, retention, power, standby, the island's rows and the model) simulates the extracted leaves. The column blocks carried no wire estimates of their own.

| configuration | row | bench | limit |
|---------------|-----|-------|-------|
| precharge | restore_bl at slow_cold | bench/blocks/blk_precharge.sp | at most 1.0 ns |
| wdriver | bitline_fall at slow_cold | bench/blocks/blk_wdriver.sp | at most 0.5 ns |
| senseamp | offset_mean at slow_cold, 40 samples | bench/sa_offset.sp | -3 mV to 3 mV |
| column_slice | column_read_write at slow_cold and fast_hot | bench/blocks/blk_column.sp | 0 errors |

The stack's bench reads 1, writes 0, reads 0, writes 1 and reads 1 on one cell of a loaded column through the extracted stack, and counts every read whose Q does not toggle, every write that does not flip the cell and every disturbance of Q during a write.

The sense amplifier's offset is judged twice. Its configuration bars the mean of 40 samples at slow_cold, the systematic offset that the drawing adds. The whole macro's configuration takes the sigma of 40 samples of the extracted leaf at every corner, and binds the goal split - 5 sigma of at least 25 mV on the split measured in the whole macro at the same corner. The split is BL - BLB toward the data being read when control's own SAE rises through half VDD, the smallest over every read and every column of the rw bench (sawram/readback.py, split_at_sense).

The sign-off run of commit f26bfdc (README, section 2) gave the figures below, in mV. Each split is rw's smallest over every read and column at that corner, and each sigma is that of 40 samples of the extracted sense amplifier.

| corner | split at SAE | offset sigma | split - 5 sigma (at least 25) |
|--------|--------------|--------------|-------------------------------|
| tt | 628.2 | 11.60 | 570.2 |
| slow_cold | 453.8 | 9.76 | 405.0 |
| fast_hot | 764.3 | 16.99 | 679.3 |
| sf_hot | 505.9 | 11.02 | 450.8 |
| fs_hot | 624.6 | 13.38 | 557.7 |

The same run's configurations of the leaves and the stack ended SIGNOFF PASS, with restore_bl 0.342 ns, bitline_fall 0.467 ns, offset_mean -2.65 mV (the planted fault caught) and column_read_write 0 at both corners.

## 3. Before and after

The figures below compare the macro with the column on its schematic (commit df1ddc5, which adds only the split's measurement to the sign-off run of 2081615) and with the extracted slice (commit 0efb640). Each comes from `signoff sim signoff/sawram.toml BENCH --corner C` in the run folders named (build/runs/BENCH_C of each commit's worktree).

| figure | corner | schematic column | extracted slice |
|--------|--------|------------------|-----------------|
| read access, rising CLK to the last Q | slow_cold | 2.718 ns | 2.953 ns |
| power, alternating read and write at 100 MHz | tt | 0.3077 mW | 0.3579 mW |
| split at SAE in the whole macro | slow_cold | 545.4 mV | 454.5 mV |
| split at SAE in the whole macro | tt | 730.3 mV | 627.5 mV |
| offset, mean of 40 samples | slow_cold | 1.38 mV | -2.65 mV |
| offset, sigma of 40 samples | slow_cold | 9.14 mV | 9.76 mV |

The slice costs 0.24 ns of access and 0.50 pJ an access (16 %). The extracted stack carries 63.7 fF of wiring for each column, on nets such as the sense amplifier's SAE, INTL, INTR, OUTL and OUTR and the write driver's WEB and PULLBL that switch on every access of their kind, and this wiring is the likely cause of both. No run has split the energy by net. The write driver's footer does not switch. The split at SAE falls by 17 % at slow_cold and 14 % at tt, because the drawn leaves add their wiring to each bitline. It stays far above what the goal needs, 454.5 - 5 x 9.76 = 405.7 mV against at least 25 mV at slow_cold. Setting the sense-enable delay from this figure is left to the read timing of the plan. The whole-macro runs took as many Newton iterations as before (70,091 against 70,847 for rw at tt) and about the same CPU time, so the extracted leaves cost the sign-off run little beyond their own configurations.

## 4. Findings carried

**U2, retention power of the write drivers.** In retention the bitlines are clamped to VSSH and the pull-downs' gates are at 0 V, and the sixteen columns' pull-downs drew 5.13 nA into VSS at tt, 85 C, more than the array's own 3.04 nA. A thick-oxide footer, 8.0/0.45 um with its gate on VDD, now takes both pull-downs to VSS. It is on whenever VDD is up and off with VDD at 0 V. The island bench (`signoff sim signoff/sawram.toml island --corner C --at temp=85`, schematic write driver) gives 139.9 pA at tt, 29.0 pA at slow_cold and 674.1 pA at fast_hot, against 5132, 456.4 and 25219 pA before. The write's pull-down budget holds at slow_cold on the extracted leaf (bitline_fall 0.467 ns against 0.5 ns). A longer channel leaks more in this kit, and a stack of two thin devices cut the current only 2.7 times, both from scratch decks that were not kept.

**W1, the split at the macro's own SAE.** The split row read a block bench whose SAE came from a bench source. It is now the whole macro's split at control's SAE, at every corner, against the sigma of the extracted sense amplifier at the same corner (section 2).

**W4, a bar for the offset's mean.** The sense amplifier's configuration bars the mean of 40 samples at -3 mV to 3 mV, and the planted fault layout_sa_intl_stub (3 um of Metal2 left on INTL below the left release gate's via, clean in DRC and LVS) moves it to 7.35 mV (senseamp configuration's sign-off run). The mean of 40 samples has a standard error of about 1.5 mV, so the bar is two standard errors wide. The nominal offset of the extracted leaf, with no mismatch, is within 0.3 mV of zero at every corner (Column layout: sense amplifier, section 3).

The clamp fault of the whole macro (precharge_clamp_vss) was a slip in the precharge's netlist. With the precharge simulated from its layout, that slip no longer reaches the simulation, so the fault now runs the clamps' sources into the VSS rail in the layout script. A run of the model bench at tt on that layout (`signoff sim signoff/sawram.toml model --corner tt`) gave a ratio of 14.6 % against the bar of 10 %.

## 5. Design failures

The leaves' own design failures are in their notes. One failure of the shared layout script was met while the leaves were joined in it. The sense amplifier's layout was first written from a layout object that had already been freed, and draw.py now writes every drawn block from the loop that keeps its layout alive. The kit-cell placer of layout/common.py looks each cell up by name in the layout it draws into, because a cache keyed on the layout object's identity can hand a freed layout's cell to a new layout at the same address.
