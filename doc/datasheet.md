# SAWRAM datasheet

16-word by 16-bit synchronous retention SRAM macro, IHP SG13G2, 1.2 V

## 1. Description

SAWRAM is a 256-bit synchronous SRAM macro for power-gated scratchpads. It reads and writes at 1.2 V with a 100 MHz clock. When its domain gates off, the array is moved from the full supply to a lowered supply VDDL (0.65 V) and a raised ground VSSH (0.35 V), and every cell is switched into a Schmitt trigger, so that all 256 bits are kept at a cell voltage of 0.30 V. The cell is the dual-mode 10T Schmitt-trigger cell of "Ultralow-Voltage Retention SRAM With a Power Gating Cell Architecture Using Header and Footer Power-Switches" (Section III). Four power switches PS1 to PS4 move the array's virtual rails VDDV and VSSV, and a CTRL driver moves the feedback bias V_FB. A mode sequencer (rtl/sawram_seq.sv) orders entry and wake.

The main figures are listed below. Each comes from the sign-off run of commit f26bfdc on 2026-12-25.

| figure | value | condition |
|--------|-------|-----------|
| read access, clock edge to latched data | 2.953 ns | ss, 1.08 V, -20 C |
| wake, CLK edge that samples RET low to first correct read, VDD off in retention | 52.97 ns | ss, 1.08 V, -20 C |
| average power, alternating read and write at 100 MHz | 0.358 mW without the sequencer, which draws 105.8 uW more at 100 MHz (datasheet section 7) | tt, 1.2 V, 27 C |
| array leakage, idle / retention | 65.5 nW / 2.54 nW | tt, 1.2 V, 85 C |
| hold margin in retention, mean - 4 sigma of 40 samples | 43.8 mV at the worst corner | sf, 1.08 V, 85 C |
| break-even time of retention (model) | 4.49 us | ff, 1.32 V, 85 C |
| always-on island in retention, VDD at 0 V | 0.77 nW | tt, 1.2 V, 85 C |
| whole macro in standby, idle / retention with VDD off, clock stopped | 650.6 nW / 3.50 nW | tt, 1.2 V, 85 C |
| break-even time of retention on the whole macro (model) | 1.04 us | ff, 1.32 V, 85 C |

## 2. Block diagram

The macro and its sequencer are shown in the figure below. The sequencer is logic on VDD, and its outputs reach the switches and the control block only through transistor gate drivers. Those drivers, the isolation gates and one state bit sit on an always-on island (VDDAO), so that VDD may fall to 0 V while the array retains.

![Block diagram](fig-block-diagram.png)

Every analog block is a hand-written SPICE subcircuit in design/. The blocks are listed below.

| block | content |
|-------|---------|
| ioreg | kit latches for A, D and WE, closed by HOLD from the clock edge until the wordline and write enable have fallen |
| clockgate | the kit's latch-based clock gate, enabled by CE and READY |
| control | PREB, WLEN, WEN, SAE and HOLD from the gated clock, with the inverter-chain SAE delay (saedelay) |
| rowdec | two 2-to-4 predecoders, NAND3 row decoder and wordline drivers |
| array16x16 | 32 drawn tiles of 2 by 4 cells (tile2x4) |
| precharge | precharge and equaliser, and the retention clamps of each bitline to VSSH, one per column |
| wdriver | write driver pull-downs to VSS through a thick-oxide footer that is off with VDD at 0 V, one per column |
| senseamp | latch-type sense amplifier without trim and an output latch, one per column |
| pswitch | PS1 (thick-oxide pMOS, VDDA to VDDV), PS2 (transmission gate, VDDL to VDDV), PS3 (thick-oxide nMOS, VSSV to VSS), PS4 (nMOS, VSSH to VSSV) and their gate drivers on VDDAO, but for PS3's output stage on VDD |
| ctrldrv | CTRL inverter from VDDL with an nMOS boost and a thick-oxide pull-down, its input inverters on VDDAO |
| island | the retention flag RET_ACK, isolation gates that hold S1 to S4, ST and CLAMP at their retention values while VDD_OK is low and the array is retained, and a thick-oxide hold-off nMOS on every wordline, all on VDDAO |
| prebdrv | the precharge gate driver on VDDAO |
| sawram_seq | the mode sequencer (SystemVerilog) |

