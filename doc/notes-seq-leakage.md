# SAWRAM Sequencer Power in Transistors

## 1. Design

The mode sequencer (rtl/sawram_seq.sv) is co-simulated as RTL through d_cosim in the whole-macro benches, so there it draws no power from VDD. Its own power is measured here on the gate-level netlist of the stock flow (the routed 6_final.v of `python3 flow/seq_flow.py`), simulated in transistors with the kit's cell SPICE at each corner.

design/gen_seqgates.py converts that netlist into the subcircuit seqgates (design/seqgates.sp), with the sequencer's ports in the order of the RTL and then VDD and VSS. Each instance takes its pin order from the kit's own subcircuit line. The converter fails on any cell that the kit does not have, on an open input, on a net that is not declared or not driven, and on any line that it cannot read. Fill cells hold no device in the kit's SPICE and are left out, but the flow's netlist places none. The committed netlist must be regenerated whenever the RTL or the flow changes (`make seqgates`). No wiring parasitics are included.

The netlist contains the 166 cells listed in the following table.

| cells                                        | count |
|----------------------------------------------|------:|
| sg13g2_dfrbpq_1 flip-flops                   | 28    |
| sg13g2_dlygate4sd3_1 hold-repair delay cells | 35    |
| sg13g2_inv_1, most of them clock inverters   | 29    |
| sg13g2_buf_1 and sg13g2_buf_2                | 21    |
| logic gates and one tie cell                 | 53    |

## 2. Testbench

The testbench is bench/seq/seq_leak.sp. The sequencer is fed from its own source VSEQ at the corner's VDD, and every input is driven by a kit buffer on a separate supply VDRV. Each output is loaded with an sg13g2_buf_1 on VDRV, as in the co-simulated wrapper design/seqio.sp. VSEQ therefore carries the sequencer's own power alone, while the charge of its clk input pin comes from VDRV.

The reset is released at 22 ns with ret low, vdd_ok high and ret_ack low, so the sequencer runs through the wake steps and stays in ACTIVE (ready, wl_en, s1 and s3 high, clamp, s2, s4 and st low). The clock runs at 100 MHz with 100 ps edges for 70 periods and is then held low. The two measurement windows are given in the following table.

| window  | clock             | time           | figure       |
|---------|-------------------|----------------|--------------|
| running | 100 MHz           | 299 to 699 ns  | `running_uw` |
| stopped | low from 700 ns   | 2.9 to 4.9 us  | `stopped_nw` |

Each figure is the average power from VSEQ over its window. The running window holds exactly 40 clock periods, and the stopped window starts 2.2 us after the last falling edge. The testbench prints a figure only if both halves of its window agree within 1 %, every output has its ACTIVE value at the end of each half, and the clock is low at the end. Otherwise it prints the figure as `failed`.

## 3. Results

The figures of the stretch rows seq_stopped_CORNER and seq_running_CORNER are listed below, all at 85 C. Each comes from `signoff sim signoff/sawram.toml seq_leak --corner C --at temp=85 --out /tmp/hseq/r2_C` on commit c25d4ba. The time per run is the total elapsed time of ngspice's `rusage all` on one thread, which equals its CPU time here (one run under `time` read 285.8 s real and 285.9 s user).

| corner    | process | VDD (V) | running (uW) | stopped (nW) | run time (s) |
|-----------|---------|--------:|-------------:|-------------:|-------------:|
| tt        | tt      | 1.20    | 105.76       | 291.46       | 257          |
| slow_cold | ss      | 1.08    | 82.27        | 29.46        | 251          |
| fast_hot  | ff      | 1.32    | 136.47       | 2080.5       | 256          |

The kit's typical Liberty (1.2 V, 25 C) gives a cross-check at tt. Its cell_leakage_power summed over the 166 cells is 39.0 nW, against 37.26 nW from the same testbench at tt and 25 C (`--at temp=25`, same commit). Its sg13g2_dfrbpq_1 takes 0.022 pJ (D and Q low) to 0.032 pJ (D and Q high) per clock period with the data held, which gives 60 to 90 uW at 100 MHz for the 28 flip-flops alone, before the clock inverters and buffers. The testbench reads 104.83 uW at tt and 25 C.

At tt and 85 C the sequencer with its clock stopped draws about 115 times the array's retention power of 2.54 nW. It sits on VDD and is off while VDD is off in retention, but with VDD kept on it adds about 291 nW to the 285 nW measured for the macro in retention with VDD on. Its running power would add about a third to the 0.308 mW of alternating read and write at tt, which still meets the specification's 0.6 mW.

## 4. Design Failures

### 4.1 Slow settling of the stopped leakage

The first stopped window ran from 1.0 to 1.7 us, 200 ns after the last falling clock edge. At slow_cold its halves read 30.08 and 29.82 nW, 0.84 % apart, which passed the 1 % check while the power was still falling. A 5 us run at slow_cold read 30.15 nW over the first 200 ns after the stop and 29.43 nW 4 us later. The stopped window was moved to 3 to 5 us, where its halves at slow_cold agree within 0.13 %. It was later moved with the clock's stop to 2.9 to 4.9 us, the same 2.2 us after the last edge (doc/ci-options.rst, section 11).

### 4.2 Comparison read as a redirect

In the first run at tt, `let state_ok = (ready_v > high)` made ngspice write a file named `high)`, because `>` in a `let` line is an output redirection. The state check then found no vector and both figures were printed as `failed`. The testbench now compares with `gt` and `lt`.

### 4.3 gmin

A run at tt of the first testbench without `.option gmin=1e-15` gave exactly the same figures (106.99 uW and 290.41 nW), as expected since the kit's PSP model keeps its own fixed GMIN. The testbench leaves gmin at its default.

### 4.4 Tolerance of the running figure

The running figure depends on the simulator's tolerances by a few percent, more than the agreement of its two halves shows. At tt and 85 C, a run of the running window alone on the same netlist read 105.56 uW with a largest time step of 0.2 ns and 102.26 uW with reltol=1e-4 (and the testbench's 10 ns), against 105.76 uW in the table, which uses the default reltol of 1e-3. An earlier version of the testbench with a 1 ns largest step read 106.99 uW. The running figures above may therefore be up to about 3 % high. The testbench keeps the default reltol, because reltol=1e-4 took 478 s for the running window alone, against 257 s for the whole run. The stopped figures were not rerun at the tighter tolerance.
