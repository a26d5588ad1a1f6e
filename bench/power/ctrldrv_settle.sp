SAWRAM CTRL driver, V_FB settling at entry into the array's load
* ============================================================================
* ctrldrv_settle.sp  V_FB settling into the whole array's load
* ============================================================================
* CVFB is the V_FB load of array16x16 on the extracted tile at slow_cold,
* 0.595 pF by the charge method of vfb_load.sp, rounded up.

.include bench/rails.inc
.param cvfb = 0.60p

* ---------------------------------------------------------------------------
* supplies
* ---------------------------------------------------------------------------
VDDA   VDDA   0      {vdd}
VDD    VDD    0      {vdd}
VDDLS  VDDLS  0      {vddl_nom - dvret}
RDDL   VDDLS  VDDL   100

* ---------------------------------------------------------------------------
* entry request through a kit buffer
* ---------------------------------------------------------------------------
VSTIN  STIN   0      PWL(0 0 20n 0 20.1n {vdd})
XBST   ST     STIN   VDD 0 sg13g2_buf_1
RHALF1 VDD    HALF   10k
RHALF2 HALF   0      10k

XCTRL  ST VFB VDDL VDD 0 VDDA ctrldrv
CVFB   VFB    0      {cvfb}

.tran 0.5n 400n
.control
save v(vfb) v(st) v(half) v(vddls)
run
meas tran t_st when v(st)=v(half) rise=1
let vfb_gap = v(vddls) - v(vfb)
meas tran t_in when vfb_gap=0.01 cross=last
let vfb_settle_ns = (t_in - t_st) * 1e9
print vfb_settle_ns
.endc
.end
