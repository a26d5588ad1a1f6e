# SAWRAM

SAWRAM is a 16-word by 16-bit synchronous retention SRAM macro on IHP SG13G2 for the power-gated scratchpads of an inference accelerator. It reads and writes at 1.2 V. When its domain gates off, it keeps every bit at a 0.30 V cell voltage between a lowered supply VDDL (0.65 V) and a raised ground VSSH (0.35 V), with each cell switched into a Schmitt trigger. The cell is the dual-mode 10T Schmitt-trigger cell of the article "Ultralow-Voltage Retention SRAM With a Power Gating Cell Architecture Using Header and Footer Power-Switches" (Section III), with header and footer power switches PS1 to PS4 and a CTRL driver for the feedback bias V_FB. A SystemVerilog mode sequencer orders entry and wake, and runs beside the transistors through ngspice's d_cosim.

## 1. Block diagram

The macro is drawn below. Every analog block is a hand-written SPICE subcircuit in design/, and the sequencer is rtl/sawram_seq.sv.

```
            CLK  CE                      ret rst_n
             |    |                         |
        +----v----v---+              +------v-------+
        |  clockgate  |<--- READY ---|  sawram_seq  |  (d_cosim, Icarus)
        +------+------+              +--+--+--+--+--+
               | GCLK        WLON CLAMP |  |  |  | S1..S4, ST
  A D WE  +----v----+                   |  |  |  |
  ------->|  ioreg  |<-- HOLD --+       |  |  |  |
          +----+----+           |       |  |  |  |
               |          +-----+-------v--v+ |  |
               |          |     control     | |  |
               |          |  (saedelay)     | |  |
               |          +-+---+----+---+--+ |  |
               |       WLEN |   |PREB|SAE|WEN |  |
          +----v----+       |   |    |   |    |  |
          | rowdec  |<------+   |    |   |    |  |
          +----+----+           |    |   |    |  |
               | WL0..15   +----v----v---v--+ |  |
          +----v---------+ | precharge,     | |  |
          | array16x16   |=| senseamp,      | |  |
          | 32 tile2x4   | | wdriver x 16   |--> Q0..Q15
          +--+--------+--+ +----------------+ |  |
        VDDV |  VFB   | VSSV                  |  |
          +--v--------v--+   +---------+      |  |
          |   pswitch    |<--| ctrldrv |<-----+--+
          | PS1 PS2 PS3 PS4  +---------+
          +--------------+
          VDDA VDDL VSSH VSS
```

## 2. Results

The table below gives each locked row with its limit and the worst value over its corners. The tile2x4, pswitch and ctrldrv blocks are simulated from their extracted netlists (capacitance only) in every row that includes them; the periphery is schematic, and the hold, margin and leakage benches use one schematic cell or the array of extracted tiles as noted. signoff prints every status "on the schematic" because some cells of each bench have no layout. The run that made the table is named under it.

| row | limit | value | corner of the value | source |
|-----|-------|-------|---------------------|--------|
| function_typ: checkerboard, inverse, walking one (rw.errors) | 0 | 0 | tt | extracted array, switches and CTRL driver |
| patterns: the same at every corner | 0 | 0 at every corner | all five | extracted array, switches and CTRL driver |
| access: clock edge to latched data | at most 5 ns | 2.685 ns | slow_cold | extracted tile loads |
| retention: 256 bits after 1 us under bounce | 0 errors | 0 at every corner | all five | extracted array, switches and CTRL driver |
| wake: wake request to first correct read | at most 100 ns | 52.67 ns | slow_cold | extracted array, switches and CTRL driver |
| power: alternating read and write at 100 MHz | at most 0.6 mW | 0.307 mW | tt | extracted array, switches and CTRL driver |
| hold margin, mean - 4 sigma of 40 samples | at least 20 mV | 43.8 mV | sf_hot | schematic cell, extracted switches and CTRL driver |
| leakage ratio, retention over idle at 85 C | at most 10 % | 16.0 % (missed) | slow_cold | extracted array, switches and CTRL driver |
| stretch: leakage ratio at fast_hot, 85 C | at most 3 % | 2.21 % | fast_hot | extracted array, switches and CTRL driver |
| model leakage against the transistors | within 15 % | not built | tt | model |
| stretch: break-even time on the model | at most 20 us | not built | fast_hot | model |
| sequencer bench, reset test, route, setup and hold slack | 0, 0, 0, 0 ns, 0 ns | not built | tt | logic |

