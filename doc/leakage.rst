=========================
SAWRAM retention leakage
=========================

1. Measurement
==============

The leakage bench (bench/leakage.sp) holds the whole array, the four power
switches, the CTRL driver and the 16 column precharge and clamp blocks, with a
0 V probe on every path of every rail and on each of the 32 bitline ports of
the array. It runs at the corner's process and supply at 85 C, first in idle
and then in retention, and averages each mode over two successive windows of a
settled transient.

Array leakage is the power delivered into the array, the four switches and the
CTRL driver, each source counted only while it delivers. The terms are listed
below.

.. list-table::
   :header-rows: 1

   * - Term
     - Idle
     - Retention
   * - VDDA (PS1 and every n-well)
     - counted at VDDA
     - counted at VDDA
   * - VDDL
     - CTRL driver only (PS2 left out)
     - CTRL driver and PS2
   * - VSSH
     - left out (PS4 off)
     - PS4
   * - bitline ports
     - counted at VDD, which feeds them through the precharge devices
     - counted at VSSH, which feeds them through the clamps

The clamp and precharge currents that do not enter the array are printed apart
(clamp_idle_na, clamp_ret_na, periphery_idle_nw, periphery_ret_nw), together
with the bitline term (bitline_idle_nw, bitline_ret_nw) and the idle leakage
per cell (idle_cell_pw, the idle figure over 256 cells).

Until commit 2733d88 the switch and clamp averages were measured under the
names of their nA figures (ps1_idle_na and the others, clamp_idle_na and
clamp_ret_na), so the log gave each of these names twice, first in amperes
from the measure and then in nA. No row reads them, but a reader of the log
could take the first. The measures now carry names ending in _a, and a rerun at
tt (``signoff sim signoff/sawram.toml leakage --corner tt -j 1``, 2026-12-24)
gave the same ratio, 3.876 %, with each nA figure printed once.

ratio_pct is printed only when three known answers and the windows agree. A
100 Mohm replica load on a second pair of retention rails must read within
3 % of its known current. A replica column, a precharge block whose probed
bitline carries a 1 Gohm resistor to VSS, must read that resistor's current
within 3 % in both modes. The two windows of each mode must agree within 1 %.
Otherwise the ratio is printed as failed.

2. Figures before and after the bitline boundary
================================================

Until the boundary was corrected, the bitlines were counted in retention
through the clamp probe, but their current in idle went to periphery. At
slow corners the pass-gate leakage from a precharged bitline into a cell
holding 0 is the largest idle path of the cell, so idle was understated. The
figures below compare the two definitions on the same netlist (schematic,
estimated wire loads, rails 0.65 V and 0.35 V, 85 C). The "before" column is
the sign-off run on commit 1dd1151 named in the README of that commit. The
"after" columns are ``signoff sim signoff/sawram.toml leakage --corner C`` on
the same netlist with the corrected bench, on 2026-12-23.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ratio before (%)
     - Ratio after (%)
     - Idle (nW)
     - Bitline term in idle (nW)
     - Retention (nW)
     - Idle per cell (pW)
   * - tt
     - 8.57
     - 3.86
     - 66.1
     - 36.3
     - 2.55
     - 258
   * - slow_cold
     - 27.5
     - 15.73
     - 4.96
     - 2.13
     - 0.781
     - 19.4
   * - fast_hot
     - 4.68
     - 2.21
     - 764.5
     - 403.9
     - 16.9
     - 2986
   * - sf_hot
     - 8.30
     - 7.13
     - 58.9
     - 8.31
     - 4.20
     - 230
   * - fs_hot
     - 14.4
     - 3.02
     - 123.8
     - 97.9
     - 3.74
     - 484

No device changed between the two columns. In retention the bitline term is
almost nothing (3.9 pA at slow_cold, 9.2 pA at fs_hot), because the cells that
hold 1 push current into the clamped bitlines, which then deliver into the
cells that hold 0 only the difference. The limit of 10 % is now met at every
corner but slow_cold, and the stretch row of 3 % at fast_hot is met. The
figures of the sign-off run on the extracted blocks are in the README.

3. Attempts
===========

