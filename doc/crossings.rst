================================
SAWRAM block crossing runs
================================

1. Crossings
============

Every block of the macro has a short testbench of its own, and three more
testbenches give the read, write and sense margins of one column. Each was run
once at the crossings of process, temperature, supply and wiring that the
specification's ranges allow, outside CI, on the schematic. The crossings are
listed below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Temperature
     - VDDH
     - Resistors and capacitors
   * - ss, -20 C, 1.32 V
     - ss
     - -20 C
     - 1.32 V
     - wcs
   * - ff, 85 C, 1.08 V
     - ff
     - 85 C
     - 1.08 V
     - bcs
   * - ss, -20 C, 1.08 V, bcs
     - ss
     - -20 C
     - 1.08 V
     - bcs
   * - ff, 85 C, 1.32 V, wcs
     - ff
     - 85 C
     - 1.32 V
     - wcs

The retention rails follow the corner of the transistors (dvret of 10 mV at ss
and -10 mV at ff). The first two crossings are the slow_cold and fast_hot
corners of the sign-off limits with the supply moved (``--at vdd=1.32`` and
``--at vdd=1.08``). The last two come from a scratch configuration with corners
of its own, because the locked corners tie each wiring corner to one process
corner.

2. Runs
=======

All runs were made with ``signoff sim`` on 23 Dec 2026, nominal devices
(``--samples 0``), with their output under ``build/margins/``.

- ``x_ss_cold_high``: every testbench at slow_cold with vdd = 1.32 (blk_seq in
  ``x_ss_cold_high_seq``, because its Icarus image was not yet built).
- ``x_ff_hot_low``: every testbench at fast_hot with vdd = 1.08.
- ``x_wiring``: every testbench at the two wiring crossings.
- ``x_pinned``: blk_pswitch and blk_ctrldrv at the last three crossings.

The last run holds the whole-array load of blk_pswitch and blk_ctrldrv as it
was committed (schematic tile2x4 with its estimated wire loads and initial
conditions), because the working copy of the array was then being moved to the
extracted tile. The first crossing ran before that move, on the same array.

3. Results
==========

Each figure is judged against the budget of the architecture, or where it has
none, against the testbench's own check. These are a restore within the 5 ns
precharge phase, a bitline below 0.1 V within 0.5 ns, a cell that flips at
least 1 ns before WL falls, sense and latch within 0.8 ns, a bitline split of
at least 70.7 mV (5 sigma of the slow_cold offset plus 25 mV), a WL edge within
150 ps, CLK to WL within 1.2 ns, the access drop of the switches within 50 mV,
rail settling within 100 ns, V_FB settling within 200 ns, a read noise margin
of 40 mV, a write-trip voltage of 110 mV and an offset of the nominal amplifier
within 1 mV. The two margin figures are nominal here, and their budgets apply
to mean - 4 sigma of 40 samples at the worst corner. The results are listed
below.

