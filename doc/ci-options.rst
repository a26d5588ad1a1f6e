===============================
SAWRAM simulator options for CI
===============================

1. Options in use
=================

The sign-off run keeps every corner, cycle and sample that the rows need. Its
time is won from the simulator's options, which are set as follows.

.. list-table::
   :header-rows: 1

   * - Option
     - Where
     - Effect
   * - ``klu``
     - [spice] of signoff/sawram.toml, so every bench
     - KLU in place of Sparse 1.3 as the linear solver
   * - ``xtrtol=7``, maximum step 2 ns, time points through every sense
       window and at 25, 50 and 75 ps into every rising clock edge
     - rw, retention and power decks, written by sawram/patterns.py
     - ngspice's usual truncation-error tolerance of 7 in place of the 1 that
       it forces when XSPICE devices (the sequencer's bridges and d_cosim)
       are present, with the default relative tolerance of 1e-3, and a 2 ns
       step limit in place of 0.5 ns (sections 4, 9 and 10)
   * - the same, maximum step 50 ns, a breakpoint every 2 ns while the clock
       runs, and the clock-edge time points in the same cycles
     - standby deck
     - as above; the quiet spans take long steps (doc/notes-standby.md)

These settings were chosen on the robustness set of section 10, on which
every stimulus ran through at every corner. The relative tolerance of 2e-3
used before stopped on one of them. The clock-edge time points were added
when the extracted column slice made a retention run stop at a clock edge
(section 12).

The access deck keeps trtol 1, the default relative tolerance and a 0.5 ns step
limit, because xtrtol=7 moved the access time by 2.1 to 2.6 % (sections 2
and 4). KLU breaks ``.noise``, which SAWRAM does not use.

2. Runs both ways
=================

Each option was run with and without it on the benches below, on one netlist
(commit b97d4ad, schematic with estimated wire loads, the leakage bench with
the bitline boundary of doc/leakage.rst), with ``signoff sim`` and one thread
a run, on 2026-12-23. "Base" is ``method=gear`` alone. The times are wall
seconds of each ngspice run, taken from its files, on a machine that was shared
with other runs at the same time, so they show the size of the gain rather
than an exact cost. Errors must be equal, and a figure of time that moves by
more than 1 % keeps the tighter setting in its own bench.

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Base
     - klu
     - klu, xtrtol=7
   * - rw, sf_hot: errors
     - 0 (3226 s)
     -
     - 0 (1540 s)
   * - retention, slow_cold: errors, t_wake_ns
     - 0, 52.671 (2517 s)
     -
     - 0, 52.742, +0.13 % (1224 s)
   * - retention, slow_cold: V_FB, VDDV, VSSV errors (mV)
     - 0.084, 0.747, 0.271
     -
     - 0.058, 0.745, 0.271
   * - access, slow_cold: t_access_ns
     - 2.6575 (293 s)
     - 2.6575 (257 s)
     - 2.7207, +2.4 % (134 s)
   * - leakage, slow_cold: ratio_pct, known answers
     - 15.73101, all within 0.01 % (129 s)
     -
     - 15.73102, all within 0.01 % (89 s)
   * - leakage, fs_hot: ratio_pct, known answers
     - 3.016319, all within 0.01 % (92 s)
     -
     - 3.01632, all within 0.01 % (68 s)
   * - hold, sf_hot, 40 samples: mean, sigma (mV)
     - 76.225, 10.20052 (651 s in 120 runs)
     - 76.225, 10.20052 (294 s in 120 runs)
     -

The leakage and hold decks have no XSPICE device, so xtrtol does nothing there
and the last two columns are the same setting. The 120 hold runs are the
sf_hot row and the three 1.32 V crossing rows that signoff runs for that
corner, and none of them fell back to a transient operating point.

A maximum step of 2 ns in place of 0.5 ns, on top of klu and xtrtol=7, gave
retention at slow_cold 0 errors and t_wake_ns 52.734 in 1109 s (9 % less) and
rw at sf_hot 0 errors in 1468 s (5 % less). The time steps are set by the
clock and input edges rather than by the maximum step, so it was not taken up.

3. rw on the extracted blocks
=============================

In the first sign-off run on the extracted tile, switches and CTRL driver
(commit f06112c, 2026-12-23), rw at sf_hot stopped at 971.6 ns with a time
step too small at node vddl under xtrtol=7, while the four other corners of rw
and all five of retention passed. The same run stopped at the same time with a
1 pF capacitor on each retention rail, and with Sparse 1.3 in place of KLU, so
neither the rail nor the solver is the cause. With xtrtol=3 it passed with 0
errors in 2139 s, and with trtol 1 (no xtrtol) with 0 errors in 3058 s (each
``signoff sim signoff/sawram.toml rw --corner sf_hot`` on a copy of that
commit). rw then used xtrtol=3 and retention kept 7, until the settings of
section 4.

4. Second round on the extracted blocks
=======================================

With xtrtol=3 in rw the sign-off run was estimated at about 340 core-minutes,
over the budget of 300. Each deck below was written by ``signoff sim`` from commit
a5c2c5a (extracted tile, switches and CTRL driver) and rerun by hand with
ngspice under ``/usr/bin/time`` with one thread, with only the option line,
the step limit or the clock source changed, on 2026-12-23. The times are CPU
seconds; three to eight runs shared the 8 cores. Time points are accepted plus
rejected, with the rejected ones in parentheses.

ngspice spends 85 to 90 % of its time loading the 4,240 PSP transistors, about
24 ms an iteration, and needs four to five iterations a time point. A time step
is set by the edges of the clock, the inputs and the circuit, so the cost
follows the number of time points.

The access time at sf_hot is the figure most sensitive to the settings, so it
was used to sort the options out.

.. list-table::
   :header-rows: 1

   * - access, sf_hot
     - t_access_ns
     - CPU s
     - time points
   * - trtol 1 (the access deck as signed off)
     - 2.41631
     - 265
     - 2761 (661)
   * - ``xtrtol=3``
     - 2.43709 (+0.9 %)
     - 192
     - 1862 (337)
   * - ``xtrtol=7``
     - 2.46822 (+2.1 %)
     - 157
     - 1424 (218)
   * - ``xtrtol=10``
     - 2.43179 (+0.6 %)
     - 148
     - 1269 (154)
   * - ``xtrtol=7 reltol=2e-3``
     - 2.41234 (-0.2 %)
     - 139
     - 1151 (116)
   * - ``xtrtol=7``, maximum step 1 ns
     - 2.4682 (+2.1 %)
     - 153
     - 1324 (221)
   * - ``xtrtol=7 chgtol=1e-13``
     - 2.27719 (-5.8 %)
     - 121
     - 854 (18)
   * - ``method=trap``, trtol 1
     - 2.42291 (+0.3 %)
     - 211
     - 2066 (407)
   * - ``xtrtol=7``, clock as a smooth source without breakpoints
     - 2.32274 (-3.9 %)
     - 197
     - 1180 (283)

At slow_cold, the corner of the access row, ``xtrtol=7 reltol=2e-3`` gave
2.75493 ns against 2.68501 ns with trtol 1 (+2.6 %, 149 s of CPU time), so the
close agreement at sf_hot was a coincidence and the access deck keeps trtol 1.

``abstol=1e-10``, ``vntol=1e-5``, ``itl4=30`` and ``maxord=3``, each on top of
``xtrtol=7``, left the time points and the access time exactly as they were
(153 to 170 s), so the iterations are not limited by the convergence
tolerances. The smooth clock took fewer time points but more iterations, and
``chgtol`` moved the access time by 5.8 %; neither was taken up.

The benches that the previous settings were proven on were then run both
ways.

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Previous setting
     - New setting
   * - rw, sf_hot: errors
     - 0 with ``xtrtol=3`` (2370 s, 20843 (4959) points)
     - 0 (1421 s, 9813 (1626) points)
   * - retention, slow_cold: errors, t_wake_ns
     - 0, 52.7468 with ``xtrtol=7`` (1409 s, 12790 (1466) points)
     - 0, 52.6735, -0.14 % (1279 s, 9778 (1279) points)
   * - retention, slow_cold: V_FB, VDDV, VSSV errors (mV)
     - 0.099, 1.238, 0.450
     - 0.204, 1.223, 0.450
   * - power, tt: errors, avg_power_mw
     - 0, 0.305304 with trtol 1 (569 s, 5575 (1482) points)
     - 0, 0.306538, +0.40 % with ``xtrtol=7`` (322 s, 2634 (458) points)

The steps in between were also run. rw at sf_hot with ``xtrtol=7`` alone
stopped again at 971.614 ns on a time step of 6.25e-22 s at node vddl (1610 s),
after 1,313 iterations at the last time point, so the failure is a Newton
iteration that does not converge rather than a truncation limit. With
``xtrtol=7 reltol=2e-3`` and the 0.5 ns step it passed with 0 errors in 1462 s.
Retention with ``xtrtol=7 reltol=2e-3`` and the 0.5 ns step gave 0 errors and
t_wake_ns 52.7529 in 1329 s. The four other corners of rw and retention on the
new setting are in the sign-off run named in the README.

The leakage, hold and margin decks have no XSPICE device and were not changed.
The sign-off run on the new settings cost 265.5 core-minutes (README, section
6).


5. A mismatch sample of rw
==========================

In the whole-macro mismatch run of doc/rw-mismatch.rst (``make rw-mismatch
JOBS=7`` on commit 54f74e5, 2026-12-24), sample 10 of rw at tt stopped at
341.8 ns, during the read of word 5, with a time step too small at node vddl,
under the settings of section 1 (``xtrtol=7 reltol=2e-3``, 2 ns step limit).
This is the node and the failure of section 3. The same deck, written by
signoff for that sample and run by hand with ngspice in a copy of its folder
with only the option line removed (trtol 1 and reltol 1e-3), ran to its end
and read back with 0 errors (``python3 -m sawram.readback bench/rw.json``),
in 3220 s against 1490 s for sample 9 under the CI settings. The sign-off run
does not use mismatch samples in rw or retention, and none of its runs of
these benches has stopped under the settings of section 1, but one of 41 runs
here did, so a whole-macro run under these settings can stop on the time step
while the circuit reads correctly. A stopped run fails its row; it is never
counted as 0 errors.

6. Time of one rw run under load
================================

rw at tt makes the same 50780 Newton iterations in every run, since its deck
has not changed since commit 2a86937, but its time moved with the load on the
machine. The times of the same deck on 2026-12-24 are listed below.

.. list-table::
   :header-rows: 1

   * - Run
     - Other runs on the 8 cores
     - Elapsed (s)
   * - ``signoff sim signoff/sawram.toml rw --corner tt -j 1`` on commit
       8cf564f, where only docs and the pending list had changed since
       2024534
     - none
     - 1391
   * - nominal run of ``make rw-mismatch JOBS=7`` (doc/rw-mismatch.rst)
     - 6 whole-macro runs
     - 1372
   * - sign-off run of 2024534 (README, CI time)
     - 7 runs of every bench
     - 1554

With all eight cores busy the run took 12 % longer than alone, and the
sign-off run's cost of 325.7 core-minutes carries that load. No setting was
changed for it.

7. Sweeps and step limits of the short benches
==============================================

The hold and read-margin benches now sweep the noise through all four flips in
one DC run of a helper source, where each bench had made four sweeps of 1 mV
steps, each from a new operating point. Each leg crosses the half of its range
where its flip cannot lie (the forced state's own side of zero) in 10 mV
steps and the other half in 1 mV steps, so a flip on the 1 mV side is found on
the same points as before. A flip point is the midpoint between the first
point out of the forced state and the point before it, and a leg whose first
point is already out of that state reads the range end. The old benches
counted every point in the forced state wherever it lay, which gives the same
figure when the cell holds and an arbitrary one when it never does. With the
planted fault dminv_rail_swap both cell nodes sit near VDDL at every noise
level (one nominal run at tt), and the bench now reads -400.5 mV there, where
the sign-off run of 2024534 gave a mean of -306.4 mV over 40 samples. The leakage deck's step limit
went from 20 ns to 100 ns, since its averaging windows are settled and the
step is set by the mode changes and breakpoints elsewhere.

Each change was run both ways with ``signoff sim`` on commit 55155df (old) and
the working tree of 5344c14 (new) on 2026-12-24, with up to eight runs
sharing the cores. The hold and read_margin runs use a schematic cell on the
extracted switches and CTRL driver, and the leakage runs the extracted array,
switches and CTRL driver. Times are the sums
of the wall times of each bench's runs, taken from their files.

.. list-table::
   :header-rows: 1

   * - Bench, corners, samples
     - Figures
     - Old (s)
     - New (s)
   * - hold, tt and sf_hot with their crossing rows, 40 samples (240 runs)
     - all 240 equal
     - 1010.4
     - 700.9
   * - hold, slow_cold, fast_hot and fs_hot with their crossing rows,
       40 samples (360 runs)
     - 359 equal; slow_cold at -20 C and 1.32 V, sample 27, 104.5 mV old
       and 105.5 mV new
     - 1526.2
     - 1023.0
   * - read_margin, fs_hot, 40 samples
     - all 40 equal
     - 212.7
     - 141.0
   * - leakage, slow_cold at 85 C: ratio_pct
     - 16.024554 old, 16.024567 new
     - 287
     - 245
   * - leakage, fs_hot at 85 C: ratio_pct
     - 3.0188845 old, 3.0188847 new
     - 91
     - 47
   * - leakage deck in the model bench, tt at 27 C, by hand:
       retention_nw, ratio_pct
     - 0.1131857 and 1.357010 old, 0.1131856 and 1.357008 new
     - 209
     - 162

The one sample that moved did so by one step of the sweep, at the flip of
state b0, which the new sweep reaches by continuation from the flip before it
rather than from a new operating point. Its row, hold_mean_ss_cold_high, moves
by 0.025 mV. The known answers of the leakage deck read the same both ways.

The leakage deck spends most of its time in its first operating point, which
ngspice reaches only by gmin stepping: 138 of 156 s at tt and 27 C. Neither a
longer direct Newton iteration (``itl1=500``) nor skipping it (``noopiter``)
saved more than 6 s, and source stepping (``gminsteps=0``) reached another
operating point, from which retention_nw read 6 % higher after the same 30 us,
so the deck keeps ngspice's default. Two other changes were tried and not
taken up. A 5 ns step limit in the model's energy deck (in place of 1 ns) cut
its time from 93 to 49 s but moved the entry energy by 6 %. A second hold sweep
with 1 mV steps across a 30 mV window around each flip that a 10 mV sweep had
found gave the same figures but saved only 0.3 s of 2.5 s a run, because the
10 mV steps take more Newton iterations a point.

8. Supplies of the always-on island
===================================

The whole-macro benches where VDD stays up first tied VDDAO and VDD_OK to VDDA
through 0 V sources. The access run at tt then took 29,945 Newton iterations
for its first 20 ns, against 2,039 for the first 60 ns before the island, with
time steps near 30 ps throughout. The runs below are the access deck at tt cut
to its first 14 ns, run by hand from the signoff run folder, one thread each.
The island was replaced by straight connections in the middle two, to find
what was left once the island itself was out of the way.

.. list-table::
   :header-rows: 1

   * - Deck (folder under /tmp/bis)
     - Newton iterations, 0 to 14 ns
   * - before the island (S_old)
     - 470
   * - island bypassed, VDDAO and VDD_OK through 0 V sources from VDDA (S_B)
     - 3,238
   * - the same with the old switches and CTRL driver (S_I)
     - 3,235
   * - the same with the sequencer of three inputs (S_BE)
     - 3,334
   * - island bypassed, VDDAO and VDD_OK on sources of their own (S_BV)
     - 481

Only the sources made the difference, so the benches now give VDDAO and VDD_OK
sources of their own at VDDA's level, which is the same circuit for ideal
sources. The power bench adds VDDAO's power to its sum. Why ngspice converged
so badly with the 0 V sources was not found.

9. Stops on a time step at node VDDL
====================================

Three runs have stopped with ``Timestep too small ... trouble with node
"vddl"`` during a read: rw at sf_hot under ``xtrtol=7`` alone with the 0.5 ns
step limit, at 971.614 ns (section 4), rw-mismatch sample 10 at tt under the
settings of section 1, at 341.769 ns (section 5), and a whole-macro run of
random reads and writes at fs_hot under the settings of section 1, 2 ns after
the clock edge of the read at 420 ns. The first two were run again by hand
with ngspice, one thread, from decks that ``signoff sim`` wrote from commit
592a5af, with sample 10 given its own seed (``.option seed=10``), and stopped
at the same instants.

9.1 Cause
---------

The node that ngspice names is not where the fault lies. ngspice reports the
first node of its list that fails the convergence test, and the list (printed
with the initial transient solution) starts with the source nodes VDDA, VDD,
VDDB and VDDLS, followed by VDDL. With ``set ngdebug`` in the start-up file,
sample 10 printed "non-convergence, node vddl is nan" at the stop, so the
whole solution was NaN and VDDL was only its first free node. VDDL itself
stayed within 0.1 mV of its source up to the stop.

The origin was found with the kit's PSP 103 Verilog-A compiled by OpenVAF
with one added strobe, which printed an instance and its biases whenever a
terminal voltage left ±20 V, and, after the time of the stop, ±1.4 V, with a
marker at every Newton iteration. This build stopped at the same instants as
the kit's model. The table below gives what it showed.

.. list-table::
   :header-rows: 1

   * - Run
     - Trial step at the stop
     - Iterations before the excursion
     - First excursion
   * - rw-mismatch sample 10, tt
     - 341.769 to 341.863 ns (94 ps), across the flip of the sense
       amplifiers' output latches
     - 9, within 4.3 V
     - column 4's output latch (XNANDQB) at 6.1 kV, then 0.97 MV and a gate
       current of 1e41 A, NaN three iterations later
   * - rw, sf_hot, ``xtrtol=7`` alone
     - 971.614 to 971.747 ns (133 ps), across the rise of SAE
     - 3, within 4.8 V, in the SAE gates
     - column 5's second-stage latch (OUTR) at 4.7 kV, NaN four iterations
       later

Both latches regenerate in a few tens of ps, and both steps were taken across
the whole event from the state before it. Over a step of about 100 ps, the
Jacobian of a regenerating pair is singular where its transconductance
equals its capacitance over the step (about 5 fF over 100 ps, or 50 uS,
against up to 1 mS in the latch), and a Newton step near that point is
thousands of volts. The PSP models have no voltage limiting, so nothing holds
such a step, and at kilovolts the gate-tunnelling current overflows. ngspice
then cuts the step by 8 and starts again from the last iterate, which is NaN,
so every later attempt fails in the same way, down to a step of 2.5e-21 s at
sample 10 and 6.25e-22 s at sf_hot (1212 iterations at the last time point of
sample 10). The tighter settings of sections 3 and 4 passed because they
take smaller steps across the sense event. A milder case was seen at sf_hot at
611.7 ns, where the second-stage latch of four columns reached 30 V and the
iteration recovered.

Whether a run stops depends on the last bits of its step sequence. A second
compile of the same model, with a strobe at ±5 V and no marker, ran sample 10
past 341.8 ns until it was stopped by hand, and one of the 41 runs of
doc/rw-mismatch.rst stopped. VDDL, PS2 and the CTRL driver play no part,
which is why a 1 pF capacitor on each rail changed nothing (section 3). V_FB
follows VDDV's droop at each read through the tile's coupling, down to -30 mV
at sample 10, and was not involved in either excursion.

9.2 Fix
-------

sawram/patterns.py writes a source VSNS into the rw, retention and power
decks, the three that run with ``xtrtol=7``. Its PWL has a corner every 0.1 ns
from 1.0 to 2.8 ns after the edge of every read, and it drives nothing. Each
corner is a breakpoint, where ngspice takes a time point, cuts the next step to
a tenth of the interval and lets it grow from there. The longest accepted step
in any sense window was 53 ps in the runs below, against 227 ps at sf_hot
without the source. The options, the rails and the bounce are unchanged. The
access deck keeps trtol 1 and has no such source.

The window was set from the excursions above (1.6 to 1.9 ns after the edge at
tt and sf_hot) and from the access times of section 4. It was not measured at
fast_hot or slow_cold, where the sense event is earliest and latest.

9.3 Runs
--------

The runs below were made on 2026-12-24 in a worktree of commit 592a5af, before
and after the change to sawram/patterns.py, with one ngspice thread each. The
hand runs used the start-up file that signoff writes. Up to three of these runs
and two to four other ngspice runs shared the 8 cores. Times are user CPU
seconds from ``/usr/bin/time``, and time points are accepted plus rejected,
with the rejected ones in parentheses.

.. list-table::
   :header-rows: 1

   * - Run
     - Folder
     - Result
     - CPU s
     - Time points
   * - rw-mismatch sample 10, tt, before
     - /tmp/t10_s10
     - stopped at 341.769 ns
     - 453
     -
   * - rw, sf_hot, ``xtrtol=7`` alone, before
     - /tmp/t10_sfx7
     - stopped at 971.614 ns
     - 1640
     -
   * - rw, sf_hot, deck settings, before (``signoff sim``)
     - /tmp/t10_sf_base
     - 0 errors
     - 1416
     - 9813 (1626)
   * - rw-mismatch sample 10, tt, after
     - /tmp/t10_s10fix
     - 0 errors
     - 1793
     - 13335 (1382)
   * - rw, sf_hot, ``xtrtol=7`` alone, after
     - /tmp/t10_sfx7fix
     - 0 errors
     - 2239
     - 17462 (2788)
   * - rw, sf_hot, deck settings, after (``signoff sim``)
     - /tmp/t10_sf_fix
     - 0 errors
     - 1789
     - 12724 (1379)
   * - power, tt, without the time points (by hand, VSNS removed)
     - /tmp/t10_power_base
     - 0 errors, avg_power_mw 0.306538
     - 346
     - 2634 (458)
   * - power, tt, with them (``signoff sim``)
     - /tmp/t10_power_fix
     - 0 errors, avg_power_mw 0.307586 (+0.34 %)
     - 400
     - 2960 (404)
   * - retention, slow_cold, without the time points (by hand, VSNS
       removed)
     - /tmp/t10_ret_base
     - 0 errors, t_wake_ns 52.6735, V_FB, VDDV, VSSV errors 0.204, 1.223,
       0.450 mV
     - 1297
     - 9778 (1279)
   * - retention, slow_cold, with them (``signoff sim``)
     - /tmp/t10_ret_fix
     - 0 errors, t_wake_ns 52.711 (+0.07 %), V_FB, VDDV, VSSV errors 0.204,
       1.223, 0.450 mV
     - 1462
     - 10910 (1204)

The errors of the hand runs were read with ``python3 -m sawram.readback`` and
the bench's JSON on each folder's waves.txt, as signoff's post step does. Both
stops ran through to 1100 ns and read back every bit. At sf_hot with the deck's
own settings the time points cost 26 % more CPU time (1789 s against 1416 s)
and 30 % more time points, retention at slow_cold took 13 % more and power at
tt 16 % more. rw and retention are 73 % of the sign-off run (README, CI time),
so the time points should add 40 to 60 core-minutes to it. That estimate has
not been checked in a whole sign-off run. The power and retention figures moved
by 0.34 % and 0.07 %.

The instrumented model of section 9.1, with its strobe at ±20 V, was also run
on rw at sf_hot under ``xtrtol=7`` alone with the time points
(/tmp/t10_sfx7fixva, 2187 s, 0 errors). No device left ±20 V in the whole run,
where the same build without them printed 28 device evaluations at 30 V at
611.7 ns and then the excursion that stopped it at 971.614 ns. That build does
not reproduce the kit's model to the last bit, so this shows the margin rather
than proving it.

Not run: rw at tt, slow_cold, fast_hot and fs_hot, retention at the four other
corners, and the whole sign-off run with the time points. The run of random
reads and writes at fs_hot that stopped at 422 ns was not repeated, since its
deck is not among the project's benches. The window's margins at fast_hot and
slow_cold were not measured.

The sign-off run of commit e34ae9e, after the always-on island, then ran rw
and power with the time points at every corner with 0 errors, and retention at
every corner, whose waveforms read back with 0 errors (see doc/notes-island.md,
section 3.5). The sign-off runs of commits 690036c and ede0cb4 (README,
section 2) read back rw, retention and power with 0 errors at every corner and
the standby bench at its three corners. None of their runs stopped on a time
step.

10. Robustness set of the long decks
====================================

Whether a whole-macro run stops on a time step depends on its whole step
sequence (section 9.1), so settings proven on the sign-off stimuli alone say
little about the next stimulus. The long decks' settings are therefore chosen
on a set of the project's own stimuli that the sign-off run never simulates.
``make robust`` writes and runs them; it takes about 900 core-minutes and is
not part of CI. Each stimulus below is written by sawram/patterns.py from a
fixed seed, with the same writer, read-back and timing rules as the sign-off
decks, into bench/robust/, and each has a twin that differs only in its
option line.

.. list-table::
   :header-rows: 1

   * - Stimulus
     - Seed
     - Kind
     - Corners
   * - rw_random
     - 1801
     - every word written with random data, then 72 random operations
       (reads, writes and idle cycles at random addresses, 44 reads in all),
       101 cycles
     - all five
   * - retention_random
     - 1802
     - the retention deck's sequence (1 us of bounce with VDD off for
       460 ns, wake, 17 reads) on random words
     - all five
   * - standby_random
     - 1803
     - the standby deck's sequence (stopped and clocked windows, 10 us ramps
       of VDD, wake, 16 reads) on random words
     - tt, slow_cold and fast_hot, 85 C

