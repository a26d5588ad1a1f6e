blk_precharge  bitline restore and retention clamp of one column
* ============================================================================
* blk_precharge.sp  bitline restore and retention clamp testbench
* ============================================================================

.include bench/rails.inc
.include design/dminv.sp
.include design/cell10t.sp
.include design/wdriver.sp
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
* Write 0, restore, write 1, restore, then clamp for retention and wake.
VPREB    PREBIN   0  pwl(0 0  5n 0  5.1n {vdd}  10n {vdd}  10.1n 0  15n 0  15.1n {vdd}
+                          20n {vdd}  20.1n 0  25n 0  25.1n {vdd}  46n {vdd}  46.1n 0)
VCLAMP   CLAMPIN  0  pwl(0 0  26n 0  26.1n {vdd}  45n {vdd}  45.1n 0)
VWE      WEIN     0  pwl(0 0  6n 0  6.1n {vdd}  8.5n {vdd}  8.6n 0  16n 0  16.1n {vdd}
+                          18.5n {vdd}  18.6n 0)
VDATA    DIN      0  pwl(0 0  12n 0  12.1n {vdd})

XBUFPREB   PREB   PREBIN   VDD 0 sg13g2_buf_1
XBUFCLAMP  CLAMP  CLAMPIN  VDD 0 sg13g2_buf_1
XBUFWE     WE     WEIN     VDD 0 sg13g2_buf_1
XBUFDATA   D      DIN      VDD 0 sg13g2_buf_1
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

XCELL0   BL BLB WLOFF VDD 0 0 VDD 0 cell10t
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

* alternate stored data
.ic v(xcell0.q)=0      v(xcell1.q)={vdd}  v(xcell2.q)=0      v(xcell3.q)={vdd}
.ic v(xcell4.q)=0      v(xcell5.q)={vdd}  v(xcell6.q)=0      v(xcell7.q)={vdd}
.ic v(xcell8.q)=0      v(xcell9.q)={vdd}  v(xcell10.q)=0     v(xcell11.q)={vdd}
.ic v(xcell12.q)=0     v(xcell13.q)={vdd} v(xcell14.q)=0     v(xcell15.q)={vdd}

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.tran 10p 55n
.save v(BL) v(BLB) v(PREB) v(CLAMP) v(VDD) v(VSSH)

.control
run

* levels
meas tran supply find v(vdd) at=4n
let half  = supply / 2
let high  = supply - 0.05

* write 0 leaves BL low, write 1 leaves BLB low
let bl_low = -1
let blb_low = -1
meas tran bl_low  find v(bl)  at=9.9n
meas tran blb_low find v(blb) at=19.9n

* restore from the falling PREB edge to within 50 mV of VDD
let restore_bl = -1
let restore_blb = -1
meas tran restore_bl  trig v(preb) val=$&half fall=1 td=9n  targ v(bl)  val=$&high rise=1 td=9n
meas tran restore_blb trig v(preb) val=$&half fall=1 td=19n targ v(blb) val=$&high rise=1 td=19n

* equalisation at the end of the low phase
let split = v(bl) - v(blb)
meas tran split_end find split at=14.9n

* clamp settling to within 10 mV of VSSH, and its error near the end of retention
meas tran vssh_level find v(vssh) at=44.9n
let settled = vssh_level + 0.01
let clamp_settle = -1
meas tran clamp_settle trig v(clamp) val=$&half rise=1 td=25n targ v(bl) val=$&settled fall=1 td=25n
meas tran clamp_bl   find v(bl)   at=44.9n
meas tran clamp_blb  find v(blb)  at=44.9n

* wake restore from VSSH
let wake_bl = -1
meas tran wake_bl trig v(preb) val=$&half fall=1 td=45n targ v(bl) val=$&high rise=1 td=45n

if restore_bl > 0
  let restore_bl_ns = restore_bl * 1e9
  print restore_bl_ns
else
  echo restore_bl_ns = failed
end
if restore_blb > 0
  let restore_blb_ns = restore_blb * 1e9
  print restore_blb_ns
else
  echo restore_blb_ns = failed
end
if wake_bl > 0
  let wake_bl_ns = wake_bl * 1e9
  print wake_bl_ns
else
  echo wake_bl_ns = failed
end
if clamp_settle > 0
  let clamp_settle_ns = clamp_settle * 1e9
  print clamp_settle_ns
else
  echo clamp_settle_ns = failed
end
let bl_low_mv      = bl_low * 1000
let blb_low_mv     = blb_low * 1000
let split_end_mv   = abs(split_end) * 1000
let clamp_bl_mv    = (clamp_bl - vssh_level) * 1000
let clamp_blb_mv   = (clamp_blb - vssh_level) * 1000
print bl_low_mv blb_low_mv split_end_mv clamp_bl_mv clamp_blb_mv
.endc

.end
