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

The table below gives each locked row with its limit and the worst value over its corners. Every value is from the schematic, with estimated wire loads, since no block is drawn yet; none comes from an extracted layout or the model. The run that made the table is named under it.

| row | limit | value | corner of the value | source |
|-----|-------|-------|---------------------|--------|
| function_typ: checkerboard, inverse, walking one (rw.errors) | 0 | not measured: timed out at 90 min | tt | schematic |
| patterns: the same at every corner | 0 | not measured: timed out at 90 min | all five | schematic |
| access: clock edge to latched data | at most 5 ns | 2.66 ns | slow_cold | schematic |
| retention: 256 bits after 1 us under bounce | 0 errors | 0 at every corner | all five | schematic |
| wake: wake request to first correct read | at most 100 ns | 52.7 ns | slow_cold | schematic |
| power: alternating read and write at 100 MHz | at most 0.6 mW | 0.280 mW | tt | schematic |
| hold margin, mean - 4 sigma of 40 samples | at least 20 mV | 35.2 mV | sf_hot | schematic |
| leakage ratio, retention over idle at 85 C | at most 10 % | 27.5 % (missed) | slow_cold | schematic |
| stretch: leakage ratio at fast_hot, 85 C | at most 3 % | 4.68 % (missed) | fast_hot | schematic |
| model leakage against the transistors | within 15 % | not built | tt | model |
| stretch: break-even time on the model | at most 20 us | not built | fast_hot | model |
| sequencer bench, reset test, route, setup and hold slack | 0, 0, 0, 0 ns, 0 ns | not built | tt | logic |

The hold margin per corner, with the three crossing rows of signoff/sawram.toml, is given below (mV, 40 samples each).

| corner | mean | sigma | mean - 4 sigma |
|--------|------|-------|----------------|
| tt | 130.1 | 7.31 | 100.8 |
| slow_cold | 112.9 | 7.51 | 82.9 |
| fast_hot | 143.1 | 7.38 | 113.5 |
| sf_hot | 76.0 | 10.20 | 35.2 |
| fs_hot | 88.1 | 8.17 | 55.4 |
| ss, -20 C, 1.32 V | 93.2 | 8.35 | 59.7 |
| fs, -20 C, 1.32 V | 59.8 | 8.28 | 26.7 |
| fs, 85 C, 1.32 V | 71.1 | 8.22 | 38.2 |

The leakage ratio per corner at 85 C is 8.57 % at tt, 27.5 % at slow_cold, 4.68 % at fast_hot, 8.30 % at sf_hot and 14.4 % at fs_hot. doc/leakage.rst gives the reasons for the two misses.

All figures come from `make check` (`signoff run signoff/sawram.toml -j 12`) run by .ci/run on a clean clone of commit 1dd1151 on 2026-12-23 with an empty HOME. That run ended SIGNOFF FAIL for two reasons that were then mended: the five rw runs, slowed by 12 runs sharing 8 cores, were stopped at their 90-minute limit, and the planted fault made 4 of 40 hold runs fail to measure instead of failing the row. rw now has 115 minutes, signoff gets 10 slots, and the hold bench counts the points on each side of the flip in place of a measure, which gives -275 mV to -387 mV under the planted fault (4 samples at tt). The whole macro read back every word without error at tt in an earlier `signoff sim signoff/sawram.toml rw --corner tt` run (errors = 0, 57 CPU minutes), made before the sense amplifier became a double-tail latch and before the rails moved to 0.65 V and 0.35 V. The retention bench, which writes and reads every word through the same path, had no error at any corner in the sign-off run above.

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
| signoff/sawram.toml | models | every locked row of the macro, the margin and crossing rows, the planted circuit fault; the drawn blocks are simulated from their extracted netlists |
| signoff/tile2x4.toml | analog | the drawn 2 by 4 cell tile: DRC, LVS and the bitline split of one cell read on a 16-row column |
| signoff/pswitch.toml | analog | the drawn power switches: DRC, LVS, the switch drop with 16 columns reading, and the planted layout fault |
| signoff/ctrldrv.toml | analog | the drawn CTRL driver: DRC, LVS and V_FB settling at slow_cold into the whole array's load |

Other targets are `make layout` (build/layout/*.gds from layout/draw.py), `make block BENCH=blk_ctrldrv CORNER=slow_cold` for one block bench, and `make rails` for the rails sweep of doc/rails.rst.

## 4. Contents

The repository is laid out as follows.

| path | holds |
|------|-------|
| design/ | one SPICE subcircuit a block, and gen_regular.py, which writes the tile, the array, the top and the cells' initial conditions |
| layout/ | draw.py, the klayout.db script that draws tile2x4, pswitch and ctrldrv with the kit's PCells |
| rtl/ | the mode sequencer |
| bench/ | the whole-macro benches, written by sawram/patterns.py, and the hold, leakage and margin benches |
| bench/blocks/, bench/power/, bench/tile/ | one short bench a block, used while designing, for the crossing runs and for the rows of the drawn blocks |
| sawram/ | Python: stimulus and expected reads, read-back of the waveforms, the rails sweep |
| signoff/ | the configurations, the locked limits and the pending list |
| tests/ | pytest tests of the measurement code, their cases, and the planted faults |
| doc/ | design notes, the leakage and rails records, the crossing runs, the simulator options, layout pictures and the review table |

## 5. Open items

signoff/pending lists every row not yet met and every part not built yet: the real-number model and its planted fault, the sequencer's own bench, reset test, flow and planted fault, the whole macro with 40 mismatch samples, and the datasheet. The leakage ratio is missed at slow_cold after four recorded attempts (doc/leakage.rst). No feedback amplifier and no self-biased block exists in SAWRAM, so no stability or start-up row applies.

## 6. CI time

The sign-off run above took 90 minutes of wall time and 680 core-minutes of CPU (user time) on 8 cores, most of it in the ten whole-macro runs: one rw run takes 60 to 70 CPU minutes and one retention run about 55, because every 10 ns cycle of the 4,100 transistors needs 100 to 240 time steps of about 0.1 s each. This is three times the 30-minute aim, and on a 2-core machine it would exceed CI's 120 minutes, so the whole-macro benches must shrink before the project moves to such a machine. The sequencer's co-simulation costs about 25 extra time steps a clock cycle (doc/notes-macro.md).