## 3. Pins and supplies

The pins of the macro with its sequencer are listed below. Inputs are sampled on the rising edge of CLK and may change from 1 ns after it.

| pin | direction | function |
|-----|-----------|----------|
| CLK | input | clock, 100 MHz; the high phase is the access and the low phase is precharge |
| CE | input | chip enable |
| WE | input | write enable, 1 writes D to the word at A |
| A[3:0] | input | word address |
| D[15:0] | input | write data |
| Q[15:0] | output | read data, latched until the next read |
| RST_N | input | asynchronous reset of the sequencer, active low; the domain's reset, asserted at every power-up of VDD |
| RET | input | retention request, synchronous to CLK and sampled on its rising edge |
| READY | output | high while the macro takes accesses |
| VDD_OK | input, always on | high only while VDD is up and settled, from the power controller |
| RET_ACK | output, always on | high while the array is retained; set once PS2 and PS4 conduct, cleared when wake opens them, held while VDD_OK is low |

Q is driven from the domain and is undefined while VDD is off, so the integrator isolates it. The supplies are listed below. VDDA and VDDAO are separate pins so that the array's own leakage and the island's can be measured apart, and both are tied to the always-on supply in a product.

| supply | level | feeds |
|--------|-------|-------|
| VDDA | VDDH, 1.08 to 1.32 V | PS1 and every n-well of the array, the switches and the CTRL driver |
| VDDAO | VDDH, always on | the island, the gate drivers of the switches, the CTRL driver's input, the precharge gate driver and wells |
| VDD | VDDH, the domain's supply | periphery and sequencer; may fall to 0 V in retention, with ramps of 100 ns to 10 us |
| VDDL | 0.65 V | PS2 and the CTRL driver |
| VSSH | 0.35 V | PS4 and the bitline clamps |
| VSS | 0 V | PS3, every nMOS body |

## 4. Modes and mode sequence

The three modes are set by the switches, V_FB and the bitline bias as follows.

| mode | PS1, PS3 | PS2, PS4 | VDDV, VSSV | V_FB | bitlines |
|------|----------|----------|------------|------|----------|
| access | on | off | VDDA, 0 | 0 | precharged while CLK is low |
| idle (CE low) | on | off | VDDA, 0 | 0 | precharged |
| retention | off | on | VDDL, VSSH | VDDL | clamped to VSSH, precharge off |

The sequencer samples RET on the rising edge of CLK and changes every output on a falling edge, so an access in flight is never cut. Its steps are counted in falling edges after the rising edge that sampled RET, and are listed below for entry and for wake.

| entry step | falling edge | wake step | falling edge |
|------------|--------------|-----------|--------------|
| READY low | 1 | PS2, PS4 off | 1 |
| wordlines off, clamps on | 2 | PS1, PS3 on | 2 |
| V_FB to VDDL | 3 | V_FB to 0, clamps off | 4 |
| PS1, PS3 off | 12 | wordlines on, READY high | 5 |
| PS2, PS4 on | 13 | | |

The timing diagrams below draw the same steps, entry first and wake second. R0 is the rising edge of CLK that samples RET, Fn the n-th falling edge after it and R5 the fifth rising edge after it; RET is drawn as sampled, a switch is drawn high when it conducts, and the wait between F4 and F12 is cut short.

```
edge            R0   F1   F2   F3   F4   ..   F12  F13
RET        _____/------------------------~-------------------
READY      ----------\___________________~___________________
WL_EN      ---------------\______________~___________________
CLAMP      _______________/--------------~-------------------
V_FB       ____________________/---------~-------------------
PS1, PS3   ------------------------------~----\______________
PS2, PS4   ______________________________~_________/---------
```

```
edge            R0   F1   F2   F3   F4   F5   R5
RET        -----\_______________________________________
PS2, PS4   ----------\__________________________________
PS1, PS3   _______________/-----------------------------
V_FB       -------------------------\___________________
CLAMP      -------------------------\___________________
WL_EN      ______________________________/--------------
READY      ______________________________/--------------
```

