==========================================
SAWRAM design review: findings and coverage
==========================================

1. Findings of the plan review
==============================

The plan was reviewed before design work by reviewers who had no part in it.
The table below gives each failing case they showed, its severity, the fix now
in the design, and the test or run that covers it. A fix or a covering run that
is not built yet says so, and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A read of 0x5555 right after a write of 0xAAAA: the write enable rose
       while the input flops still held the old write and data, so the write
       drivers pulled every bitline and the read word flipped.
     - Blocks function
     - Inputs pass through kit latches (``ioreg``) that are closed by HOLD
       from the clock edge until the wordline and write enable have fallen;
       WLEN and WEN rise after the latched inputs settle.
     - ``rw`` at every corner (write then read of opposite data, writes that
       change every bit, reads of opposite data); WLEN and WEN margin in
       ``blk_control`` at fast_hot and slow_cold.
   * - R2
     - The last write issued on the edge where ret is taken was cut to a
       runt wordline at slow_cold, because ready and wl_en fell one bridge
       delay after that edge.
     - Blocks function
     - Every sequencer output changes on the falling edge. Entry first lowers
       only ready, which the kit's latch-based clock gate applies from the
       next edge; wl_en falls one step later.
     - ``retention`` at every corner (that write is read back first after
       wake); ``blk_seq`` (ret on the edge of an access); ``seq_tb`` cases
       write_on_ret_edge and read_on_ret_edge (the access on the ret edge
       is taken and read back first after wake).
   * - R3
     - At slow_cold the CTRL pMOS and a pMOS PS2 sit in weak inversion, so
       V_FB and VDDV take microseconds to settle, and PS1/PS3 opened with the
       cells still in normal-inverter mode.
     - Blocks function
     - An nMOS boost beside the CTRL pMOS, and PS2 as a transmission gate;
       a counted wait of 8 cycles, more than twice the slow_cold settling of
       32.5 ns (``blk_ctrldrv``); the 1 us hold window starts 100 ns after
       PS2/PS4 close. At slow_cold VDDV settles in 5.5 ns and VSSV in 4.6 ns
       (``blk_pswitch``).
     - ``blk_ctrldrv`` and ``blk_pswitch`` at slow_cold with the whole array
       as load; ``retention`` prints vfb_err_mv when PS1 opens and the rail
       errors when the hold window opens.
   * - R4
     - The switch gate drivers hung on VDDA, and their off-leakage alone
       pushed the leakage ratio above 14 %.
     - Breaks a limit
     - ``pswitch`` and ``ctrldrv`` have a VDD port, and every gate driver sits
       on it; VDDA feeds only PS1 and the n-wells.
     - ``leakage`` probes PS1 and the n-wells apart and prints VDD's
       current as periphery leakage.
   * - R5
     - The floor check of an opened supply reads zero for any deck; PS2 and
       PS4 off-leakage was counted as idle power; VDD currents into the
       retention rails were not counted.
     - A row can pass on the wrong quantity
     - Idle leaves out PS2 and PS4; each switch is printed in both modes;
       periphery leakage is printed apart; a 100 Mohm replica load must read
       within 3 % and the two averaging windows must agree within 1 %, or
       ratio_pct is printed as failed.
     - ``leakage`` at every corner at 85 C; the model bench at tt, which
       compares the model's retention leakage, built from one-tile, switch
       and CTRL driver runs, with the whole array in transistors
       (model_leakage).
   * - R6
     - A floating bitline drifts low in a long retention and faces the high
       node through a pass gate with almost no margin; a hold bench without
       pass gates cannot see it.
     - Overstated margin
     - Bitlines are clamped to VSSH in retention with precharge off; the
       hold bench wires the whole cell with its pass gates, WL held low by a
       kit inverter and both bitlines on the real clamp.
     - ``hold`` rows at every corner.
   * - R7
     - The leakage ratio of the article's sizes is near 11 % at fs_hot.
     - Breaks a limit (risk)
     - The rails sweep records the fs_hot ratio beside the QSNM; the lower
       driver is half the upper width; PS1, PS3 and the CTRL pull-down are
       thick oxide.
     - ``make rails`` (recorded in doc/rails.rst); ``leakage`` at every
       corner. In the sign-off run named in the README (extracted switches
       and CTRL driver) fs_hot gives 3.0 %, and the row stands in
       ``signoff/pending`` for slow_cold, at 16.0 %.
   * - R8
     - One whole run of rw, 96 cycles of about 4100 PSP instances, takes 20 to
       40 minutes a corner, past the 30-minute aim.
     - Breaks the CI aim
     - One whole-macro cycle was timed first and the benches' minutes are
       set from it; only measured nets are saved; QSNM is a DC sweep;
       planted faults aim at short rows.
     - The timed CI run recorded in the README.
   * - R9
     - rst_n falling during retention forced the access mode at once, so PS1
       and PS2 could conduct together for a driver delay.
     - Cross-conduction
     - Reset opens all four switches and sets V_FB to VDDL; the wake
       sequence runs when rst_n rises.
     - ``blk_pswitch`` (reset during retention, peak current back into
       VDDL); ``blk_seq``; ``seq_tb`` cases reset_STATE in every state, with
       the bbm check (PS1/PS3 and PS2/PS4 never on together, an all-off
       step between the pairs) and the reset check on every sample, and the
       reset test (unknown outputs after reset, sequencer_reset).

