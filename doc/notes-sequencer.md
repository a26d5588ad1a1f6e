# SAWRAM Mode Sequencer

## 1. Design

The mode sequencer (`rtl/sawram_seq.sv`) moves the macro between normal operation and retention. It samples ret on the rising edge of clk, and it updates its state and every output on the falling edge, in the precharge phase, so an access in flight is never cut. rst_n clears the sequencer at once, and its release passes through two flip-flops on the falling edge before the wake sequence starts. Reset assertion is the only output change that is not aligned to a falling edge.

The ports are listed in the following table.

| Port    | Direction | Function                                                               |
|---------|-----------|------------------------------------------------------------------------|
| clk     | input     | 100 MHz clock, ret sampled on the rising edge, outputs on the falling edge |
| rst_n   | input     | domain reset, asserted low, asynchronous                               |
| ret     | input     | retention request, synchronous to clk                                  |
| vdd_ok  | input     | VDD_OK from the power controller, high while VDD is up and settled     |
| ret_ack | input     | RET_ACK from the always-on island, high while the array is retained    |
| ready   | output    | enables the periphery clock gate                                       |
| wl_en   | output    | wordline enable (WLON)                                                 |
| clamp   | output    | bitline clamps on, precharge off                                       |
| s1 to s4 | output  | gates of PS1 to PS4                                                    |
| st      | output    | V_FB to VDDL (Schmitt-trigger mode)                                    |

vdd_ok and ret_ack are asynchronous to clk, and each passes through two flip-flops on the rising edge, cleared by rst_n.

The states and the outputs they drive are listed in the following table.

| State   | ready | wl_en | clamp | s1, s3 | s2, s4 | st | Next state                                   |
|---------|:-----:|:-----:|:-----:|:------:|:------:|:--:|----------------------------------------------|
| RESET   | 0     | 0     | 1     | 0      | 0      | 1  | from the third falling edge after rst_n rises: RETAIN if ret_ack is high, else RELEASE once vdd_ok is high |
| ACTIVE  | 1     | 1     | 0     | 1      | 0      | 0  | GATE, when ret is sampled high               |
| GATE    | 0     | 1     | 0     | 1      | 0      | 0  | ISOLATE                                      |
| ISOLATE | 0     | 0     | 1     | 1      | 0      | 0  | SCHMITT                                      |
| SCHMITT | 0     | 0     | 1     | 1      | 0      | 1  | CUT, after WAIT_CYCLES further falling edges |
| CUT     | 0     | 0     | 1     | 0      | 0      | 1  | RETAIN                                       |
| RETAIN  | 0     | 0     | 1     | 0      | 1      | 1  | RELEASE, when ret is sampled low and vdd_ok is high |
| RELEASE | 0     | 0     | 1     | 0      | 0      | 1  | RESTORE                                      |
| RESTORE | 0     | 0     | 1     | 1      | 0      | 1  | SETTLE                                       |
| SETTLE  | 0     | 0     | 1     | 1      | 0      | 1  | NORMAL                                       |
| NORMAL  | 0     | 0     | 0     | 1      | 0      | 0  | ACTIVE                                       |

Only ACTIVE and RETAIN look at ret. A request that changes during entry or wake is therefore served after the sequence in progress has finished, and a ret pulse that ends before then is not seen. With ret_ack low, the release of reset enters the wake sequence at RELEASE, whose outputs equal those of RESET, so break-before-make holds from any state.

In every state s1 equals s3 and s2 equals s4, so synthesis merges each pair into one register. A generic yosys `synth` of the sequencer gives `s3 = s1` and `s4 = s2`. Each switch pair is therefore driven from one flip-flop, and any skew inside a pair comes from the drivers alone.

### 1.1 Domain off

VDD, the supply of the domain that holds the sequencer, may be off while the array retains. The always-on island on VDDAO then forces wl_en low (the wordline hold-off), clamp, s2, s4 and st high, and s1 and s3 low, while RET_ACK is high and VDD_OK is low. RET_ACK is a set-reset latch on the island that is set while PS2 and PS4 are both on and cleared while VDD_OK is high and both are off. It holds through a domain reset, because reset opens PS2 and PS4 only while the power controller keeps VDD_OK low.

