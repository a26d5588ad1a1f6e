# SAWRAM Sequencer Flow

## 1. Design

The mode sequencer (`rtl/sawram_seq.sv`, with its default WAIT_CYCLES of 8) is taken from RTL to a routed layout by the stock OpenROAD-flow-scripts flow in `$FLOW_HOME` on the ihp-sg13g2 platform. `python3 flow/seq_flow.py`, started from the project root, runs the flow on one core, checks the final layout and times it at the slow and fast corners. It prints three figures, or exits non-zero with no figure when a tool is missing, a step fails or a report cannot be read. The work goes to `$SIGNOFF_DIR/seq_flow` under signoff and to `build/seq_flow` otherwise, and the folder is emptied at every run.

Synthesis (Yosys with read_slang) gives 90 cells, 28 of them flip-flops, four of which form the rising-edge synchronisers of vdd_ok and ret_ack. The state is one-hot, and s1 and s3, like s2 and s4, always carry the same value, so each pair is driven by one register. Every falling-edge register is a `sg13g2_dfrbpq_1` with its own clock inverter. The routed block holds the cells listed in the following table, fill cells aside.

| Class                       | Cells | Area (um²) |
|-----------------------------|------:|-----------:|
| flip-flops                  | 28    | 1371.7     |
| logic gates                 | 53    | 502.6      |
| inverters                   | 6     | 32.7       |
| clock inverters             | 23    | 125.2      |
| clock buffers               | 6     | 52.6       |
| repair buffers, delay cells | 50    | 680.4      |
| total                       | 166   | 2765.2     |

## 2. Floorplan

The block is square and small, and its power grid keeps to Metal1 to Metal5, because the macro's own grid owns the top metals above it. The floorplan is given in the following table.

| Item              | Value                                                            |
|-------------------|------------------------------------------------------------------|
| die               | 80 x 80 um                                                       |
| core              | (10.08, 11.34) to (69.60, 68.04) um, 15 rows of 124 sites        |
| utilisation       | 82 % of the core                                                 |
| power ring        | Metal5 and Metal4, 2 um wide, 1 um apart, 2 um outside the core  |
| power straps      | Metal1 on the rows, Metal4 1 um wide every 20 um                 |
| power pins        | VDD and VSS on Metal4 and Metal5                                 |
| signal pins       | placed by the flow on Metal2 and Metal3                          |
| routing layers    | Metal2 to Metal5                                                 |
| routing tracks    | 0.48 um in x and 0.42 um in y on Metal1 to Metal5                |
| row fill          | sg13g2_fill_1 and sg13g2_fill_2                                  |
| metal fill        | none                                                             |

Decap cells are not used as row fill, because they break the kit's rule M1.b. Metal fill is left to the macro, whose density rules hold over the whole chip.

## 3. Constraints

The SDC is `flow/sawram_seq.sdc`, and every budget counts from the clk port. The sequencer's clock enters from the macro's CLK pin beside the clock gate of the control block, and there is no tree above it to balance into, so the SDC is read as written at every step. The constraints are listed in the following table.

| Object           | Constraint                                      | Value                        |
|------------------|-------------------------------------------------|------------------------------|
| clk              | period, both edges used                         | 10 ns                        |
| clk              | uncertainty, setup and hold                     | 0.2 ns and 0.05 ns           |
| every cell, net  | derate, early and late                          | 0.95 and 1.05                |
| every input      | driving cell                                    | sg13g2_buf_4                 |
| every output     | load                                            | 20 fF                        |
| ret              | input delay from the rising edge, max and min   | 5.0 ns and 0 ns              |
| vdd_ok, ret_ack  | input delay from the rising edge, max and min   | 5.0 ns and 0 ns              |
| every output     | output delay to the rising edge, max            | 2.0 ns                       |
| every output     | output delay to the falling edge, min           | -0.4 ns (held 0.4 ns)        |
| rst_n            | max delay, clock latency ignored                | 5.0 ns                       |
| rst_n            | hold and removal                                | not checked                  |

ret is sampled on the rising edge and may come from a register on either edge of clk, so half a period is left for the outside and no hold margin is assumed from it. vdd_ok and ret_ack come from the always-on island with no relation to clk and enter two-stage synchronisers. They take the bounds of ret, which give the first stage the same budget and keep the ports timed for check_setup. The outputs leave on the falling edge and must have settled through the gate drivers 2 ns before the next rising edge starts an access. wl_en and clamp are not synchronised in the control block, so they must reach it after the fall of CLK has passed its clock gate (CLK to GCLK rise is 277 ps at slow_cold in the SAWRAM periphery timing notes, section 2). Every output is therefore held 0.4 ns past the falling edge.

rst_n asserts at any time, through the registers' reset pins, which the timer does not follow. Its release is bounded to half a period, so every register sees it in the same phase of clk and only the two-stage synchroniser can catch it at an edge. Until the synchroniser lets go, the state and output registers have their reset values at D, and ret_sampled and the second stages of the vdd_ok and ret_ack synchronisers are not read before the third falling edge. A zero input delay gives the port a clock for check_setup, and the bound replaces its recovery check.

## 4. Flow settings

`flow/config.mk` sets the variables in the following table. The rest are the platform's.