2. Cases of the second review
=============================

A second reading of the plan and the specification gave four more cases. Each
was run on the shortest bench that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - Case
     - Failing case
     - Outcome
     - Covered by
   * - 1
     - Input latches that reopen on the falling clock while the wordline and
       write driver are still on let the next address and data into a write.
     - Fixed. HOLD keeps the latches closed until WLEN and WEN have fallen,
       and the whole-macro benches change A, D and WE 1 ns after the rising
       edge.
     - ``blk_control`` (HOLD falls after WLEN and WEN at every corner run);
       ``rw``.
   * - 2
     - In retention a high VDDH only back-biases the pMOS, so ss at -20 C and
       fs at 1.32 V is the worst case for V_FB settling and hold margin.
     - Held for the hold margin at fs, -20 C, 1.32 V, and fixed (section 4).
       V_FB settling is faster at 1.32 V, because the nMOS boost gains gate
       drive.
     - Rows hold_mean_ss_cold_high, hold_mean_fs_cold_high and
       hold_mean_fs_hot_high with their goals in signoff/sawram.toml;
       ``blk_ctrldrv`` at slow_cold and fs_hot with vdd = 1.32.
   * - 3
     - Reading and writing are never checked with mismatch, and the leakage
       lever weakens the read pull-down.
     - Read and write margins and the sense amplifier's offset are now rows
       with 40 samples (section 3, D4), and rw ran once through the whole
       macro with 40 fixed-seed samples at tt.
     - Margin rows of signoff/sawram.toml; ``make rw-mismatch``, recorded
       in doc/rw-mismatch.rst.
   * - 4
     - The first read after wake can pass on the word the output latch
       already holds.
     - Fixed. SAE never fires on a write, the retention bench reads a word
       that holds the complement just before the last write, and every Q bit
       must toggle on the first read after wake or it counts as errors.
     - ``retention``.

3. Findings of the review of the first landing
==============================================

The first landing and the plan of the remaining work were read once more. The
table below gives the findings of the landing (D1 to D7) and of the plan (P1 to
P5), with the fix and the test or run that covers each. Runs named with a date
are ``signoff sim`` runs of 2026-12-23; the sign-off run is the one named in the
README.