When the release of rst_n has passed its synchroniser, a high ret_ack takes RESET straight to RETAIN. The sequencer then drives the values that the island already forces, so the rise of VDD_OK moves no switch. With ret_ack low, RESET goes to RELEASE once vdd_ok is high and waits while it is low. RETAIN is left only when ret is sampled low and vdd_ok is high, so a wake request with VDD_OK low waits in RETAIN with every bit kept.

The sequencer sees VDD_OK two rising edges late. RET must therefore stay high for two periods of clk after VDD_OK falls, unless the domain's reset is asserted before VDD_OK rises again (section 6.7).

## 2. Timing

Steps are counted in falling edges after the rising edge that samples ret. The entry sequence is given in the following table for the default WAIT_CYCLES of 8.

| Entry step            | Falling edge           |
|-----------------------|------------------------|
| ready low             | 1                      |
| wl_en low, clamp high | 2                      |
| st high               | 3                      |
| s1, s3 low            | WAIT_CYCLES + 4 (12)   |
| s2, s4 high           | WAIT_CYCLES + 5 (13)   |

The wake sequence is given in the following table.

| Wake step             | Falling edge |
|-----------------------|--------------|
| s2, s4 low            | 1            |
| s1, s3 high           | 2            |
| st low, clamp low     | 4            |
| wl_en, ready high     | 5            |

The first read after wake is taken on the fifth rising edge after the one that sampled ret low. After a reset with ret_ack low, ready rises on the seventh falling edge after rst_n rises, or after vdd_ok rises if it rises later (each just after a rising edge of clk). With ret_ack high, s2 and s4 close on the third falling edge after rst_n rises. A vdd_ok that rises just after a rising edge, with ret already sampled low in RETAIN, opens s2 and s4 on the third falling edge after it, so ready rises on the seventh. The cell stays in Schmitt-trigger mode for WAIT_CYCLES + 1 periods before PS1 and PS3 open, and this time must cover the settling of V_FB at slow_cold.

## 3. Co-simulation

`make -f Makefile.rtl rtl` compiles the sequencer with `iverilog -g2012 -Wall -s sawram_seq` into `build/rtl/sawram_seq.vvp`. The d_cosim model in `design/seqio.sp` names that file as `$ROOT/build/rtl/sawram_seq.vvp`, and signoff links it into each run folder. d_cosim loads `ivlng.so`, which loads `libvvp.so` and the VPI module `ivlng.vpi`, all three from `/usr/local/lib/ngspice`. ivlng binds the input ports of the top module, in declaration order, to the input vector of the instance, and the output ports to its output vector.

The subcircuit `seqio` has the following ports.

| Port  | Direction | Sequencer signal |
|-------|-----------|------------------|
| CLK   | input     | clk              |
| RST_N | input     | rst_n            |
| RET   | input     | ret              |
| VDD_OK  | input   | vdd_ok           |
| RET_ACK | input   | ret_ack          |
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

The figures that blk_seq printed at tt with hold = 8 are listed in the following table. They come from `signoff sim signoff/sawram.toml blk_seq --corner tt -j 1`, run on 2026-12-24 on commit 26ce824, which takes the bench's period over 400 edges (section 6.6), with the sequencer unchanged since commit 8864c3b. The table given before it held entry_cycles = 45 and hold_cycles = 41, which belong to a wait of 40 cycles.

| Figure       | Value     | Meaning                                                      |
|--------------|-----------|--------------------------------------------------------------|
| order_errors | 0         | samples off the reference order, plus overlap and mode faults |
| output_edges | 84        | output transitions outside reset                             |
| align_min    | 0.185 ns  | earliest output crossing after the falling clock edge        |
| align_max    | 0.196 ns  | latest output crossing after the falling clock edge          |
| bbm_entry    | 10.004 ns | s1 or s3 falling to s2 or s4 rising                          |
| bbm_wake     | 10.004 ns | s2 or s4 falling to s1 or s3 rising                          |
| entry_cycles | 13        | falling edges from ret sampled high to s2 high               |
| hold_cycles  | 9         | periods from st high to s1 low                               |
| wake_cycles  | 5         | falling edges from ret sampled low to ready high             |
| reset_delay  | 0.199 ns  | rst_n falling to s2 and s4 low                               |

An earlier run on 8864c3b gave align_max = 0.414 ns, against 0.193 ns in a table before it; section 6.6 gives the cause.