The access taken on the edge that samples RET high completes. A request that arrives during entry or wake is served once the sequence in progress has finished. RST_N low opens all four switches and puts V_FB at VDDL at once. Leaving reset, the sequencer reads RET_ACK (through two flip-flops) and comes up in retention if the array is retained; otherwise it waits for VDD_OK and then runs the wake sequence, and the contents are not kept.

Wake time is counted from the rising edge of CLK that samples RET low (R0 above) to the first correct read, which is taken on the fifth rising edge after it (R5). The wake row of section 6 is measured this way. RET, like every other input, must meet the setup time of the sequencer's flip-flop at that edge. No bench measures a minimum setup time for RET. The benches change RET 1 ns after the preceding rising edge, which at 100 MHz is 9 ns ahead of the edge that samples it, and the sequencer's flow closes timing with RET arriving up to 5 ns after the preceding rising edge (doc/notes-seq-flow.md). Counted from RET falling in the benches, wake is therefore 9 ns longer.

VDD may fall in retention. The power controller keeps the order of events below.

| step | controller | macro |
|------|------------|-------|
| 1 | RET high, CLK running | entry sequence; RET_ACK rises once PS2 and PS4 conduct |
| 2 | VDD_OK low; then CLK may stop and VDD may fall, with the domain's reset asserted | the island holds the retention values |
| 3 | VDD returns and settles, CLK runs, the domain's reset is released | the sequencer comes up in retention within four clock cycles |
| 4 | VDD_OK high, then RET low | wake sequence; READY rises; RET_ACK falls |

RET must stay high for two CLK periods after VDD_OK falls, because the sequencer sees VDD_OK through two flip-flops, unless the domain's reset comes before VDD_OK rises again. A wake request with VDD_OK low waits, with every bit kept, until VDD_OK rises. CLK must run from RET's rise until RET_ACK rises, and from the release of the domain's reset until READY rises. The timing diagram below draws steps 2 to 4 as the retention bench runs them, with the clock running throughout. S2 is drawn as the sequencer drives it and as the island (isl.) passes it to the switch driver; VDD's ramps run from c to d and from e to f.

```
event        a    b    c    d         e    f         g         h    i    j
VDD_OK     --\_________________________________________________/--------------
RST_N      -------\__________________________________/------------------------
VDD        --------------\______________/-------------------------------------
RET        ---------------------------------------------------------\_________
S2 (seq)   -------\_____________________________________/----------------\____
S2 (isl.)  --------------------------------------------------------------\____
RET_ACK    ---------------------------------------------------------------\___
```

| event | time in the bench (ns) | what happens |
|-------|------------------------|--------------|
| a | 537 | VDD_OK falls, 122 ns after PS2 and PS4 closed |
| b | 547 | the domain's reset is asserted; the sequencer's outputs fall to the reset pattern, the island holds |
| c to d | 555 to 655 | VDD falls to 0 V |
| e to f | 1115 to 1215 | VDD returns |
| g | 1317 | the domain's reset is released; the sequencer reads RET_ACK and drives the retention pattern again three falling edges later |
| h | 1417 | VDD_OK rises; no switch moves |
| i | 1511 | RET falls, the wake request, and is sampled low by the rising edge of CLK at 1520 ns |
| j | | wake opens PS2 and PS4 on the first falling edge, and RET_ACK falls |

Counted from the start of VDD's return, wake also includes the controller's own times ahead of the edge that samples RET low: VDD's ramp and settling, the release of the domain's reset, the sequencer's four clock cycles to come up in retention, VDD_OK's rise, and RET's fall with its setup to the edge. In the retention bench RET falls 396 ns after VDD starts to return (100 ns ramp, reset released 102 ns after VDD is up, VDD_OK 100 ns later and RET 94 ns after that), the edge samples it 9 ns later, and the wake time follows.

The figure below shows entry, the hold with VDD off and the domain reset, and wake at tt in the retention bench of the sign-off run of commit f26bfdc, with the rails on transistors and the sequencer in Icarus through d_cosim. S1 and S2 are drawn as the sequencer drives them (seq.) and as the island passes them to the switch drivers (isl.): while the sequencer is reset with VDD off, the island holds PS1 and PS3 off and PS2 and PS4 on, and RET_ACK stays high. The grey span runs from the start of VDD's fall to the end of its return.

![Entry and wake](fig-mode-sequence.png)

## 5. Operating conditions