.. list-table::
   :header-rows: 1
   :widths: 4 28 10 29 29

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The sign-off run cost 550 to 680 core-minutes, 93 % in the rw and
       retention runs, because ngspice cuts trtol to 1 with XSPICE devices
       and Sparse 1.3 runs although KLU is built in.
     - Breaks CI on small machines
     - KLU for every bench; xtrtol=7, reltol=2e-3 and a 2 ns step limit in
       the rw and retention decks, xtrtol=7 in the power deck; access keeps
       trtol 1.
     - Runs both ways on rw, retention, access, power, leakage and hold
       (doc/ci-options.rst); CI cost by bench in the README.
   * - D2
     - The bitlines were counted in retention through the clamps but left out
       of idle, where a precharged bitline is the largest leakage path of a
       cell at slow corners.
     - A row can pass on the wrong quantity
     - Probes at the array's 32 bitline ports, counted at VDD in idle and at
       VSSH in retention, with their own known answer (a replica column with
       1 Gohm to VSS); idle leakage per cell printed.
     - ``leakage`` at every corner; figures before and after in
       doc/leakage.rst.
   * - D3
     - At slow_cold the retention floor is the gate-edge leakage of the pMOS
       junctions into n-wells at VDDA; the rails sweep stopped at VSSH
       0.45 V.
     - Breaks a limit
     - Rails sweep extended to VSSH 0.70 V at a 0.30 V cell; no point meets
       10 % at ss, fs and sf together, so the rails are kept.
     - Attempt 4 in doc/leakage.rst; leakage_ratio in ``signoff/pending``
       with its best figure.
   * - D4
     - Read and write margins were unproven under mismatch.
     - Overstated margin
     - Short benches read_margin, write_margin and sa_offset with 40 samples
       at the worst corner of each (fs_hot, sf_hot, slow_cold).
     - Rows read_mean_fs_hot, write_mean_sf_hot, sa_offset_sigma_slow_cold
       and sa_split_slow_cold with their goals.
   * - D5
     - The README's results were from a run before the fixes.
     - Records
     - README results and CI cost taken from the final sign-off run, each
       figure marked schematic or extracted.
     - The README's results section.
   * - D6
     - Only the hold crossings were recorded; the leakage ratio at ff,
       1.08 V, 85 C and the block benches at the crossings were not.
     - Unchecked corner
     - Every block bench and margin bench run once at four crossings; leakage
       at ff, 1.08 V, 85 C gave 4.77 % on the extracted blocks.
     - doc/crossings.rst; ``signoff sim signoff/sawram.toml leakage
       --corner fast_hot --at vdd=1.08``.
   * - D7
     - Three of 320 hold runs reached their operating point only through the
       transient fallback, after a sweep point near the flip failed.
     - Unproven start state
     - Iteration limits of 500 and node sets on the rails and controls; the
       failing sample then converged with no fallback and the same QSNM.
     - ``hold`` at every corner; none of 120 runs at sf_hot used the
       fallback (doc/ci-options.rst).
   * - P1
     - Counting the precharge bitline current in idle but only the clamps in
       retention lowers the ratio with no device changed.
     - A row can pass on the wrong quantity
     - The bitlines join the boundary in both modes at the array's ports.
     - As D2.
   * - P2
     - A circuit fault that moves a model figure moves the compared run too.
     - A planted fault cannot be caught
     - A binding row on a figure that the model computes from block
       parameters alone.
     - Row model_ratio_tt (the model's retention-over-idle ratio at tt, at
       most 10 %), met at 1.36 %; the planted fault precharge_clamp_vss
       (clamp sources tied to VSS) moves it to 14.6 % at tt while
       leak_err_pct stays at 0.72 % (doc/notes-model.md).
   * - P3
     - Higher retention rails starve PS4, the clamps and the CTRL pMOS of gate
       drive.
     - Blocks function
     - No higher rails were chosen (D3). At the kept rails the switches and
       the CTRL driver settle in 14.8 ns and 42.9 ns at slow_cold with the
       whole array on the extracted tile.
     - ``blk_pswitch`` and ``blk_ctrldrv`` at slow_cold; rows switch_drop and
       vfb_settle of the analog configurations.
   * - P4
     - The whole macro under 40-sample mismatch was dropped, and the sense
       amplifier was judged by mean - 4 sigma.
     - A requirement unbuilt
     - Margin rows against the budgets' own bars (5 sigma + 25 mV for the
       split); rw with 40 samples at tt as a recorded make target.
     - D4 rows; ``make rw-mismatch``, recorded in doc/rw-mismatch.rst.
   * - P5
     - 300 core-minutes on 2 cores is 150 minutes, over CI's limit.
     - Breaks CI on small machines
     - Options proven both ways; the README names the smallest core count on
       which the run fits.
     - As D1. The sign-off run named in the README took 325.7 core-minutes,
       over the budget of 300 (ci-budget in ``signoff/pending``); it fits
       CI's 120 minutes on 4 cores and not on 3 or 2.

