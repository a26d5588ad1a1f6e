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
   * - ``xtrtol=7``, ``xtrtol=3``
     - retention deck (7) and rw deck (3) only, written by sawram/patterns.py
     - the truncation-error tolerance of 7 in place of the 1 that ngspice
       forces when XSPICE devices (the sequencer's bridges and d_cosim) are
       present
   * - maximum step 0.5 ns
     - every whole-macro deck
     - kept; 2 ns was tried on rw and retention (section 2)

The access and power decks keep trtol 1, because xtrtol=7 moved the access
time by 2.4 % (section 2) and power was not proven both ways. KLU breaks
``.noise``, which SAWRAM does not use.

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
commit). rw now uses xtrtol=3 and retention keeps 7.
