# SAWRAM real-number model

## 1. Model

model/sawram_model.sv is a SystemVerilog model of the macro with real-valued power outputs. It holds 16 words of 16 bits, takes its mode from the eight sequencer outputs as they reach the array and from VDD_OK, and gives the array, periphery, island and whole-macro power of the present mode, the energy spent on entry, wake and VDD's return so far, and whether the contents were lost. Its ports are listed below.

| port | direction | meaning |
|------|-----------|---------|
| clk, ce, we, a[3:0], d[15:0] | input | the macro's access pins, taken on the rising edge of clk |
| q[15:0] | output | read data, T_ACCESS_NS after the edge |
| ready, wl_en, clamp, s1, s2, s3, s4, st | input | the sequencer's outputs, after the island's isolation |
| vdd_ok | input | high while VDD is up and settled; high when left unconnected |
| array_nw | output | array leakage of the present mode (nW), by the definition of the leakage bench |
| periphery_nw | output | switch and CTRL gate drivers and the 16 column precharge and clamp blocks as the block runs draw them, with VDD up (nW); 0 while vdd_ok is low |
| domain_nw | output | the VDD domain's periphery and sequencer on VDD, and the bitline paths on VSSH outside the array, each counted while it delivers (nW) |
| island_nw | output | the always-on island, the switch and CTRL gate drivers and the precharge wells on VDDAO (nW) |
| vdd_nw, vdda_nw, vddao_nw, vddl_nw, vssh_nw | output | net power that each supply pin delivers into the macro, negative while the pin takes current in (nW) |
| standby_nw | output | the whole macro with CE low and the clock stopped, the sum of the pins' figures that are positive (nW) |
| energy_pj | output | entry, wake and VDD recharge energy since time zero (pJ) |
| retained | output | PS2 and PS4 on, PS1 and PS3 off |
| lost | output | the contents were lost by an order the cell cannot survive |

An access is made only while ready and wl_en are high, clamp and st are low, and the rails have been at the full supply for T_RAIL_WAKE_NS. A read at any other time, or of a word never written, returns X. A write at such a time is dropped, as the clock gate drops it in the macro.

The contents are lost (all words become unwritten) when the rails leave the full supply less than T_VFB_ENTRY_NS after st rose, when st falls before the rails have been full for T_RAIL_WAKE_NS, when a header and footer pair conduct together, when the rails float for more than T_FLOAT_NS, when the bitlines are unclamped in retention, or when vdd_ok is low while the switches are not in their retention state. A reset opens every switch until the wake sequence runs, which is longer than T_FLOAT_NS, so the contents are not kept through a reset.

The model takes VDD to be at 0 V whenever vdd_ok is low. Q then becomes X, every access is refused, and the domain's periphery draws nothing from VDD. A retained array keeps its contents. The island's isolation and RET_ACK are not in the model, so a testbench that lowers vdd_ok must force the retention values onto the switch inputs itself, as bench/model/figures_tb.sv and the sequencer's testbench do. Each rise of vdd_ok after time zero adds E_RECHARGE_PJ to energy_pj. A domain off with the array not retained is not characterised, and the model gives the island its idle figure there.

## 2. Leakage equations

Each block draws a current from each rail that it touches, measured by the model bench with the rail held where the array holds it. With n1 cells holding 1 and n0 holding 0 (a word never written counts half each), the cells draw I_X = n0 CELL_X_0 + n1 CELL_X_1 from rail X. The supplies then deliver the currents below, and each counts only while it delivers, as in the leakage bench.

| mode | supply | current delivered |
|------|--------|-------------------|
| idle | VDDA | I_VDDV + I_VNW + SWITCH_IDLE_VDDA + SWITCH_IDLE_VDDV + CTRL_IDLE_VNW |
| idle | VDDL | CTRL_IDLE_VDDL |
| idle | VDD (bitlines) | I_BIT |
| retention | VDDA | I_VNW + SWITCH_RET_VDDA + CTRL_RET_VNW |
| retention | VDDL | I_VDDV + SWITCH_RET_VDDV + SWITCH_RET_VDDL + I_VFB + CTRL_RET_VDDL |
| retention | VSSH | I_VSSV + SWITCH_RET_VSSV + SWITCH_RET_VSSH |
| retention | VSSH (bitlines) | I_BIT |