4. Crossing runs of the second case
===================================

The crossing runs were made with ``signoff sim`` on the benches named, with 40
mismatch samples for ``hold``, before and after the fix. The results are listed
below.

.. list-table::
   :header-rows: 1

   * - Run
     - Cell at 0.28 V
     - Cell at 0.30 V
   * - ``blk_ctrldrv``, slow_cold, vdd 1.08 V: V_FB within 10 mV
     - 32.5 ns
     - not rerun
   * - ``blk_ctrldrv``, slow_cold, vdd 1.32 V
     - 14.9 ns
     - not rerun
   * - ``blk_ctrldrv``, fs_hot, vdd 1.32 V
     - 3.6 ns
     - not rerun
   * - ``hold``, ss, -20 C, 1.32 V: mean - 4 sigma
     - 28.1 mV
     - 59.7 mV
   * - ``hold``, fs, 85 C, 1.32 V: mean - 4 sigma
     - 30.0 mV
     - 38.2 mV
   * - ``hold``, fs, -20 C, 1.32 V: mean - 4 sigma
     - 17.8 mV (fails)
     - 26.7 mV

The fix raised VDDL from 0.63 V to 0.65 V, with VSSH at 0.35 V
(doc/notes-macro.md, note 8). The figures for the 0.30 V cell are from the
sign-off run named in the README, with PS2 as a transmission gate.

5. Findings on retention with the domain off
============================================

The macro was measured with its clock stopped and CE low, and the plan to let
VDD fall in retention behind an always-on island was reviewed. The findings
are listed below with the test or run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 28 10 29 29

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Every gate driver of PS1 to PS4, the CTRL input and the clamp drivers
       sit on VDD, so VDD must stay up through retention, and the periphery
       leaks 282 of the macro's 285 nW at tt, 85 C.
     - The macro's headline lost
     - The always-on island on VDDAO with VDD_OK and RET_ACK
       (doc/notes-island.md); the switch drivers, the CTRL input, the clamp,
       hold-off and precharge gate drivers and the precharge wells moved onto
       it.
     - The retention bench takes VDD to 0 V inside its hold at every corner
       (rows retention, wake, vdd_off_vddv, vdd_off_vssv, vdd_off_vfb,
       vdd_off_wordline).
   * - T2
     - A domain reset opens all four switches and loses every bit.
     - Blocks function
     - The sequencer reads RET_ACK leaving reset and comes up in retention;
       the island holds the switches while VDD_OK is low.
     - bench/seq cases domain_reset_* in every state and power_up_ack_high;
       the retention bench asserts the domain's reset while VDD is off.
   * - T3
     - The leakage ratio at slow_cold is out of reach after four attempts.
     - Breaks a limit
     - None; the locked limits carry the attempts as out of reach.
     - Row leakage_ratio in ``signoff/pending`` with its best figure,
       16.0 % (doc/leakage.rst).
   * - T4
     - The architecture's block table gave control and ioreg fewer ports than
       the built blocks.
     - Records
     - The table now gives WLON, CLAMP and HOLD and the latches closed by HOLD.
     - The row architecture-ports left ``signoff/pending``.
   * - T5
     - Drivers and an always-on sequencer would leak more than the array.
     - The macro's headline lost
     - Only isolation gates, one state bit and the drivers on the island, as
       thick-oxide transistor-level gates; the sequencer stays on VDD.
     - Goals island_share_tt and island_share_fast_hot (island bench against
       the leakage bench, at most half), printed at every corner; the dead
       rail's goals deadrail_share_* at every corner.
   * - T6
     - The island cannot see VDD, so a wake request with VDD off reaches the
       dead periphery.
     - Blocks function
     - VDD_OK forces the retention values while VDD is not released; the
       sequencer waits in retention for VDD_OK.
     - bench/seq cases wake_waits, wake_withdrawn and power_up_ack_low; the
       retention bench raises VDD_OK before RET falls.
   * - T7
     - An island bench alone cannot fail when VDD ramps.
     - A check that cannot fail
     - The whole-macro retention bench ramps VDD; the planted fault is aimed
       at a pswitch row with VDD ramped.
     - Rows vdd_off_* of the retention bench; fault ps1_driver_on_vdd caught
       by row vdd_off_vddv of signoff/pswitch.toml.
   * - T8
     - New whole-macro runs on a sign-off already at its budget.
     - Breaks CI
     - The 100 ns ramps ride inside the retention bench's existing hold, so
       they add no simulated time. The slow ramps, both standby windows and
       the read-back share one run a corner (bench standby) at tt, slow_cold
       and fast_hot, 85 C, with the clock stopped in the quiet spans, and its
       cost was measured before it went into CI (doc/notes-standby.md).
     - ``ci-budget`` in ``signoff/pending``; README, CI time, by bench.
   * - T9
     - Standby and break-even leave out the clock and VDD's recharge.
     - A row can pass on the wrong quantity
     - The datasheet's order of events says when CLK may stop and when it
       must run. The standby bench gives every window with the clock running
       and stopped; the sequencer's own power in the kit's cells is measured
       apart (bench seq_leak) and added to the whole macro's idle power. The
       model's break-even on the whole macro counts VDD's recharge energy
       from the periphery's own deck.
     - Goals standby_ratio_tt, standby_ratio_slow_cold and
       standby_ratio_fast_hot; rows standby_readback, standby_vddv,
       standby_vssv, standby_vfb and standby_wordline; row
       break_even_macro_fast; goal model_standby_tt.
   * - T10
     - The rw and retention settings can stop on a time step at node VDDL
       during a read (rw at sf_hot under xtrtol 7 alone; rw-mismatch sample
       10 at tt).
     - Breaks CI
     - Not VDDL: a sense-amplifier latch regenerating across a step of about
       100 ps sent the PSP Newton iteration to kilovolts and NaN. The rw,
       retention and power decks force time points every 0.1 ns through each
       read's sense window.
     - rw-mismatch sample 10 at tt and rw at sf_hot under xtrtol 7 alone read
       back with 0 errors with the time points (doc/ci-options.rst,
       section 9); rw, retention and power at every corner in the sign-off
       run.

