# SAWRAM

SAWRAM is a 16-word by 16-bit synchronous retention SRAM macro on IHP SG13G2 for the power-gated scratchpads of an inference accelerator. It reads and writes at 1.2 V. When its domain gates off, it keeps every bit at a 0.30 V cell voltage between a lowered supply VDDL (0.65 V) and a raised ground VSSH (0.35 V), with each cell switched into a Schmitt trigger. The cell is the dual-mode 10T Schmitt-trigger cell of the article "Ultralow-Voltage Retention SRAM With a Power Gating Cell Architecture Using Header and Footer Power-Switches" (Section III), with header and footer power switches PS1 to PS4 and a CTRL driver for the feedback bias V_FB. A SystemVerilog mode sequencer orders entry and wake, and runs beside the transistors through ngspice's d_cosim.

## 1. Block diagram

The macro is drawn below. Every analog block is a hand-written SPICE subcircuit in design/, and the sequencer is rtl/sawram_seq.sv. The island, the gate drivers of the switches and the CTRL driver's input sit on the always-on VDDAO, so that VDD may fall to 0 V in retention (doc/notes-island.md).

```
            CLK  CE                  ret rst_n vdd_ok
             |    |                         |
        +----v----v---+              +------v-------+
        |  clockgate  |<--- READY ---|  sawram_seq  |  (d_cosim, Icarus)
        +------+------+              +--+--+--+--^--+
               | GCLK        WLON CLAMP |  |  |  | RET_ACK
               |                  +-----v--v--v--+-----------------+
               |                  |  island (VDDAO): isolation,    |<-- VDD_OK
               |                  |  RET_ACK, wordline hold-offs   |
               |                  +--+--------+--------+--------+--+
               |               CLAMP |   PREB |     ST | S1..S4 |
  A D WE  +----v----+                |        |        |        |
  ------->|  ioreg  |<-- HOLD --+    |        |        |        |
          +----+----+           |    |        |        |        |
               |          +-----+----v----+   |        |        |
               |          |    control    |   |        |        |
               |          |  (saedelay)   |-->| PREN   |        |
               |          +-+--------+----+   |        |        |
               |       WLEN |     SAE|WEN     |        |        |
          +----v----+       |        |        |        |        |
          | rowdec  |<------+   +----v--------v--+     |        |
          +----+----+           | precharge,     |     |        |
               | WL0..15        | senseamp,      |     |        |
          +----v---------+      | wdriver x 16   |--> Q0..Q15   |
          | array16x16   |======|                |     |        |
          | 32 tile2x4   |      +----------------+     |        |
          +--+--------+--+                             |        |
        VDDV |  VFB   | VSSV                           |        |
          +--v--------v--+   +---------+               |        |
          |   pswitch    |   | ctrldrv |<--------------+        |
          | PS1 PS2 PS3 PS4  +---------+                        |
          +------^-------+<-------------------------------------+
          VDDA VDDAO VDDL VSSH VSS; VDD for the periphery and sequencer
```

## 2. Results

The table below gives each locked row with its limit and the worst value over its corners. The tile2x4, pswitch and ctrldrv blocks and the column slice's precharge, write driver and sense amplifier are simulated from their extracted netlists (capacitance only) in every row that includes them; the periphery is schematic, and the hold, margin and leakage benches use one schematic cell or the array of extracted tiles as noted. signoff prints every status "on the schematic" because some cells of each bench have no layout. The run that made the table is named under it. The datasheet (doc/datasheet.md) gives every row on its own, with its plots.