## 5. Logic Testbench

The testbench `bench/seq/tb_seq.sv` runs the sequencer with the real-number model of the macro (`model/sawram_model.sv`, default parameters) under Icarus. The model is clocked through a latch-based clock gate that ready enables, as in the macro, so an access is taken only on a rising edge of the gated clock. After reset the testbench writes all 16 words and then keeps a read pending, so every rising edge with ready high is a read that is checked. The expected words are kept in a shadow copy, and each read is compared 3 ns after its edge, after the model's 1.9 ns access time.

Between the sequencer and the model, the testbench holds a model of the always-on island. Its RET_ACK latch acts on the switch values that reach the model, and its isolation forces wl_en, clamp, s1 to s4 and st to the RETAIN row while RET_ACK is high and vdd_ok is low. ready passes through. vdd_ok is high except where a case lowers it, and RET_ACK powers up low except in power_up_ack_high. A case lowers vdd_ok only in the power controller's order, either in retention or just before a domain reset, and raises it 2 ps after a rising edge.

Each case is its own vvp run (`+case=NAME`) with a fresh model, because the model's lost flag is never cleared. Every wait for ready or for retention is bounded, and a case that is still running after 6000 cycles fails. The testbench expects WAIT_CYCLES = 8 and leaves the sequencer at its default, so a changed default fails the timing checks until the testbench follows, as with hold in blk_seq.

### 5.1 Cases

A ret case toggles ret so that the change is first sampled in the state that the case names, either for one rising edge (STATE_pulse) or for good (STATE_hold). The change in SCHMITT is sampled seven rising edges after the one that samples ret high, in the middle of the wait. The mode events that must follow are listed in the following table, where R is PS2 and PS4 closing and A is ready rising.

| State at the sampling edge       | ret change                         | Events after a pulse | Events after a hold |
|----------------------------------|------------------------------------|----------------------|---------------------|
| RESET                            | rises while rst_n is low           | A                    | AR                  |
| ACTIVE                           | rises                              | RA                   | R                   |
| GATE, ISOLATE, SCHMITT, CUT      | falls (released during entry)      | R                    | RA                  |
| RETAIN                           | falls                              | AR                   | A                   |
| RELEASE, RESTORE, SETTLE, NORMAL | rises (request during wake)        | A                    | AR                  |

Every case then lowers ret, waits for ready and reads the 16 words back, the first on the first rising edge with ready high. The other cases are listed in the following table.

| Case              | Stimulus                                                                                       | Events   |
|-------------------|------------------------------------------------------------------------------------------------|----------|
| reset_STATE       | rst_n low 3 ns into the low phase of STATE (every state but RESET), for 3 cycles, released 2 ps after a rising edge | A, or AR where ret is high |
| write_on_ret_edge | write of word 15 on the rising edge that samples ret, 20 cycles of retention, word 15 read first after wake | |
| read_on_ret_edge  | read of word 7 on the rising edge that samples ret, 20 cycles of retention, word 7 read first after wake | |
| long_retention    | ret held for 200 cycles of retention                                                           |          |
| random_1          | 1500 cycles of ret levels lasting 1 to WAIT_CYCLES + 12 cycles, with random reads and writes, seed 11 | |
| random_2          | as random_1, seed 23                                                                           |          |
| random_reset      | as random_1 with resets of 1 to 3 cycles at random times, seed 37                              |          |
| domain_reset_STATE | vdd_ok low 2 ns into the low phase of STATE (every state but RESET), rst_n low 1 ns later for 3 cycles, released 2 ps after a rising edge, vdd_ok high 6 cycles later | none before vdd_ok rises; R in RETAIN, elsewhere A, or AR where ret is high |
| power_up_ack_low  | rst_n and vdd_ok low from time zero with RET_ACK powered up low, rst_n released after 3 cycles and vdd_ok 6 cycles later; then 16 writes, retention, a domain reset in RETAIN and the read-back | none before vdd_ok rises, A after |
| power_up_ack_high | as power_up_ack_low with RET_ACK powered up high                                               | R before vdd_ok rises, A after |
| wake_waits        | vdd_ok low 3 cycles into retention, ret low 3 cycles later, vdd_ok high 12 cycles after that   | none before vdd_ok rises, A after |
| wake_withdrawn    | as wake_waits with ret high again 6 cycles after it fell                                       | none     |
| random_domain     | as random_1 with seed 41, with vdd_ok lowered on a quarter of the cycles in which RET_ACK and ret are high, for 2 to 21 cycles and half of the time with a domain reset of 1 to 3 cycles, and with domain resets in the power controller's order at random times | |

