# Column slice: write driver

The write driver pulls one bitline of its column to ground while WE is high, BL when D is 0 and BLB when D is 1. Two sg13g2_inv_1 and two sg13g2_nor2_1 from the kit form the gating, and each bitline has a thin nMOS pull-down (1.00/0.13). Both pull-downs reach VSS through one shared thick-oxide footer (sg13_hv_nmos, 8.0/0.45, two fingers) whose gate is tied to VDD. The footer is fully on whenever VDD is up and off in retention, when VDD is at 0 V and the bitlines are clamped to VSSH. The leaf is drawn by layout/wdriver.py, `make layout` writes build/layout/wdriver.gds, and its configuration of kind analog is signoff/wdriver.toml.

## 1. Retention leakage

Without the footer, the two pull-downs of each column leaked from the clamped bitlines into VSS in retention, with their gates at 0 V. For the sixteen columns this was more than the whole array takes in retention. A longer channel does not help in this kit, because the thin nMOS leaks more at longer lengths. A 1.0/0.5 device leaks 11 times as much as a 1.0/0.13 device at tt, 85 C with 0.35 V across it. Two thin devices in series on the same gate cut the leakage by only about 2.7 times, because 0.35 V leaves little drain-induced lowering to remove, and they slowed the bitline fall at slow_cold to 0.40 ns. Both figures come from scratch decks that are not kept. The thick-oxide footer leaks about a thirtieth of a thin device of the same width, and its gate can be slow because VDD is settled before any write.

The table below gives the current into VSS of the sixteen write drivers (wdriver_vss_pa of the island bench), at 85 C, before and after the change. Each figure is from `signoff sim signoff/sawram.toml island --corner CORNER --at temp=85` on the schematic, first on design/wdriver.sp as committed before this change and then with the footer.

| corner | before | after | cut |
|--------|--------|-------|-----|
| tt | 5132 pA | 139.9 pA | 37 times |
| slow_cold | 456.4 pA | 29.0 pA | 16 times |
| fast_hot | 25219 pA | 674.1 pA | 37 times |

## 2. Floorplan

The leaf is 2.80 um wide and 24.75 um tall, with its origin at the bottom-left corner. Four kit rows and a pull-down band are stacked from the bottom as follows:

1. inv D (VSS rail at the bottom, y = 0.62)
2. nor BL, flipped and mirrored, sharing the VDD rail at y = 4.40
3. pull-down band, from y = 8.18 to 15.90: the footer in a thick-oxide band over the full width, and above it the two thin pull-downs, each under its own bitline
4. nor BLB, flipped, on the VDD rail at y = 15.90
5. inv WE, sharing the VSS rail at y = 19.68, with the top VDD rail at y = 23.46

The footer's middle stripe drops on Metal1 to the VSS rail below it, and its gate strap rises on Metal1 to the VDD rail above the band, so the footer needs no routed supply. Its two outer stripes run straight up into the sources of the thin pull-downs. The kit cells sit on one 0.48 um grid, so that the tap contacts of two rows sharing a rail fall on each other.

The nets are routed on the layers below.

| net | layer | path |
|-----|-------|------|
| BL, BLB | Metal2 | x = 0.40 and 2.40, over the full height |
| D | Metal3 | from the bottom edge at x = 1.40 up to nor BL |
| WE | Metal3 | full-width track at y = 22.40, dropped on Metal2 to inv WE |
| WEB | Metal3 | x = 1.40, from inv WE down to nor BLB and nor BL |
| DB | Metal3 | x = 1.84, from inv D up to nor BLB |
| PULLBL | Metal3 | x = 0.96, from nor BL up through the footer band to its pull-down |
| PULLBLB | Metal2 | x = 1.84, from nor BLB down to its pull-down |
| FOOT | Metal1, Metal2 | outer footer stripes to the pull-down sources, joined across on Metal2 at y = 13.705 |
| VDD, VSS | Metal1 | the kit rails over the full width, three pieces each |

The VDD and VSS rails are not strapped together inside the leaf. Each piece is labelled, and the configuration declares both nets as joined by the level above. Nothing except BL, BLB and the D track comes within 0.40 um of the top and bottom edges, and the n-wells stay 0.90 um inside them.

## 3. Results

The following figures come from `signoff run signoff/wdriver.toml -j 2` (folder build/signoff/wdriver).

| check | result |
|-------|--------|
| DRC | no violation |
| LVS | 15 devices and 6 ports match |
| area | 69.3 um2 |
| wiring | 20.8 fF |
| bitline_fall at slow_cold | 0.467 ns against at most 0.5 ns |

That run marked the row failed, because its bench took the rest of the column from the configuration's library, where those cells have no layout. The bench now includes their schematics itself, and the same command on commit e53c890 ended SIGNOFF PASS with the same figure.

The write figures at every corner are given in the following table. Each pair is from the schematic run (`signoff sim signoff/sawram.toml blk_wdriver`, every corner, folder build/wd/after_blk) and then the extracted one (`signoff sim signoff/wdriver.toml blk_wdriver`, every corner, folder build/wd/extracted_blk).

| corner | fall_bl_ns | fall_blb_ns | flip_margin_0_ns | flip_margin_1_ns |
|--------|------------|-------------|------------------|------------------|
| tt | 0.230 / 0.301 | 0.229 / 0.261 | 3.222 / 3.154 | 3.224 / 3.199 |
| slow_cold | 0.349 / 0.467 | 0.345 / 0.400 | 3.047 / 2.931 | 3.052 / 3.001 |
| fast_hot | 0.185 / 0.233 | 0.185 / 0.207 | 3.292 / 3.247 | 3.293 / 3.279 |
| sf_hot | 0.314 / 0.405 | 0.313 / 0.361 | 3.103 / 3.016 | 3.104 / 3.064 |
| fs_hot | 0.295 / 0.387 | 0.293 / 0.332 | 3.159 / 3.067 | 3.162 / 3.132 |

Before the footer the schematic gave fall_bl_ns of 0.279 ns and flip margins of 3.109 and 3.113 ns at slow_cold (build/wd/base_blk). Note that the extracted BL side is 0.07 ns slower than BLB at slow_cold. PULLBL climbs 10 um on Metal3 from nor BL past the footer, while PULLBLB reaches its pull-down from the row directly above.

## 4. Design failures

The first layout (`signoff run signoff/wdriver.toml --only drc,lvs`, folder build/wd/drc1) matched in LVS and failed DRC as listed below.

| rule | cause | fix |
|------|-------|-----|
| M2.d | Via pads and short Metal2 jogs were under 0.144 um2. | Stacked vias get a Metal2 pad stretched along their lane, and each jog is made tall enough for the area. |
| Cnt.b | inv D and inv WE sat 0.24 um off the nor cells' grid, so the tap contacts of two rows on one rail came 0.08 um apart. | Every kit cell is placed on one 0.48 um grid. |
| M1.b | The Via1 pad of the FOOT jog stood above the jog and left a notch, and the pull-down gate vias came 0.155 um from the VDD rail. | The jog is as tall as the pad, and the gate vias take their Metal1 end cap along the row. |
| off grid | Vias were centred on kit pin centres such as 1.1475 um. | Pin positions are rounded to 0.01 um. |