| row | limit | value | corner of the value | source |
|-----|-------|-------|---------------------|--------|
| function_typ: checkerboard, inverse, walking one (rw.errors) | 0 | 0 | tt | extracted array, switches, CTRL driver and column slice |
| patterns: the same at every corner | 0 | 0 at every corner | all five | extracted array, switches, CTRL driver and column slice |
| access: clock edge to latched data | at most 5 ns | 2.953 ns | slow_cold | extracted tile loads and column slice |
| retention: 256 bits after 1 us under bounce, VDD off for 460 ns inside it | 0 errors | 0 at every corner | all five | extracted array, switches, CTRL driver and column slice |
| wake: rising edge of CLK that samples RET low to first correct read | at most 100 ns | 52.97 ns | slow_cold | extracted array, switches, CTRL driver and column slice |
| power: alternating read and write at 100 MHz | at most 0.6 mW | 0.358 mW without the sequencer, which draws 105.8 uW more at 100 MHz (datasheet section 7) | tt | extracted array, switches, CTRL driver and column slice |
| hold margin, mean - 4 sigma of 40 samples | at least 20 mV | 43.8 mV | sf_hot | schematic cell, extracted switches and CTRL driver |
| leakage_ratio: retention over idle at 85 C | at most 10 % | 16.0 % (missed) | slow_cold | extracted array, switches and CTRL driver |
| leakage_ratio_fast (stretch) | at most 3 % | 2.21 % | fast_hot | extracted array, switches and CTRL driver |
| model_leakage: model against the transistors | at most 15 % | 0.0004 % | tt | model, block runs |
| break_even_fast (stretch): break-even time on the model | at most 20 us | 4.49 us | fast_hot | model, block runs |
| sequencer_bench: failed checks of the sequencer's testbench | 0 | 0 | no corner | logic (Icarus) |
| sequencer_reset: unknown outputs after reset | 0 | 0 | no corner | logic (Icarus) |
| sequencer_route: routing violations | 0 | 0 | no corner | stock OpenROAD flow |
| sequencer_setup: worst setup slack, slow and fast, 5 % derate | at least 0 ns | 0.529 ns | slow | stock OpenROAD flow |
| sequencer_hold: worst hold slack, slow and fast, 5 % derate | at least 0 ns | 0.148 ns | fast | stock OpenROAD flow |

A few figures beyond the locked rows are given below, each at its worst corner.

| figure | bar | value | corner |
|--------|-----|-------|--------|
| hold margin in retention, mean - 4 sigma of 40 samples, over the corners and the three crossings | at least 20 mV | 28.0 mV | fs, -20 C, 1.32 V |
| standby_ratio: whole macro, retention with VDD off over idle, 85 C | at most 3 % | 1.75 % | slow_cold |
| island_share_tt: island over the array's retention power, 85 C | at most 0.5 | 0.30 | tt |
| standby_vddv: VDDV - VDDL over VDD's 10 us ramps, the largest rail move with VDD off | at most 10 mV | 3.71 mV | slow_cold |
| break_even_macro_fast: break-even time on the whole macro (model) | at most 20 us | 1.04 us | fast_hot |
| split at the macro's own SAE - 5 sigma of the extracted sense amplifier's offset (sa_split_m5s) | at least 25 mV | 405.0 mV (split 453.8 mV, sigma 9.76 mV) | slow_cold |

The datasheet holds the rest: the hold margin by corner, the cell's margins and the rows on retention with VDD off in section 6, and the whole macro's standby power by supply and corner, with break-even and the slow ramps, in section 7.