6. Findings of the fourth review
================================

The fourth review re-ran CI on a clean clone, ran whole-macro cases of its
own under the long decks' settings, and read the records against the
waveforms. Its findings, with the findings of the plan review that belong to
this work, are listed below with the test or run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 28 10 29 29

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Random-data retention at sf_hot under the long decks' settings of
       the time (``xtrtol=7 reltol=2e-3``, 2 ns step limit, sense-window time
       points) stopped at 1537.09 ns on a time step at node VDDL, 2.1 ns
       after the edge that turns PS1 and PS3 on at wake. The settings had
       been proven on the sign-off stimuli alone.
     - Breaks CI
     - A robustness set of seeded random stimuli (random reads and writes,
       random data through retention and through standby) kept in
       bench/robust/ and run by ``make robust`` outside CI. The long decks
       (rw, retention, power, standby) now run ``xtrtol=7`` with the default
       relative tolerance of 1e-3, chosen on that set.
     - Every stimulus of the set ran through with 0 wrong bits at every
       corner under the new setting and under ngspice's default
       tolerances, and the old setting stopped on
       retention_random at sf_hot at the same instant as the review's case
       (doc/ci-options.rst, section 10, with the stop's mechanism in 10.2).
   * - V2
     - The sign-off run takes 399.7 to 410.6 core-minutes against a budget
       of 300, and fits CI's 120 minutes on five cores and not on four.
     - Breaks CI
     - The model bench and the sequencer's bench trimmed
       (doc/ci-options.rst, section 11), and power on the long decks' 2 ns
       step limit. The sign-off run of 2081615, on the robust setting of
       V1, took 383.3 core-minutes and fits 120 minutes on five cores.
     - README, CI time, by bench, with the smallest core count and the
       critical path; ``ci-budget`` stays in ``signoff/pending`` with its
       best figure.
   * - U1
     - The datasheet's mode-sequence figure predates the island and shows
       neither VDD, VDD_OK, RET_ACK nor the domain's reset.
     - A record that misleads
     - sawram/plots.py draws entry, the hold with VDD off and the domain
       reset, and wake, with VDD, VDD_OK, RST_N, RET_ACK, and S1 and S2 as
       the sequencer drives them and after the island.
     - tests/test_plots.py (known answers of every trace on a generated
       retention run, and missing vectors that must fail); the figure is
       drawn from the retention bench at tt of the run that the datasheet
       names.
   * - U3
     - The README repeats four results tables of the datasheet.
     - A record that misleads
     - The README keeps the locked rows and a few headline figures and
       points to the datasheet's sections, which hold every figure that it
       dropped.
     - README, section 2; datasheet, sections 6 and 7.
   * - W5
     - Wake is timed from the clock edge that samples RET low in the
       read-back, while the datasheet said from RET falling, 9 ns earlier in
       the benches.
     - A row can pass on the wrong quantity
     - Wake is defined once, in the datasheet's section 4, from the rising
       edge of CLK that samples RET low to the first correct read, with
       RET's setup to that edge; the README and the notes use that
       definition.
     - sawram/readback.py (wake_time) and its tests, which time wake from
       that edge; rows wake and the standby bench's t_wake_ns.

W2, W3 and U4 belong to the read and wake timing, which is not built yet
and stands in ``signoff/pending`` as ``read-timing``. W1, W4 and U2 are
covered by the drawn column slice (section 7).

7. Findings carried by the drawn column slice
=============================================

The column slice (precharge, write driver and sense amplifier) is drawn as
three leaves, and the whole macro simulates them from their extracted
netlists (doc/notes-column-slice.md). The findings that it covers are listed
below with their runs.

.. list-table::
   :header-rows: 1
   :widths: 4 28 10 29 29

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U2
     - In retention with VDD off the write drivers' pull-downs drew 5.13 nA
       from the clamped bitlines into VSS at tt, 85 C, more than the
       array's own 3.04 nA.
     - A figure that misleads
     - A thick-oxide footer, 8.0/0.45 um with its gate on VDD, takes both
       pull-downs of a column to VSS and is off with VDD at 0 V. The island
       bench gives 139.9 pA at tt, 29.0 pA at slow_cold and 674.1 pA at
       fast_hot (85 C, schematic write driver), against 5132, 456.4 and
       25219 pA before.
     - Row bitline_fall of the write driver's configuration (0.467 ns at
       slow_cold on the extracted leaf, at most 0.5 ns), and the standby
       and island rows of the whole macro on the extracted leaf.
   * - W1
     - The split row read a block bench whose SAE came from a bench source
       1 ns after the wordline, so no retune of the sense-enable delay
       could reach it.
     - A check that cannot fail
     - The split is measured in the whole macro, BL - BLB toward the data
       when control's SAE rises through half VDD, the smallest over every
       read and column of rw, on the extracted tile and slice at every
       corner. The goal split - 5 sigma binds on it with the sigma of 40
       samples of the extracted sense amplifier at the same corner.
     - Rows sa_split_CORNER and sa_offset_sigma_CORNER and goals
       sa_split_m5s_CORNER at every corner; sawram/readback.py
       (split_at_sense) with tests of known splits, both orders, a split
       toward the wrong data and a read without SAE. rw gave 454.5 mV at
       slow_cold and 627.5 mV at tt on the extracted slice (commit
       0efb640).
   * - W4
     - A stub on one internal node of the sense amplifier moves only the
       offset's mean, which had no bar.
     - A check that cannot fail
     - The sense amplifier's configuration bars the mean of 40 samples of
       the extracted leaf at -3 mV to 3 mV, and the planted fault
       layout_sa_intl_stub leaves 3 um of Metal2 on INTL, clean in DRC
       and LVS.
     - Row offset_mean (-2.65 mV at slow_cold) and the fault, caught at
       7.35 mV. The mean of 40 samples has a standard error of about
       1.5 mV, so the bar is two standard errors wide.