The macro is specified over the conditions below. The retention rails come from sources with 100 ohm in series.

| parameter | min | typ | max | unit |
|-----------|-----|-----|-----|------|
| VDDH (VDDA, VDD) | 1.08 | 1.20 | 1.32 | V |
| VDDL | | 0.65 | | V |
| VSSH | | 0.35 | | V |
| junction temperature | -20 | 27 | 85 | C |
| clock frequency | | 100 | | MHz |
| retention rail bounce, 50 MHz antiphase | | | 50 | mV p-p |

The corners of the sign-off run are listed below. dvret moves each retention rail toward the other as the rails' static error.

| corner | process | VDDH (V) | temperature (C) | dvret (mV) |
|--------|---------|----------|-----------------|------------|
| tt | tt | 1.20 | 27 | 0 |
| slow_cold | ss | 1.08 | -20 | 10 |
| fast_hot | ff | 1.32 | 85 | -10 |
| sf_hot | sf | 1.08 | 85 | 10 |
| fs_hot | fs | 1.08 | 85 | 10 |

No feedback amplifier and no self-biased block exists in SAWRAM, so no stability or start-up row applies.

## 6. Characteristics

Every locked row of the specification is listed below with its limit, its worst value, the corner of that value and its source. The source is "extracted" where the drawn tile, switches, CTRL driver and column slice are simulated from their extracted netlists (capacitance only) with the rest of the periphery as schematic, "schematic" where one schematic cell is used, and "model" for the real-number model. Every value in the table below comes from the sign-off run of commit f26bfdc on 2026-12-25 (`make check`, run by .ci/run on a clean clone with an empty HOME).

| row | figure | limit | value | corner | source |
|-----|--------|-------|-------|--------|--------|
| function_typ | rw.errors | at most 0 | 0 | tt | extracted |
| patterns | rw.errors | at most 0 | 0 at every corner | all five | extracted |
| access | access.t_access_ns | at most 5 ns | 2.953 ns | slow_cold | extracted |
| retention | retention.errors | at most 0 | 0 at every corner | all five | extracted |
| wake | retention.t_wake_ns | at most 100 ns | 52.97 ns (worst) | slow_cold | extracted |
| power | power.avg_power_mw | at most 0.6 mW | 0.3583 mW, sequencer as RTL, which draws nothing | tt | extracted |
| hold_mean_tt | hold.qsnm_mv, mean of 40 | at least 20 mV | 130.8 mV | tt | schematic cell, extracted switches |
| hold_sigma_tt | hold.qsnm_mv, sigma of 40 | stretch, no limit of its own | 7.61 mV | tt | schematic cell, extracted switches |
| goal hold_m4s_tt | mean - 4 sigma | at least 20 mV | 100.3 mV | tt | schematic cell, extracted switches |
| hold_mean_slow_cold | hold.qsnm_mv, mean of 40 | at least 20 mV | 112.7 mV | slow_cold | schematic cell, extracted switches |
| hold_sigma_slow_cold | hold.qsnm_mv, sigma of 40 | stretch, no limit of its own | 8.26 mV | slow_cold | schematic cell, extracted switches |
| goal hold_m4s_slow_cold | mean - 4 sigma | at least 20 mV | 79.7 mV | slow_cold | schematic cell, extracted switches |
| hold_mean_fast_hot | hold.qsnm_mv, mean of 40 | at least 20 mV | 144.9 mV | fast_hot | schematic cell, extracted switches |
| hold_sigma_fast_hot | hold.qsnm_mv, sigma of 40 | stretch, no limit of its own | 6.81 mV | fast_hot | schematic cell, extracted switches |
| goal hold_m4s_fast_hot | mean - 4 sigma | at least 20 mV | 117.6 mV | fast_hot | schematic cell, extracted switches |
| hold_mean_sf_hot | hold.qsnm_mv, mean of 40 | at least 20 mV | 78.8 mV | sf_hot | schematic cell, extracted switches |
| hold_sigma_sf_hot | hold.qsnm_mv, sigma of 40 | stretch, no limit of its own | 8.75 mV | sf_hot | schematic cell, extracted switches |
| goal hold_m4s_sf_hot | mean - 4 sigma | at least 20 mV | 43.8 mV | sf_hot | schematic cell, extracted switches |
| hold_mean_fs_hot | hold.qsnm_mv, mean of 40 | at least 20 mV | 88.5 mV | fs_hot | schematic cell, extracted switches |
| hold_sigma_fs_hot | hold.qsnm_mv, sigma of 40 | stretch, no limit of its own | 7.87 mV | fs_hot | schematic cell, extracted switches |
| goal hold_m4s_fs_hot | mean - 4 sigma | at least 20 mV | 57.0 mV | fs_hot | schematic cell, extracted switches |
| leakage_ratio | leakage.ratio_pct at 85 C | at most 10 % | 16.0 % (missed) | slow_cold | extracted |
| leakage_ratio_fast (stretch) | leakage.ratio_pct at 85 C | at most 3 % | 2.21 % | fast_hot | extracted |
| model_leakage | model.leak_err_pct | at most 15 % | 0.0004 % | tt | model |
| break_even_fast (stretch) | model.bet_us | at most 20 us | 4.49 us | fast_hot | model |
| sequencer_bench | seq_tb.failures | at most 0 | 0 | no corner | logic |
| sequencer_reset | seq_tb.unknown_outputs | at most 0 | 0 | no corner | logic |
| sequencer_route | seq_flow.drc_violations | at most 0 | 0 | no corner | logic |
| sequencer_setup | seq_flow.setup_slack_ns | at least 0 ns | 0.529 ns | slow, 5 % derate | logic |
| sequencer_hold | seq_flow.hold_slack_ns | at least 0 ns | 0.148 ns | fast, 5 % derate | logic |