The seven planted faults were each caught: dminv_rail_swap, precharge_clamp_vss (now a slip in the precharge's layout) and seq_ps2_early in signoff/sawram.toml, layout_ps3_drain_track and ps1_driver_on_vdd (the PS1 gate driver's source left on VDD) in signoff/pswitch.toml, and layout_sa_intl_stub (3 um of Metal2 left on the sense amplifier's INTL) in signoff/senseamp.toml.

All figures come from `make check` run by .ci/run on a clean clone with an empty HOME on 2026-12-25, of commit f26bfdc. It exited 0 after 82.9 minutes on 8 cores: tile2x4, pswitch, ctrldrv, precharge, wdriver, senseamp and column_slice ended SIGNOFF PASS, and sawram ended SIGNOFF OPEN with leakage_ratio its only open item (38 of 39 spec items, 27 of 27 goals and 3 of 3 planted faults passed). Its rw, retention, power and standby runs used the long decks' settings with the clock-edge time points (doc/ci-options.rst, sections 10 and 12). rw with 40 mismatch samples at tt ran once outside CI, before the island and under the earlier settings (doc/rw-mismatch.rst).

## 3. Use

SAWRAM needs `signoff`, the sign-off tool installed on the project's machines, with ngspice 45 (with XSPICE and d_cosim), Icarus Verilog, KLayout, OpenROAD and Yosys with the OpenROAD flow scripts under `$FLOW_HOME`, the IHP SG13G2 PDK under `$PDK_ROOT`, and the Python packages of requirements-ci.txt (pytest, matplotlib). signoff's last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

The two commands below set up and run everything on a fresh machine.

| command | does |
|---------|------|
| `bash .ci/run` | installs what the project uses, then runs `make check`: the tests, signoff/pending, and `signoff run` on every configuration |
| `make typ` | builds everything and runs the whole macro writing and reading at the typical corner |

`make check` is the test command. It runs `signoff run` on eight configurations, listed below.

| configuration | kind | holds |
|---------------|------|-------|
| signoff/sawram.toml | models | every locked row of the macro, the margin and crossing rows, the whole macro's standby, the island and the sequencer's own power, the model bench, the sequencer's bench, reset test and flow, and the planted circuit and logic faults; the drawn blocks are simulated from their extracted netlists |
| signoff/tile2x4.toml | analog | the drawn 2 by 4 cell tile: DRC, LVS and the bitline split of one cell read on a 16-row column |
| signoff/pswitch.toml | analog | the drawn power switches: DRC, LVS, the switch drop with 16 columns reading, VDDV and VSSV while VDD falls and stays off, and the two planted layout faults |
| signoff/ctrldrv.toml | analog | the drawn CTRL driver: DRC, LVS and V_FB settling at slow_cold into the whole array's load |
| signoff/precharge.toml | analog | the drawn precharge of a column: DRC, LVS and the restore of a written bitline at slow_cold |
| signoff/wdriver.toml | analog | the drawn write driver of a column: DRC, LVS and the bitline's fall at slow_cold |
| signoff/senseamp.toml | analog | the drawn sense amplifier of a column: DRC, LVS, the mean of its offset over 40 samples at slow_cold, and the planted layout fault on INTL |
| signoff/column_slice.toml | analog | the three column leaves stacked: DRC, LVS and a read and write of one cell through the stack at slow_cold and fast_hot |

Other targets are `make layout` (build/layout/*.gds from layout/draw.py and the leaves' scripts), `make pictures` (the layout pictures in doc/), `make block BENCH=blk_ctrldrv CORNER=slow_cold` for one bench at one corner (the model bench too, with BENCH=model), `make rails` for the rails sweep of doc/rails.rst, and `make rw-mismatch` for rw with 40 mismatch samples at tt (doc/rw-mismatch.rst). `make robust` runs the robustness set of the long decks' simulator settings (bench/robust/, about 900 core-minutes, outside CI), on which those settings were chosen (doc/ci-options.rst, section 10). The sequencer's bench and flow run on their own as `python3 bench/seq/run.py` and `python3 flow/seq_flow.py` from the project root, and `make seqgates` runs the flow and rewrites design/seqgates.sp, the sequencer in the kit's cells, from its netlist. `python3 -m sawram.plots RUN --run LABEL --out doc` draws the datasheet's plots from the folder RUN of a sign-off run, named by LABEL.

## 4. Contents

The repository is laid out as follows.

| path | holds |
|------|-------|
| design/ | one SPICE subcircuit a block, gen_regular.py, which writes the tile, the array, the top and the cells' initial conditions, and gen_seqgates.py, which writes the sequencer in the kit's cells from the flow's netlist |
| layout/ | draw.py, the klayout.db script that draws tile2x4, pswitch and ctrldrv with the kit's PCells and writes every drawn block and the stacked column slice, the column leaves' own scripts (precharge.py, wdriver.py, senseamp.py), common.py with the shared layers and placing helpers, and pictures.py, which draws the layout pictures for doc/ |
| rtl/ | the mode sequencer |
| model/ | the real-number SystemVerilog model of the macro |
| flow/ | the sequencer through the kit's stock OpenROAD flow: configuration, constraints and the script that runs and reads it |
| bench/ | the whole-macro benches (rw, access, power, retention, standby), written by sawram/patterns.py, and the hold, leakage and margin benches |
| bench/robust/ | the robustness set: seeded random stimuli of the long decks' kinds, each under the sign-off settings and under ngspice's default tolerances, written by sawram/patterns.py and run through signoff/robust.toml |
| bench/blocks/, bench/power/, bench/tile/ | one short bench a block, used while designing, for the crossing runs and for the rows of the drawn blocks |
| bench/model/ | the block runs that give the model's parameters and the model's figures testbench |
| bench/seq/ | the sequencer's self-checking testbench, its reset test, the script that runs them, and the bench of its own power in the kit's cells |
| sawram/ | Python: stimulus and expected reads, read-back of the waveforms, the standby windows, the rails sweep, the model bench and the datasheet's plots |
| signoff/ | the configurations, the locked limits and the pending list |
| tests/ | pytest tests of the measurement code, their cases, and the planted faults |
| doc/ | the datasheet, design notes, the leakage, rails and mismatch records, the crossing runs, the simulator options, plots, layout pictures and the review table |

## 5. Open items

signoff/pending holds the rows below.

| key | what is open |
|-----|--------------|
| sawram:spec:leakage_ratio | missed at slow_cold (ss, 1.08 V, 85 C) at 16.0 % after four recorded attempts (doc/leakage.rst), met at the other four corners; signoff prints the row as an error because the locked row's out_of_reach lists its attempts as text where signoff reads the paths of their records |
| ci-budget | the sign-off run's cost, 516.3 core-minutes measured on a shared machine against a budget of 300 (section 6) |
| core-assembly, read-timing | the row slice, the island and the core with its LEF abstract, and the read and wake timing of the plan, not built yet |

No feedback amplifier and no self-biased block exists in SAWRAM, so no stability or start-up row applies. The datasheet (doc/datasheet.md) lists the open items in its last section.

## 6. CI time

The cost of the sign-off run named in section 2 is listed by bench below. The CPU time of every ngspice process was sampled every 5 s from /proc, which gives each whole-macro, model, sequencer and leakage run its own CPU time. The short sample runs (hold, margins, offset) are counted from their folders' file times. The machine also ran eight simulations of the robustness set through the whole run (doc/ci-options.rst, section 12.1), niced and in their own session group, which took 174.6 core-minutes meanwhile. They shared the cores' hardware threads with the run, so every CPU time below is longer than on an idle machine by an amount that was not measured.

| bench | runs | core-minutes | longest run, minutes | counted from |
|-------|------|--------------|----------------------|--------------|
| rw | 5 | 202.4 | 43.5 | CPU time |
| retention | 5 | 147.8 | 31.9 | CPU time |
| standby | 3 | 60.0 | 20.6 | CPU time |
| hold | 320 | 16.5 | 0.1 | file times |
| model | 3 | 15.1 | 5.2 | CPU time |
| sa_offset, all five corners | 200 | 11.7 | 0.1 | file times |
| seq_leak | 3 | 8.8 | 3.0 | CPU time |
| leakage | 5 | 7.6 | 5.2 | CPU time |
| power | 1 | 6.8 | 6.8 | CPU time |
| access | 1 | 6.8 | 6.8 | CPU time |
| read_margin, write_margin | 80 | 6.4 | 0.2 | file times |
| island | 5 | 0.5 | 0.1 | CPU time |
| rows of the seven drawn configurations | 60 | 7.7 | 0.4 | file times |
| planted faults | 7 | about 12 | 6.0 | each fault's whole rerun, seq_ps2_early not sampled |
| seq_flow, seq_tb | 2 | about 3 | | not sampled |
| by the benches above | | about 513 | 43.5 | |

The whole run took 516.3 core-minutes of CPU time (514.7 user and 1.6 system, printed by `times` at the end of `make signoff`), against 383.3 for the run of 2081615, and .ci/run took 82.9 minutes of wall time on 8 cores. Three changes add work, and the shared machine adds time to all of it. The long decks take 3 to 16 % more Newton iterations than in the run of 2081615 (rw at tt 75,329 against 70,847, retention at slow_cold 58,460 against 50,530), from the clock-edge time points and the extracted column slice. The offset bench runs 40 samples at every corner in place of one, and on the extracted sense amplifier, which takes 3.75 s a sample in place of about 2.3 s. The four column configurations add their own DRC, LVS, rows and a planted fault, about 9 core-minutes. No trim of the long decks was found that keeps corners, cycles and rows, so the cost that the slice adds was not won back. The run misses the budget of 300 core-minutes by 216.3 and stands in signoff/pending as ci-budget.

The critical path is the longest run, rw at slow_cold (43.5 minutes here), with the set-up and the seven drawn configurations before it (about 6 minutes) and the planted faults after the sawram rows (6.6 minutes): 56 minutes in all. Core-minutes over cores plus that path bound the run at 121 minutes on 8 cores (516.3 / 8 + 56), though it took 82.9, and at 142 on 6, so on this measure the run is assured of CI's 120 minutes on no fewer cores than this machine's 8.
