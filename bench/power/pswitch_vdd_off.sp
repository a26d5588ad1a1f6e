SAWRAM power switches in retention, VDD ramped down and back
* ============================================================================
* pswitch_vdd_off.sp  VDDV and VSSV while VDD goes away
* ============================================================================
* S1..S4 are held at their retention values from VDDAO, as the island holds
* them. One row of 16 cells in retention and 20 pF on each rail stand for
* the array. VDD falls from 100 ns to 200 ns, stays at 0 V for 4.75 us and
* returns by 5.05 us. A node left on VDD sinks slowly once VDD is gone, so a
* short off time would hide it.

.include bench/rails.inc
.include design/dminv.sp
.include design/cell10t.sp

* ---------------------------------------------------------------------------
* supplies
* ---------------------------------------------------------------------------
VDDA   VDDA   0      {vdd}
VDDAO  VDDAO  0      {vdd}
VDD    VDD    0      PWL(0 {vdd} 100n {vdd} 200n 0 4950n 0 5050n {vdd})
VDDLS  VDDLS  0      {vddl_nom - dvret}
RDDL   VDDLS  VDDL   100
VSSHS  VSSHS  0      {vssh_nom + dvret}
RSSH   VSSHS  VSSH   100
VFB    VFB    0      {vddl_nom - dvret}

* ---------------------------------------------------------------------------
* retention values
* ---------------------------------------------------------------------------
VS1    S1     0      0
VS2    S2     VDDAO  0
VS3    S3     0      0
VS4    S4     VDDAO  0

XSW    VDDA VDDAO VDD VDDL VSSH 0 VDDV VSSV S1 S2 S3 S4 pswitch

* ---------------------------------------------------------------------------
* array stand-in, wordline low
* ---------------------------------------------------------------------------
CDDV   VDDV   0      20p
CSSV   VSSV   0      20p
XC0   BLH  BLH  0 VDDV VSSV VFB VDDA 0 cell10t
XC1   BLH  BLH  0 VDDV VSSV VFB VDDA 0 cell10t
XC2   BLH  BLH  0 VDDV VSSV VFB VDDA 0 cell10t
XC3   BLH  BLH  0 VDDV VSSV VFB VDDA 0 cell10t
XC4   BLH  BLH  0 VDDV VSSV VFB VDDA 0 cell10t
XC5   BLH  BLH  0 VDDV VSSV VFB VDDA 0 cell10t
XC6   BLH  BLH  0 VDDV VSSV VFB VDDA 0 cell10t
XC7   BLH  BLH  0 VDDV VSSV VFB VDDA 0 cell10t
XC8   BLH  BLH  0 VDDV VSSV VFB VDDA 0 cell10t
XC9   BLH  BLH  0 VDDV VSSV VFB VDDA 0 cell10t
XC10  BLH  BLH  0 VDDV VSSV VFB VDDA 0 cell10t
XC11  BLH  BLH  0 VDDV VSSV VFB VDDA 0 cell10t
XC12  BLH  BLH  0 VDDV VSSV VFB VDDA 0 cell10t
XC13  BLH  BLH  0 VDDV VSSV VFB VDDA 0 cell10t
XC14  BLH  BLH  0 VDDV VSSV VFB VDDA 0 cell10t
XC15  BLH  BLH  0 VDDV VSSV VFB VDDA 0 cell10t
* bitlines clamped at VSSH
VBLH   BLH    VSSH   0

.ic v(vddv)={vddl_nom - dvret} v(vssv)={vssh_nom + dvret}
.ic v(xc0.q)=0 v(xc0.qb)={vdd} v(xc1.q)=0 v(xc1.qb)={vdd} v(xc2.q)=0 v(xc2.qb)={vdd} v(xc3.q)=0 v(xc3.qb)={vdd}
.ic v(xc4.q)=0 v(xc4.qb)={vdd} v(xc5.q)=0 v(xc5.qb)={vdd} v(xc6.q)=0 v(xc6.qb)={vdd} v(xc7.q)=0 v(xc7.qb)={vdd}
.ic v(xc8.q)=0 v(xc8.qb)={vdd} v(xc9.q)=0 v(xc9.qb)={vdd} v(xc10.q)=0 v(xc10.qb)={vdd} v(xc11.q)=0 v(xc11.qb)={vdd}
.ic v(xc12.q)=0 v(xc12.qb)={vdd} v(xc13.q)=0 v(xc13.qb)={vdd} v(xc14.q)=0 v(xc14.qb)={vdd} v(xc15.q)=0 v(xc15.qb)={vdd}

.tran 0.5n 5200n
.control
save v(vddv) v(vssv) v(vddl) v(vssh) v(vdd)
run
let dv = v(vddv)
let ds = v(vssv)
meas tran dv_ref find dv at=95n
meas tran ds_ref find ds at=95n
meas tran dv_hi max dv from=100n to=5200n
meas tran dv_lo min dv from=100n to=5200n
meas tran ds_hi max ds from=100n to=5200n
meas tran ds_lo min ds from=100n to=5200n
let up = abs(dv_hi - dv_ref)
let down = abs(dv_lo - dv_ref)
let vddv_exc_mv = 1000 * (up + down + abs(up - down)) / 2
let up = abs(ds_hi - ds_ref)
let down = abs(ds_lo - ds_ref)
let vssv_exc_mv = 1000 * (up + down + abs(up - down)) / 2
print vddv_exc_mv vssv_exc_mv
.endc
.end