SWITCH_IDLE_VDDV is the leakage of PS2 from VDDV into VDDL, which VDDA supplies through PS1, and SWITCH_RET_VDDV is PS1's leakage into VDDV, which PS2 no longer has to carry. array_nw is the sum of each delivered current times its supply voltage.

Standby power is the power that every supply pin delivers into the whole macro with CE low and the clock stopped. The currents of all blocks on one pin are added with their signs, and the pin counts only while the sum flows into the macro. A supply that feeds one block and takes current from another is therefore counted at its net. The currents drawn from each pin are listed below. VDD and VDDAO are at VDDH (VDDA_V).

| pin | idle | retention, VDD up | retention, VDD off |
|-----|------|-------------------|--------------------|
| VDD | I_BIT + DOMAIN_IDLE_VDD + SEQUENCER_VDD | DOMAIN_RET_VDD + SEQUENCER_VDD | 0 |
| VDDA | I_VDDV + I_VNW + SWITCH_IDLE_VDDA + SWITCH_IDLE_VDDV + CTRL_IDLE_VNW | I_VNW + SWITCH_RET_VDDA + CTRL_RET_VNW | as with VDD up |
| VDDAO | ISLAND_IDLE_VDDAO | ISLAND_RET_VDDAO | ISLAND_OFF_VDDAO |
| VDDL | CTRL_IDLE_VDDL + SWITCH_IDLE_VDDL | I_VDDV + SWITCH_RET_VDDV + SWITCH_RET_VDDL + I_VFB + CTRL_RET_VDDL | as with VDD up |
| VSSH | SWITCH_IDLE_VSSH + DOMAIN_IDLE_VSSH | I_VSSV + SWITCH_RET_VSSV + SWITCH_RET_VSSH + I_BIT + DOMAIN_RET_VSSH | I_VSSV + SWITCH_RET_VSSV + SWITCH_RET_VSSH + I_BIT + DOMAIN_OFF_VSSH |

In idle PS2 leaks from VDDV into VDDL, so SWITCH_IDLE_VDDL is negative and VDDL can take in more than the CTRL driver draws. In retention VSSH feeds the bitlines through the clamps (the cells' I_BIT, and the write drivers' pull-downs, whose gates are low whether VDD is up or not), while it takes the cells' current from VSSV through PS4. The two nearly cancel on the pin. The sequencer's leakage is taken from its ACTIVE state and used in both modes.

array_nw keeps the leakage bench's definition above, in which each rail of the array counts apart, and domain_nw and island_nw count each of their own terms while it delivers. Their sum is therefore not standby_nw.

## 3. Model bench

The model bench (command `python3 -m sawram.modelbench`, bench model of signoff/sawram.toml) runs at the corner that signoff gives it. It runs eight decks in its run folder, with signoff's corner header and cells, and writes the parameters of each leakage window as a Verilog macro of named overrides (window1.svh, window2.svh). The decks are listed below.

