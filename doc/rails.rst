===================================
SAWRAM retention rails and cell sizes
===================================

1. Chosen point
===============

The cell and its retention rails were re-derived for SG13G2 from the 60 nm
design of the article "Ultralow-Voltage Retention SRAM With a Power Gating Cell
Architecture Using Header and Footer Power-Switches" (Section V.A, Table 3). The
chosen point is compared with the article's in the table below.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Article (60 nm)
     - SAWRAM (SG13G2 sg13_lv)
   * - Channel length
     - 60 nm
     - 130 nm (kit minimum)
   * - W_LD, W_pass
     - 100 nm, 100 nm
     - 150 nm, 150 nm (pass gate 180 nm long)
   * - W_DRV
     - 140 nm, both drivers
     - 500 nm upper driver, 250 nm lower driver
   * - W_FB
     - 160 nm
     - 150 nm (kit minimum)
   * - VDDL / VSSH
     - 0.50 V / 0.30 V
     - 0.65 V / 0.35 V
   * - Cell voltage in retention
     - 0.20 V
     - 0.30 V

2. What changed and why
=======================

The sweep (``make rails``, sawram/rails.py) solves one cell with its pass gates
on ideal retention rails, bitlines at VSSH and WL low. For each point it gives
the N1-node QSNM by DC sweep (worst of both states and both sides) and the
leakage ratio of the cell alone, retention power over full-supply idle power at
the corner's temperature. The map of the worst QSNM and the leakage ratio over
W_DRV and W_FB is in ``doc/rails-contour.png``; it was made by ``make rails``
at tt and fs_hot. The sf_hot figures of this section, and the fs_hot ratios
quoted in doc/leakage.rst, come from a wider run of the same script,
``python3 -m sawram.rails --wdrv 0.5,0.7 --wfb 0.15,0.25 --wlow 0.25 --vssh
0.3,0.35,0.4,0.45 --vcell 0.25,0.28,0.3 --corners
tt,slow_cold,sf_hot,fs_hot,fast_hot``. That run was made before gmin was
lowered, so its slow_cold points are not used. All are schematic figures of
one cell with nominal devices.

2.1 Cell voltage
----------------

At 0.20 V the nominal QSNM at sf_hot falls to 45 to 65 mV for VSSH of 0.4 V
and above, and the hold bench on the real switches, with the corner's 10 mV
rail error and 40 mismatch samples, has a sigma of about 10 mV there. Mean
minus 4 sigma would then be near zero. At 0.28 V the hold rows held at every
corner of the specification, but the crossing at fs, -20 C and VDDH = 1.32 V
gave 17.8 mV, because a high VDDH only back-biases the pMOS in retention. At
0.30 V every row and crossing holds (section 3).

2.2 Driver widths
-----------------

In retention the feedback pMOS of the high-output inverter holds the stack node
at V_FB, so the lower driver alone carries the nMOS leakage, from VDDL to VSSV
with Vgs = 0 and Vds equal to the cell voltage. In idle the stack node is near
0 V and the upper driver carries the leakage at the full supply. The lower
driver was therefore halved to 250 nm, which lowers the retention leakage
without touching idle, while the upper driver was widened to 500 nm to keep the
read pull-down of the stack about 1.5 times the pass gate.

Lengthening the lower driver was tried first (0.3 um and 0.5 um, in a first
sweep whose table was not kept). It raised the leakage ratio at fs_hot,
because the kit's halo devices have their highest threshold at minimum length,
and it lowered the QSNM, so both drivers stay at 130 nm.

2.3 Feedback width
------------------

A wider feedback pMOS adds leakage from V_FB into the stack node of the
low-output inverter at fs_hot and moves the QSNM by less than 10 mV, so it stays
at the kit's minimum width.

2.4 VSSH
--------

A higher VSSH back-biases the nMOS more and lowers the leakage ratio at fs_hot,
and it weakens the nMOS against the pMOS, which lowers the sf_hot margin.
VSSH = 0.35 V keeps the sf_hot margin while staying close to the lowest fs_hot
ratio.

3. Results at the chosen point
==============================

The hold figures come from the sign-off run named in the README, with 40
mismatch samples a corner (schematic). They are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean (mV)
     - Sigma (mV)
     - Mean - 4 sigma (mV)
   * - tt
     - 130.1
     - 7.31
     - 100.8
   * - slow_cold
     - 112.9
     - 7.51
     - 82.9
   * - fast_hot
     - 143.1
     - 7.38
     - 113.5
   * - sf_hot
     - 76.0
     - 10.20
     - 35.2
   * - fs_hot
     - 88.1
     - 8.17
     - 55.4
   * - fs, -20 C, 1.32 V
     - 59.8
     - 8.28
     - 26.7

The design target of 40 mV is missed at sf_hot and at the fs crossing. The
leakage ratio of the whole array with its switches and CTRL driver, from the
same run, is above the specification's 10 % at slow_cold and fs_hot
(doc/leakage.rst).
