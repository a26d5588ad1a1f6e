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
| domain_nw | output | the VDD domain's periphery and sequencer on VDD, and the bitline paths on VSSH outside the array (nW) |
| island_nw | output | the always-on island, the switch and CTRL gate drivers and the precharge wells on VDDAO (nW) |
| standby_nw | output | array_nw + domain_nw + island_nw, the whole macro with CE low and the clock stopped (nW) |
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

Standby power is the power that every supply delivers into the whole macro with CE low and the clock stopped. standby_nw adds the terms below to array_nw, each counted only while it delivers. VDD and VDDAO are at VDDH (VDDA_V).

| mode | supply | current delivered |
|------|--------|-------------------|
| idle | VDD | DOMAIN_IDLE_VDD + SEQUENCER_VDD |
| idle | VSSH (clamps) | DOMAIN_IDLE_VSSH |
| idle | VDDAO | ISLAND_IDLE_VDDAO |
| retention, VDD up | VDD | DOMAIN_RET_VDD + SEQUENCER_VDD |
| retention, VDD up | VSSH (clamps) | DOMAIN_RET_VSSH |
| retention, VDD up | VDDAO | ISLAND_RET_VDDAO |
| retention, VDD off | VSSH (clamps) | DOMAIN_OFF_VSSH |
| retention, VDD off | VDDAO | ISLAND_OFF_VDDAO |

The clamp terms are what VSSH delivers into the bitlines outside the array, mainly into the write drivers' pull-downs, whose gates are low in retention whether VDD is up or not. The sequencer's leakage is taken from its ACTIVE state and used in both modes.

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
| bench/seq/seq_leak.sp | the sequencer as the flow's kit cells, clock stopped in ACTIVE: SEQUENCER_VDD |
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
| domain_idle_nw | the domain's part of standby_idle_nw, the sequencer included |
| island_idle_nw, island_retention_nw | the island's part in idle and in retention with VDD off |
| recharge_pj | energy that VDD delivers at its return from 0 V |
| ratio_pct | the model's retention over idle array leakage (%), from block runs alone |
| idle_nw, retention_nw | the model's array leakage in each mode |
| array_idle_nw, array_retention_nw | the whole array's, from the leakage deck |
| periphery_idle_nw, periphery_retention_nw | the model's periphery leakage |
| entry_pj, wake_pj | energy of one entry and one wake |
| wake_ns | wake request to first correct read, with the sequencer |
| window_pct | the larger change of the model's idle and retention leakage between the two windows |

The bench fails when a deck reports an error or a failed measure, a figure is missing, a known answer is off by more than 3 %, the windows differ by more than 1 % (the array's leakage, and the whole macro's standby in each mode), the island does not hold retention while VDD returns or does not let go at wake, the recharge has not settled (the excess power at the end of its window, kept up for 500 ns, exceeds 2 % of it), standby retention is not below standby idle, the model reads back a wrong word, or Icarus prints no figures.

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

The figures below are from `signoff sim signoff/sawram.toml model --corner tt` and `signoff sim signoff/sawram.toml model --corner fast_hot` on commit 200f54c, with the drawn blocks extracted. The first command also made the run at tt, 85 C, because the row standby_ratio_tt asks for it. The parts in the table are the model's terms at the same runs.

| figure | tt | tt, 85 C | fast_hot |
|--------|----|----------|----------|
| standby_idle_nw | 89.65 | 643.3 | 4909 |
| array, idle | 8.341 | 65.53 | 761.1 |
| periphery on VDD, idle | 41.33 | 278.6 | 2005 |
| sequencer, clock stopped | 39.38 | 291.5 | 2081 |
| island_idle_nw | 0.605 | 7.702 | 62.70 |
| standby_retention_nw | 0.4974 | 5.084 | 28.63 |
| array, retention | 0.1132 | 2.540 | 16.82 |
| bitlines into the periphery, VSSH, VDD off | 0.1168 | 1.750 | 8.452 |
| island_retention_nw | 0.2674 | 0.7939 | 3.358 |
| standby_ratio_pct | 0.555 | 0.790 | 0.583 |
| entry_pj + wake_pj | 2.344 | 2.398 | 3.322 |
| recharge_pj | 1.271 | 1.242 | 1.351 |
| bet_us (array) | 284.8 | 38.07 | 4.463 |
| bet_macro_us | 40.54 | 5.703 | 0.957 |

The rows of these figures are the project's own: break_even_macro_fast (binding, at most 20 us at fast_hot), break_even_macro_tt (stretch, the same bar at tt) and standby_ratio_tt (stretch, printed at tt, 85 C). The binding row is met with 0.957 us. At tt the whole macro breaks even in 40.5 us, against 284.8 us for the array alone, because the periphery and the sequencer leak far more than the array in idle and nearly nothing with VDD off.

The sequencer as the flow's kit cells draws about half of the domain's idle power at every corner. The whole-macro benches co-simulate the sequencer as RTL, which draws nothing, so a whole-macro standby bench compared with standby_ratio_pct must add the sequencer's stopped leakage to its idle power. Without it the model's ratio at tt, 85 C is 1.445 % in place of 0.790 %.

The island's idle power at fast_hot (62.7 nW) is mainly the thin-oxide pull-up of the precharge gate driver, which is off while PREB is low in idle. It is not drawn in retention, where PREB is high. Of the retention power with VDD off, the bitline paths into the write drivers' pull-downs take 5.0 nA from VSSH at tt, 85 C, as the island bench shows.

VDD's recharge is 1.24 to 1.35 pJ over the three runs. It was integrated from a 100 ns ramp, the ramp of the retention bench. Slower ramps were not simulated.

### 6.2 Run time

The bench took 1112 s of CPU time for the runs at tt and tt, 85 C together, and 1189 s for fast_hot and its copy at 85 C, which is fast_hot's own temperature. One run is therefore about 9.5 CPU minutes, against 4.5 minutes for the bench before the standby decks (272 s at tt on commit 690036c). The sequencer's deck takes 254 to 268 s of each run, because it also runs the sequencer clocked at 100 MHz, which the model does not use. The periphery deck took 39 s in a run of its own at fast_hot, and the island bench 8 s. In CI the model bench now runs at tt, tt with 85 C and fast_hot, about 28 CPU minutes against 9 before.

### 6.3 Design failures

1. In the first periphery deck the 16 sense amplifiers' output latches stayed at their balance point after VDD's ramp (Q and QB at 0.61 V at tt), and VDD drew 421 uA. The two sides of each latch are identical and a transient has no noise to break the tie. Each Q now drives a kit buffer's input, as in the read-write bench, and every latch resolves during the ramp.
2. The 1 pF known answer of the recharge integrated 2 % high at fast_hot with 20 ns steps, because an ideal capacitor's current stops dead at the end of the ramp and the first step after it was long. Its source now has a point every 5 ns through the recharge window, which reads within 0.5 %. The domain's own recharge moved by less than 1 % between 2 ns and 20 ns steps.
3. The first periphery deck also took VDD back to 0 V and read retention with VDD off in a transient. The domain's nodes were still discharging into the dead rail microseconds later, and the clamps' VSSH current fell by half between two 1 us windows. The VDD-off terms are taken from the island bench instead, whose operating point has the dead domain's outputs at 0 V.
4. The testbench first read the recharge energy in the time step in which VDD_OK rose, before the model had added it, and printed 0 pJ. It now reads it four clock cycles later.

The island's VDDAO power in retention with VDD up had not settled in the periphery deck (the two windows differ by 7 % at tt, 4 % at tt, 85 C and 0.6 % at fast_hot). It enters no printed figure, since standby retention is taken with VDD off.