| deck | gives |
|------|-------|
| bench/model/blocks.sp | one tile holding 0 and one holding 1, the switches, the CTRL driver and eight columns, each on its own rail sources, idle and retention, two windows each; a 1 Gohm known answer |
| bench/model/energy.sp | the switches, the CTRL driver and the 16 columns with the array as load, stepped as the sequencer steps them: entry and wake energy, V_FB settling and rail settling at wake |
| bench/blocks/blk_control.sp | clock to WLEN and WLEN to SAE |
| bench/blocks/blk_senseamp.sp | SAE to Q, the slower of a read of 1 and of 0 |
| bench/model/periphery.sp | every block but the array, each VDD block and VDDAO group on its own source, CE low and the clock stopped: VDD's recharge from 0 V in a 100 ns ramp, then retention with VDD up and idle, two windows each; a 1 Gohm and a 1 pF known answer |
| bench/power/island_leak.sp | the island and the clamped bitlines with VDD at 0 V: ISLAND_OFF_VDDAO and DOMAIN_OFF_VSSH |
| bench/seq/seq_leak.sp | the sequencer as the flow's kit cells, clock stopped in ACTIVE: SEQUENCER_VDD; run with its clock cut to 24 pulses, so the 100 MHz window is left out |
| bench/leakage.sp | the whole array, switches, CTRL driver and columns, holding the checkerboard that the model writes: idle and retention leakage on transistors |

Icarus then runs bench/model/figures_tb.sv, the sequencer with the model and the island's isolation, once with each window's parameters. The testbench writes the checkerboard, enters retention, wakes, and reads every word back. It then enters retention again, lowers VDD_OK and resets the domain, brings VDD back with the sequencer leaving reset in retention, raises VDD_OK, wakes, and reads every word back once more. The bench prints the figures below.

| figure | meaning |
|--------|---------|
| leak_err_pct | model retention leakage against the whole array's, absolute value (%) |
| bet_us | break-even time, (entry + wake energy) / (idle - retention array leakage) |
| bet_macro_us | break-even time on the whole macro, (entry + wake + recharge energy) / (standby idle - standby retention) |
| standby_idle_nw | standby power of the whole macro in idle, VDD up |
| standby_retention_nw | standby power of the whole macro in retention, VDD off |
| standby_ratio_pct | standby_retention_nw over standby_idle_nw (%) |
| standby_idle_no_sequencer_nw, standby_ratio_no_sequencer_pct | the same without the sequencer's stopped-clock leakage, as a whole-macro bench that co-simulates the sequencer as RTL sees them |
| standby_idle_PIN_nw, standby_retention_PIN_nw | net power of each supply pin (PIN is vdd, vdda, vddao, vddl or vssh), in idle and in retention with VDD off; a negative figure is not counted |
| domain_idle_nw | the domain's part of standby_idle_nw, the sequencer included |
| island_idle_nw, island_retention_nw | the island's part in idle and in retention with VDD off |
| recharge_pj | energy that VDD delivers at its return from 0 V |
| ratio_pct | the model's retention over idle array leakage (%), from block runs alone |
| idle_nw, retention_nw | the model's array leakage in each mode |
| array_idle_nw, array_retention_nw | the whole array's, from the leakage deck |
| periphery_idle_nw, periphery_retention_nw | the model's periphery leakage |
| entry_pj, wake_pj | energy of one entry and one wake |
| wake_ns | rising edge of clk that samples ret low to first correct read, with the sequencer |
| window_pct | the larger change of the model's idle and retention leakage between the two windows |

The bench fails when a deck reports an error or a failed measure, a figure is missing, a known answer is off by more than 3 %, the windows differ by more than 1 % (the array's leakage, and the whole macro's standby in each mode), the island does not hold retention while VDD returns or does not let go at wake, the recharge has not settled (the excess power at the end of its window, kept up for 500 ns, exceeds 2 % of it), standby retention is not below standby idle, a standby total differs from the sum of its pins' positive figures by more than 0.01 %, the sequencer's leakage exceeds VDD's idle figure, the sequencer's deck has no single clock-pulse count to cut, the model reads back a wrong word, or Icarus prints no figures.

The recharge window runs from the start of VDD's ramp to 400 ns after its end, and the settled retention leakage over those 500 ns is taken off, since standby already counts it. The periphery deck starts with VDD at 0 V, so every periphery node is recharged from 0 V. The sequencer, its buffers and the VDD rail's own wiring are left out of the recharge. The wordlines and bitlines take no charge, because the hold-offs and clamps keep them at 0 V and VSSH.

