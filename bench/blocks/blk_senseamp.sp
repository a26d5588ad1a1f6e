blk_senseamp  read timing, output hold and offset of the sense amplifier
* ============================================================================
* blk_senseamp.sp  sense amplifier read, hold and offset testbench
* ============================================================================

.include bench/rails.inc
.include design/cell10t.sp

* split for the timing check, 5 sigma of the offset at slow_cold plus 25 mV
.param split = 0.071

* differential inputs of the second amplifier, set by the control block
.param dvfirst  = 0
.param dvsecond = 0

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
VSUPPLY  VDD     0  {vdd}
VRET     VSSHSRC 0  {vssh_nom + dvret}
RRET     VSSHSRC VSSH 100

* ----------------------------------------------------------------------------
* Column stimulus
* ----------------------------------------------------------------------------
* Five 10 ns cycles on cell 0: read 1, write 0, read 0, write 1, read 1.
* WL0 rises 1 ns into the high phase and SAE 1 ns after WL0.
VPREB    PREBIN   0  pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
VWL      WLIN     0  pulse(0 {vdd} 6n 100p 100p 3.4n 10n)
VSAE     SAEIN    0  pwl(0 0  7n 0  7.1n {vdd}  9.5n {vdd}  9.6n 0  27n 0  27.1n {vdd}
+                          29.5n {vdd}  29.6n 0  47n 0  47.1n {vdd}  49.5n {vdd}  49.6n 0)
VWE      WEIN     0  pwl(0 0  16n 0  16.1n {vdd}  19.5n {vdd}  19.6n 0  36n 0  36.1n {vdd}
+                          39.5n {vdd}  39.6n 0)
VDATA    DIN      0  pwl(0 0  30n 0  30.1n {vdd})

XBUFPREB   PREB   PREBIN   VDD 0 sg13g2_buf_1
XBUFWL     WL0    WLIN     VDD 0 sg13g2_buf_1
XBUFSAE    SAE    SAEIN    VDD 0 sg13g2_buf_1
XBUFWE     WE     WEIN     VDD 0 sg13g2_buf_1
XBUFDATA   D      DIN      VDD 0 sg13g2_buf_1
XBUFCLAMP  CLAMP  0        VDD 0 sg13g2_buf_1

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

* The other cells store 0 so that their pass gates leak against the read of 1.
.ic v(xcell0.q)={vdd}  v(xcell1.q)=0  v(xcell2.q)=0  v(xcell3.q)=0
.ic v(xcell4.q)=0      v(xcell5.q)=0  v(xcell6.q)=0  v(xcell7.q)=0
.ic v(xcell8.q)=0      v(xcell9.q)=0  v(xcell10.q)=0 v(xcell11.q)=0
.ic v(xcell12.q)=0     v(xcell13.q)=0 v(xcell14.q)=0 v(xcell15.q)=0
.ic v(q)=0

* ----------------------------------------------------------------------------
* Second amplifier on source-driven bitlines
* ----------------------------------------------------------------------------
* Used for the offset search and the timing check at a set split. The 5 kohm
* sources with 16 fF stand for a floating precharged bitline, so that
* kickback acts as on the column. Inputs change only while SAE2 is low.
VINP     INPSRC   0  pwl(0 {vdd + dvfirst/2}   2.2n {vdd + dvfirst/2}
+                          2.3n {vdd + dvsecond/2}  5.2n {vdd + dvsecond/2}
+                          5.3n {vdd + dvfirst/2})
VINN     INNSRC   0  pwl(0 {vdd - dvfirst/2}   2.2n {vdd - dvfirst/2}
+                          2.3n {vdd - dvsecond/2}  5.2n {vdd - dvsecond/2}
+                          5.3n {vdd - dvfirst/2})
RINP     INPSRC   INP  5k
RINN     INNSRC   INN  5k
XCINP    INP   0  cparasitic c=16f
XCINN    INN   0  cparasitic c=16f

VSAE2    SAE2IN   0  pulse(0 {vdd} 0.5n 100p 100p 1.5n 3n)
XBUFSAE2 SAE2  SAE2IN  VDD 0 sg13g2_buf_1

XSA2     INP INN SAE2 Q2 VDD 0  senseamp
XQ2LOAD  Q2NEXT Q2 VDD 0        sg13g2_buf_1
XCQ2     Q2   0  cparasitic c=10f

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.tran 10p 50n
.save v(BL) v(BLB) v(SAE) v(Q) v(VDD) v(xcell0.q) v(SAE2) v(Q2)

.control
* column read, write and read
run
meas tran supply find v(vdd) at=4n
let half = supply / 2
set halfv = "$&half"

