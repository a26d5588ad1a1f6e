# SAWRAM periphery timing notes

## 1. Access timing

Every access is one period of the gated clock GCLK. The clock gate (clockgate) passes CLK while CE and READY are both high, and its latch takes the enable only while CLK is low, so a high phase is never clipped. The high phase of GCLK is the access and the low phase is precharge.

Address, data and write enable pass through 21 kit latches (ioreg) that are transparent while HOLD is low. HOLD rises shortly after the rising edge and closes them, so the pins may change from 1 ns after the edge. The inputs must be set up 0.3 ns before the rising edge of CLK at the pins. This setup time is what makes the input timing rule below hold, because the latch (about 230 ps at tt) and the predecoder together are slower than the clock path to WLEN.

The control block derives every enable from GCLK alone. Its outputs are listed below.

| signal | active | rises | falls |
|--------|--------|-------|-------|
| HOLD | high (latches closed) | with CLK | once CLK, WLEN and WEN are all low |
| PREB | low (precharge on) | with CLK, before WLEN | once CLK, WLEN and WEN are all low |
| WLEN | high | when CLK and PREB are high, WLON is high and CLAMP is low | with CLK |
| WEN | high | after WLEN, when the latched WE is 1 | after WLEN |
| SAE | high | saedelay after WLEN, when the latched WE is 0 | with CLK |

CLAMP high holds PREB high and WLEN low. WLON low holds WLEN low. Neither is synchronised inside the control block, so the sequencer must change them only while the clock is gated or in a low phase after WLEN has fallen. The sequence in the architecture does this.

The row decoder uses two 2-to-4 predecoders (NAND and inverter), a NAND3 per row with WLEN on the input next to the output, and an inverter driver per wordline (pMOS 2.0 um, nMOS 1.0 um).

## 2. Measured figures

The figures below come from the block testbenches in bench/blocks, run with `signoff sim` at the corners named. Delays are taken between 50 % points and edges between 10 % and 90 %. The input margin is taken from the 10 % point of WLEN or WEN back to the last latched input or predecode line to reach 90 % (10 % when falling), with every input switching 0.3 ns ahead of the edge.

| figure | bench | tt | slow_cold | fast_hot | rule |
|--------|-------|----|-----------|----------|------|
| CLK to WL (ps) | blk_control | 563 | 899 | 408 | at most 1200 at slow_cold |
| WL rise, 10 to 90 % (ps) | blk_control | 90 | 127 | 69 | at most 150 |
| WL fall, 90 to 10 % (ps) | blk_control | 67 | 100 | 55 | at most 150 |
| WLEN margin after inputs settle (ps) | blk_control | 251 | 230 | 269 | at least 100 |
| WEN margin after inputs settle (ps) | blk_control | 414 | 489 | 387 | at least 100 |
| HOLD rise after CLK (ps) | blk_control | 315 | 493 | 228 | well under 1000 |
| HOLD fall after WLEN fall (ps) | blk_control | 448 | 732 | 307 | positive |
| HOLD fall after WEN fall (ps) | blk_control | 299 | 491 | 203 | positive |
| HOLD fall after WL fall (ps) | blk_control | 341 | 560 | 231 | positive |
| PREB rise before WLEN rise (ps) | blk_control | 144 | 229 | 106 | positive |
| PREB fall after WLEN fall (ps) | blk_control | 433 | 726 | 291 | positive |
| SAE rise after WLEN (ps) | blk_control | 940 | 1273 | 800 | |
| SAE rise after WL (ps) | blk_control | 797 | 1039 | 697 | about 1000 at slow_cold |
| SAE fall after CLK fall (ps) | blk_control | 326 | 520 | 230 | |
| WLEN to WL (ps) | blk_rowdec | 138 | 226 | 100 | |
| WL rise, 10 to 90 % (ps) | blk_rowdec | 89 | 127 | 70 | at most 150 |
| unselected WL, highest (mV) | blk_rowdec | 1.1 | 0.8 | 1.4 | firmly low |
| CLK to GCLK rise (ps) | blk_clockgate | 173 | 277 | 124 | |
| GCLK high width against CLK (ps) | blk_clockgate | 16 | 28 | 12 | no clipping |
| GCLK in gated cycles, highest (mV) | blk_clockgate | 0.01 | 0.01 | 0.02 | no runt |
| latch D to Q, slowest (ps) | blk_ioreg | 230 | 365 | 162 | |
| latch outputs wrong | blk_ioreg | 0 | 0 | 0 | 0 |