Three settings were run. "Sign-off" is the setting of section 1
(``xtrtol=7``, relative tolerance 1e-3). "Before" is the setting that the
sign-off runs of e34ae9e to ede0cb4 used (``xtrtol=7 reltol=2e-3``).
"Default" has no option line, so ngspice cuts trtol to 1 for the XSPICE
devices and keeps reltol 1e-3. All three keep the decks' step limits and
time points through the sense windows.

10.1 Runs
---------

The runs below were made on 2026-12-25 on commit 6a44fdd, the sign-off and
default ones with ``signoff sim signoff/robust.toml`` (run folders under
build/robust/), the "before" one by hand with ngspice on a copy of the
retention_random deck with only its option line changed (/tmp/runs/c0_ret_sf),
one thread a run. Between 13 and 26 simulations shared the 8 cores, so the
elapsed times show the size of a run rather than its cost; the Newton
iterations and time points (accepted, with rejected ones in parentheses) do
not depend on the load. A run passes when it reaches its end and its
read-back finds 0 wrong bits.

.. list-table::
   :header-rows: 1

   * - Stimulus, corner
     - Setting
     - Result
     - Iterations
     - Time points
     - Elapsed (s)
   * - rw_random, tt
     - sign-off
     - 0 errors
     - 64378
     - 13423 (2327)
     - 2721
   * - rw_random, slow_cold
     - sign-off
     - 0 errors
     - 66787
     - 13168 (2232)
     - 2800
   * - rw_random, fast_hot
     - sign-off
     - 0 errors
     - 61672
     - 13383 (2322)
     - 2649
   * - rw_random, sf_hot
     - sign-off
     - 0 errors
     - 63205
     - 12675 (2336)
     - 2685
   * - rw_random, fs_hot
     - sign-off
     - 0 errors
     - 62091
     - 12635 (2200)
     - 2661
   * - retention_random, tt
     - sign-off
     - 0 errors, t_wake_ns 51.901
     - 51344
     - 11422 (1718)
     - 1381
   * - retention_random, slow_cold
     - sign-off
     - 0 errors, t_wake_ns 52.723
     - 50582
     - 11090 (1263)
     - 1349
   * - retention_random, fast_hot
     - sign-off
     - 0 errors, t_wake_ns 51.507
     - 50670
     - 11586 (1718)
     - 1344
   * - retention_random, sf_hot
     - sign-off
     - 0 errors, t_wake_ns 52.461
     - 49675
     - 10971 (1604)
     - 1319
   * - retention_random, fs_hot
     - sign-off
     - 0 errors, t_wake_ns 52.464
     - 48586
     - 11002 (1262)
     - 1281
   * - standby_random, tt, 85 C
     - sign-off
     - 0 errors, ratio_pct 1.190
     - 42452
     - 10118 (1430)
     - 2025
   * - standby_random, slow_cold, 85 C
     - sign-off
     - 0 errors, ratio_pct 3.318
     - 40628
     - 9771 (975)
     - 1952
   * - standby_random, fast_hot, 85 C
     - sign-off
     - 0 errors, ratio_pct 0.769
     - 40902
     - 10165 (1329)
     - 1960
   * - retention_random, sf_hot
     - before
     - stopped at 1537.09 ns, time step too small at node vddl
     - 31340
     - 6752 (747)
     - 1417
   * - rw_random, tt
     - default
     - 0 errors
     - 118334
     - 24759 (7960)
     - 10876
   * - rw_random, slow_cold
     - default
     - 0 errors
     - 125515
     - 25290 (8178)
     - 11074
   * - rw_random, fast_hot
     - default
     - 0 errors
     - 108485
     - 24127 (6670)
     - 10697
   * - rw_random, sf_hot
     - default
     - 0 errors
     - 114865
     - 23731 (7673)
     - 10819
   * - rw_random, fs_hot
     - default
     - 0 errors
     - 112100
     - 23566 (7303)
     - 10721
   * - retention_random, tt
     - default
     - 0 errors, t_wake_ns 51.885
     - 89422
     - 19358 (5773)
     - 10227
   * - retention_random, slow_cold
     - default
     - 0 errors, t_wake_ns 52.693
     - 92787
     - 19490 (5695)
     - 10197
   * - retention_random, fast_hot
     - default
     - 0 errors, t_wake_ns 51.480
     - 81501
     - 18788 (4644)
     - 9927
   * - retention_random, sf_hot
     - default
     - 0 errors, t_wake_ns 52.438
     - 86685
     - 18630 (5513)
     - 10089
   * - retention_random, fs_hot
     - default
     - 0 errors, t_wake_ns 52.420
     - 84584
     - 18604 (5159)
     - 10054
   * - standby_random, tt, 85 C
     - default
     - 0 errors, ratio_pct 1.190
     - 70047
     - 16156 (4221)
     - 9853
   * - standby_random, slow_cold, 85 C
     - default
     - 0 errors, ratio_pct 3.318
     - 71813
     - 15969 (4524)
     - 9853
   * - standby_random, fast_hot, 85 C
     - default
     - 0 errors, ratio_pct 0.769
     - 66025
     - 15878 (3755)
     - 9703

