SAWRAM power switches: entry, wake, reset and access drop
* ============================================================================
* blk_pswitch.sp  switch settling, reset break and access drop
* ============================================================================
* Entry at 100 ns and 110 ns, wake at 400 ns and 410 ns, entry again at
* 500 ns, then a reset at 700 ns that opens every switch before the wake at
* 720 ns. From 900 ns row 0 is read with every bitline held high, the worst
* steady read current of 16 columns, to give the access drop.

.include bench/rails.inc
.include design/cell10t.sp
.include design/tile2x4.sp
.include design/array16x16.sp
.include bench/array_ic.inc

* ---------------------------------------------------------------------------
* supplies
* ---------------------------------------------------------------------------
VDDA   VDDA   0      {vdd}
VDD    VDD    0      {vdd}
VDDLS  VDDLS  0      {vddl_nom - dvret}
RDDL   VDDLS  VDDL   100
VSSHS  VSSHS  0      {vssh_nom + dvret}
RSSH   VSSHS  VSSH   100

* ---------------------------------------------------------------------------
* controls through kit buffers
* ---------------------------------------------------------------------------
VHIGH  HIGH   0      {vdd}
VS13   S13IN  0      PWL(0 {vdd} 100n {vdd} 100.1n 0 410n 0 410.1n {vdd} 500n {vdd} 500.1n 0 720n 0 720.1n {vdd})
VS24   S24IN  0      PWL(0 0 110n 0 110.1n {vdd} 400n {vdd} 400.1n 0 510n 0 510.1n {vdd} 700n {vdd} 700.1n 0)
VSTIN  STIN   0      PWL(0 0 20n 0 20.1n {vdd} 430n {vdd} 430.1n 0 480n 0 480.1n {vdd} 740n {vdd} 740.1n 0)
VWLIN  WLIN   0      PWL(0 0 900n 0 900.1n {vdd})
VPUIN  PUIN   0      PWL(0 {vdd} 890n {vdd} 890.1n 0)
XBS1   S1     S13IN  VDD 0 sg13g2_buf_1
XBS3   S3     S13IN  VDD 0 sg13g2_buf_1
XBS2   S2     S24IN  VDD 0 sg13g2_buf_1
XBS4   S4     S24IN  VDD 0 sg13g2_buf_1
XBST   ST     STIN   VDD 0 sg13g2_buf_1
XBWL   WL0    WLIN   VDD 0 sg13g2_buf_4
XBPU   PUB    PUIN   VDD 0 sg13g2_buf_4
XWLDRV WLOFF  HIGH   VDD 0 sg13g2_inv_1

* bitline pull-ups, standing in for precharged bitlines
XPU0  BL0  PUB VDD VDD sg13_lv_pmos w=1u l=0.13u
XPUB0 BLB0 PUB VDD VDD sg13_lv_pmos w=1u l=0.13u
XPU1  BL1  PUB VDD VDD sg13_lv_pmos w=1u l=0.13u
XPUB1 BLB1 PUB VDD VDD sg13_lv_pmos w=1u l=0.13u
XPU2  BL2  PUB VDD VDD sg13_lv_pmos w=1u l=0.13u
XPUB2 BLB2 PUB VDD VDD sg13_lv_pmos w=1u l=0.13u
XPU3  BL3  PUB VDD VDD sg13_lv_pmos w=1u l=0.13u
XPUB3 BLB3 PUB VDD VDD sg13_lv_pmos w=1u l=0.13u
XPU4  BL4  PUB VDD VDD sg13_lv_pmos w=1u l=0.13u
XPUB4 BLB4 PUB VDD VDD sg13_lv_pmos w=1u l=0.13u
XPU5  BL5  PUB VDD VDD sg13_lv_pmos w=1u l=0.13u
XPUB5 BLB5 PUB VDD VDD sg13_lv_pmos w=1u l=0.13u
XPU6  BL6  PUB VDD VDD sg13_lv_pmos w=1u l=0.13u
XPUB6 BLB6 PUB VDD VDD sg13_lv_pmos w=1u l=0.13u
XPU7  BL7  PUB VDD VDD sg13_lv_pmos w=1u l=0.13u
XPUB7 BLB7 PUB VDD VDD sg13_lv_pmos w=1u l=0.13u
XPU8  BL8  PUB VDD VDD sg13_lv_pmos w=1u l=0.13u
XPUB8 BLB8 PUB VDD VDD sg13_lv_pmos w=1u l=0.13u
XPU9  BL9  PUB VDD VDD sg13_lv_pmos w=1u l=0.13u
XPUB9 BLB9 PUB VDD VDD sg13_lv_pmos w=1u l=0.13u
XPU10  BL10  PUB VDD VDD sg13_lv_pmos w=1u l=0.13u
XPUB10 BLB10 PUB VDD VDD sg13_lv_pmos w=1u l=0.13u
XPU11  BL11  PUB VDD VDD sg13_lv_pmos w=1u l=0.13u
XPUB11 BLB11 PUB VDD VDD sg13_lv_pmos w=1u l=0.13u
XPU12  BL12  PUB VDD VDD sg13_lv_pmos w=1u l=0.13u
XPUB12 BLB12 PUB VDD VDD sg13_lv_pmos w=1u l=0.13u
XPU13  BL13  PUB VDD VDD sg13_lv_pmos w=1u l=0.13u
XPUB13 BLB13 PUB VDD VDD sg13_lv_pmos w=1u l=0.13u
XPU14  BL14  PUB VDD VDD sg13_lv_pmos w=1u l=0.13u
XPUB14 BLB14 PUB VDD VDD sg13_lv_pmos w=1u l=0.13u
XPU15  BL15  PUB VDD VDD sg13_lv_pmos w=1u l=0.13u
XPUB15 BLB15 PUB VDD VDD sg13_lv_pmos w=1u l=0.13u

XSW    VDDA VDD VDD VDDL VSSH 0 VDDV VSSV S1 S2 S3 S4 pswitch
XCTRL  ST VFB VDDL VDD 0 VDDA ctrldrv
XARR   BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL0 WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF VDDV VSSV VFB VDDA 0 array16x16

.tran 1n 1000n
.control
save v(vddv) v(vssv) v(vddl) v(vssh) v(vdda) i(vddls)
run
meas tran vddl_ret find v(vddl) at=390n
meas tran vssh_ret find v(vssh) at=390n
let vddv_gap = v(vddv) - v(vddl)
let vssv_gap = v(vssh) - v(vssv)
meas tran t_vddv when vddv_gap=0.01 fall=1 td=110n
meas tran t_vssv when vssv_gap=0.01 fall=1 td=110n
let vddv_settle_ns = (t_vddv - 110n) * 1e9
let vssv_settle_ns = (t_vssv - 110n) * 1e9
meas tran vddv_wake find v(vddv) at=420n
meas tran vssv_wake find v(vssv) at=420n
meas tran vdda_v find v(vdda) at=420n
let wake_error_mv = 1000 * (vssv_wake + vdda_v - vddv_wake)
* window ends before ST falls at 740 ns, whose edge couples into VDDL
* through the CTRL pMOS gate
meas tran back_into_vddl max i(vddls) from=690n to=735n
let reset_back_ua = back_into_vddl * 1e6
meas tran vddv_read find v(vddv) at=990n
meas tran vssv_read find v(vssv) at=990n
let access_drop_mv = 1000 * (vssv_read + vdda_v - vddv_read)
print vddv_settle_ns vssv_settle_ns wake_error_mv reset_back_ua access_drop_mv
.endc
.end