let sae_q_rise = -1
let sae_q_fall = -1
let sae_q_last = -1
meas tran sae_q_rise trig v(sae) val=$halfv rise=1 targ v(q) val=$halfv rise=1
meas tran sae_q_fall trig v(sae) val=$halfv rise=2 targ v(q) val=$halfv fall=1 td=20n
meas tran sae_q_last trig v(sae) val=$halfv rise=3 targ v(q) val=$halfv rise=1 td=40n
meas tran sae_at_1 when v(sae)=$halfv rise=1
meas tran sae_at_0 when v(sae)=$halfv rise=2
let bitsplit = v(bl) - v(blb)
meas tran split_1 find bitsplit when v(sae)=$halfv rise=1
meas tran split_0 find bitsplit when v(sae)=$halfv rise=2

* kickback on the bitline that stays high in the read of 1
meas tran bl_at_sae find v(bl) when v(sae)=$halfv rise=1
let window_end = sae_at_1 + 0.5e-9
set window_endv = "$&window_end"
meas tran bl_kick min v(bl) from=$&sae_at_1 to=$window_endv
meas tran cell_at_sae find v(xcell0.q) when v(sae)=$halfv rise=1
meas tran cell_low min v(xcell0.q) from=$&sae_at_1 to=9.5n

* Q must hold through both writes
meas tran q_write_0_min min v(q) from=10n to=20n
meas tran q_write_1_max max v(q) from=30n to=40n
meas tran cell_after_1 find v(xcell0.q) at=9.9n
meas tran cell_after_0 find v(xcell0.q) at=29.9n

if sae_q_rise > 0
  let sae_q_rise_ns = sae_q_rise * 1e9
  print sae_q_rise_ns
else
  echo sae_q_rise_ns = failed
end
if sae_q_fall > 0
  let sae_q_fall_ns = sae_q_fall * 1e9
  print sae_q_fall_ns
else
  echo sae_q_fall_ns = failed
end
if sae_q_last > 0
  let sae_q_last_ns = sae_q_last * 1e9
  print sae_q_last_ns
else
  echo sae_q_last_ns = failed
end
let split_1_mv = split_1 * 1000
let split_0_mv = -split_0 * 1000
let read_errors = (cell_after_1 lt half) + (cell_after_0 gt half)
let hold_errors = (q_write_0_min lt half) + (q_write_1_max gt half)
let kickback_mv = (bl_at_sae - bl_kick) * 1000
let cell_dip_mv = (cell_at_sae - cell_low) * 1000
let split_mv = split_1_mv
if split_0_mv lt split_mv
  let split_mv = split_0_mv
end
print split_1_mv split_0_mv split_mv kickback_mv cell_dip_mv read_errors hold_errors

* offset search, decision of the second amplifier at one SAE2 pulse
set low = -0.06
set high = 0.06
repeat 10
  let middle = ($low + $high) / 2
  set middlev = "$&middle"
  alterparam dvfirst = $middlev
  alterparam dvsecond = $middlev
  reset
  tran 10p 2.4n
  let decision = v(q2)[length(v(q2)) - 1]
  if decision gt $halfv
    set high = $middlev
  else
    set low = $middlev
  end
  destroy
end

* the decision must flip 1 mV either side of the offset
let offset = ($low + $high) / 2
let offset_mv = offset * 1000
set offsetv = "$&offset_mv"
let probe = offset - 0.001
set belowv = "$&probe"
let probe = offset + 0.001
set abovev = "$&probe"

alterparam dvfirst = $belowv
alterparam dvsecond = $belowv
reset
tran 10p 2.4n
let decision = v(q2)[length(v(q2)) - 1]
set below = 0
if decision lt $halfv
  set below = 1
end

alterparam dvfirst = $abovev
alterparam dvsecond = $abovev
reset
tran 10p 2.4n
let decision = v(q2)[length(v(q2)) - 1]
let offset_checks = $below
if decision gt $halfv
  let offset_checks = offset_checks + 1
end
let offset_mv = $offsetv
print offset_mv offset_checks

* timing at the set split, Q falls at the first pulse, rises at the second
* and falls at the third
alterparam dvfirst = -{split}
alterparam dvsecond = {split}
reset
tran 10p 8.3n
meas tran supply2 find v(vdd) at=0.2n
let split_q_rise = -1
let split_q_fall = -1
meas tran split_q_rise trig v(sae2) val=$halfv rise=2 targ v(q2) val=$halfv rise=1 td=3n
meas tran split_q_fall trig v(sae2) val=$halfv rise=3 targ v(q2) val=$halfv fall=1 td=6n
if split_q_rise > 0
  let split_q_rise_ns = split_q_rise * 1e9
  print split_q_rise_ns
else
  echo split_q_rise_ns = failed
end
if split_q_fall > 0
  let split_q_fall_ns = split_q_fall * 1e9
  print split_q_fall_ns
else
  echo split_q_fall_ns = failed
end
.endc

.end
