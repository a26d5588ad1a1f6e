=========================
SAWRAM retention leakage
=========================

1. Measurement
==============

The leakage bench (bench/leakage.sp) holds the whole array, the four power
switches, the CTRL driver and the 16 column clamps, with a 0 V probe on every
path of every rail. It runs at the corner's process and supply at 85 C, first
in idle and then in retention, and averages each mode over two successive
windows of a settled transient. Array leakage is the power that VDDA, VDDL and
VSSH deliver, each rail counted only while it delivers. In idle, PS2 and PS4
are left out. The bench prints each switch's current in both modes and the VDD
current of the gate drivers and clamps as periphery leakage. The PS3 probe sits
on the pswitch VSS pin, so it also carries the gate drivers' own leakage from
VDD.

ratio_pct is printed only when a 100 Mohm replica load on a second pair of
retention rails reads within 3 % of its known current and the two windows of
each mode agree within 1 %. Otherwise it is printed as failed.

2. Attempts
===========

The specification's limit of 10 % is missed at fs_hot. The attempts made so
far are listed below, each from ``signoff sim signoff/sawram.toml leakage``
at the corner named, 85 C (schematic).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - fs_hot ratio
   * - 1
     - Thin-oxide PS1 (16 um by 0.2 um) and PS3 (8 um by 0.2 um), rails
       0.65 V and 0.40 V
     - about 28 %, from the printed rail currents; the bench refused the
       ratio because its retention windows, 3 to 5 us, disagreed by 6 %
   * - 2
     - Thick-oxide PS1, PS3 and CTRL pull-down; retention windows at 20 to
       30 us
     - 11.7 %
   * - 3
     - Rails moved to 0.63 V and 0.35 V for the hold margin at sf_hot and
       slow_cold
     - 13.8 % (sf_hot and fast_hot at most 4.5 %)

The current rails (0.65 V and 0.35 V, for the hold margin at fs, -20 C and
1.32 V) are measured by the sign-off run named in the README. That run also
shows the limit missed at slow_cold, 85 C, for another reason (section 3).

3. Analysis
===========

With the switches in thick oxide the array itself sets the ratio. In retention
the feedback pMOS of each high-output inverter holds its stack node at V_FB,
so the lower driver conducts from VDDL to VSSV with Vgs = 0, Vds equal to the
cell voltage and only VSSH of reverse body bias. In idle the same inverter
leaks through its upper driver at the full supply. At fs_hot, 85 C, the two
currents differ by a factor of only 5 to 8 in this thin-oxide device, whose
body effect is weak, and the n-well junctions at VDDA add a fixed share of
about 4 %. In the rails sweep (doc/rails.rst) the lowest fs_hot ratio of the
cell alone at a cell voltage of 0.25 V is 10.3 %, at VSSH = 0.45 V, where the
nominal sf_hot QSNM is 60 mV, which the hold bench's rail error and mismatch
reduce below the 20 mV row. 

At slow_cold, 85 C, the idle leakage of the whole array is only 2.6 nA from
VDDA, while in retention VDDA still delivers 0.72 nA and VDDL and VSSH both
sink current. Almost all of the retention figure is then the reverse leakage of
the p+ diffusions of every load and feedback pMOS into their n-wells, which sit
at VDDA as the specification requires, with 0.4 V to 0.7 V of reverse bias. This
floor barely changes with the transistors' corner, so the ratio is largest
where idle leakage is smallest. The row therefore stays in signoff/pending with
its figures.