The hold margin per corner, with the three crossing rows of signoff/sawram.toml, is given below (mV, 40 samples each).

| corner | mean | sigma | mean - 4 sigma |
|--------|------|-------|----------------|
| tt | 130.8 | 7.61 | 100.3 |
| slow_cold | 112.7 | 8.26 | 79.7 |
| fast_hot | 144.9 | 6.81 | 117.6 |
| sf_hot | 78.8 | 8.75 | 43.8 |
| fs_hot | 88.5 | 7.87 | 57.0 |
| ss, -20 C, 1.32 V | 92.1 | 10.13 | 51.5 |
| fs, -20 C, 1.32 V | 59.8 | 7.95 | 28.0 |
| fs, 85 C, 1.32 V | 71.5 | 7.87 | 40.0 |

The margin rows of the project's own, each at its worst corner with 40 samples, are listed below.

| row | bar | mean | sigma | figure | corner |
|-----|-----|------|-------|--------|--------|
| read noise margin, mean - 4 sigma | at least 40 mV | 228.5 mV | 12.1 mV | 180.0 mV | fs_hot |
| write-trip voltage, mean - 4 sigma | at least 110 mV | 325.3 mV | 22.1 mV | 236.7 mV | sf_hot |
| bitline split at SAE - 5 sigma of the SA offset | at least 25 mV | split 1050.4 mV | 9.14 mV | 1004.7 mV | slow_cold |

The drawn blocks pass their own configurations: tile2x4 (DRC clean, LVS matched, bitline split at least 392.5 mV at slow_cold), pswitch (switch drop at most 28.8 mV at fast_hot, limit 50 mV) and ctrldrv (V_FB settling 22.6 ns at slow_cold, limit 200 ns), each ending SIGNOFF PASS. The leakage ratio per corner at 85 C is 3.9 % at tt, 16.0 % at slow_cold, 2.2 % at fast_hot, 7.1 % at sf_hot and 3.0 % at fs_hot, with the bitlines inside the array's boundary (doc/leakage.rst).

All figures come from `make check` run by .ci/run on a clean clone with an empty HOME on 2026-12-23, of commit 2a86937. It ended SIGNOFF OPEN for sawram, with only rows of signoff/pending failing, and SIGNOFF PASS for tile2x4, pswitch and ctrldrv.

## 3. Use

SAWRAM needs `signoff`, the sign-off tool installed on the project's machines, with ngspice 45 (with XSPICE and d_cosim), Icarus Verilog, KLayout and the IHP SG13G2 PDK under `$PDK_ROOT`. signoff's last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

The two commands below set up and run everything on a fresh machine.

| command | does |
|---------|------|
| `bash .ci/run` | installs what the project uses, then runs `make check`: the tests, signoff/pending, and `signoff run` on every configuration |
| `make typ` | builds everything and runs the whole macro writing and reading at the typical corner |

`make check` is the test command. It runs `signoff run` on four configurations, listed below.

| configuration | kind | holds |
|---------------|------|-------|
| signoff/sawram.toml | models | every locked row of the macro, the margin and crossing rows, the model bench, the sequencer's bench, reset test and flow, and the planted circuit and logic faults; the drawn blocks are simulated from their extracted netlists |
| signoff/tile2x4.toml | analog | the drawn 2 by 4 cell tile: DRC, LVS and the bitline split of one cell read on a 16-row column |
| signoff/pswitch.toml | analog | the drawn power switches: DRC, LVS, the switch drop with 16 columns reading, and the planted layout fault |
| signoff/ctrldrv.toml | analog | the drawn CTRL driver: DRC, LVS and V_FB settling at slow_cold into the whole array's load |

