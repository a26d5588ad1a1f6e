SAWRAM CTRL driver settling on the whole array
* ============================================================================
* blk_ctrldrv.sp  V_FB settling with the whole array as load
* ============================================================================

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
* controls through kit buffers, array on full supply
* ---------------------------------------------------------------------------
VHIGH  HIGH   0      {vdd}
VSTIN  STIN   0      PWL(0 0 20n 0 20.1n {vdd} 420n {vdd} 420.1n 0)
XBST   ST     STIN   VDD 0 sg13g2_buf_1
XBS1   S1     HIGH   VDD 0 sg13g2_buf_1
XBS3   S3     HIGH   VDD 0 sg13g2_buf_1
XBS2   S2     0      VDD 0 sg13g2_buf_1
XBS4   S4     0      VDD 0 sg13g2_buf_1
XWLDRV WLOFF  HIGH   VDD 0 sg13g2_inv_1
VBL    BLS    0      {vdd}
RBL    BLS    BLALL  100
RHALF1 VDD    HALF   10k
RHALF2 HALF   0      10k

XSW    VDDA VDD VDD VDDL VSSH 0 VDDV VSSV S1 S2 S3 S4 pswitch
XCTRL  ST VFB VDDL VDD 0 VDDA ctrldrv
XARR   BLALL BLALL BLALL BLALL BLALL BLALL BLALL BLALL BLALL BLALL BLALL BLALL BLALL BLALL BLALL BLALL BLALL BLALL BLALL BLALL BLALL BLALL BLALL BLALL BLALL BLALL BLALL BLALL BLALL BLALL BLALL BLALL WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF VDDV VSSV VFB VDDA 0 array16x16

.tran 1n 800n
.control
save v(vfb) v(vddl) v(st) v(half)
run
meas tran t_st_up   when v(st)=v(half) rise=1
meas tran t_st_down when v(st)=v(half) fall=1
meas tran vfb_final find v(vfb) at=400n
meas tran vddl_final find v(vddl) at=400n
let vfb_gap = v(vddl) - v(vfb)
meas tran t_up   when vfb_gap=0.01 fall=1 td=20n
meas tran t_down when v(vfb)=0.01 fall=1 td=420n
let vfb_settle_ns = (t_up - t_st_up) * 1e9
let vfb_release_ns = (t_down - t_st_down) * 1e9
let vfb_error_mv = (vddl_final - vfb_final) * 1000
print vfb_settle_ns vfb_release_ns vfb_error_mv
.endc
.end
