# SAWRAM macro design notes

Each note below is a failure met while building the array, the switches, the CTRL driver and the whole-macro benches, with its cause and its fix. The runs named are `signoff sim` runs of the bench given, at the corner given.

## 1. Whole-macro operating point took minutes

The first access run at tt spent 270 s of 338 s in the operating point: about 14,000 equations went through dynamic gmin stepping, with every cell held by .ic. The whole-macro benches now start from initial conditions (`uic`), with every cell set by bench/macro_ic.inc. A 40 ns piece of the access deck then took 64 s.

## 2. reltol of 1e-4 doubled the transient

With reltol = 1e-4 the same 40 ns took 64 s and 714 timepoints; with the default reltol it took 38 s and 382 timepoints. The configuration now keeps method=gear and the default reltol. A run that stops with 'timestep too small' fails in signoff, so this choice is checked by every corner of rw and retention.

## 3. Hold sweep landed on a saddle at slow_cold

At slow_cold (-20 C) 25 of 40 samples of `hold` gave a QSNM between -400 mV and -250 mV. The operating point at the start of each DC sweep failed gmin stepping and source stepping reached a state that flipped at the first step. ngspice's default gmin of 1e-12 S passes more current than the cell's own subthreshold devices at -20 C. `hold` and `leakage` now set gmin to 1e-14 S, and sample 8 then gives 75 mV where it gave -398 mV.

## 4. Thin-oxide PS1 and PS3 dominated retention leakage

The first `leakage` run at fs_hot, 85 C, with thin-oxide switches (PS3 8 um by 0.2 um) found 12.6 nA through PS3 and 1.1 nA through PS1 in retention, against about 5 nA for the whole array, for a ratio near 28 %. A 0.2 um thin-oxide nMOS leaks 1.2 nA/um at this corner, three times a 0.13 um one, because of the kit's halo implants. PS1, PS3 and the CTRL pull-down are now thick oxide (sg13_hv), which leak about 3 pA/um, and the ratio fell to 11.7 %.

## 5. Leakage windows disagreed

With retention windows at 3 to 4 us and 4 to 5 us, the VDDL current differed by 6 % between the windows, so the known-answer check refused the ratio. The stack node of each high-output inverter charges to V_FB through the feedback pMOS on a few pA, with a time constant of several microseconds. The retention windows now lie at 20 to 25 us and 25 to 30 us, where the two agree within 1 %.

## 6. DC measures lost across plots

In `hold` each DC sweep makes a new plot, so the four flip points measured in dc1 to dc4 were not visible to the final `let`. The deck now names each measure with its plot (dc1.flip_a1 and so on).

## 7. Parameters are not visible in a control block

`meas ... when v(st)={vdd/2}` and `let ... {vdd}` fail inside .control. The block benches compare against a half-supply divider node or a difference vector, and `leakage` measures the rails it divides by.

## 8. Hold margin at fs, -20 C and 1.32 V

With the cell at 0.28 V, `hold` at fs_hot with vdd = 1.32 and temp = -20 gave a mean of 48.5 mV and a sigma of 7.7 mV, so mean minus 4 sigma was 17.8 mV. A high VDDH only back-biases the load and feedback pMOS in retention, and the slow pMOS of fs then loses against the nMOS. VDDL was raised to 0.65 V (cell 0.30 V), which gives 60.9 mV and 7.7 mV, and 29.9 mV. This crossing and two others are rows of signoff/sawram.toml.

## 9. A longer lower driver leaked more

Lengthening the lower driver to 0.3 um and 0.5 um in the rails sweep raised the leakage ratio at fs_hot and lowered the QSNM, because the kit's threshold is highest at minimum length. The lower driver stays at 0.13 um and is made narrower instead (doc/rails.rst).

## 10. rw stopped at its time limit in the sign-off run

In the first whole `signoff run`, twelve runs shared eight cores, so each rw run had about 0.7 of a core and reached only 66 CPU minutes in its 90-minute limit. rw was given 115 minutes and signoff ten slots, one for each whole-macro run. Since the options of note 14, rw takes under 30 CPU minutes and signoff has one slot a core, so that each run's wall time is its CPU time. A run of 12 idle cycles took 671 time steps without the sequencer's bridges and 1,271 with them, so the co-simulation itself costs about 25 time steps a cycle; a digital clock source in place of the clock's adc_bridge did not change that.

## 11. The planted fault crashed the hold measure

With VSSV and VFB swapped in dminv, some DC sweeps never crossed, so their measures failed and 4 of 40 hold runs gave no value, which signoff does not count as a catch. The hold bench now takes the flip point from the share of sweep points on each side of the flip, which gives -0.4 V where the cell never holds the forced state and +0.4 V where it never flips.

## 12. Hold sweeps fell back to a transient operating point

In the sign-off run, 3 of 320 hold runs reached an operating point only through ngspice's transient fallback, after gmin and source stepping had failed. Sample 9 at fs_hot (`signoff sim signoff/sawram.toml hold --corner fs_hot`, rerun alone in ngspice) showed that the failure was not at the start of a sweep but at -73 mV of noise in the second sweep, well before the flip at -195 mV: with 50 iterations the Newton solve of one 1 mV step gave up. The deck now raises itl1 and itl2 to 500 and sets nodes for the rails, the switch gates and the CTRL driver. The same sample then needs one gmin stepping at the start and no fallback, with the same QSNM of 78.5 mV, and none of the 120 runs at sf_hot used the fallback.

## 13. Leakage ratio counted the bitlines in one mode only

The leakage bench counted the clamps' current into the bitlines in retention, but the precharge devices' current into the bitlines in idle went to periphery. At slow corners the precharged bitline feeds the cells that hold 0 through their pass gates, more than VDDV feeds them, so idle was understated. The bench now probes the array's 32 bitline ports in both modes and counts them at the supply that feeds them. The ratio at slow_cold fell from 27.5 % to 15.7 % and at fs_hot from 14.4 % to 3.0 % with no device changed (doc/leakage.rst).

## 14. rw stopped on a time step too small at sf_hot

With the tile, switches and CTRL driver extracted and xtrtol=7 in the rw deck, rw at sf_hot stopped at 971.6 ns with 'Timestep too small' at node vddl, where the schematic had passed with the same options. A 1 pF capacitor on each retention rail and Sparse 1.3 in place of KLU stopped at the same instant, so the step sequence and not the rail or the solver was at fault. The rw deck then used xtrtol=3, which passed with 0 errors in 2139 s against 3058 s for the tight default (doc/ci-options.rst, section 3). A later rerun with xtrtol=7 stopped at 971.614 ns again, on a step of 6.25e-22 s after 1,313 iterations at the last time point, while V_FB rang by about 8 mV around 0 V at each read; the Newton iteration stopped converging, not the truncation error. rw and retention then ran with xtrtol=7, reltol=2e-3 and a 2 ns step limit, which passed rw at sf_hot with 0 errors in 1421 s of CPU time (section 4 of doc/ci-options.rst). The cause was found later in a sense-amplifier latch, not in VDDL, and time points through every read's sense window mend it (doc/ci-options.rst, section 9). A random-data retention run at sf_hot still stopped under reltol 2e-3 at wake, so the long decks now keep the default relative tolerance, chosen on the robustness set (doc/ci-options.rst, section 10).