Other targets are `make layout` (build/layout/*.gds from layout/draw.py), `make pictures` (the layout pictures in doc/), `make block BENCH=blk_ctrldrv CORNER=slow_cold` for one bench at one corner (the model bench too, with BENCH=model), `make rails` for the rails sweep of doc/rails.rst, and `make rw-mismatch` for rw with 40 mismatch samples at tt (doc/rw-mismatch.rst). The sequencer's bench and flow run on their own as `python3 bench/seq/run.py` and `python3 flow/seq_flow.py` from the project root. `python3 -m sawram.plots RUN --run LABEL --out doc` draws the datasheet's plots from the folder RUN of a sign-off run, named by LABEL.

## 4. Contents

The repository is laid out as follows.

| path | holds |
|------|-------|
| design/ | one SPICE subcircuit a block, and gen_regular.py, which writes the tile, the array, the top and the cells' initial conditions |
| layout/ | draw.py, the klayout.db script that draws tile2x4, pswitch and ctrldrv with the kit's PCells |
| rtl/ | the mode sequencer |
| model/ | the real-number SystemVerilog model of the macro |
| flow/ | the sequencer through the kit's stock OpenROAD flow: configuration, constraints and the script that runs and reads it |
| bench/ | the whole-macro benches, written by sawram/patterns.py, and the hold, leakage and margin benches |
| bench/blocks/, bench/power/, bench/tile/ | one short bench a block, used while designing, for the crossing runs and for the rows of the drawn blocks |
| bench/model/ | the block runs that give the model's parameters and the model's figures testbench |
| bench/seq/ | the sequencer's self-checking testbench, its reset test and the script that runs them |
| sawram/ | Python: stimulus and expected reads, read-back of the waveforms, the rails sweep, the model bench and the datasheet's plots |
| signoff/ | the configurations, the locked limits and the pending list |
| tests/ | pytest tests of the measurement code, their cases, and the planted faults |
| doc/ | the datasheet, design notes, the leakage, rails and mismatch records, the crossing runs, the simulator options, plots, layout pictures and the review table |

## 5. Open items

signoff/pending holds one row: leakage_ratio, missed at slow_cold (ss, 1.08 V, 85 C) at 16.0 % after four recorded attempts (doc/leakage.rst), and met at the other four corners. No feedback amplifier and no self-biased block exists in SAWRAM, so no stability or start-up row applies. The datasheet (doc/datasheet.md) lists the open items in its last section.

## 6. CI time

The cost of the sign-off run named in section 2 is listed by bench below. signoff ran with one slot a core (eight here), so each ngspice run had a core to itself and its wall time is its CPU time. Each figure is the sum over the bench's runs, taken from the rusage record that each whole-macro run writes and from the file times of every other run.

| bench | runs | core-minutes | longest run, minutes |
|-------|------|--------------|----------------------|
| rw | 5 | 120.8 | 26.4 |
| retention | 5 | 90.4 | 20.2 |
| hold | 320 | 19.4 | 0.1 |
| leakage | 5 | 10.0 | 4.6 |
| access | 1 | 5.7 | 5.7 |
| power | 1 | 4.5 | 4.5 |
| read_margin, write_margin, sa_offset | 120 | 9.3 | 0.1 |
| blk_senseamp | 1 | 0.8 | 0.8 |
| tile2x4, pswitch and ctrldrv rows | 11 | 2.0 | 0.4 |
| DRC, LVS, extraction, planted faults and signoff itself | | 2.6 | |
| whole sign-off run | | 265.5 | 26.4 |

The whole run took 265.5 core-minutes of CPU time (264.9 user and 0.6 system, printed by `times` at the end of `make signoff`), and .ci/run took 38.7 minutes of wall time on 8 cores. This is within the budget of 300 core-minutes and leaves 34.5 for the model bench and the sequencer's flow, but misses the aim of 200; rw and retention are 80 % of it, and their options are recorded in doc/ci-options.rst. Core-minutes over cores plus the longest run gives 115 minutes on 3 cores (265.5 / 3 + 26.4) and 93 minutes on 4, so the run fits CI's 120 minutes on 3 cores with little to spare and not on 2.
