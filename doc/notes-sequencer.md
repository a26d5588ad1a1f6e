# SAWRAM Mode Sequencer

## 1. Design

The mode sequencer (`rtl/sawram_seq.sv`) moves the macro between normal operation and retention. It samples ret on the rising edge of clk, and it updates its state and every output on the falling edge, in the precharge phase, so an access in flight is never cut. rst_n clears the sequencer at once, and its release passes through two flip-flops on the falling edge before the wake sequence starts. Reset assertion is the only output change that is not aligned to a falling edge.

The states and the outputs they drive are listed in the following table.

| State   | ready | wl_en | clamp | s1, s3 | s2, s4 | st | Next state                                   |
|---------|:-----:|:-----:|:-----:|:------:|:------:|:--:|----------------------------------------------|
| RESET   | 0     | 0     | 1     | 0      | 0      | 1  | RELEASE, on the third falling edge after rst_n rises |
| ACTIVE  | 1     | 1     | 0     | 1      | 0      | 0  | GATE, when ret is sampled high               |
| GATE    | 0     | 1     | 0     | 1      | 0      | 0  | ISOLATE                                      |
| ISOLATE | 0     | 0     | 1     | 1      | 0      | 0  | SCHMITT                                      |
| SCHMITT | 0     | 0     | 1     | 1      | 0      | 1  | CUT, after WAIT_CYCLES further falling edges |
| CUT     | 0     | 0     | 1     | 0      | 0      | 1  | RETAIN                                       |
| RETAIN  | 0     | 0     | 1     | 0      | 1      | 1  | RELEASE, when ret is sampled low             |
| RELEASE | 0     | 0     | 1     | 0      | 0      | 1  | RESTORE                                      |
| RESTORE | 0     | 0     | 1     | 1      | 0      | 1  | SETTLE                                       |
| SETTLE  | 0     | 0     | 1     | 1      | 0      | 1  | NORMAL                                       |
| NORMAL  | 0     | 0     | 0     | 1      | 0      | 0  | ACTIVE                                       |

Only ACTIVE and RETAIN look at ret. A request that changes during entry or wake is therefore served after the sequence in progress has finished. The release of reset enters the wake sequence at RELEASE, whose outputs equal those of RESET, so break-before-make holds from any state.

## 2. Timing

Steps are counted in falling edges after the rising edge that samples ret. The entry sequence is given in the following table for the default WAIT_CYCLES of 40.

| Entry step            | Falling edge           |
|-----------------------|------------------------|
| ready low             | 1                      |
| wl_en low, clamp high | 2                      |
| st high               | 3                      |
| s1, s3 low            | WAIT_CYCLES + 4 (44)   |
| s2, s4 high           | WAIT_CYCLES + 5 (45)   |

The wake sequence is given in the following table.

| Wake step             | Falling edge |
|-----------------------|--------------|
| s2, s4 low            | 1            |
| s1, s3 high           | 2            |
| st low, clamp low     | 4            |
| wl_en, ready high     | 5            |

The first read after wake is taken on the fifth rising edge after the one that sampled ret low. The cell stays in Schmitt-trigger mode for WAIT_CYCLES + 1 periods before PS1 and PS3 open, and this time must cover the settling of V_FB at slow_cold.

## 3. Co-simulation

`make -f Makefile.rtl rtl` compiles the sequencer with `iverilog -g2012 -Wall -s sawram_seq` into `build/rtl/sawram_seq.vvp`. The d_cosim model in `design/seqio.sp` names that file as `$ROOT/build/rtl/sawram_seq.vvp`, and signoff links it into each run folder. d_cosim loads `ivlng.so`, which loads `libvvp.so` and the VPI module `ivlng.vpi`, all three from `/usr/local/lib/ngspice`. ivlng binds the input ports of the top module, in declaration order, to the input vector of the instance, and the output ports to its output vector.

The subcircuit `seqio` has the following ports.