At 1.08 V and 85 C the long-channel delay chain is a little slower than at slow_cold. blk_control gives SAE 1049 ps after WL at sf_hot and 1035 ps at fs_hot, with the WLEN margin at 267 ps and 222 ps and CLK to WL at 719 ps and 717 ps. With the inputs switching at the clock edge (no setup), the WLEN margin falls to -67 ps at slow_cold and -30 ps at fast_hot, so the minimum setup time for the rule is about 0.17 ns.

## 3. Loads

Gate loads of the column blocks are kit wire-load capacitors in the testbenches, sized from the charge that 16 copies of the current precharge, senseamp and wdriver netlists draw at tt. Wire estimates at 0.2 fF/um for nets that the periphery routes are placed in control.sp and rowdec.sp, so the macro deck carries them too. Wordline wire is in the array's extracted tile (it was in estimated tile wire loads before the tile was drawn) and is not repeated in rowdec.sp. The assumed loads are listed below.

| net | gates | wire | placed in |
|-----|-------|------|-----------|
| WLEN | 16 row NAND3 inputs, saedelay, 3 gates in control | 12 fF | control.sp |
| PREB | 30 fF (16 precharge blocks) | 14 fF | gates in the testbench, wire in control.sp |
| SAE | 104 fF (16 sense amplifiers) | 14 fF | gates in the testbench, wire in control.sp |
| WEN | 60 fF (16 write drivers) | 14 fF | gates in the testbench, wire in control.sp |
| HOLD | 21 latch gates | 30 fF | control.sp |
| predecode line | 4 row NAND3 inputs | 8 fF | rowdec.sp |
| WL | 32 pass gates (w=0.15u l=0.18u) | 9.6 fF | testbench (extracted tile in the array) |
| QA, QWE | decoder or control inputs | 6 fF | testbench |
| QD | 6 fF (two write driver gates) | 4 fF | testbench |
| GCLK | 4 gates of the control block | 5 fF | testbench |

## 4. Design failures

### 4.1 CLK to WL too slow

The first control block gated WLEN with a NAND4 of a buffered CLK, PREB, WLON and the inverse of CLAMP, into an inv_4, and blk_control gave CLK to WL of 763 ps at tt. Without the clock buffer and with a NAND3 it still gave 701 ps at tt and 1132 ps at slow_cold, too close to the 1.2 ns budget. PREB arrived last but sat on an inner input of the stack, and both PREB and WLEN were driven by inv_4 into about 70 fF. The qualifiers and CLK are now combined ahead of time (and2), PREB takes the input next to the output of a nand2_2, and PREB and WLEN are driven by inv_8 (PREB from a nor4_2). CLK to WL is now 563 ps at tt and 899 ps at slow_cold.

### 4.2 WLEN ahead of the latched inputs

With every input switching at the clock edge, the NAND3 version of section 4.1 gave a WLEN margin of -41 ps at tt and -35 ps at slow_cold. The latch alone takes about 230 ps at tt, and the NOR2 predecoder was slow to reach 90 % through its two series pMOS. Delaying WLEN to cover this would break the CLK to WL budget. The predecoder is now a NAND2 and an inv_2, which reaches 90 % about 100 ps sooner at tt, and the inputs carry a setup time of 0.3 ns. The margin is now 230 ps at slow_cold and 269 ps at fast_hot.

### 4.3 Sense enable too late

With four delay stages of L = 0.8 um, SAE came 1207 ps after WL at tt in blk_control, which scales to about 1.8 ns at slow_cold. With L = 0.6 um it came 1028 ps after WL at slow_cold.

### 4.4 Column loads heavier than planned

The plan allowed about 2 fF for each sense amplifier and write driver. The netlists now in design/ draw 6.5 fF on SAE and 3.8 fF on WEN for each column, so SAE carries 104 fF and WEN 60 fF. With the inv_2 drivers of the first cut, SAE came 1133 ps after WL at slow_cold. SAE and WEN are now driven by inv_4, and the delay stages are L = 0.55 um, which gives 1039 ps at slow_cold.

### 4.5 WLEN runt from WLON

An early blk_control run raised WLON at the falling edge of CLK while the delayed clock inside control was still high. WLEN made a 300 mV runt. The delayed clock is gone, but WLON and CLAMP are still not synchronised, so the rule in section 1 stands, and the testbench moves them 1 ns after a falling edge as the sequencer does.