In domain_reset_RETAIN the switch values at the model are also held from the fall of vdd_ok until ret falls for the read-back. random_domain keeps ret high for 3 cycles after vdd_ok falls, as section 1.1 requires. With its seed it lowers vdd_ok 26 times, makes 14 domain resets under isolation and 4 others, and leaves a wake request waiting in RETAIN for 96 cycles in all.

### 5.2 Checks

The checks below run on every cycle of every case. The outputs are sampled 1 ps after each falling edge of clk and 1 ps after rst_n falls, and a step check compares a sample with the one before it.

| Check    | Rule                                                                                                   |
|----------|--------------------------------------------------------------------------------------------------------|
| edge     | Outputs change only at a falling edge of clk or when rst_n falls.                                      |
| bbm      | s1 and s2, or s3 and s4, are never high together. s1 equals s3 and s2 equals s4. A sample with all four switches off lies between the header pair and the footer pair. |
| order    | st changes only with ready and wl_en low in the samples on both sides. wl_en falls at least one edge after ready. |
| wait     | PS1 and PS3 open only after st has been high for WAIT_CYCLES + 1 periods. st is high whenever the rails are not at the full supply. st falls only after the rails have been full for 2 periods. |
| ready    | ready is high only with st low, the rails full, wl_en high and clamp low.                              |
| clamp    | clamp is high whenever the rails are not full, and never together with wl_en or ready.                 |
| reset    | From 1 ps after rst_n falls until release, the outputs equal the RESET row. No output is unknown.      |
| timing   | s2 rises WAIT_CYCLES + 5 falling edges after ret is sampled high in ACTIVE. ready rises 5 falling edges after ret is sampled low in RETAIN once vdd_ok has passed the synchroniser, and 7 falling edges after rst_n rises with RET_ACK low (after vdd_ok rises, if later). |
| vdd_ok   | s2 and s4 open only on a falling edge at which vdd_ok has passed the synchroniser, and s1 and s3 close only on the edge after one. The testbench copies the two rising-edge stages for this. |
| ret_ack  | RET_ACK rises on the falling edge on which s2 closes at entry and falls on the first falling edge of the wake. It changes only at a falling edge or at reset assertion, never at an edge of vdd_ok. After a release with RET_ACK high, s2 and s4 close on the third falling edge. |
| isolation | When vdd_ok rises or falls with RET_ACK high, the sequencer already drives the RETAIN row on wl_en, clamp, s1 to s4 and st. |
| island   | At the model's inputs, 1 ps after every change, the rules of bbm hold, including the all-off step. |
| hold     | In domain_reset_RETAIN and the domain reset of the power-up cases, no switch value at the model changes from the fall of vdd_ok until the wake. |
| lost     | The model does not lose its contents before the first reset that follows the writes of a case, a reset under isolation aside. |
| data     | Every read taken returns the word of the shadow copy. The access on the ret edge is taken, and the first read after wake is taken on the first rising edge with ready high. |
| serve    | The mode events after the stimulus are those of the case tables. Ready and retention are reached within their bounded waits. |
| coverage | The ret change or the reset meets the state that the case names, read from the sequencer's state register. |

A reset may lose the contents, so the words written before a reset are read once after it and counted, not judged (section 5.5). A reset under isolation (RET_ACK high, vdd_ok low) must keep them, and they stay judged.

### 5.3 Reset test

The reset test `bench/seq/tb_reset.sv` holds rst_n low from time zero, with ret unknown and with clk unknown for the first 2.5 ns. vdd_ok and ret_ack are unknown until the first release as well. It then releases reset, runs one entry and wake, and asserts reset in retention with all three inputs unknown, releasing it with ret held high so that the wake is followed by a new entry. Last, it lowers vdd_ok and raises ret_ack in retention and asserts reset with ret unknown. The release, with ret low, brings the sequencer back to RETAIN, and the wake follows once vdd_ok rises. All eight outputs are sampled 1 ps after time zero and 1 ps after every clock edge, and each unknown or high-impedance output sample is counted. In Icarus the initial assignment of rst_n is seen as a falling edge, so the outputs are known from 1 ps (unlike the d_cosim case of section 6.2).