The default twins ran at the lowest priority beside the others and beside a
sign-off run, so their elapsed times are about five times their CPU time.
Every stimulus read back with 0 wrong bits under both the sign-off setting
and the default tolerances, at every corner, with no stop. The wake times of
the two settings differ by at most 0.05 ns and the standby ratios by at most
0.0002 points. The sign-off setting took 57 % of the default's Newton
iterations over the thirteen stimuli (692,972 against 1,222,163), about 316
and 558 core-minutes at the 27 ms an iteration of the sign-off run's rw at
slow_cold.

The standby ratios are those of the bench's own windows, without the
sequencer's leakage that the sign-off goals add. The wake times and the VDD-off
excursions of retention_random (at most 3.22 mV on VDDV, 2.20 mV on VSSV,
2.73 mV on V_FB and 0.53 mV on a wordline) lie within the spread of the
sign-off rows.

10.2 The stop at wake under reltol 2e-3
---------------------------------------

The "before" run stopped at 1537.09 ns, 2.1 ns after the falling edge on
which the sequencer turns PS1 and PS3 on at wake, at the instant where the
review's own random-data retention run at sf_hot had stopped under the same
setting. Its waveforms, written up to the stop, show where the steps grew.
The gate drive of PS1 after the island (S1 as the switch sees it) rose over
1535.9 to 1536.6 ns, and ngspice took it in steps of 245, 418 and 332 ps.
The next step, of 465 ps, took VDDV from 0.637 to 0.749 V and VSSV from
0.366 to 0.186 V, the start of the array's rails opening from the retention
levels to the full supply, and the step after it, across the rest of that
move, never converged. The run of the sign-off setting crossed the same
event in steps of 130 to 215 ps, and its waveforms show what those steps
resolve: VSSV first kicked up to 0.39 V and then fell to 0.06 V within
0.45 ns, VDDV rose to 0.82 V and dipped back to 0.78 V before it settled,
and V_FB was pulled from 0.65 to 0.57 V. While the rails open, every cell's
pair of inverters and the CTRL driver's output follow their rails at once, so
the whole array moves within half a nanosecond. The stop has the signature of
section 9.1: a step of about half a nanosecond taken across a fast event from
the state before it, and ngspice naming VDDL, its first free node. A 0.5 ns
step limit cannot help, since the failing steps were already shorter than
that, which agrees with the review's stop at the same instant under it.

