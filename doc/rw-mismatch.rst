=======================================================
SAWRAM whole macro under mismatch: rw with 40 samples
=======================================================

1. Run
======

rw writes and reads back the checkerboard, its inverse and a walking one
through the whole macro (109 cycles, 48 reads of 16 bits), on the extracted
tile, switches and CTRL driver with the periphery as schematic, under the
simulator settings of doc/ci-options.rst (``xtrtol=7 reltol=2e-3``, a 2 ns
step limit, KLU). ``make rw-mismatch JOBS=7`` ran it once at tt with 40
mismatch samples, outside CI:

    signoff sim signoff/sawram.toml rw --corner tt --samples 40 -j 7 --out build/rw-mismatch

The run was made on a clone of commit 54f74e5 on 2026-12-24, from 01:49 to
04:27 UTC, on 8 cores with one ngspice thread a run. Sample n runs with the
fixed seed n; the nominal run has no mismatch. The netlist and benches of rw
have not changed since that commit.

2. Every sample
===============

The table gives each run's errors, the bits of the 48 reads that differ from
the written words, and its ngspice elapsed time. It was read from each run
folder by the loop below (errors from post.log, the time from rusage.txt, the
seed from run.sp).

.. code-block:: bash

    cd build/rw-mismatch/spec/rw
    for d in tt $(ls -d tt_sample_* | sort -V); do
      e=$( [ -f $d/post.log ] && grep -o "errors = [0-9]*" $d/post.log | cut -d' ' -f3 || echo stopped)
      s=$(grep -o "Total elapsed time (seconds) = [0-9.]*" $d/rusage.txt | awk '{print $NF}')
      seed=$(grep -m1 -o "seed=[0-9]*" $d/run.sp | cut -d= -f2)
      echo "$d $seed $e $s"
    done

.. list-table::
   :header-rows: 1

   * - Run
     - Seed
     - Errors
     - Elapsed (s)
   * - nominal
     - (none)
     - 0
     - 1372
   * - sample 1
     - 1
     - 0
     - 1408
   * - sample 2
     - 2
     - 0
     - 1404
   * - sample 3
     - 3
     - 0
     - 1436
   * - sample 4
     - 4
     - 0
     - 1364
   * - sample 5
     - 5
     - 0
     - 1405
   * - sample 6
     - 6
     - 0
     - 1445
   * - sample 7
     - 7
     - 0
     - 1472
   * - sample 8
     - 8
     - 0
     - 1530
   * - sample 9
     - 9
     - 0
     - 1490
   * - sample 10
     - 10
     - none: stopped at 341.8 ns (section 3)
     - 409
   * - sample 11
     - 11
     - 0
     - 1515
   * - sample 12
     - 12
     - 0
     - 1531
   * - sample 13
     - 13
     - 0
     - 1493
   * - sample 14
     - 14
     - 0
     - 1525
   * - sample 15
     - 15
     - 0
     - 1499
   * - sample 16
     - 16
     - 0
     - 1525
   * - sample 17
     - 17
     - 0
     - 1508
   * - sample 18
     - 18
     - 0
     - 1505
   * - sample 19
     - 19
     - 0
     - 1517
   * - sample 20
     - 20
     - 0
     - 1513
   * - sample 21
     - 21
     - 0
     - 1553
   * - sample 22
     - 22
     - 0
     - 1672
   * - sample 23
     - 23
     - 0
     - 1633
   * - sample 24
     - 24
     - 0
     - 1650
   * - sample 25
     - 25
     - 0
     - 1653
   * - sample 26
     - 26
     - 0
     - 1622
   * - sample 27
     - 27
     - 0
     - 1634
   * - sample 28
     - 28
     - 0
     - 1682
   * - sample 29
     - 29
     - 0
     - 1727
   * - sample 30
     - 30
     - 0
     - 1747
   * - sample 31
     - 31
     - 0
     - 1706
   * - sample 32
     - 32
     - 0
     - 1705
   * - sample 33
     - 33
     - 0
     - 1644
   * - sample 34
     - 34
     - 0
     - 1655
   * - sample 35
     - 35
     - 0
     - 1653
   * - sample 36
     - 36
     - 0
     - 1648
   * - sample 37
     - 37
     - 0
     - 1548
   * - sample 38
     - 38
     - 0
     - 1662
   * - sample 39
     - 39
     - 0
     - 1580
   * - sample 40
     - 40
     - 0
     - 1599

39 of the 40 samples and the nominal run read back every bit with 0 errors.
signoff printed "1 of 40 runs failed" for sample 10 and ended the command with
an error, as a stopped run fails the row.

3. Sample 10
============

Sample 10 stopped at 341.8 ns, during the read of word 5, with a time step too
small at node vddl, and printed no errors figure. The same deck that signoff
wrote for it was run by hand with ngspice in a copy of its folder, with only
the option line ``xtrtol=7 reltol=2e-3`` removed, so with trtol 1 and reltol
1e-3. It ran to 1100 ns in 3220 s, and ``python3 -m sawram.readback
bench/rw.json --waves waves.txt --vdd 1.2`` printed errors = 0. Sample 10 thus
reads and writes correctly, and the stop belongs to the simulator settings;
doc/ci-options.rst (section 5) gives it beside the same stop met earlier at
sf_hot. Its cause and the time points that mend it are in section 9 of that
document, where the same deck with them reads back with 0 errors.

4. Sum
======

With the rerun of sample 10, all 40 samples at tt wrote and read back the
three patterns with 0 errors. Under the CI settings alone, 39 of 40 samples
gave 0 errors and one stopped.