| Port  | Direction | Sequencer signal |
|-------|-----------|------------------|
| CLK   | input     | clk              |
| RST_N | input     | rst_n            |
| RET   | input     | ret              |
| READY | output    | ready            |
| WLON  | output    | wl_en            |
| CLAMP | output    | clamp            |
| S1    | output    | s1               |
| S2    | output    | s2               |
| S3    | output    | s3               |
| S4    | output    | s4               |
| ST    | output    | st               |
| VDD   | supply    |                  |
| VSS   | ground    |                  |

Every output is driven by a kit `sg13g2_buf_1` on VDD and VSS. The bridge settings are listed in the following table.

| Instance     | Setting                         | Value        |
|--------------|---------------------------------|--------------|
| adc_bridge   | in_low, in_high                 | vdd/2, vdd/2 |
| adc_bridge   | rise_delay, fall_delay          | 1 ps         |
| d_cosim      | delay                           | 10 ps        |
| dac_bridge   | out_low, out_high, out_undef    | 0, vdd, vdd/2 |
| dac_bridge   | t_rise, t_fall                  | 100 ps       |
| dac_bridge   | input_load                      | 1 fF         |

## 4. Verification

The bench `bench/blocks/blk_seq.sp` drives seqio from a 100 MHz clock through a kit buffer and loads every output with 20 fF. It runs a normal entry and wake, a ret that falls during entry, a ret that rises during wake, and a reset in retention with ret held high. The bench samples the outputs on every rising edge and compares them with a reference order, and it checks the switch overlap and the Schmitt-trigger mode at full time resolution. The variable hold in the bench must equal WAIT_CYCLES.

The figures that blk_seq printed at tt are listed in the following table.

| Figure       | Value     | Meaning                                                      |
|--------------|-----------|--------------------------------------------------------------|
| order_errors | 0         | samples off the reference order, plus overlap and mode faults |
| output_edges | 84        | output transitions outside reset                             |
| align_min    | 0.158 ns  | earliest output crossing after the falling clock edge        |
| align_max    | 0.193 ns  | latest output crossing after the falling clock edge          |
| bbm_entry    | 10.004 ns | s1 or s3 falling to s2 or s4 rising                          |
| bbm_wake     | 10.005 ns | s2 or s4 falling to s1 or s3 rising                          |
| entry_cycles | 45        | falling edges from ret sampled high to s2 high               |
| hold_cycles  | 41        | periods from st high to s1 low                               |
| wake_cycles  | 5         | falling edges from ret sampled low to ready high             |
| reset_delay  | 0.200 ns  | rst_n falling to s2 and s4 low                               |

## 5. Failures Met

### 5.1 Two steps for each clock edge

With input thresholds of 0.3 vdd and 0.7 vdd, blk_seq at tt gave order_errors = 158, entry_cycles = 23 and wake_cycles = 3. Between its two thresholds adc_bridge drives X, and Verilog takes 0 to X and X to 1 as two edges, so the sequencer stepped twice on every falling edge. An X on rst_n would also let a flip-flop take its clocked branch. Both thresholds are now placed at vdd/2, which leaves no X band.

### 5.2 No reset at time zero

ivlng writes 0 to the inputs before the always blocks wait on their edges, so a rst_n held low from time zero is not seen as a falling edge. The outputs stay at the d_cosim initial value of 0 until the first falling clock edge, which takes the reset branch while rst_n is low. An unknown state also goes to RESET through the default branch. Benches ignore the outputs before the first falling edge.

### 5.3 Icarus warning on a bit select

Icarus warned that constant selects in always_* processes are not fully supported, for `release_sync[1]` in the next-state logic. The bit is now taken by a continuous assignment to `released`.

### 5.4 Vector lost after linearize

The first blk_seq run reported that the vector hold was not available and flagged most samples. linearize makes a new current plot, in which the vectors of the transient plot are not visible. hold is now set after linearize, and the mismatch count returns to the transient plot through a control variable.

### 5.5 Run time

With a maximum step of 10 ps the 4.1 us run of blk_seq took 3 minutes at tt, most of the 5-minute budget of the bench. A maximum step of 50 ps takes about 1 minute. Against the 10 ps run at tt it moves align_min and reset_delay by 20 ps and the other figures by less than 3 ps, because adc_bridge passes a threshold crossing on at the next time point.