The attempts made on the ratio are listed below, each from ``signoff sim
signoff/sawram.toml leakage`` at the corner named, 85 C (schematic), except
attempt 4, which is the rails sweep of one cell.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result
   * - 1
     - Thin-oxide PS1 (16 um by 0.2 um) and PS3 (8 um by 0.2 um), rails
       0.65 V and 0.40 V
     - about 28 % at fs_hot, from the printed rail currents; the bench refused
       the ratio because its retention windows, 3 to 5 us, disagreed by 6 %
   * - 2
     - Thick-oxide PS1, PS3 and CTRL pull-down; retention windows at 20 to
       30 us
     - 11.7 % at fs_hot
   * - 3
     - Rails moved to 0.63 V and 0.35 V for the hold margin at sf_hot and
       slow_cold
     - 13.8 % at fs_hot (sf_hot and fast_hot at most 4.5 %)
   * - 4
     - Both rails raised together at a cell voltage of 0.30 V, VSSH from
       0.35 V to 0.70 V, with the bitlines inside the boundary in idle
     - no point at or below 10 % at ss, fs and sf together (table below);
       rails kept at 0.65 V and 0.35 V

Attempt 4 is ``python3 -m sawram.rails --wdrv 0.5 --wfb 0.15 --wlow 0.25
--vssh 0.35,0.4,0.45,0.5,0.55,0.6,0.65,0.7 --vcell 0.3 --corners
ss_hot,fs_hot,sf_hot,fs_cold_high`` (build/rails-high, 2026-12-23). It solves one
cell with its pass gates on ideal rails, so its ratios leave out the switches,
the CTRL driver and the clamps, and its QSNM is nominal, without the rail error
and mismatch of the hold rows. ss_hot is ss, 1.08 V, 85 C, and fs_cold_high is
fs, 1.32 V, -20 C.

.. list-table::
   :header-rows: 1

   * - VSSH (V)
     - Ratio ss_hot (%)
     - Ratio fs_hot (%)
     - Ratio sf_hot (%)
     - QSNM sf_hot (mV)
     - QSNM fs_cold_high (mV)
   * - 0.35
     - 14.56
     - 3.22
     - 7.80
     - 93.5
     - 75.5
   * - 0.40
     - 13.20
     - 2.97
     - 9.69
     - 86.5
     - 83.5
   * - 0.45
     - 11.83
     - 2.77
     - 12.28
     - 79.5
     - 89.5
   * - 0.50
     - 10.45
     - 2.62
     - 15.84
     - 71.5
     - 94.5
   * - 0.55
     - 9.59
     - 2.54
     - 20.74
     - 64.5
     - 101.5
   * - 0.60
     - 9.90
     - 2.54
     - 27.53
     - 56.5
     - 107.5
   * - 0.65
     - 10.77
     - 2.63
     - 37.01
     - 49.5
     - 113.5
   * - 0.70
     - 12.42
     - 2.85
     - 50.39
     - 41.5
     - 119.5

Raising both rails lowers the reverse bias of the pMOS junctions at ss, as
expected, but it also brings VDDL and V_FB toward VDDA, so the load and
feedback pMOS lose their back bias and leak more at sf. The two curves cross
near VSSH = 0.45 V at about 12 %, above the limit, while the sf_hot QSNM falls
by 14 mV, which would take the sf_hot hold row (35.2 mV mean - 4 sigma at
0.35 V) close to its 20 mV limit. Any point above 0.35 V would also need a
pMOS leg on PS4 and on the clamps and a higher off margin on the CTRL pMOS.
Since no point meets the limit, none was chosen, and the settling of
blk_pswitch and blk_ctrldrv at slow_cold was checked at the kept rails only
(doc/crossings.rst).

4. Analysis
===========

At slow_cold, 85 C, the idle leakage of the whole array is only 4.96 nW from
all its sources, while in retention VDDA still delivers 0.72 nA into the
n-wells. This is the gate-edge leakage of the p+ junctions of every load and
feedback pMOS into its n-well, which sits at VDDA as the specification
requires, with 0.4 V to 0.7 V of reverse bias in retention. It scales with the
pMOS width, which is already the kit's minimum of 0.15 um for both devices,
and it barely changes with the transistors' corner, so the ratio is largest
where idle leakage is smallest. With the wells fixed at VDDH the only lever is
the reverse bias, which attempt 4 shows cannot be lowered without losing more
at sf. The row leakage_ratio therefore stays in signoff/pending at slow_cold
with its best figure after four recorded attempts.