The sequencer's rows were made by `python3 bench/seq/run.py` and `python3 flow/seq_flow.py` inside that run, and the model rows by `python3 -m sawram.modelbench` at tt and fast_hot.

The hold margin in retention at each corner and at the three crossings of the specification's ranges is listed below (mV, 40 mismatch samples each, schematic cell with its pass gates and the extracted switches and CTRL driver).

| condition | mean | sigma | mean - 4 sigma |
|-----------|------|-------|----------------|
| tt | 130.8 | 7.61 | 100.3 |
| slow_cold | 112.7 | 8.26 | 79.7 |
| fast_hot | 144.9 | 6.81 | 117.6 |
| sf_hot | 78.8 | 8.75 | 43.8 |
| fs_hot | 88.5 | 7.87 | 57.0 |
| ss, -20 C, 1.32 V | 92.1 | 10.17 | 51.4 |
| fs, -20 C, 1.32 V | 59.8 | 7.95 | 28.0 |
| fs, 85 C, 1.32 V | 71.5 | 7.87 | 40.0 |

Array leakage is the power that VDDA, VDDL and VSSH deliver into the array, the switches and the CTRL driver, with the bitlines counted at the supply that feeds them. It is listed below at each corner's process and supply at 85 C (whole array, extracted).

| corner | idle (nW) | retention (nW) | ratio (%) | limit (%) |
|--------|-----------|----------------|-----------|-----------|
| tt | 65.5 | 2.54 | 3.88 | 10 |
| slow_cold | 4.88 | 0.781 | 16.0 (missed) | 10 |
| fast_hot | 760.8 | 16.8 | 2.21 | 10 |
| sf_hot | 58.5 | 4.18 | 7.14 | 10 |
| fs_hot | 123.3 | 3.72 | 3.02 | 10 |

![Leakage by corner](fig-leakage.png)

The project's own rows on the cell's margins, each at its worst corner with 40 mismatch samples, are listed below.

| row | bar | mean | sigma | value | corner |
|-----|-----|------|-------|-------|--------|
| read noise margin, mean - 4 sigma | at least 40 mV | 228.5 mV | 12.1 mV | 179.9 mV | fs_hot |
| bitline write-trip voltage, mean - 4 sigma | at least 110 mV | 327.7 mV | 21.2 mV | 243.0 mV | sf_hot |
| model ratio of retention over idle (model) | at most 10 % | | | 1.36 % | tt |

The bitline split at SAE is BL - BLB toward the data when control's own SAE rises through half VDD, the smallest over every read and every column of the rw bench (extracted tile and column slice). Each corner's split is set against the sigma of the sense amplifier's input offset, taken from 40 mismatch samples of the extracted sense amplifier at the same corner. The split (sa_split) and the goal split - 5 sigma (sa_split_m5s) must each be at least 25 mV. Both are listed below by corner.