The model's own ratio is held by the row model_ratio_tt (at most 10 % at tt). A slip in a block that feeds the model also moves the whole-array run, so leak_err_pct alone cannot catch it. The planted fault precharge_clamp_vss ties the retention clamps to VSS, and `signoff sim signoff/sawram.toml model --corner tt` on a copy with it applied (2a8cd34) gave ratio_pct 14.63 % against 1.36 % without it, while leak_err_pct stayed at 0.72 %.

## 4. Figures

The runs below are `signoff sim signoff/sawram.toml model --corner C -j 1`, at tt on commit e42ece3 and at fast_hot on the tree of 2a8cd34 before its commit, with the drawn blocks extracted. The figures of the sign-off run are in the README and the datasheet.

| figure | tt | fast_hot |
|--------|----|----------|
| idle_nw | 8.341 | 761.1 |
| retention_nw | 0.1132 | 16.82 |
| array_retention_nw | 0.1132 | 16.82 |
| leak_err_pct | 0.0003 | 0.016 |
| ratio_pct | 1.36 | 2.21 |
| entry_pj | 0.399 | 0.608 |
| wake_pj | 1.984 | 2.755 |
| bet_us | 289.7 | 4.52 |
| wake_ns | 51.73 | 51.40 |

The model agrees with the whole array to well within a percent, because the array is 32 copies of the same extracted tile on rails that carry nanoamperes, so its currents add. Break-even is long at tt because idle leakage at 27 C is only 8.3 nW. The periphery leaks more in retention than in idle (1.16 against 0.73 nW at tt, 114 against 31.5 nW at fast_hot), mainly through the precharge pMOS into the clamped bitlines. The break-even time follows the array's definition and leaves this out; counted in, the saving at fast_hot falls from 744 to 662 nW.

## 5. Design failures

1. A 0 V probe in series with each rail of the tiles took 30 Newton iterations a time point, and 3 us of the block deck took 12 minutes. With one source a rail, and probes kept to the bitlines, the same deck takes 5 s.
2. The first model computed its settled flags with continuous assignments on $realtime, which are evaluated only when another operand changes, so the rails never counted as settled and every read after wake returned X. The flags are now functions called when they are used.
3. The testbench took the energy after entry as the entry energy, but the wake that follows reset release had already added its energy, so entry read 2.38 pJ at tt in place of 0.40 pJ. The testbench now takes differences.

## 6. Standby of the whole macro

Standby power is what every supply delivers into the whole macro (array, periphery, sequencer and island) with CE low and the clock stopped, in idle with VDD up and in retention with VDD at 0 V. The model composes it from the block runs of section 3 by the equations of section 2. The break-even time on the whole macro counts VDD's recharge at its return beside the entry and wake energy, and sets it against the saving in standby power.

### 6.1 Figures

The figures below are from `signoff sim signoff/sawram.toml model --corner tt -j 1` and `signoff sim signoff/sawram.toml model --corner fast_hot -j 1` on commit 859b303, with the drawn blocks extracted. The first command also made the run at tt, 85 C, because the row model_standby_ratio_tt asks for it. Each pin's figure is its net power, and a negative one is not counted.

| figure | tt | tt, 85 C | fast_hot |
|--------|----|----------|----------|
| standby_idle_nw | 89.63 | 643.5 | 4908 |
| sequencer, clock stopped | 39.38 | 291.8 | 2081 |
| standby_idle_no_sequencer_nw | 50.26 | 351.7 | 2827 |
| standby_idle_vdd_nw | 82.69 | 606.8 | 4489 |
| standby_idle_vdda_nw | 6.327 | 28.89 | 355.7 |
| standby_idle_vddao_nw | 0.605 | 7.702 | 62.70 |
| standby_idle_vddl_nw | -0.0304 | -0.458 | -4.169 |
| standby_idle_vssh_nw | 0.0094 | 0.133 | 0.603 |
| standby_retention_nw | 0.4421 | 4.087 | 20.76 |
| standby_retention_vdda_nw | 0.0065 | 1.233 | 2.154 |
| standby_retention_vddao_nw | 0.2674 | 0.7939 | 3.358 |
| standby_retention_vddl_nw | 0.1062 | 1.305 | 14.66 |
| standby_retention_vssh_nw | 0.0620 | 0.7556 | 0.578 |
| standby_ratio_pct | 0.493 | 0.635 | 0.423 |
| standby_ratio_no_sequencer_pct | 0.880 | 1.162 | 0.734 |
| entry_pj + wake_pj | 2.343 | 2.398 | 3.322 |
| recharge_pj | 1.271 | 1.242 | 1.351 |
| bet_us (array) | 284.8 | 38.07 | 4.463 |
| bet_macro_us | 40.53 | 5.693 | 0.956 |

