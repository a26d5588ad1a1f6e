blk_wdriver  write of both data values into one cell of a loaded column
* ============================================================================
* blk_wdriver.sp  bitline pull-down and cell write testbench
* ============================================================================

.include bench/rails.inc
.include design/dminv.sp
.include design/cell10t.sp
.include design/precharge.sp
.include design/senseamp.sp

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
VSUPPLY  VDD     0  {vdd}
VRET     VSSHSRC 0  {vssh_nom + dvret}
RRET     VSSHSRC VSSH 100

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* Three 10 ns cycles: write 0, write 1, then an idle high phase with WE low
* while D toggles. WL0 and WE are high from 1 ns to 4.5 ns into each write.
VPREB    PREBIN   0  pwl(0 0  5n 0  5.1n {vdd}  10n {vdd}  10.1n 0  15n 0  15.1n {vdd}
+                          20n {vdd}  20.1n 0  25n 0  25.1n {vdd}  30n {vdd}  30.1n 0)
VWL      WLIN     0  pwl(0 0  6n 0  6.1n {vdd}  9.5n {vdd}  9.6n 0  16n 0  16.1n {vdd}
+                          19.5n {vdd}  19.6n 0)
VWE      WEIN     0  pwl(0 0  6n 0  6.1n {vdd}  9.5n {vdd}  9.6n 0  16n 0  16.1n {vdd}
+                          19.5n {vdd}  19.6n 0)
VDATA    DIN      0  pwl(0 0  12n 0  12.1n {vdd}  26n {vdd}  26.1n 0  28n 0  28.1n {vdd})

XBUFPREB   PREB   PREBIN   VDD 0 sg13g2_buf_1
XBUFWL     WL0    WLIN     VDD 0 sg13g2_buf_1
XBUFWE     WE     WEIN     VDD 0 sg13g2_buf_1
XBUFDATA   D      DIN      VDD 0 sg13g2_buf_1
XBUFCLAMP  CLAMP  0        VDD 0 sg13g2_buf_1
XBUFSAE    SAE    0        VDD 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Column
* ----------------------------------------------------------------------------
XPRE     BL BLB PREB CLAMP VDD VDD VSSH 0  precharge
XWD      BL BLB D WE VDD 0             wdriver
XSA      BL BLB SAE Q VDD 0            senseamp
XQLOAD   QNEXT Q VDD 0                 sg13g2_buf_1
XCQ      Q    0  cparasitic c=10f

XCW      BL   0  cparasitic c=8f
XCWB     BLB  0  cparasitic c=8f

* unselected wordlines
XWLHOLD  WLOFF 0 VDD 0 sg13g2_buf_1

XCELL0   BL BLB WL0   VDD 0 0 VDD 0 cell10t
XCELL1   BL BLB WLOFF VDD 0 0 VDD 0 cell10t
XCELL2   BL BLB WLOFF VDD 0 0 VDD 0 cell10t
XCELL3   BL BLB WLOFF VDD 0 0 VDD 0 cell10t
XCELL4   BL BLB WLOFF VDD 0 0 VDD 0 cell10t
XCELL5   BL BLB WLOFF VDD 0 0 VDD 0 cell10t
XCELL6   BL BLB WLOFF VDD 0 0 VDD 0 cell10t
XCELL7   BL BLB WLOFF VDD 0 0 VDD 0 cell10t
XCELL8   BL BLB WLOFF VDD 0 0 VDD 0 cell10t
XCELL9   BL BLB WLOFF VDD 0 0 VDD 0 cell10t
XCELL10  BL BLB WLOFF VDD 0 0 VDD 0 cell10t
XCELL11  BL BLB WLOFF VDD 0 0 VDD 0 cell10t
XCELL12  BL BLB WLOFF VDD 0 0 VDD 0 cell10t
XCELL13  BL BLB WLOFF VDD 0 0 VDD 0 cell10t
XCELL14  BL BLB WLOFF VDD 0 0 VDD 0 cell10t
XCELL15  BL BLB WLOFF VDD 0 0 VDD 0 cell10t

* selected cell starts at 1, the others alternate
.ic v(xcell0.q)={vdd}  v(xcell1.q)={vdd}  v(xcell2.q)=0      v(xcell3.q)={vdd}
.ic v(xcell4.q)=0      v(xcell5.q)={vdd}  v(xcell6.q)=0      v(xcell7.q)={vdd}
.ic v(xcell8.q)=0      v(xcell9.q)={vdd}  v(xcell10.q)=0     v(xcell11.q)={vdd}
.ic v(xcell12.q)=0     v(xcell13.q)={vdd} v(xcell14.q)=0     v(xcell15.q)={vdd}

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.tran 10p 31n
.save v(BL) v(BLB) v(WE) v(WL0) v(VDD) v(xcell0.q) v(xcell0.qb)

.control
run

* levels
meas tran supply find v(vdd) at=4n
let half = supply / 2

* bitline below 0.1 V after WE rises
let fall_bl = -1
let fall_blb = -1
meas tran fall_bl  trig v(we) val=$&half rise=1 targ v(bl)  val=0.1 fall=1
meas tran fall_blb trig v(we) val=$&half rise=2 targ v(blb) val=0.1 fall=1 td=15n

* cell flip, WE rise to the storage nodes crossing
let flip_0 = -1
let flip_1 = -1
meas tran flip_0 trig v(we) val=$&half rise=1 targ v(xcell0.q) val=$&half fall=1
meas tran flip_1 trig v(we) val=$&half rise=2 targ v(xcell0.q) val=$&half rise=1 td=15n

* margin to the falling wordline
let wl_fall_0 = -1
let wl_fall_1 = -1
meas tran wl_fall_0 when v(wl0)=$&half fall=1
meas tran wl_fall_1 when v(wl0)=$&half fall=2
meas tran cross_0 when v(xcell0.qb)=$&half rise=1
meas tran cross_1 when v(xcell0.q)=$&half rise=1

* stored values after each write, and bitlines with WE low and D toggling
meas tran q_after_0  find v(xcell0.q)  at=14n
meas tran q_after_1  find v(xcell0.q)  at=24n
meas tran bl_start   find v(bl)  at=25.5n
meas tran blb_start  find v(blb) at=25.5n
meas tran bl_idle    min v(bl)  from=25.5n to=29.9n
meas tran blb_idle   min v(blb) from=25.5n to=29.9n

if fall_bl > 0
  let fall_bl_ns = fall_bl * 1e9
  print fall_bl_ns
else
  echo fall_bl_ns = failed
end
if fall_blb > 0
  let fall_blb_ns = fall_blb * 1e9
  print fall_blb_ns
else
  echo fall_blb_ns = failed
end
if flip_0 > 0
  let flip_0_ns = flip_0 * 1e9
  let flip_margin_0_ns = (wl_fall_0 - cross_0) * 1e9
  print flip_0_ns flip_margin_0_ns
else
  echo flip_0_ns = failed
end
if flip_1 > 0
  let flip_1_ns = flip_1 * 1e9
  let flip_margin_1_ns = (wl_fall_1 - cross_1) * 1e9
  print flip_1_ns flip_margin_1_ns
else
  echo flip_1_ns = failed
end
let idle_drop_mv = (bl_start - bl_idle) * 1000
if blb_start - blb_idle gt bl_start - bl_idle
  let idle_drop_mv = (blb_start - blb_idle) * 1000
end
let write_errors = (q_after_0 gt half) + (q_after_1 lt half)
print idle_drop_mv write_errors
.endc

.end
