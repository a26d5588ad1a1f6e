# Column layout: sense amplifier

## 1. Floorplan

The sense amplifier leaf (senseamp) is the bottom leaf of the column slice. It is 2.80 um wide and 41.17 um tall, and layout/senseamp.py draws it with the kit's nmos and pmos PCells and the kit's own standard cells. Every amplifier device row is one two-finger PCell centred on the slice's centre line (x = 1.40). The outer stripes are the two drains and the middle stripe is the shared source, so each pair is a mirror image about that line. The tail and the supply switch are drawn the same way, with both fingers in parallel. Each row has a poly line over field at each end as a dummy.

The rows are listed below from the top of the leaf down.

| row | devices | middle stripe | outer stripes | gates |
|-----|---------|---------------|---------------|-------|
| kit row | SAEB inverter, right (sg13g2_inv_1, mirrored) | | | SAE |
| kit row | SAEB inverter, left (sg13g2_inv_1) | | | SAE |
| pMOS | XRSTL, XRSTR | VDD | INTL, INTR | SAE |
| nMOS | XINL, XINR | TAIL | INTL, INTR | BL, BLB |
| nMOS | XTAIL, two fingers of 0.25 um | TAIL | VSS | SAE |
| substrate rail | p+ taps | | | |
| nMOS | XRELL, XRELR | VSS | OUTL, OUTR | INTL, INTR |
| nMOS | XNL, XNR | VSS | OUTL, OUTR | OUTR, OUTL |
| pMOS | XPL, XPR | TOP | OUTL, OUTR | OUTR, OUTL |
| pMOS | XTOP, two fingers of 1.0 um | TOP | VDD | SAEB |
| kit row | INVL (sg13g2_inv_1) | | | OUTL |
| kit row | INVR (sg13g2_inv_1, mirrored) | | | OUTR |
| kit row | NANDQ (sg13g2_nand2_1) | | | SETB, QB |
| kit row | NANDQB (sg13g2_nand2_1, mirrored) | | | RESETB, Q |

The kit cells sit on the 0.48 um site grid at x = 0.44, the one offset that keeps the rail contacts of a row and of its mirrored neighbour on the same points. Their rails are extended over the full width. Each cell of a pair is the mirror image of the other, and their wiring is mirrored as well. OUTL and OUTR reach the inverter rows on Metal2 tracks of equal length, SETB and RESETB run on mirrored Metal3 tracks of equal length, and Q and QB cross between the NAND rows as mirror images. Q leaves the leaf at its bottom edge on Metal2 at x = 1.40.

OUTL and OUTR cross the centre line between the latch pMOS and nMOS rows, each on its own Metal1 wire to the other inverter's gate line. The two wires are mirror images in x but lie 0.50 um apart in y, because two mirror images at one height would short. This is the only part of the drawing that is not mirrored exactly.

## 2. Nets and layers

The nets are routed on the layers below.

| net | layer | route |
|-----|-------|-------|
| BL, BLB | Metal2 | straight through at x = 0.40 and 2.40, Metal1 to the input gates |
| SAE | Metal3 | full-width track near the top, Metal2 down both sides to the reset strap, then on the centre line to the tail strap |
| SAEB | Metal3 | centre line, from both inverters to the supply switch's strap |
| INTL, INTR | Metal1, Metal2 | Metal1 from the reset drains to the input drains, Metal2 at x = 0.81 and 1.99 to the release gates |
| OUTL, OUTR | Metal1, Metal2 | Metal1 columns through the three latch rows, Metal2 at x = 0.91 and 1.89 to the inverters |
| TAIL, TOP | Metal1 | centre line between the rows they join |
| VDD, VSS | Metal1 | full-width rails, four pieces each, joined by the level above |
| SETB, RESETB, QB | Metal3, Metal2 | between the kit rows |
| Q | Metal2, Metal3 | between the NAND rows, then the centre line to the bottom edge |

The supply rails of the leaf are not joined inside it. The configuration lists VDD and VSS as joined, and the core's straps must join them.

## 3. Results

The sign-off run `signoff run signoff/senseamp.toml -j 2` ended SIGNOFF PASS with the results below (run folder build/signoff/senseamp).

| check | result |
|-------|--------|
| DRC | no violation |
| LVS | match on all 6 ports, 30 transistors extracted |
| offset_mean at slow_cold, mean of 40 samples (limit -3 mV to 3 mV) | -2.65 mV, sigma of the same samples 9.74 mV |

