# SAWRAM Standby of the Whole Macro

## 1. Bench

Standby power is the power that every supply delivers into the whole macro, periphery and island included, with CE low and the clock stopped: in idle with VDD on, and in retention with VDD off. The standby bench (bench/standby.sp, written by sawram/patterns.py, read back by sawram/standby.py) measures it on the whole macro at tt, slow_cold and fast_hot, each at 85 C, in one run a corner. The array, switches and CTRL driver are simulated from their extracted netlists and the periphery from its schematics, as in the other whole-macro benches. The sequencer is co-simulated as RTL and draws nothing, so its own leakage comes from the kit-cell bench of doc/notes-seq-leakage.md.

The run follows the power controller's order of events, with the clock stopped wherever the order allows. Its spans are listed below (bench/standby.json gives the times).

| span | clock | VDD | from (us) | to (us) |
|------|-------|-----|-----------|---------|
| reset, start-up and 16 writes of the checkerboard | running | on | 0 | 0.31 |
| settling, then the idle window | stopped | on | 0.31 | 10.31 |
| clocked idle window, 10 cycles | running | on | 10.33 | 10.43 |
| entry, VDD_OK low | running | on | 10.43 | 10.59 |
| the domain's reset, VDD falling | stopped | 1.2 to 0 V in 10 us | 10.61 | 20.61 |
| settling, then the retention window | stopped | off | 20.61 | 32.61 |
| VDD rising | stopped | 0 to 1.2 V in 10 us | 32.61 | 42.61 |
| reset released, clocked retention window of 10 cycles, VDD_OK high | running | on | 42.81 | 42.99 |
| wake and 16 reads | running | on | 43.09 | 43.31 |

Each window is 2 us long with the clock stopped, or 10 clock periods with it running, and is taken as settled only when its two halves agree within 1 %. Otherwise the read-back stops with an error, so an unsettled window can never give a figure. For each supply the average of v times i is taken over each half by the trapezoid rule, signed as delivered into the macro. A supply counts toward a window's total only while it delivers. The input and clock buffers of the bench are on a supply of their own and are not counted.

The same run reads every word back, times the first read after wake, and takes the moves of VDDV, VSSV and V_FB from just before VDD falls until VDD_OK rises, and the highest wordline while VDD falls, is off and rises, as the retention bench does for its 100 ns ramps.

The whole macro's standby ratio adds the sequencer's stopped-clock leakage (bench seq_leak, same corner and temperature) to the bench's idle power. With VDD off the sequencer draws nothing. The goals standby_ratio_tt, standby_ratio_slow_cold and standby_ratio_fast_hot hold this ratio to at most 3 %.

## 2. Results

The figures below come from `signoff sim signoff/sawram.toml standby --corner C --at temp=85` on commit bc18b65, one run a corner, and from the sequencer's bench of commit c25d4ba. Power is in nW, and a negative figure is a supply that sinks.

| window | supply | tt | slow_cold | fast_hot |
|--------|--------|----|-----------|----------|
| idle, clock stopped | VDD | 322.6 | 28.97 | 2466.9 |
| | VDDA | 28.63 | 3.101 | 355.5 |
| | VDDAO | 7.703 | 0.678 | 62.72 |
| | VDDL | -0.458 | -0.050 | -4.158 |
| | VSSH | 0.133 | 0.013 | 0.603 |
| | total | 359.1 | 32.76 | 2885.7 |
| retention, VDD off | VDDA | 1.233 | 0.780 | 2.155 |
| | VDDAO (island) | 0.979 | 0.305 | 4.785 |
| | VDDL | 1.305 | -0.189 | 14.66 |
| | VSSH | 0.757 | -0.048 | 0.579 |
| | total | 4.273 | 1.085 | 22.18 |
| sequencer, clock stopped | VDD | 291.5 | 29.46 | 2080.5 |
| ratio without the sequencer | | 1.19 % | 3.31 % | 0.77 % |
| ratio of the whole macro | | 0.66 % | 1.74 % | 0.45 % |

At slow_cold the ratio without the sequencer is above 3 %, because the domain's idle leakage falls at ss more than the array's retention leakage does (doc/leakage.rst). Every word read back with 0 errors at each corner, and the first read after wake settled 51.5 to 52.9 ns after the rising edge of CLK that sampled RET low. The slow ramps moved VDDV by at most 3.72 mV, VSSV by 1.83 mV and V_FB by 0.74 mV, all at slow_cold, and no wordline rose above 0.005 mV.

## 3. Cost

The three runs took 1181, 1249 and 1099 s of CPU time at tt, slow_cold and fast_hot (ngspice's own rusage, one thread each), 58.8 core-minutes together. At tt, half of the 8841 time points fall in the reset's release, wake and reads, a quarter in the start-up and writes, 15 % in the clocked idle window and entry, and a tenth in the 42 us of quiet spans. The time step is held to 2 ns only where the macro writes, reads or changes mode, and to 50 ns elsewhere.

## 4. Design Failures

### 4.1 The retention window did not settle after 300 ns

The first run at tt opened the retention window 300 ns after VDD reached 0 V, and its halves differed by 12.6 %. The island's VDDAO and VSSH figures were still falling, from 1.42 to 1.08 nW and from 1.64 to 0.99 nW over the window, as the dead domain's floating nodes discharged. The window now opens 10 us after VDD reaches 0 V.

### 4.2 Clocked windows straight after the writes and the entry

The first clocked idle window followed the last write, and the first clocked retention window followed PS2 and PS4 closing. Their halves differed by 1.87 % and about 5 % at tt, because the array's idle leakage and the retention rails were still settling. The clocked idle window now follows the stopped one, and the clocked retention window follows VDD's return, after 20 us of retention.

### 4.3 The idle window at slow_cold

With 1 us of settling, the idle window at slow_cold differed by 4.71 % between its halves. VDDA fell from 5.10 to 4.26 nW and VDD from 30.3 to 29.5 nW across it, with time constants of about 1.5 us and 0.8 us. The idle window now opens 8 us after the clock stops.
