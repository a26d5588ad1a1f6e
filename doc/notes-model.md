# SAWRAM real-number model

## 1. Model

model/sawram_model.sv is a SystemVerilog model of the macro with real-valued power outputs. It holds 16 words of 16 bits, takes its mode from the eight sequencer outputs, and gives the array and periphery leakage of the present mode, the energy spent on entry and wake so far, and whether the contents were lost. Its ports are listed below.

| port | direction | meaning |
|------|-----------|---------|
| clk, ce, we, a[3:0], d[15:0] | input | the macro's access pins, taken on the rising edge of clk |
| q[15:0] | output | read data, T_ACCESS_NS after the edge |
| ready, wl_en, clamp, s1, s2, s3, s4, st | input | the sequencer's outputs |
| array_nw | output | array leakage of the present mode (nW), by the definition of the leakage bench |
| periphery_nw | output | switch and CTRL gate drivers and the 16 column precharge and clamp blocks (nW) |
| energy_pj | output | entry and wake energy since time zero (pJ) |
| retained | output | PS2 and PS4 on, PS1 and PS3 off |
| lost | output | the contents were lost by an order the cell cannot survive |

An access is made only while ready and wl_en are high, clamp and st are low, and the rails have been at the full supply for T_RAIL_WAKE_NS. A read at any other time, or of a word never written, returns X. A write at such a time is dropped, as the clock gate drops it in the macro.

The contents are lost (all words become unwritten) when the rails leave the full supply less than T_VFB_ENTRY_NS after st rose, when st falls before the rails have been full for T_RAIL_WAKE_NS, when a header and footer pair conduct together, when the rails float for more than T_FLOAT_NS, or when the bitlines are unclamped in retention. A reset opens every switch until the wake sequence runs, which is longer than T_FLOAT_NS, so the contents are not kept through a reset.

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

## 3. Model bench

The model bench (command `python3 -m sawram.modelbench`, bench model of signoff/sawram.toml) runs at the corner that signoff gives it. It runs five decks in its run folder, with signoff's corner header and cells, and writes the parameters of each leakage window as a Verilog macro of named overrides (window1.svh, window2.svh). The decks are listed below.

| deck | gives |
|------|-------|
| bench/model/blocks.sp | one tile holding 0 and one holding 1, the switches, the CTRL driver and eight columns, each on its own rail sources, idle and retention, two windows each; a 1 Gohm known answer |
| bench/model/energy.sp | the switches, the CTRL driver and the 16 columns with the array as load, stepped as the sequencer steps them: entry and wake energy, V_FB settling and rail settling at wake |
| bench/blocks/blk_control.sp | clock to WLEN and WLEN to SAE |
| bench/blocks/blk_senseamp.sp | SAE to Q, the slower of a read of 1 and of 0 |
| bench/leakage.sp | the whole array, switches, CTRL driver and columns, holding the checkerboard that the model writes: idle and retention leakage on transistors |

Icarus then runs bench/model/figures_tb.sv, the sequencer with the model, once with each window's parameters. The testbench writes the checkerboard, enters retention, wakes, and reads every word back. The bench prints the figures below.

| figure | meaning |
|--------|---------|
| leak_err_pct | model retention leakage against the whole array's, absolute value (%) |
| bet_us | break-even time, (entry + wake energy) / (idle - retention array leakage) |
| ratio_pct | the model's retention over idle array leakage (%), from block runs alone |
| idle_nw, retention_nw | the model's array leakage in each mode |
| array_idle_nw, array_retention_nw | the whole array's, from the leakage deck |
| periphery_idle_nw, periphery_retention_nw | the model's periphery leakage |
| entry_pj, wake_pj | energy of one entry and one wake |
| wake_ns | wake request to first correct read, with the sequencer |
| window_pct | the larger change of the model's idle and retention leakage between the two windows |

The bench fails when a deck reports an error or a failed measure, a figure is missing, the known answer is off by more than 3 %, the windows differ by more than 1 %, the model reads back a wrong word, or Icarus prints no figures.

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