.. list-table::
   :header-rows: 1

   * - Block
     - Crossing
     - Figures
     - Result
   * - precharge
     - ss, -20 C, 1.32 V
     - restore 0.22 ns, clamp settles 0.79 ns
     - met
   * - precharge
     - ff, 85 C, 1.08 V
     - restore 0.19 ns, clamp settles 0.80 ns
     - met
   * - precharge
     - ss, -20 C, 1.08 V, bcs
     - restore 0.29 ns, clamp settles 3.44 ns
     - met
   * - precharge
     - ff, 85 C, 1.32 V, wcs
     - restore 0.16 ns, clamp settles 0.45 ns
     - met
   * - wdriver
     - ss, -20 C, 1.32 V
     - bitline below 0.1 V 0.18 ns, flip 3.25 ns before WL falls, 0 write errors
     - met
   * - wdriver
     - ff, 85 C, 1.08 V
     - bitline below 0.1 V 0.18 ns, flip 3.26 ns before WL falls, 0 write errors
     - met
   * - wdriver
     - ss, -20 C, 1.08 V, bcs
     - bitline below 0.1 V 0.27 ns, flip 3.12 ns before WL falls, 0 write errors
     - met
   * - wdriver
     - ff, 85 C, 1.32 V, wcs
     - bitline below 0.1 V 0.14 ns, flip 3.32 ns before WL falls, 0 write errors
     - met
   * - senseamp
     - ss, -20 C, 1.32 V
     - SAE to Q 0.35 ns, split 1342 mV, 0 read errors, 0 hold errors
     - met
   * - senseamp
     - ff, 85 C, 1.08 V
     - SAE to Q 0.39 ns, split 1097 mV, 0 read errors, 0 hold errors
     - met
   * - senseamp
     - ss, -20 C, 1.08 V, bcs
     - SAE to Q 0.52 ns, split 1074 mV, 0 read errors, 0 hold errors
     - met
   * - senseamp
     - ff, 85 C, 1.32 V, wcs
     - SAE to Q 0.30 ns, split 1342 mV, 0 read errors, 0 hold errors
     - met
   * - rowdec
     - ss, -20 C, 1.32 V
     - WL rise 85 ps, unselected WL 1.1 mV
     - met
   * - rowdec
     - ff, 85 C, 1.08 V
     - WL rise 91 ps, unselected WL 1.1 mV
     - met
   * - rowdec
     - ss, -20 C, 1.08 V, bcs
     - WL rise 119 ps, unselected WL 0.9 mV
     - met
   * - rowdec
     - ff, 85 C, 1.32 V, wcs
     - WL rise 73 ps, unselected WL 1.2 mV
     - met
   * - control
     - ss, -20 C, 1.32 V
     - CLK to WL 538 ps, WLEN margin 251 ps, 0 rule failures
     - met
   * - control
     - ff, 85 C, 1.08 V
     - CLK to WL 577 ps, WLEN margin 263 ps, 0 rule failures
     - met
   * - control
     - ss, -20 C, 1.08 V, bcs
     - CLK to WL 884 ps, WLEN margin 240 ps, 0 rule failures
     - met
   * - control
     - ff, 85 C, 1.32 V, wcs
     - CLK to WL 417 ps, WLEN margin 264 ps, 0 rule failures
     - met
   * - ioreg
     - ss, -20 C, 1.32 V
     - D to Q 224 ps, 0 wrong outputs
     - met
   * - ioreg
     - ff, 85 C, 1.08 V
     - D to Q 228 ps, 0 wrong outputs
     - met
   * - ioreg
     - ss, -20 C, 1.08 V, bcs
     - D to Q 360 ps, 0 wrong outputs
     - met
   * - ioreg
     - ff, 85 C, 1.32 V, wcs
     - D to Q 166 ps, 0 wrong outputs
     - met
   * - clockgate
     - ss, -20 C, 1.32 V
     - GCLK width error 13 ps, gated GCLK 0.01 mV
     - met
   * - clockgate
     - ff, 85 C, 1.08 V
     - GCLK width error 19 ps, gated GCLK 0.02 mV
     - met
   * - clockgate
     - ss, -20 C, 1.08 V, bcs
     - GCLK width error 28 ps, gated GCLK 0.01 mV
     - met
   * - clockgate
     - ff, 85 C, 1.32 V, wcs
     - GCLK width error 12 ps, gated GCLK 0.02 mV
     - met
   * - seq
     - ss, -20 C, 1.32 V
     - 0 order errors, break before make 10.0 ns
     - met
   * - seq
     - ff, 85 C, 1.08 V
     - 0 order errors, break before make 10.0 ns
     - met
   * - seq
     - ss, -20 C, 1.08 V, bcs
     - 0 order errors, break before make 10.0 ns
     - met
   * - seq
     - ff, 85 C, 1.32 V, wcs
     - 0 order errors, break before make 10.0 ns
     - met
   * - pswitch
     - ss, -20 C, 1.32 V
     - access drop 18.9 mV, VDDV settles 3.3 ns, VSSV 2.8 ns
     - met
   * - pswitch
     - ff, 85 C, 1.08 V
     - access drop 25.0 mV, VDDV settles 4.5 ns, VSSV 4.5 ns
     - met
   * - pswitch
     - ss, -20 C, 1.08 V, bcs
     - access drop 16.7 mV, VDDV settles 5.5 ns, VSSV 4.6 ns
     - met
   * - pswitch
     - ff, 85 C, 1.32 V, wcs
     - access drop 28.9 mV, VDDV settles 3.3 ns, VSSV 3.2 ns
     - met
   * - ctrldrv
     - ss, -20 C, 1.32 V
     - V_FB settles 14.3 ns
     - met
   * - ctrldrv
     - ff, 85 C, 1.08 V
     - V_FB settles 2.8 ns
     - met
   * - ctrldrv
     - ss, -20 C, 1.08 V, bcs
     - V_FB settles 30.5 ns
     - met
   * - ctrldrv
     - ff, 85 C, 1.32 V, wcs
     - V_FB settles 1.9 ns
     - met
   * - read_margin
     - ss, -20 C, 1.32 V
     - RNM 426.5 mV
     - met
   * - read_margin
     - ff, 85 C, 1.08 V
     - RNM 260.5 mV
     - met
   * - read_margin
     - ss, -20 C, 1.08 V, bcs
     - RNM 353.5 mV
     - met
   * - read_margin
     - ff, 85 C, 1.32 V, wcs
     - RNM 299.5 mV
     - met
   * - write_margin
     - ss, -20 C, 1.32 V
     - write trip 431.4 mV
     - met
   * - write_margin
     - ff, 85 C, 1.08 V
     - write trip 442.1 mV
     - met
   * - write_margin
     - ss, -20 C, 1.08 V, bcs
     - write trip 341.6 mV
     - met
   * - write_margin
     - ff, 85 C, 1.32 V, wcs
     - write trip 546.9 mV
     - met
   * - sa_offset
     - ss, -20 C, 1.32 V
     - offset -0.06 mV
     - met
   * - sa_offset
     - ff, 85 C, 1.08 V
     - offset 0.18 mV
     - met
   * - sa_offset
     - ss, -20 C, 1.08 V, bcs
     - offset -0.06 mV
     - met
   * - sa_offset
     - ff, 85 C, 1.32 V, wcs
     - offset -0.06 mV
     - met

Every block works at every crossing, so no block was changed and no crossing
row is added. The sense amplifier's SAE-to-Q figure is the slower edge of a
column read. The set split of its timing check was 68 mV in these runs, and is
71 mV since (see the margin notes, section 4.1).