### 5.4 Command bench

`python3 bench/seq/run.py`, run from the project root, compiles both tops with `iverilog -g2012 -Wall`, runs the 53 cases and the reset test with vvp one at a time, and prints the two figures listed in the following table. It works in $SIGNOFF_DIR when that is set and in build/seq_tb otherwise, where it keeps each log and a table (`seq_tb.txt`) of the failures of each case by check.

| Figure          | Meaning                                                       |
|-----------------|---------------------------------------------------------------|
| failures        | failed checks, summed over the cases of the testbench         |
| unknown_outputs | unknown or high-impedance output samples in the reset test    |

A figure is not printed, and the script exits with 2, when its part cannot run. This covers a missing iverilog or vvp, a compile error, a vvp run that exits with an error or takes over 60 s, a log without its summary line, a line that the parser does not know, and a summary that disagrees with the failure lines listed above it. The parser is tested by `tests/test_seq_bench.py` on the hand-written logs `tests/cases/seq_*`.

The bench entry of signoff/sawram.toml is given below. Before it was added there, it was tried in a copy of that file with `signoff sim signoff/sawram.toml seq_tb -j 1 --out build/seq_tb_try`, which printed failures = 0 and unknown_outputs = 0 and met rows sequencer_bench and sequencer_reset.

```toml
[[bench]]
name       = "seq_tb"
command    = "python3 bench/seq/run.py"
no_corners = "logic judged by its own simulator, which takes no process corner from here"
minutes    = 5
```

### 5.5 Contents after reset

The model keeps no contents across a reset that the island does not isolate. Reset opens all four switches at once, and the rails float until RESTORE, four falling edges after rst_n rises, which is well over the model's T_FLOAT_NS of 15 ns. Where the rails were full and V_FB had not settled at VDDL, the model reports the loss at once. The model kept 0 of 16 words in every reset case, for the reasons listed in the following table.

| Reset met in                               | Reason printed by the model                             |
|--------------------------------------------|---------------------------------------------------------|
| ACTIVE, GATE, ISOLATE, NORMAL (and the RESET_pulse and RESET_hold cases, reset in ACTIVE) | rails left the full supply before V_FB reached VDDL |
| SCHMITT, CUT, RETAIN, RELEASE, RESTORE, SETTLE | the virtual rails floated too long                  |

The domain_reset_STATE cases lose the contents in the same way and for the same reasons in every state but RETAIN, where the island isolates the array. In domain_reset_RETAIN, in the domain reset of the power-up cases and in the 14 isolated resets of random_domain, the model sees no switch move, and every word is read back as written.

### 5.6 Mutations

Every check was made to fail on a broken copy of `rtl/sawram_seq.sv` in a scratch folder outside the repository, with the command bench run on each copy. The copies are not kept. The mutations and the failures that the bench printed are listed in the following table.

| Mutation               | Change to the sequencer                                     | failures | Failing checks (count)                                    | unknown_outputs |
|------------------------|-------------------------------------------------------------|---------:|-----------------------------------------------------------|----------------:|
| ps2_early_cut          | CUT drives the RETAIN outputs (the planted fault)           | 514      | bbm 211, timing 301, serve 2                              | 0  |
| ps2_in_schmitt         | s2 high in SCHMITT                                          | 7220     | bbm 5802, data 1008, timing 360, lost 33, serve 17        | 0  |
| wait_short             | SCHMITT leaves at count WAIT_CYCLES - 2                     | 457      | wait 226, timing 226, coverage 3, serve 2                 | 0  |
| ready_with_st          | ready, wl_en high and clamp low in SETTLE, with st high     | 1273     | order 536, timing 309, ready 269, data 136, serve 23      | 0  |
| reset_keeps_switches   | reset leaves s1 to s4 unchanged                             | 402      | reset 385, wait 17                                        | 44 |
| reset_leaves_st        | reset leaves st unchanged                                   | 390      | reset 347, wait 43                                        | 11 |
| rising_edge_outputs    | state and outputs on the rising edge of clk                 | 2339     | edge 2081, timing 251, coverage 7                         | 0  |
| wl_en_with_ready       | wl_en low in GATE                                           | 221      | order 221                                                 | 0  |
| st_in_isolate          | st high in ISOLATE                                          | 219      | order 219                                                 | 0  |
| clamp_off_retain       | clamp low in RETAIN                                         | 2420     | clamp 1381, data 1008, lost 31                            | 0  |
| st_low_on_restore      | st and clamp low in RESTORE and SETTLE                      | 1308     | data 1008, wait 271, lost 29                              | 0  |
| float_in_restore       | RESTORE drives the RESET outputs, so the rails float 20 ns  | 1304     | data 1008, wait 268, lost 28                              | 0  |
| reset_skips_wake       | RESET goes to ACTIVE on release                             | 201      | order 67, timing 67, wait 67                              | 0  |
| release_unsynchronised | release taken from the first synchroniser stage             | 66       | timing 66                                                 | 0  |
| wake_shortcut          | NORMAL goes to GATE when ret is high                        | 71       | timing 59, serve 12                                       | 0  |
| retain_stuck           | RETAIN never leaves                                         | 808      | timing 749, serve 47, coverage 12                         | 0  |
| ret_sampled_on_fall    | ret sampled on the falling edge of clk                      | 272      | timing 251, coverage 21                                   | 0  |