The deck was run once more with the kit's PSP 103 Verilog-A compiled by
OpenVAF with one added strobe, which printed an instance and its biases
whenever a terminal voltage left ±20 V (/tmp/runs/c0_va, 781 s of CPU time).
It stopped at the same instant. Every excursion came in the trial step from
1537.09 to 1537.56 ns, and already in its first iteration outside ±20 V the
printed devices were spread over the whole array (1,263 device evaluations in
tiles of every row pair) and the switches (42), with a few in the precharge,
write driver and sense amplifier of some columns. So the iteration did not
run away in one latch, as in section 9.1, but in all cells at once, through
the rails VDDV and VSSV that they share. The build prints no iteration marker,
so the iterations before that one, within ±20 V, were not seen. The same run
also printed ten device evaluations at 22 to 23 V at 1164.9 ns, in the output
latches of the sense amplifiers of columns 5 and 9 during a read, from which
the iteration recovered, like the case at 611.7 ns of section 9.1.

The sense-window time points of section 9.2 mend the one event they bound.
The tighter relative tolerance shortens the steps across every fast event of
the circuit at once, at wake, at entry and at VDD's return as well as in the
reads, which is why it is the setting chosen.

10.3 Cost of the choice
-----------------------

Under the sign-off setting the retention_random run at sf_hot took 49,675
Newton iterations, against 31,340 for the "before" run up to its stop at
1537 ns of 1750 ns. The review found 49,699 for its own random-data case
under the sign-off setting against 42,656 for the sign-off run's checkerboard
retention at sf_hot under the old one, about 16 % more. In the sign-off run
of commit 2081615 (README, CI time), on the new setting, rw at sf_hot took
69,706 iterations and 13,921 accepted time points (2,626 rejected), against
11,345 (1,379) for the rw deck of commit 592a5af, before the island, under
the old setting in section 9.3, whose table gives accepted and rejected
points together. Retention at slow_cold
took 50,530 iterations and 11,069 (1,304) time points, standby at tt 42,437
and 10,131 (1,410), and power at tt, now with the 2 ns step limit, 11,239 and
2,376 (392), against 2,556 (404) for the deck of 592a5af with the 0.5 ns
limit. The whole run took 383.3 core-minutes, 152.1 of them in rw, 107.2 in
retention and 52.7 in standby.

