blk_column  read and write of one cell through the stacked column slice
* ============================================================================
* blk_column.sp  column slice read and write testbench
* ============================================================================

.include bench/rails.inc
.include design/dminv.sp
.include design/cell10t.sp

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
VSUPPLY  VDD     0  {vdd}
VRET     VSSHSRC 0  {vssh_nom + dvret}
RRET     VSSHSRC VSSH 100

* ----------------------------------------------------------------------------
* Stimulus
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
XCOL     BL BLB PREB CLAMP WE D SAE Q VDD VDD VSSH 0  column_slice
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
* Analysis
* ----------------------------------------------------------------------------
.tran 10p 50n
.save v(SAE) v(Q) v(VDD) v(xcell0.q)

.control
run
meas tran supply find v(vdd) at=4n
let half = supply / 2
set halfv = "$&half"

* Q after each read, the cell after each write, Q held through the writes
let sae_q_rise = -1
let sae_q_fall = -1
let sae_q_last = -1
meas tran sae_q_rise trig v(sae) val=$halfv rise=1 targ v(q) val=$halfv rise=1
meas tran sae_q_fall trig v(sae) val=$halfv rise=2 targ v(q) val=$halfv fall=1 td=20n
meas tran sae_q_last trig v(sae) val=$halfv rise=3 targ v(q) val=$halfv rise=1 td=40n
meas tran cell_after_0 find v(xcell0.q) at=19.9n
meas tran cell_after_1 find v(xcell0.q) at=39.9n
meas tran q_write_0_min min v(q) from=10n to=20n
meas tran q_write_1_max max v(q) from=30n to=40n

let read_misses = (sae_q_rise le 0) + (sae_q_fall le 0) + (sae_q_last le 0)
let write_misses = (cell_after_0 gt half) + (cell_after_1 lt half)
let hold_misses = (q_write_0_min lt half) + (q_write_1_max gt half)
let column_errors = read_misses + write_misses + hold_misses
print column_errors read_misses write_misses hold_misses
if read_misses eq 0
  let sae_q_ns = sae_q_rise * 1e9
  if sae_q_fall gt sae_q_rise
    let sae_q_ns = sae_q_fall * 1e9
  end
  print sae_q_ns
else
  echo sae_q_ns = failed
end
.endc

.end
