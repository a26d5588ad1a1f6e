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

RESULTS

## 3. Use

SAWRAM needs `signoff`, the sign-off tool installed on the project's machines, with ngspice 45 (with XSPICE and d_cosim), Icarus Verilog and the IHP SG13G2 PDK under `$PDK_ROOT`. signoff's last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

The two commands below set up and run everything on a fresh machine.

| command | does |
|---------|------|
| `bash .ci/run` | installs what the project uses, then runs `make check`: the tests, signoff/pending, and `signoff run` on every configuration |
| `make typ` | builds everything and runs the whole macro writing and reading at the typical corner |

`make check` is the test command. Other targets are `make block BENCH=blk_ctrldrv CORNER=slow_cold` for one block bench, and `make rails` for the rails sweep of doc/rails.rst.

## 4. Contents

The repository is laid out as follows.

| path | holds |
|------|-------|
| design/ | one SPICE subcircuit a block, and gen_regular.py, which writes the tile, the array, the top and the cells' initial conditions |
| rtl/ | the mode sequencer |
| bench/ | the whole-macro benches, written by sawram/patterns.py, and hold.sp and leakage.sp |
| bench/blocks/ | one short bench a block, used while designing and for the crossing runs |
| sawram/ | Python: stimulus and expected reads, read-back of the waveforms, the rails sweep |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest tests of the measurement code, their cases, and the planted fault |
| doc/ | design notes, the rails derivation and the review table |

## 5. Open items

signoff/pending lists every row not yet met and every part not built yet: the drawn and extracted blocks, the real-number model, the sequencer's own bench and flow, the datasheet, and three of the four planted faults. The leakage ratio is missed at fs_hot (doc/leakage.rst). No feedback amplifier and no self-biased block exists in SAWRAM, so no stability or start-up row applies.

## 6. CI time

CITIME
