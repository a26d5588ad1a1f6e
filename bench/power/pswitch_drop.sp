SAWRAM power switches, rail drop with 16 columns reading
* ============================================================================
* pswitch_drop.sp  VSSV rise plus VDDV droop in access
* ============================================================================
* One row of 16 cells stands for the array: WL is high from 20 ns and every
* bitline is held high by a pull-up, the steady read current of 16 columns.
* The drop is read at 150 ns.

.include bench/rails.inc
.include design/dminv.sp
.include design/cell10t.sp

* ---------------------------------------------------------------------------
* supplies
* ---------------------------------------------------------------------------
VDDA   VDDA   0      {vdd}
VDD    VDD    0      {vdd}
VDDLS  VDDLS  0      {vddl_nom - dvret}
RDDL   VDDLS  VDDL   100
VSSHS  VSSHS  0      {vssh_nom + dvret}
RSSH   VSSHS  VSSH   100
VFB    VFB    0      0

* ---------------------------------------------------------------------------
* access mode through kit buffers
* ---------------------------------------------------------------------------
VHIGH  HIGH   0      {vdd}
VWLIN  WLIN   0      PWL(0 0 20n 0 20.1n {vdd})
XBS1   S1     HIGH   VDD 0 sg13g2_buf_1
XBS3   S3     HIGH   VDD 0 sg13g2_buf_1
XBS2   S2     0      VDD 0 sg13g2_buf_1
XBS4   S4     0      VDD 0 sg13g2_buf_1
XBWL   WL0    WLIN   VDD 0 sg13g2_buf_4

XSW    VDDA VDD VDD VDDL VSSH 0 VDDV VSSV S1 S2 S3 S4 pswitch

* ---------------------------------------------------------------------------
* 16 columns, one cell each, bitlines pulled up
* ---------------------------------------------------------------------------
XC0   BL0  BLB0  WL0 VDDV VSSV VFB VDDA 0 cell10t
XC1   BL1  BLB1  WL0 VDDV VSSV VFB VDDA 0 cell10t
XC2   BL2  BLB2  WL0 VDDV VSSV VFB VDDA 0 cell10t
XC3   BL3  BLB3  WL0 VDDV VSSV VFB VDDA 0 cell10t
XC4   BL4  BLB4  WL0 VDDV VSSV VFB VDDA 0 cell10t
XC5   BL5  BLB5  WL0 VDDV VSSV VFB VDDA 0 cell10t
XC6   BL6  BLB6  WL0 VDDV VSSV VFB VDDA 0 cell10t
XC7   BL7  BLB7  WL0 VDDV VSSV VFB VDDA 0 cell10t
XC8   BL8  BLB8  WL0 VDDV VSSV VFB VDDA 0 cell10t
XC9   BL9  BLB9  WL0 VDDV VSSV VFB VDDA 0 cell10t
XC10  BL10 BLB10 WL0 VDDV VSSV VFB VDDA 0 cell10t
XC11  BL11 BLB11 WL0 VDDV VSSV VFB VDDA 0 cell10t
XC12  BL12 BLB12 WL0 VDDV VSSV VFB VDDA 0 cell10t
XC13  BL13 BLB13 WL0 VDDV VSSV VFB VDDA 0 cell10t
XC14  BL14 BLB14 WL0 VDDV VSSV VFB VDDA 0 cell10t
XC15  BL15 BLB15 WL0 VDDV VSSV VFB VDDA 0 cell10t

XPU0  BL0  0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPUB0 BLB0 0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPU1  BL1  0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPUB1 BLB1 0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPU2  BL2  0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPUB2 BLB2 0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPU3  BL3  0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPUB3 BLB3 0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPU4  BL4  0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPUB4 BLB4 0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPU5  BL5  0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPUB5 BLB5 0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPU6  BL6  0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPUB6 BLB6 0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPU7  BL7  0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPUB7 BLB7 0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPU8  BL8  0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPUB8 BLB8 0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPU9  BL9  0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPUB9 BLB9 0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPU10  BL10 0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPUB10 BLB10 0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPU11  BL11 0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPUB11 BLB11 0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPU12  BL12 0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPUB12 BLB12 0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPU13  BL13 0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPUB13 BLB13 0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPU14  BL14 0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPUB14 BLB14 0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPU15  BL15 0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPUB15 BLB15 0 VDD VDD sg13_lv_pmos w=1u l=0.13u

.ic v(xc0.q)=0 v(xc0.qb)={vdd} v(xc1.q)=0 v(xc1.qb)={vdd} v(xc2.q)=0 v(xc2.qb)={vdd} v(xc3.q)=0 v(xc3.qb)={vdd}
.ic v(xc4.q)=0 v(xc4.qb)={vdd} v(xc5.q)=0 v(xc5.qb)={vdd} v(xc6.q)=0 v(xc6.qb)={vdd} v(xc7.q)=0 v(xc7.qb)={vdd}
.ic v(xc8.q)=0 v(xc8.qb)={vdd} v(xc9.q)=0 v(xc9.qb)={vdd} v(xc10.q)=0 v(xc10.qb)={vdd} v(xc11.q)=0 v(xc11.qb)={vdd}
.ic v(xc12.q)=0 v(xc12.qb)={vdd} v(xc13.q)=0 v(xc13.qb)={vdd} v(xc14.q)=0 v(xc14.qb)={vdd} v(xc15.q)=0 v(xc15.qb)={vdd}

.tran 0.5n 160n
.control
save v(vddv) v(vssv) v(vdda) v(bl0) v(xc0.q)
run
meas tran vddv_read find v(vddv) at=150n
meas tran vssv_read find v(vssv) at=150n
meas tran vdda_read find v(vdda) at=150n
meas tran bl0_read find v(bl0) at=150n
let access_drop_mv = 1000 * (vssv_read + vdda_read - vddv_read)
let vssv_rise_mv = 1000 * vssv_read
print access_drop_mv vssv_rise_mv bl0_read
.endc
.end