The table above was made with the 38 cases of the earlier testbench, on the sequencer without vdd_ok and ret_ack. The checks that came with the always-on inputs were made to fail in the same way, on broken copies of the new sequencer in /tmp/seq_mut run through the 53 cases. The mutations and the failures that the bench printed are listed in the following table. Every copy gave unknown_outputs = 0.

| Mutation               | Change to the sequencer                                     | failures | Failing checks (count)                                    |
|------------------------|-------------------------------------------------------------|---------:|-----------------------------------------------------------|
| retain_ignores_vdd_ok  | RETAIN leaves on ret sampled low alone                      | 182      | data 85, vdd_ok 38, isolation 17, ret_ack 17, island 16, coverage 4, serve 3, lost 2 |
| reset_ignores_ret_ack  | RESET goes to RELEASE once vdd_ok is high, whatever ret_ack | 155      | data 82, ret_ack 36, isolation 18, hold 10, lost 4, serve 3, coverage 2 |
| reset_ignores_vdd_ok   | RESET goes to RELEASE on release when ret_ack is low        | 50       | timing 19, vdd_ok 19, coverage 10, isolation 1, ret_ack 1 |
| old_transitions        | RESET and RETAIN as before the always-on inputs             | 352      | data 161, vdd_ok 52, ret_ack 40, isolation 23, island 20, timing 16, coverage 15, hold 14, serve 6, lost 5 |
| vdd_ok_unsynchronised  | vdd_ok read straight from the port                          | 80       | vdd_ok 51, timing 25, isolation 2, ret_ack 2              |
| vdd_ok_one_stage       | vdd_ok read from the first synchroniser stage               | 56       | vdd_ok 38, timing 14, isolation 2, ret_ack 2              |
| reset_always_retains   | RESET goes to RETAIN on release, whatever ret_ack           | 127      | timing 86, serve 31, coverage 10                          |
| release_keeps_footer   | RELEASE drives the RETAIN outputs                           | 1084     | bbm 360, island 360, ret_ack 266, timing 74, serve 23, coverage 1 |
| ps2_early_cut          | CUT drives the RETAIN outputs (the planted fault)           | 1309     | ret_ack 382, timing 380, bbm 271, island 271, serve 4, coverage 1 |
| ret_ack_unsynchronised | ret_ack read straight from the port                         | 0        | none                                                      |
| sync_reset_high        | both synchronisers reset to 1                               | 0        | none                                                      |

The last two copies behave exactly as the sequencer does in a logic simulation. ret_ack does not move around a release, and the second stages hold their inputs before RESET reads them whatever their reset value. Their faults are left to the flow's timing and to review.

### 5.7 Planted fault

`tests/faults/seq_ps2_early.patch` gives CUT the outputs of RETAIN, so PS2 and PS4 close on the edge on which PS1 and PS3 open, one state early, with no all-off step between the pairs. Its hunk starts at line 45 since the sequencer gained its two inputs. `git apply --check` passed on a copy of the working tree in /tmp/seq_patch, and the patch applied there made the command bench print failures = 1309 (ret_ack 382, timing 380, bbm 271, island 271, serve 4, coverage 1) and unknown_outputs = 0. The model reports no loss for it, because the pairs do not overlap and the rails do not float. An earlier copy without the always-on inputs gave failures = 514 (bbm 211, timing 301, serve 2).