11. Cost of the model bench and the sequencer's bench
=====================================================

The model bench (``python3 -m sawram.modelbench``) runs eight decks one after
the other in each of its runs, and the sequencer's bench (seq_leak) runs one.
Both are short beside rw and retention, but the model bench runs three times
in the sign-off run and once more for the planted fault precharge_clamp_vss,
so its cost counts four times. Every bench run below used ``signoff sim``
with one ngspice thread, under ``nice -n 5`` and ``/usr/bin/time``, on
2026-12-25, and the single decks were run by hand with ngspice on copies of a
run folder. The old commit 6a44fdd was run from a copy of its tree, and each
new commit from a copy of its own. The machine was shared with other
simulations at a load of 20 to 25 on 8 cores, and the CPU time of one
iteration varied by up to a quarter between runs, so the iteration counts and
the runs made side by side are the firmer measure of a trim.

11.1 Where the time goes
------------------------

The CPU time of each deck of the model bench is listed below. Each deck was
rerun by hand from the run folder of build/cm_model_tt85_old (tt, 85 C,
commit 6a44fdd), one at a time with ``rusage all`` added, in
build/cm_decks_tt85_old. Their sum of 378 s shows each deck's share rather
than an exact cost, because a whole run of the old commit at this condition
took 469 s once and 319 s another time (section 11.4).