The rows of these figures are the project's own: break_even_macro_fast (binding, at most 20 us at fast_hot), break_even_macro_tt (stretch, printed at tt) and model_standby_ratio_tt (stretch, printed at tt, 85 C). The goal model_standby_tt holds the last within 15 % of the whole macro's standby ratio from the standby bench and the sequencer's bench at the same corner. The binding row is met with 0.956 us. At tt the whole macro breaks even in 40.5 us, against 284.8 us for the array alone, because the periphery and the sequencer leak far more than the array in idle and nearly nothing with VDD off.

Before the pins were netted (commit 200f54c), the model added the write drivers' pull-downs on VSSH (5.0 nA at tt, 85 C) to the array's rails, each counted while it delivered. The array's own VSSH term is negative in retention, because the cells' current into VSSV leaves through PS4, so VSSH was counted at 1.75 nW where its net is 0.756 nW. Standby retention fell from 5.084 to 4.087 nW at tt, 85 C and from 28.63 to 20.76 nW at fast_hot, and the idle figures moved by less than 0.2 %.

The whole-macro standby bench (bench standby, with the sequencer co-simulated as RTL) counts each supply pin by the same rule. Its figures at tt, 85 C and fast_hot were taken from its runs on the standby branch and were not repeated here. They are compared below with the model's figures without the sequencer (nW).

| pin | tt, 85 C, bench | tt, 85 C, model | fast_hot, bench | fast_hot, model |
|-----|-----------------|-----------------|-----------------|-----------------|
| idle, VDD | 320.3 | 314.9 | 2464.8 | 2408.3 |
| idle, VDDA | 28.16 | 28.89 | 355.3 | 355.7 |
| idle, VDDAO | 7.714 | 7.702 | 62.75 | 62.70 |
| idle, VDDL | -0.458 | -0.458 | -4.16 | -4.169 |
| idle, VSSH | 0.133 | 0.133 | 0.603 | 0.603 |
| idle, counted | 356.3 | 351.7 | 2883.4 | 2827.3 |
| retention, VDDA | 1.233 | 1.233 | 2.155 | 2.154 |
| retention, VDDAO | 0.972 | 0.794 | 4.786 | 3.358 |
| retention, VDDL | 1.305 | 1.305 | 14.66 | 14.66 |
| retention, VSSH | 0.768 | 0.756 | 0.579 | 0.578 |
| retention, counted | 4.277 | 4.087 | 22.18 | 20.76 |

Every pin agrees with the bench within 3 % but the island's VDDAO with VDD off, which is 18 % low at tt, 85 C and 30 % low at fast_hot. Standby retention on the model is therefore 4.4 % and 6.4 % below the bench, and standby idle 1.3 % and 1.9 % below it, mostly on VDD. The island bench and the whole macro differ there, and the cause was not looked into.

The sequencer as the flow's kit cells draws 42 to 45 % of the idle power at every corner. A whole-macro bench that co-simulates the sequencer as RTL must therefore be compared with standby_ratio_no_sequencer_pct, or have the sequencer's stopped leakage added to its idle power.

