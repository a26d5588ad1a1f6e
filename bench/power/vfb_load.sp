SAWRAM V_FB load of the whole array, charge method
* ============================================================================
* vfb_load.sp  V_FB capacitance of the schematic array
* ============================================================================
* V_FB is ramped from 0 to VDDL - dvret with the array on full supply, as at
* entry, and the charge delivered gives the load of the CTRL driver bench.

.include bench/rails.inc
.include design/cell10t.sp
.include design/tile2x4.sp
.include design/array16x16.sp
.include bench/array_ic.inc

* ---------------------------------------------------------------------------
* supplies, array in access mode
* ---------------------------------------------------------------------------
VDDV   VDDV   0      {vdd}
VSSV   VSSV   0      0
VNW    VNW    0      {vdd}
VHIGH  HIGH   0      {vdd}
XWLDRV WLOFF  HIGH   HIGH 0 sg13g2_inv_1
VBL    BLALL  0      {vdd}
VFBS   VFBS   0      PWL(0 0 10n 0 60n {vddl_nom - dvret})
VPROBE VFBS   VFB    0

XARR   BLALL BLALL BLALL BLALL BLALL BLALL BLALL BLALL BLALL BLALL BLALL BLALL BLALL BLALL BLALL BLALL BLALL BLALL BLALL BLALL BLALL BLALL BLALL BLALL BLALL BLALL BLALL BLALL BLALL BLALL BLALL BLALL WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF VDDV VSSV VFB VNW 0 array16x16

.tran 0.5n 100n
.control
save v(vfb) i(vprobe)
run
meas tran q_ramp integ i(vprobe) from=10n to=60n
meas tran vfb_end find v(vfb) at=60n
let cvfb_pf = q_ramp / vfb_end * 1e12
print cvfb_pf
.endc
.end