.. list-table::
   :header-rows: 1

   * - Deck
     - CPU time (s)
     - Cause
   * - bench/seq/seq_leak.sp, clock cut to 24 pulses
     - 96.8
     - 24 clock periods of the kit-cell sequencer at about 230 Newton
       iterations a period, then 4.8 us at a 10 ns step limit, for the
       stopped figure alone
   * - bench/model/energy.sp
     - 91.6
     - the whole array at a 1 ns step limit for 1400 ns (1534 time points),
       and 20 s in a first operating point reached by gmin stepping
   * - bench/blocks/blk_control.sp
     - 60.6
     - no step limit is given, so ngspice holds every step to the 10 ps
       print step (5298 time points over 52 ns)
   * - bench/leakage.sp
     - 42.3
     - first operating point by gmin stepping (section 7)
   * - bench/blocks/blk_senseamp.sp
     - 40.6
     - the column run at the 10 ps print step, then 13 reruns of the offset
       search and split timing, which the model does not read
   * - bench/model/periphery.sp
     - 34.2
     - 12 us at a 20 ns step limit
   * - bench/power/island_leak.sp
     - 6.0
     - operating points only
   * - bench/model/blocks.sp
     - 5.9
     -

The sequencer's own bench took 5402 time points and 20877 iterations at tt.
Its 80 clock periods run to 800 ns, although the running window ends at
699 ns, and its 10 ns step limit holds about 420 points through the 4.2 us of
stopped clock, where the circuit only leaks.

11.2 Trims taken
----------------

The following changes were made.

* The sequencer's deck stops its clock after 70 pulses, at 700 ns. The
  running window (299 to 699 ns, 40 periods) sees the same stimulus as
  before. The stopped windows are now placed from the stop, 2.2 us after the
  last falling edge as before, so they run from 2.9 to 4.9 us, and the run
  ends 1 ns later. A measure at a computed end time fell a rounding error
  beyond the last time point and failed. The step limit is 100 ns, which
  only matters once the clock has stopped (commits a086880 and 6b1f6c3).
* The model bench runs that deck with 16 pulses in place of 24. The RTL
  reaches ACTIVE at 90 ns, so the clock stops seven periods later, at
  160 ns, and the deck's own check of ACTIVE after the stop still applies.
  Its stopped windows follow the stop, at 2.36 to 4.36 us (commit e391f87).
* The model bench cuts the sense amplifier's deck after the column run, so
  the offset search and the split timing are left to the blk_senseamp
  bench, which runs them itself. The two delays that the model reads come
  from the column run, which is unchanged (commit a086880).

11.3 Trims not taken
--------------------

The control deck's step limit was raised by hand from 10 ps on the deck of
build/cm_model_tt85_old (in build/cm_exp_control_STEP), and every setting
moved the access timing beyond 0.5 %, so the deck keeps its 10 ps. The
results are listed below.