| corner | sa_split (mV) | sa_offset_sigma (mV) | goal sa_split_m5s (mV) |
|--------|---------------|----------------------|------------------------|
| tt | 628.2 | 11.60 | 570.2 |
| slow_cold | 453.8 | 9.76 | 405.0 |
| fast_hot | 764.3 | 16.99 | 679.3 |
| sf_hot | 505.9 | 11.02 | 450.8 |
| fs_hot | 624.6 | 13.38 | 557.7 |

The whole macro was also run once under mismatch: rw at tt with 40 fixed-seed samples (`make rw-mismatch` on commit 54f74e5, 2026-12-24). 39 samples read back every bit with 0 errors under the CI settings of the time (reltol 2e-3); sample 10 stopped on the simulator's time step at 341.8 ns, and the same deck under ngspice's default tolerances read back with 0 errors (doc/rw-mismatch.rst). The rw, retention and power decks now force time points through every read's sense window, with which sample 10 read back with 0 errors under those settings (doc/ci-options.rst, section 9). The long decks now keep the default relative tolerance, chosen on the robustness set (doc/ci-options.rst, section 10), and force time points into every rising clock edge since the column slice is simulated from its layout (section 12); the mismatch run was not repeated under either.

The project's own rows on retention with VDD off are listed below. The rail and wordline rows come from the retention bench, whose VDD falls and returns in 100 ns ramps, and give the worst value over the five corners. The shares are taken at 85 C.

| row | bar | value | corner |
|-----|-----|-------|--------|
| vdd_off_vddv: VDDV - VDDL, largest move while VDD falls, is off and returns | at most 10 mV | 3.14 mV | sf_hot |
| vdd_off_vssv: VSSV - VSSH, the same | at most 10 mV | 2.21 mV | sf_hot |
| vdd_off_vfb: V_FB - VDDL, the same | at most 10 mV | 2.69 mV | fs_hot |
| vdd_off_wordline: highest wordline | at most 100 mV | 0.49 mV | sf_hot |
| island_share_tt: island over the array's retention power | at most 0.5 | 0.77 / 2.54 nW = 0.30 | tt |
| island_share_fast_hot: the same | at most 0.5 | 3.24 / 16.82 nW = 0.19 | fast_hot |
| deadrail_share: bitline current into the dead rail over the array's retention current | at most 0.1 | at most 0.0021 (tt 0.0064 / 3.04 nA) | tt |
| pswitch vdd_off_vddv and vdd_off_vssv (signoff/pswitch.toml), VDD off for 4.75 us | at most 10 mV | met at every corner | all five |

## 7. Standby power

Standby power is the power that every supply delivers into the whole macro, periphery, sequencer and island included, with CE low and the clock stopped: in idle with VDD on, and in retention with VDD off. It was measured by the standby bench on the whole macro at 85 C, with VDD ramped down and back over 10 us each way, and the sequencer's own power by its kit-cell bench (doc/notes-standby.md, doc/notes-seq-leakage.md). The standby bench simulates the array, switches, CTRL driver and column slices from their extracted netlists and the rest of the periphery and the island from their schematics. The sequencer's bench simulates the flow's netlist in the kit's cells without wiring parasitics. The table below gives it by supply, from the sign-off run of commit f26bfdc on 2026-12-25. The sequencer's runs of commit c25d4ba gave the same sequencer figures but for the last digit. The standby runs of commit bc18b65 (doc/notes-standby.md) came before the drawn column slice and the write driver's footer, and their retention figures are higher than those below. A negative figure is a supply that sinks, and it is not counted in the total.

