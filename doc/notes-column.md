# Column circuit notes

## 1. Design

Every column of the array carries one precharge, one write driver and one sense amplifier on its bitline pair. The ports of the three subcircuits are listed below.

| subcircuit | ports | function |
|------------|-------|----------|
| precharge | BL BLB PREB CLAMP VDD VSSH VSS | PREB low precharges both bitlines to VDD and equalises them. CLAMP high ties both to VSSH in retention, with PREB high. |
| wdriver | BL BLB D WE VDD VSS | WE high pulls BLB low for D = 1 and BL low for D = 0. WE low leaves both bitlines free. |
| senseamp | BL BLB SAE Q VDD VSS | SAE low resets the amplifier while the output latch holds Q. SAE rising resolves, with Q = 1 for BL above BLB. |

The precharge uses three pMOS (two to VDD and an equaliser) and two nMOS clamps to VSSH. The write driver gates each nMOS pull-down with a kit NOR2, so that WE loads every column with one inverter only.

The sense amplifier is a double-tail latch. A first stage with the bitlines on the gates of its input pair discharges INTL and INTR. These nodes hold the outputs of a separately supplied cross-coupled latch low until they fall, and the latch then resolves. An inverter on each latch output feeds a NAND set-reset latch that drives Q. Q holds through writes because SAE stays low.

## 2. Testbench loads

Each testbench loads the bitline pair as in the macro, with the following parts on every bitline:

- 16 cell10t, with the wordlines of the unselected cells held low by a kit buffer
- 8 fF of wire (cparasitic)
- one precharge, one wdriver and one senseamp

Q drives an sg13g2_buf_1 and 10 fF. Every control input comes from a source with 100 ps edges through its own sg13g2_buf_1, so it drives one column only. VSSH comes from the rails file through 100 ohm.

The offset search and the timing at a set split use a second amplifier in blk_senseamp. Its inputs are sources at VDD plus or minus half the split, each through 5 kohm with 16 fF, which stands for a floating precharged bitline.

## 3. Measured figures

The figures below come from the block testbenches with nominal devices, except the offset, which is from 40 mismatch samples at tt.

| figure | testbench | tt | slow_cold | fast_hot |
|--------|-----------|----|-----------|----------|
| restore of a written bitline, PREB fall to VDD - 50 mV | blk_precharge | 0.21 ns | 0.32 ns | 0.15 ns |
| clamp settling to VSSH + 10 mV | blk_precharge | 0.81 ns | 3.8 ns | 0.40 ns |
| bitline fall below 0.1 V from WE rise | blk_wdriver | 0.18 ns | 0.28 ns | 0.13 ns |
| cell flip from WE rise, write 1 | blk_wdriver | 0.24 ns | 0.38 ns | 0.18 ns |
| SAE rise to Q, 68 mV split, Q rising | blk_senseamp | 0.36 ns | 0.47 ns | 0.31 ns |
| SAE rise to Q, 68 mV split, Q falling | blk_senseamp | 0.43 ns | 0.58 ns | 0.37 ns |
| kick on the high bitline when SAE rises | blk_senseamp | 314 mV | 239 mV | 402 mV |
| offset sigma, 40 samples | blk_senseamp | 8.5 mV | | |

The timing split of 68 mV is 5 sigma of the offset plus 25 mV. The offset mean of the same samples was 1.0 mV. The three testbenches also pass at sf_hot and fs_hot, where SAE rise to Q at the same split is at most 0.56 ns. The offset bench of the margin rows (bench/sa_offset.sp, 40 samples at slow_cold) later gave a sigma of 9.14 mV, so the timing split of blk_senseamp is now 71 mV (doc/notes-margins.md).

## 4. Design failures

### 4.1 StrongARM offset

The first sense amplifier was a StrongARM latch with a 2.0/0.26 um input pair. Its offset sigma was 29 mV (blk_senseamp, tt, 40 samples), and some samples fell outside the 60 mV search range. Because the bitlines sit at VDD, the input pair runs at a large overdrive and a low gm/Id. The cross-coupled nMOS then set the branch currents, and a scratch gate-offset sensitivity run at tt showed their threshold mismatch reaching the input at about twice its size. Longer latch devices brought the hand estimate only to about 13 mV, at a cost in speed. The amplifier was replaced by the double-tail latch, in which the first stage integrates before the latch is released.

### 4.2 Output latch on the resolving nodes

The first double-tail version fed a NOR set-reset latch straight from OUTL and OUTR and showed a systematic offset of -23 mV without mismatch (scratch sensitivity run, tt). Both outputs rise together to about 0.6 V before the latch resolves, and the NOR gate that drives Q couples a different Miller charge from the one that drives QB. An inverter now buffers each output ahead of a NAND latch, and the systematic offset is below 0.1 mV (blk_senseamp at tt, slow_cold and fast_hot).

### 4.3 Bitline kick

With a 4.0/0.26 um input pair the offset sigma was 7.1 mV (blk_senseamp, tt, 40 samples), but a floating high bitline dropped by 449 mV when SAE rose (blk_senseamp, tt). The inversion charge of the input pair and the swing of INTL and INTR on its drains are drawn from the bitline. The pair was halved to 2.0/0.26 um, which cut the kick to 314 mV and raised the sigma to 8.5 mV. The kick remains. It comes after the decision and moves the stored node of the cell being read by 3 mV or less (blk_senseamp at tt, slow_cold and fast_hot), but it is largest at fast_hot, where it is 402 mV.

### 4.4 Offset search

At slow_cold the search first reported a nominal offset of 2.5 mV where tt gave 0.1 mV. The decision was read 1 ns after SAE2 rose, before Q had finished rising for inputs within a few mV of the offset. SAE2 is now 1.5 ns wide and the decision is read after it falls. The search also checks that the decision flips 1 mV either side of the result.

### 4.5 Control-block hazards

Two ngspice behaviours broke the testbenches while they were written. A `>` inside `let` is taken as output redirection, so comparisons use `gt` and `lt`. Vectors belong to the plot that is current, so every value that must survive a `reset` and a new `tran` is kept in a shell variable with `set`.

## 5. Observations

When PREB rises, the gate coupling of the precharge devices lifts both floating bitlines about 40 mV above VDD (blk_wdriver, tt). When WE falls, the gate of the pull-down couples a written bitline to about -50 mV (blk_precharge, tt). Neither affects a read or a write in the testbenches, but both show in any bitline waveform.

A written 0 takes the bitline below VSSH, and the off clamp then conducts at Vgs = 0 and draws a subthreshold current from VSSH. This current flows only in access mode.