The island's idle power at fast_hot (62.7 nW) is mainly the thin-oxide pull-up of the precharge gate driver, which is off while PREB is low in idle. It is not drawn in retention, where PREB is high.

VDD's recharge is 1.24 to 1.35 pJ over the three runs. It was integrated from a 100 ns ramp, the ramp of the retention bench. Slower ramps were not simulated.

### 6.2 Run time

The model uses only the sequencer's stopped-clock figure, so it runs the sequencer's deck with 24 clock pulses in place of 80. The sequencer's RTL reaches ACTIVE at 90 ns, and the clock now stops at 240 ns in place of 800 ns. The deck's own check that the sequencer is in ACTIVE from 499 ns on still applies. The stopped windows (3 to 5 us) and their 1 % agreement check are unchanged. The standalone bench bench/seq/seq_leak.sp keeps its 80 pulses and prints both running_uw and stopped_nw, and it was not rerun after the pulse count became a parameter. The stopped figure moved by 0.13 % at tt, 85 C (291.8 against 291.5 nW), which is within the spread of its two halves.

The CPU times of the bench are listed below, from `/usr/bin/time` around the signoff command with `-j 1`. The run before the cut is at tt, 85 C alone, on a copy of the tree at commit 9feae8a. The others are the runs of section 6.1, each command holding two runs (fast_hot's copy at 85 C is at its own temperature).

| command | commit | runs | CPU time | sequencer deck, each run |
|---------|--------|------|----------|--------------------------|
| `--corner tt --at temp=85` | 9feae8a | 1 | 594 s | 264 s |
| `--corner tt` | 859b303 | 2 | 908 s | 97 s and 108 s |
| `--corner fast_hot` | 859b303 | 2 | 860 s | 120 s and 107 s |

The sequencer's deck now places its stopped windows 2.2 us after the clock's stop, so the model runs it with 16 pulses and reads the same settled leakage as the standalone bench (291.46 against 291.47 nW at tt, 85 C). The model also leaves the sense amplifier's offset search to blk_senseamp. Together these take 13 to 15 % off the CPU time of a model run (319 s against 278 s at tt, 85 C, old and new side by side), with no printed figure moving by more than 0.07 % (doc/ci-options.rst, section 11).

One run now takes about 440 CPU seconds (7.3 minutes), against about 590 s before, and the three model runs in CI take about 22 CPU minutes, against about 30 before. The periphery deck took 39 s in a run of its own at fast_hot, and the island bench 8 s. Scaled from the 56 pulses that were cut (about 3 s each), the 24 that are left take about 70 s of the sequencer deck. Fewer pulses were not tried.

### 6.3 Design failures

1. In the first periphery deck the 16 sense amplifiers' output latches stayed at their balance point after VDD's ramp (Q and QB at 0.61 V at tt), and VDD drew 421 uA. The two sides of each latch are identical and a transient has no noise to break the tie. Each Q now drives a kit buffer's input, as in the read-write bench, and every latch resolves during the ramp.
2. The 1 pF known answer of the recharge integrated 2 % high at fast_hot with 20 ns steps, because an ideal capacitor's current stops dead at the end of the ramp and the first step after it was long. Its source now has a point every 5 ns through the recharge window, which reads within 0.5 %. The domain's own recharge moved by less than 1 % between 2 ns and 20 ns steps.
3. The first periphery deck also took VDD back to 0 V and read retention with VDD off in a transient. The domain's nodes were still discharging into the dead rail microseconds later, and the clamps' VSSH current fell by half between two 1 us windows. The VDD-off terms are taken from the island bench instead, whose operating point has the dead domain's outputs at 0 V.
4. The testbench first read the recharge energy in the time step in which VDD_OK rose, before the model had added it, and printed 0 pJ. It now reads it four clock cycles later.

The island's VDDAO power in retention with VDD up had not settled in the periphery deck (the two windows differ by 7 % at tt, 4 % at tt, 85 C and 0.6 % at fast_hot). It enters no printed figure, since standby retention is taken with VDD off.