| mode | supply | tt (nW) | slow_cold (nW) | fast_hot (nW) |
|------|--------|---------|----------------|---------------|
| idle, clock stopped | VDD, periphery | 322.6 | 28.45 | 2503.9 |
| | VDD, sequencer | 291.5 | 29.47 | 2080.5 |
| | VDDA | 28.63 | 3.116 | 355.5 |
| | VDDAO | 7.702 | 0.678 | 62.72 |
| | VDDL | -0.458 | -0.050 | -4.158 |
| | VSSH | 0.133 | 0.013 | 0.603 |
| | total | 650.6 | 61.72 | 5003.2 |
| retention, VDD off | VDDA | 1.233 | 0.780 | 2.155 |
| | VDDAO, island | 0.958 | 0.303 | 4.668 |
| | VDDL | 1.305 | -0.189 | 14.66 |
| | VSSH | -0.916 | -0.069 | -7.710 |
| | total | 3.496 | 1.082 | 21.48 |
| retention over idle | | 0.54 % | 1.75 % | 0.43 % |

The ratio of retention over idle must be at most 3 % at each corner (standby_ratio). The sequencer is co-simulated as RTL in the whole-macro benches, so its stopped-clock leakage is taken from its own bench of the flow's netlist in the kit's cells at the same corner and added to idle. Without it the ratio would be 0.97, 3.36 and 0.74 %. The island takes 27, 28 and 22 % of the retention power at the three corners.

With the clock running at 100 MHz and CE low, the macro's clock path (clock gate and control) and the sequencer draw the power listed below (uW, the same runs). In retention the clock runs with VDD on, so that figure applies while VDD stays up. The macro's clocked figures are within 0.9 % of those of the sign-off run of commit 2081615. Those differed by up to 3.4 % from the sign-off run of commit ede0cb4, whose standby deck ran at a relative tolerance of 2e-3.

| mode | part | tt | slow_cold | fast_hot |
|------|------|----|-----------|----------|
| idle, clock running | macro without the sequencer | 1.845 | 1.181 | 4.797 |
| retention with VDD on, clock running | macro without the sequencer | 1.769 | 1.181 | 3.961 |
| either, clock running | sequencer | 105.8 | 82.3 | 136.5 |

The clock must therefore stop in retention for the standby figure to hold: with the clock running and VDD on, the sequencer alone draws 30,000 times the retention power at tt.

Break-even time on the whole macro is the energy of one entry, one wake and VDD's recharge of the domain's part of the macro at its return, over the whole macro's standby saving, idle less retention. VDD's recharge is 1.60 to 1.78 pJ, against 2.37 to 3.34 pJ of entry and wake, from a 100 ns ramp in the periphery's own deck. The model composes both from block runs, and gives the times below beside the array's own break-even (the model bench of doc/notes-model.md, section 6, in the sign-off run of commit f26bfdc on 2026-12-25). The model's standby ratio at tt, 85 C is 0.515 %, against 0.537 % from the standby bench and the sequencer's bench, which puts the model at 0.96 of the benches against a bar of 0.85 to 1.15 (model_standby_tt).

| corner | array (us) | whole macro (us) |
|--------|------------|------------------|
| tt, 27 C | 287.8 | 45.12 |
| tt, 85 C | 38.44 | 6.287 |
| fast_hot | 4.487 | 1.039 |

The whole macro's break-even time must be at most 20 us at fast_hot (break_even_macro_fast). At tt the figure is printed, with no bar.

The order of events of section 4 was run with VDD's ramps of 100 ns (retention bench, every corner, clock running) and 10 us (standby bench, tt, slow_cold and fast_hot at 85 C, clock stopped from one cycle after VDD_OK falls until 20 ns before the domain's reset is released, 200 ns after VDD is back). Every bit was kept and read back in both. Counted from the start of VDD's 10 us return, the first correct read came 10.54 us later at every corner: the ramp, 200 ns to the release of the domain's reset, 290 ns more to the rising edge of CLK that samples RET low, and 52 to 53 ns of wake.

The standby bench's rows on the 10 us ramps are listed below by corner. The rails' moves are taken from just before VDD falls until VDD_OK rises, and the wordlines while VDD falls, is off and returns.

| row | bar | tt | slow_cold | fast_hot |
|-----|-----|----|-----------|----------|
| standby_readback: wrong bits after the slow ramps | 0 | 0 | 0 | 0 |
| standby_vddv, standby_vssv, standby_vfb: largest move | at most 10 mV each | 1.45, 0.57, 0.12 mV | 3.71, 1.82, 0.74 mV | 0.06, 0.04, 0.01 mV |
| standby_wordline: highest wordline | at most 100 mV | 0.001 mV | 0.001 mV | 0.004 mV |