### 5.8 Results

The sequencer with vdd_ok and ret_ack was run as a bench by `signoff sim signoff/sawram.toml seq_tb -j 1 --out /tmp/seqrun1`, on the working tree over commit 592a5af, and it printed the figures listed in the following table, meeting rows sequencer_bench and sequencer_reset. `python3 -m pytest -q tests/test_seq_bench.py tests/test_seq_flow.py` passed its 29 tests on the same tree.

| Figure          | Value |
|-----------------|------:|
| failures        | 0     |
| unknown_outputs | 0     |

## 6. Failures Met

### 6.1 Two steps for each clock edge

With input thresholds of 0.3 vdd and 0.7 vdd, blk_seq at tt gave order_errors = 158, entry_cycles = 23 and wake_cycles = 3. Between its two thresholds adc_bridge drives X, and Verilog takes 0 to X and X to 1 as two edges, so the sequencer stepped twice on every falling edge. An X on rst_n would also let a flip-flop take its clocked branch. Both thresholds are now placed at vdd/2, which leaves no X band.

### 6.2 No reset at time zero

ivlng writes 0 to the inputs before the always blocks wait on their edges, so a rst_n held low from time zero is not seen as a falling edge. The outputs stay at the d_cosim initial value of 0 until the first falling clock edge, which takes the reset branch while rst_n is low. An unknown state also goes to RESET through the default branch. Benches ignore the outputs before the first falling edge.

### 6.3 Icarus warning on a bit select

Icarus warned that constant selects in always_* processes are not fully supported, for `release_sync[1]` in the next-state logic. The bit is now taken by a continuous assignment to `released`.

### 6.4 Vector lost after linearize

The first blk_seq run reported that the vector hold was not available and flagged most samples. linearize makes a new current plot, in which the vectors of the transient plot are not visible. hold is now set after linearize, and the mismatch count returns to the transient plot through a control variable.

### 6.5 Run time

With a maximum step of 10 ps the 4.1 us run of blk_seq took 3 minutes at tt, most of the 5-minute budget of the bench. A maximum step of 50 ps takes about 1 minute. Against the 10 ps run at tt it moves align_min and reset_delay by 20 ps and the other figures by less than 3 ps, because adc_bridge passes a threshold crossing on at the next time point.

### 6.6 Edge phase from one measured period

On 8864c3b blk_seq at tt gave align_max = 0.414 ns, while every crossing that its own measures printed lay 0.18 to 0.20 ns after its falling clock edge. The bench took the clock period from the first two falling edges, whose crossings are interpolated between time points up to 50 ps apart, so the period carried about 1 ps of error. The phase of an edge 2.4 us into the run then came out 0.22 ns late, and every output gave its highest phase at the edges after 2.4 us, found by printing the latest late edge of each output in a copy of the deck. The period is now taken over 400 falling edges, and the same run gives align_max = 0.196 ns with the other figures unchanged.

### 6.7 Wake request inside the synchroniser's delay

A scratch copy of wake_waits that lowered ret together with vdd_ok, 2 ps after a falling edge, gave failures in isolation, island, ret_ack, lost and data. ret was sampled low at the next rising edge, while the second stage of the vdd_ok synchroniser still held 1, so RETAIN went to RELEASE and the sequencer ran its wake to ACTIVE behind the island's isolation. When vdd_ok rose again with no domain reset, the island let go of the RETAIN row straight into the ACTIVE row, with no all-off step and with st and clamp falling at once, and the model reported the bitlines unclamped in retention. With ret lowered one cycle after vdd_ok or later, the case passed.

The delay belongs to any synchroniser on vdd_ok, so the sequencer cannot close the window by itself. A domain reset before vdd_ok rises makes the early wake harmless, because RET_ACK cannot clear while VDD_OK is low and the sequencer comes back in RETAIN. The power controller must therefore hold RET high for two periods of clk after VDD_OK falls, unless it asserts the domain's reset before VDD_OK rises again (section 1.1). wake_waits and random_domain keep 3 cycles.