The nominal offset (no mismatch) is given below for the schematic and the extracted leaf. Both come from `signoff sim` of sa_offset with `--samples 0` on a scratch copy of signoff/senseamp.toml that adds a row without samples at every corner (build/sa/nom_sch with `--schematic`, build/sa/nom_ext on the extracted leaf).

| netlist | tt | slow_cold | fast_hot | sf_hot | fs_hot |
|---------|----|-----------|----------|--------|--------|
| schematic | 0.18 mV | -0.06 mV | -0.06 mV | 0.06 mV | 0.18 mV |
| extracted | -0.06 mV | 0.06 mV | -0.29 mV | -0.06 mV | -0.06 mV |

The search resolves 0.12 mV, so the drawn leaf adds no more than 0.3 mV of systematic offset at any corner. The mean and sigma of 40 samples are listed below.

| netlist | corner | mean | sigma | run |
|---------|--------|------|-------|-----|
| schematic | slow_cold | 2.25 mV | 8.91 mV | build/sa/mc_sch |
| schematic | tt | 2.69 mV | 9.71 mV | build/sa/mc_sch |
| extracted | slow_cold | -2.65 mV | 9.74 mV | build/signoff/senseamp |

Note that the mean of 40 samples has a standard error of about 1.5 mV (9.7 mV over the square root of 40). The extracted netlist numbers its devices in another order than the schematic, so its samples are other draws, and its mean of -2.65 mV against a nominal offset of 0.06 mV is that sampling error. The bar of 3 mV is therefore about two standard errors wide, and a change of the drawing that reorders the extracted devices can move the mean by a similar amount.

## 4. Planted fault

The patch tests/faults/layout_sa_intl_stub.patch leaves 3 um of Metal2 below the INTL via of the left release gate, as if the track had not been cut back after a rework. DRC and LVS stay clean. The stub raises the extracted capacitance of INTL from 2.12 fF to 3.01 fF, mostly by coupling to BL and to the OUTL drain below it, while INTR stays at 2.12 fF. The nominal offset then becomes 10.1 mV at slow_cold, 13.8 mV at tt and 18.6 mV at fast_hot (scratch copy, build/sa/nom_fault), and the sign-off run of section 3 caught it with a mean of 7.35 mV over the 40 samples at slow_cold.

## 5. Design failures

Each failure met while drawing the leaf is listed below with its cause and fix. All were seen in `signoff run signoff/senseamp.toml --only drc,lvs` or in the nominal offset runs above.

| failure | cause | fix |
|---------|-------|-----|
| CntB.a1, CntB.b, Cnt.b on the shared rails | The inverters sat at x = 0.34 to put their inputs under the OUTL and OUTR tracks, so the rail contacts of neighbouring rows fell off one grid and merged into bars. | Every kit cell sits at x = 0.44, and the tracks moved to x = 0.91 and 1.89. |
| pSD.b between the supply switch and the latch pMOS | The two pSD regions were 0.20 um apart. | One pSD covers both rows. |
| M1.d, M2.d | The strap contacts and the via stacks had pads under the minimum areas. | Strap pads are 0.36 by 0.26 um and stack pads on Metal2 are 0.26 by 0.56 um. |
| M1.b at the NAND outputs | The Metal1 landing of a via on a Y pin reached toward the A pin. | Vias on Y pins have their Metal1 end caps along the pin. |
| LVS, TAIL open | The Metal1 from the input pair stopped at the tail PCell's bounding box, 20 nm short of its stripe, whose contacts sit in a wider active area. | The TAIL line ends on the stripe's centre. |
| LVS, VDD and VSS split | The kit rows and the amplifier have separate rails. | Every rail piece is labelled, and the configuration lists VDD and VSS as joined. |
| Nominal offset of -3.3 mV to -6.5 mV on the extracted leaf | One inv_2 for SAEB put SAE near BL and SAEB near BLB. A test with those couplings removed from the extracted netlist gave -0.6 mV in place of -5.0 mV at tt. | SAEB comes from two mirrored inv_1 (design/senseamp.sp changed to match), which gave -0.41 mV at slow_cold. |
| Nominal offset of -0.41 mV at slow_cold after that fix | Q ran to the bottom edge beside BL, and SETB and RESETB were not mirrored, so BL carried 0.40 fF more than BLB. | The NAND rows and their wiring are mirror images. BL and BLB now carry 7.25 fF and 7.26 fF. |

The change of design/senseamp.sp replaces the inv_2 with two inv_1 in parallel. The kit's inv_2 is two fingers of the same devices, so the circuit is unchanged, and the schematic's nominal offset is the same 0.18 mV at tt.
