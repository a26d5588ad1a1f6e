# Read, write and sense margin notes

## 1. Testbenches

Three short testbenches give the margins of a read and a write with mismatch. Each run is one sample and prints one figure. Every figure below is from the schematic.

| testbench | figure | condition |
|-----------|--------|-----------|
| bench/read_margin.sp | read_margin.rnm_mv | access mode, WL high from a kit inverter, both bitlines held at VDD by the precharge block, N1 noise swept in DC |
| bench/write_margin.sp | write_margin.trip_mv | access mode, WL high, precharge off and the write driver idle on the bitlines, one bitline swept down from VDD through 100 ohm |
| bench/sa_offset.sp | sa_offset.offset_mv | one sense amplifier on source-driven bitlines (5 kohm and 16 fF each), bisection of the input split on one SAE pulse |

The read and write testbenches wire the cell from its two dminv and pass nMOS as in cell10t, on the real pswitch and ctrldrv with PS1 and PS3 on and V_FB at 0, with the retention rails taken from bench/rails.inc. The read noise margin is the worst of four series-noise flip points (both states, both sides), taken as in the hold testbench. The write-trip voltage is the lowest voltage of the cell's own bitline node at which it still holds, the worse of a write of 0 through BL and a write of 1 through BLB.

A sweep that ends early, a ramp that does not start from the state that it must overwrite or does not write it, and an offset whose decision does not flip 1 mV either side all print the figure as failed. Each of these paths was run once on a scratch copy of the testbench that forces it (`signoff sim`, tt, 23 Dec 2026).

## 2. Worst corners

The nominal figures below were taken with `signoff sim build/margins/try.toml read_margin write_margin sa_offset --samples 0` at the five corners and at the three 1.32 V crossings of the hold rows (23 Dec 2026, schematic).

| corner | rnm_mv | trip_mv | offset_mv |
|--------|--------|---------|-----------|
| tt | 340.5 | 444.2 | 0.29 |
| slow_cold | 353.5 | 341.6 | -0.06 |
| fast_hot | 299.5 | 546.9 | 0.06 |
| sf_hot | 350.5 | 337.0 | 0.06 |
| fs_hot | 239.5 | 483.6 | 0.18 |
| ss, -20 C, 1.32 V | 426.5 | 431.5 | -0.06 |
| fs, -20 C, 1.32 V | 328.5 | 551.5 | |
| fs, 85 C, 1.32 V | 285.5 | 586.3 | -0.06 |

The offset column came from the first offset testbench with a 50 ps step (note 4.2). The final testbench gives 0.18 mV at tt (`signoff sim build/margins/try.toml sa_offset --corner tt --samples 0`).

The read margin is smallest at fs_hot, where the fast pass nMOS lifts the low node most against the slow load of the other inverter. The write-trip voltage is smallest at sf_hot and slow_cold, where the slow pass nMOS must overcome the fast load pMOS. The offset rows are held at slow_cold, where the amplifier integrates slowest.

## 3. Mismatch results

The rows below were run with 40 fixed-seed samples. The offset figure at tt from the column notes (8.5 mV) is of the same amplifier.

| row | corner | mean | sigma | result | rule | run |
|-----|--------|------|-------|--------|------|-----|
| read noise margin | fs_hot | 225.3 mV | 17.6 mV | mean - 4 sigma = 155.1 mV | at least 40 mV | build/margins/read_fs_hot_40 |
| write-trip voltage | sf_hot | 325.8 mV | 21.4 mV | mean - 4 sigma = 240.0 mV | at least 110 mV | build/margins/write_sf_hot_40 |
| sense-amplifier offset | slow_cold | 1.4 mV | 9.14 mV | 5 sigma + 25 mV = 70.7 mV | | build/margins/sa_slow_cold_40 |
| bitline split at SAE | slow_cold | 1050 mV | | split - 5 sigma = 1004 mV | at least 25 mV | build/margins/split_slow_cold |

The four rows and their three goals were then run together with `signoff run build/margins/goals.toml --only spec,goals -j 2` (23 Dec 2026, schematic), a scratch configuration that holds only these rows on the corners of the sign-off limits. The goals gave 155.07 mV, 239.98 mV and 1004.7 mV, and the whole run took 7.0 core-minutes.

The split is the smaller of a read of 1 and a read of 0 in blk_senseamp, where SAE rises 1.0 ns after the wordline. The control block places SAE 1039 ps after WL at slow_cold, so the column testbench is slightly pessimistic. With 16 cells on a bitline the selected cell discharges its bitline almost fully before SAE, so the split exceeds the offset by a wide margin.

## 4. Failures met

### 4.1 Timing split below the offset budget

blk_senseamp checked the SAE-to-Q delay at a set split of 68 mV, which was 5 sigma plus 25 mV of the tt offset (8.5 mV). At slow_cold the sigma is 9.14 mV (`signoff sim build/margins/try.toml sa_offset --corner slow_cold --samples 40`), which asks for 70.7 mV. The set split is now 71 mV. The delay at this split stays well under the 0.8 ns budget for sense and latch.

### 4.2 Offset search time step

A first offset testbench ran the bisection with a 50 ps step. Against 10 ps, single samples moved by up to 0.9 mV and the sigma at slow_cold rose from 9.14 mV to 9.40 mV (40 samples each), so the 10 ps step of the column testbench was kept. A sample then costs about 2.3 s.

### 4.3 Write sweep start state

ngspice starts every dc command from a new operating point and has no nodeset command in a control block, so a second sweep could not start from the state that the first one left. One sweep of a control source now drives both bitlines through piecewise-linear behavioural sources. BLB is pulled to 0 and released to set Q = 1, BL falls to -0.2 V and returns, and BLB then falls.