## 8. Waveforms

The timed read at slow_cold is shown below. The read toggles every output bit, and the access time runs from the clock edge to the last output crossing half supply.

![Read access at slow_cold](fig-access.png)

The wake panel of the figure in section 4 shows the wake time of section 4 at tt. Wake takes five falling edges, one access cycle and the access time, so it varies little with the corner (51.6 to 53.0 ns).

## 9. Layout

The tile of 2 by 4 cells, the power switches and the CTRL driver are drawn by layout/draw.py under the ordinary logic rules with the kit's PCells. Each passes DRC and LVS in its own configuration and is simulated from its extracted netlist. One cell is 2.80 um by 5.02 um, so the array of 32 tiles is 44.8 um by 80.3 um. The switches take 1541.2 um2 and the CTRL driver 207.3 um2, the areas that signoff's LVS check reports in the sign-off run of commit f26bfdc; doc/notes-power-layout.md gives 1151.5 and 187.3 um2 for the layouts drawn before the always-on island. The column slice is drawn as three leaves stacked below each column of the array: precharge (4.47 um), write driver (24.75 um) and sense amplifier (41.17 um), 2.80 um wide and 70.39 um tall in all, 197.1 um2 a column (doc/notes-column-slice.md). Each leaf and the stack pass DRC and LVS in their own configurations, and the whole macro simulates the leaves from their extracted netlists. The drawn blocks so far take 8,762 um2 by the same measure: the 32 tiles 3,860 um2 (120.64 um2 each), the 16 column slices 3,153 um2, the switches 1,541.2 um2 and the CTRL driver 207.3 um2, before the row slices, the island, control, the input latches and the clock gate are drawn and the core is assembled. Note that the tile's LVS area of 120.64 um2 is larger than its pitch of 2 by 4 cells (112.4 um2), whereas the abutted array covers 3,597 um2. The pictures below are drawn from the layouts by layout/pictures.py (`make pictures`). The column slice's leaves are set beside each other, sense amplifier, write driver and precharge from left to right, in place of stacked.

![Tile of 2 by 4 cells](layout-tile2x4.png)

![Power switches](layout-pswitch.png)

![CTRL driver](layout-ctrldrv.png)

![Column slice, its three leaves side by side](layout-column-slice.png)

## 10. Model

model/sawram_model.sv is a real-number SystemVerilog model of the macro for simulation with the sequencer. Its defaults are the typical corner's. For another corner, run the model bench there (`signoff sim signoff/sawram.toml model --corner C`) and pass the overrides that it writes to window2.svh in its run folder. The model gives read data after the access time, X for a read in retention, during a mode change or of an unwritten word, the array and periphery leakage of the present mode, the entry and wake energy, and a lost flag for a mode order that the cells cannot survive. doc/notes-model.md gives its equations and the bench.

Its parameters come from block runs at the corner (one tile in each state, the switches, the CTRL driver, the columns, the control block and one sense amplifier), never from the whole-array figure it is compared with. The break-even time of retention is the entry and wake energy over the idle minus retention array leakage. It is 4.49 us at fast_hot and 288 us at tt, where idle leakage at 27 C is only 8.3 nW. On the whole macro, with VDD off in retention and its recharge counted, it is 1.04 us at fast_hot and 45.1 us at tt (section 7).

## 11. Open items

The items below stand in signoff/pending.

| item | state |
|------|-------|
| leakage_ratio | 16.0 % at slow_cold (ss, 1.08 V, 85 C), met at the other four corners. The p+ junctions of the minimum-width cell pMOS leak into n-wells held at VDDA, and four recorded attempts (doc/leakage.rst) found no rails that meet 10 % at ss, fs and sf together. |
| ci-budget | the sign-off run of f26bfdc took 516.3 core-minutes of CPU time (514.7 user and 1.6 system) against a budget of 300, 202.4 of them in rw, 147.8 in retention and 60.0 in the standby bench, on a machine that also ran the robustness set; on that figure it is assured of CI's 120 minutes only on 8 cores (README, CI time). |
| core-assembly, read-timing | the row slice, the island and the assembled core with its LEF abstract are not drawn, and the read wordline cut, the retuned sense enable, the energy by block and the three-edge wake are not built. |