.. list-table::
   :header-rows: 1

   * - Step limit
     - CPU time (s)
     - clk_to_wlen_ps
     - sae_after_wlen_ps
   * - 10 ps (the deck's own)
     - 53.3
     - 453.63
     - 1032.63
   * - 20 ps
     - 36.4
     - 460.21 (+1.45 %)
     - 1036.85 (+0.41 %)
   * - 50 ps
     - 19.4
     - 469.99 (+3.61 %)
     - 1050.65 (+1.74 %)
   * - 100 ps
     - 15.8
     - 474.66 (+4.64 %)
     - 1051.64 (+1.84 %)

A 100 ns step limit in the periphery deck (in place of 20 ns) cut that deck
from 34.3 to 25.3 s at tt, 85 C (build/cm_exp_periphery_20n and
build/cm_exp_periphery_100n). It moved recharge_pj by +0.44 % and the first
retention window of VDDAO by -1.1 %, where the island's current is still
settling (its two windows differ by 5.6 %), so the deck keeps 20 ns. A cut
of the control deck to the three cycles that the model reads was not tried,
because the deck prints every rule figure and a figure that is missing fails
the bench. The energy and leakage decks were left as they are: the trials of
section 7 (a 5 ns step, and source stepping to the first operating point)
moved their figures, and no other setting was tried on them.

11.4 Runs
---------

The sequencer's bench was run at its three corners, all at 85 C, on the old
commit and on 6b1f6c3 (the deck of e391f87 differs only in a comment), and
once more at fast_hot with the old and new runs side by side. Both figures
are listed as printed.

.. list-table::
   :header-rows: 1

   * - Run folder
     - Commit
     - Corner
     - CPU time (s)
     - Iterations
     - running_uw
     - stopped_nw
   * - build/cm_seq_tt_old
     - 6a44fdd
     - tt
     - 223.8
     - 20877
     - 105.75501
     - 291.46314
   * - build/cm_seq_tt_new
     - 6b1f6c3
     - tt
     - 190.1
     - 17829
     - 105.75501
     - 291.46758 (+0.002 %)
   * - build/cm_seq_slow_cold_old
     - 6a44fdd
     - slow_cold
     - 212.5
     - 20053
     - 82.268082
     - 29.462443
   * - build/cm_seq_slow_cold_new
     - 6b1f6c3
     - slow_cold
     - 180.1
     - 17115
     - 82.268082
     - 29.465278 (+0.010 %)
   * - build/cm_seq_fast_hot_old
     - 6a44fdd
     - fast_hot
     - 214.2
     - 21886
     - 136.47143
     - 2080.5041
   * - build/cm_seq_fast_hot_new
     - 6b1f6c3
     - fast_hot
     - 209.8
     - 18726
     - 136.47143
     - 2080.5055 (+0.0001 %)
   * - build/cm_seq_fast_hot_old_pair
     - 6a44fdd
     - fast_hot
     - 191.9
     - 21886
     - 136.47143
     - 2080.5041
   * - build/cm_seq_fast_hot_new_pair
     - e391f87
     - fast_hot
     - 168.6
     - 18726
     - 136.47143
     - 2080.5055 (+0.0001 %)

The model bench was run at its three conditions on the old commit, on
6b1f6c3 (sequencer at 24 pulses and the cut sense amplifier deck) and on
e391f87 (16 pulses). Each ``signoff sim`` command held exactly one run
(``--corner tt --at temp=27``, ``--corner fast_hot --at temp=85`` and
``--corner tt --at temp=85``). The runs named _pair were made last, the old
and new commits side by side at each condition. The bench prints 33
figures, and every one was compared with the old run. The largest change of
each run is listed below with two of the figures. The figures and iteration
counts of a commit were the same in every repeat.

.. list-table::
   :header-rows: 1

   * - Run folder
     - Commit
     - Condition
     - CPU time (s)
     - Sequencer deck iterations
     - bet_macro_us
     - standby_idle_nw
     - Largest change
   * - build/cm_model_tt_old
     - 6a44fdd
     - tt, 27 C
     - 464.2
     - 8172
     - 40.5257
     - 89.6332
     -
   * - build/cm_model_tt_new
     - 6b1f6c3
     - tt, 27 C
     - 412.2
     - 7317
     - 40.5147
     - 89.6575
     - domain_idle_nw, +0.030 %
   * - build/cm_model_tt_new2
     - e391f87
     - tt, 27 C
     - 319.9
     - 5497
     - 40.5136
     - 89.6599
     - domain_idle_nw, +0.033 %
   * - build/cm_model_fast_hot_old
     - 6a44fdd
     - fast_hot
     - 466.8
     - 8392
     - 0.956105
     - 4907.76
     -
   * - build/cm_model_fast_hot_new
     - 6b1f6c3
     - fast_hot
     - 402.0
     - 7547
     - 0.956105
     - 4907.76
     - standby_idle_no_sequencer_nw, +0.0004 %
   * - build/cm_model_fast_hot_new2
     - e391f87
     - fast_hot
     - 308.5
     - 5622
     - 0.956105
     - 4907.76
     - standby_idle_no_sequencer_nw, +0.0004 %
   * - build/cm_model_tt85_old
     - 6a44fdd
     - tt, 85 C
     - 468.7
     - 8071
     - 5.69265
     - 643.491
     -
   * - build/cm_model_tt85_new
     - 6b1f6c3
     - tt, 85 C
     - 386.3
     - 7217
     - 5.69613
     - 643.101
     - domain_idle_nw, -0.068 %
   * - build/cm_model_tt85_new2
     - e391f87
     - tt, 85 C
     - 309.4
     - 5395
     - 5.69604
     - 643.111
     - domain_idle_nw, -0.067 %
   * - build/cm_model_tt_old_pair
     - 6a44fdd
     - tt, 27 C
     - 335.9
     - 8172
     - 40.5257
     - 89.6332
     -
   * - build/cm_model_tt_new2_pair
     - e391f87
     - tt, 27 C
     - 284.8
     - 5497
     - 40.5136
     - 89.6599
     - domain_idle_nw, +0.033 %
   * - build/cm_model_fast_hot_old_pair
     - 6a44fdd
     - fast_hot
     - 356.1
     - 8392
     - 0.956105
     - 4907.76
     -
   * - build/cm_model_fast_hot_new2_pair
     - e391f87
     - fast_hot
     - 309.6
     - 5622
     - 0.956105
     - 4907.76
     - standby_idle_no_sequencer_nw, +0.0004 %
   * - build/cm_model_tt85_old_pair
     - 6a44fdd
     - tt, 85 C
     - 318.9
     - 8071
     - 5.69265
     - 643.491
     -
   * - build/cm_model_tt85_new2_pair
     - e391f87
     - tt, 85 C
     - 277.9
     - 5395
     - 5.69604
     - 643.111
     - domain_idle_nw, -0.067 %

Only the model parameter SEQUENCER_VDD differs between the old and new
parameter files (window1.svh and window2.svh), and the sense amplifier's
delays read the same to the last digit. The figures that moved are those
that hold the sequencer's stopped leakage: standby_idle_nw, standby_ratio_pct,
standby_idle_vdd_nw, domain_idle_nw and bet_macro_us. At tt, 85 C the model's
stopped figure went from 291.84 to 291.46 nW. It now sits 2.2 us after the
stop as in the sequencer's own bench, which reads 291.47 nW, where the old
model deck sat 2.76 us after it.

The first runs of the two commits did not meet the same load, so their CPU
times (464 to 469 s against 308 to 320 s) overstate the gain. Side by side, a model run took 13 to 15 % less CPU time
(table above). This agrees with the deck times of section 11.1, where the cut
sense amplifier deck saves 16.5 s (24.1 s in place of 40.6 s, by hand in
build/cm_exp_senseamp_cut) and the sequencer's deck needs a third fewer
iterations. By hand at tt, 85 C that deck took 85.9 s at 24 pulses and
63.4 s at 14 (build/cm_exp_sequencer_24 and build/cm_exp_sequencer_14). The
sequencer's bench took 12 % less side by side at fast_hot, with 14 % fewer
iterations. Its first new run at fast_hot (209.8 s) and the repeat (168.6 s)
took the same iterations, which shows the spread of a single CPU time here.

From the side-by-side runs, a model run saves about 45 s and a run of the
sequencer's bench about 25 s, so the sign-off run, with its four model runs
and three sequencer runs, should be about 4 core-minutes shorter. That
estimate has not been checked in a whole sign-off run.

Not run: the whole sign-off run, the planted fault precharge_clamp_vss, the
model bench at slow_cold, sf_hot and fs_hot (which it does not run in
sign-off), and blk_senseamp, whose deck is unchanged.

12. A stop at a clock edge on the extracted column slice
========================================================

With the column slice simulated from its extracted leaves (commit 0efb640),
the retention bench at fast_hot stopped at 1730.0 ns, on the rising clock
edge of the last read after wake, with ``Timestep too small`` and no node
named (build/runs/retention_fast_hot of that commit). The four other corners
of the same deck, rw at tt and slow_cold, and standby at tt ran through with
0 wrong bits.

The deck was run again with the PSP build of section 10.2 that prints every
device evaluation outside ±20 V (/tmp/rf). It printed array-wide excursions
at the top of the rising clock edges of four reads after wake, at 1620.1,
1640.1, 1660.1 and 1680.1 ns: 3,145 and 1,464 device evaluations at the first
two, in tiles of every row pair, with 191 in write drivers, 89 in precharges
and 16 in sense amplifiers. The iteration recovered at those edges. The run
was stopped by hand after 1680.1 ns, before the edge where the sign-off run
had stopped.
Every excursion came in the trial step that ends at the top of the clock's
0.1 ns ramp, the same signature as section 10.2: one step across a fast event
taken from the state before it, with the run-away spread over the array's
shared rails.

Two candidates were run on the failing deck and on the robustness set's
random-data retention deck, both at fast_hot (build/cand of commit 0efb640).

.. list-table::
   :header-rows: 1

   * - Candidate
     - retention, fast_hot
     - retention_random, fast_hot
   * - A: time points at 25, 50 and 75 ps into every rising clock edge
     - 0 wrong bits, 54,686 iterations, 13,741 accepted and 1,395 rejected
       time points
     - 0 wrong bits, 54,638 iterations, 13,737 and 1,390
   * - B: relative tolerance 5e-4
     - 0 wrong bits, 60,883 iterations, 13,566 and 2,648
     - 0 wrong bits, 60,927 iterations, 13,603 and 2,665

The failing run had taken 50,972 iterations up to its stop at 1730 of 1750
ns. Both ran through. Candidate A splits each clock edge in four for about 7 %
more iterations, against about 19 % for B, and it was taken for every long
deck, with the edge points in
the standby deck only in the cycles of its 2 ns breakpoint grid. The
robustness set was run again on the chosen setting (section 12.1).

12.1 Robustness set on the chosen setting
-----------------------------------------

The robustness set's three seeded stimuli were run again on the chosen
setting and the extracted column slice (commit f26bfdc, ``signoff sim
signoff/robust.toml`` into build/robust/settings and build/robust/standby of
that commit, 2026-12-25). Every run went through to its end and read back 0
wrong bits. The table gives Newton iterations and accepted and rejected time
points.

.. list-table::
   :header-rows: 1

   * - Stimulus
     - tt
     - slow_cold
     - fast_hot
     - sf_hot
     - fs_hot
   * - rw_random
     - 68,258 (14,734, 2,387)
     - 72,579 (14,692, 2,352)
     - 64,112 (14,439, 2,153)
     - 66,521 (14,014, 2,264)
     - 66,153 (14,025, 2,054)
   * - retention_random
     - 58,499 (13,950, 1,776)
     - 58,788 (13,836, 1,340)
     - 54,638 (13,737, 1,390)
     - 56,093 (13,511, 1,503)
     - 55,565 (13,462, 1,247)
   * - standby_random, 85 C
     - 43,183 (10,365, 1,448)
     - 40,996 (9,956, 882)
     - 41,334 (10,300, 1,296)
     -
     -

Wake on the random data was 51.58 to 52.97 ns in retention_random and 51.58
to 53.08 ns in standby_random. The default-tolerance twins of the set were
not run again. The runs shared the machine with the sign-off run of
f26bfdc, niced and in their own session group, so no CPU time of theirs is
given.

12.2 The offset bench
---------------------

The offset bench (bench/sa_offset.sp) now runs 40 samples at every corner
on the extracted sense amplifier, 3.75 s a sample. Each of its twelve
decisions sets the split with ``alterparam`` and a ``reset``, which expands
the whole netlist again and took about half of each sample. Setting the two
input sources with ``alter`` and no ``reset`` took 1.6 to 1.9 s a sample in
place of 2.9 to 3.7 s, on eight seeds of the extracted leaf at slow_cold run
by hand beside each other (scratch decks in /tmp/sat). Six seeds gave the
same offset, and two moved by 0.12 and 0.47 mV, one or two decisions near
the offset going the other way. Without a reset each operating point starts
from the last decision's state, so the output latch's starting state follows
the previous decision, where it was the same for every decision before. The
change was not taken.