| Variable                            | Value                                      |
|-------------------------------------|--------------------------------------------|
| SYNTH_HDL_FRONTEND                  | slang                                      |
| CORNERS                             | slow fast                                  |
| SLOW_LIB_FILES                      | kit Liberty, 1.08 V, 125 C                 |
| FAST_LIB_FILES                      | kit Liberty, 1.32 V, -40 C                 |
| TYP_LIB_FILES, LIB_FILES            | kit Liberty, 1.20 V, 25 C                  |
| HOLD_SLACK_MARGIN                   | 0.15 ns                                    |
| SETUP_SLACK_MARGIN                  | 0.1 ns                                     |
| PLACE_DENSITY                       | 0.6                                        |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE  | 8, 60 um                                   |
| MAKE_TRACKS                         | `flow/make_tracks.tcl`                     |
| FASTROUTE_TCL                       | `flow/fastroute.tcl`, layer adjustment 0.3 |
| PDN_TCL                             | `flow/pdn.tcl`                             |
| FILL_CELLS                          | sg13g2_fill_1 sg13g2_fill_2                |
| NUM_CORES                           | 1                                          |
| OR_SEED                             | 7                                          |

The Liberty files are the kit's (`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib`, revision 0.1.4), not the older copies in the platform. Each leaf of the clock tree drives at most 8 sinks, because the Liberty's fanout limit of 8 holds on clocks too.

## 5. Measurement

drc_violations is the sum of the following counts, each of which must be read from its report:

1. The detailed router's violations in the final route (`5_route_drc.rpt`). The count must equal the router's last "Number of violations" in its log.
2. Markers of the kit's KLayout DRC deck (`run_drc.py --no_density`) on `6_final.gds`. Density rules are left out, because they hold for the whole chip.
3. Antenna violations of `6_final.odb` (check_antennas).
4. Signal nets of two or more pins without a wire in `6_final.odb`.

The slacks come from one OpenROAD session for each corner, with that corner's kit Liberty alone. Each session reads `6_final.odb`, the flow's parasitics of the routed design (`6_final.spef`, extracted with the platform's nominal rules) with the capacitance scaled by 1.12 at the slow corner and 0.88 at the fast one (the spread that signoff gives these nominal rules), and then the project's SDC, with clocks propagated. A session fails if a driver with loads has no parasitics, if check_setup reports anything, or if a worst slack is not a finite number. setup_slack_ns and hold_slack_ns are the worst of the two corners, and they include the reset bound and the output hold. The parsing and the choice of the worst are tested by `tests/test_seq_flow.py` on short reports in tests/cases.

## 6. Results

The figures below are for the sequencer with its vdd_ok and ret_ack inputs, on the working tree over commit 592a5af. `python3 flow/seq_flow.py`, run from the project root into build/seq_flow, took 132 s of wall time and 140 s of CPU time (user and system, all tools), with NUM_CORES at 1 and the kit deck in one part. `signoff sim signoff/sawram.toml seq_flow -j 1 --out /tmp/seqrun2` then ran the script once more, at tt, and printed the same three figures from the same synthesised netlist, with the rows sequencer_route, sequencer_setup and sequencer_hold met.

| Figure          | Value     | Bar        |
|-----------------|-----------|------------|
| drc_violations  | 0         | at most 0  |
| setup_slack_ns  | 0.5288 ns | at least 0 |
| hold_slack_ns   | 0.1475 ns | at least 0 |

The worst slack and its path at each corner are given in the following table, from the run in build/seq_flow.

| Corner | Setup slack | Setup path              | Hold slack | Hold path                   |
|--------|------------:|-------------------------|-----------:|-----------------------------|
| slow   | 0.5288 ns   | register st to port st  | 0.4373 ns  | count[3] to state[8]        |
| fast   | 1.8607 ns   | register st to port st  | 0.1475 ns  | count[3] to state[8]        |

The count of each kind of violation is given in the following table.

| Check                          | Count |
|--------------------------------|------:|
| detailed router, final route   | 0     |
| kit DRC deck, density aside    | 0     |
| antenna violations             | 0     |
| unrouted nets                  | 0     |

Before the two inputs were added, commit 63a0fe8 gave drc_violations = 0, setup_slack_ns = 0.5415 and hold_slack_ns = 0.1454, with the worst setup path from register s2 to port s4 and the worst hold path from count[0] to count[3] at both corners.

## 7. Design failures

### 7.1 Core too small

A core of 40 x 40 um stopped global placement with GPL-0301 at a utilisation of 122 %. Flip-flops of about 49 um² each take two thirds of the cell area. The core is now 60 x 60 um.

### 7.2 Density rules on a block

The platform's minimal KLayout deck, with its density rules on, gave 13 markers on the first layout, one for each global density or coverage rule from Activ to TopMetal2 over the whole die, although metal fill had been added. These rules hold for a chip. The kit's full deck is run with density off, and metal fill is no longer added to the block.

### 7.3 Clock-tree dummy load

The clock tree builder adds a load cell (clkload0) whose output drives no net, and report_parasitic_annotation lists it as unannotated. The timing session now counts only drivers that have loads.

### 7.4 Reset port without a clock

check_setup reported rst_n as an input without an input delay, since the max delay alone gives it none. A zero input delay was added, and the bound and the dropped hold check still govern the port.

### 7.5 Output hold against setup

The output hold after the falling edge is repaired with delay cells, which also lengthen the outputs' setup paths. Runs of the script with only HOLD_SLACK_MARGIN changed gave the slacks in the following table.

| HOLD_SLACK_MARGIN | Setup slack | Hold slack |
|-------------------|------------:|-----------:|
| 0.1 ns            | 1.2343 ns   | 0.0954 ns  |
| 0.15 ns           | 0.5415 ns   | 0.1454 ns  |
| 0.2 ns            | 0.5360 ns   | 0.1959 ns  |

At 0.1 ns the worst output path held one delay cell (`sg13g2_dlygate4sd3_1`, 0.62 ns at the slow corner), and at 0.15 ns it holds two. A margin of 0.15 ns is used.
