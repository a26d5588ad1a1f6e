blk_ioreg testbench
* ============================================================================
* blk_ioreg.sp  input latches, open and closed
* ============================================================================
* Alternate inputs take the pattern or its inverse. Cycle 1 moves the inputs
* 0.3 ns before HOLD rises, which must be taken, and 0.2 ns after, which must
* not.

* ----------------------------------------------------------------------------
* supply and stimulus
* ----------------------------------------------------------------------------
VDD     vdd      0  {vdd}
VHOLD   holdsrc  0  PULSE(0 {vdd} 5n 100p 100p 5.4n 10n)
VTRUE   truesrc  0  PWL(0 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0 14.7n 0 14.8n {vdd} 15.2n {vdd} 15.3n 0)
VFALSE  falsesrc 0  PWL(0 {vdd} 2n {vdd} 2.1n 0 7n 0 7.1n {vdd} 14.7n {vdd} 14.8n 0 15.2n 0 15.3n {vdd})

* HOLD from a driver like the control block's, with its wire
XBHOLD  hold     holdsrc   vdd 0  sg13g2_buf_4
XCHOLD  hold     0  cparasitic c=30f

* inputs, one buffer each
XBA0     a0       truesrc   vdd 0  sg13g2_buf_1
XBA1     a1       falsesrc  vdd 0  sg13g2_buf_1
XBA2     a2       truesrc   vdd 0  sg13g2_buf_1
XBA3     a3       falsesrc  vdd 0  sg13g2_buf_1
XBD0     d0       truesrc   vdd 0  sg13g2_buf_1
XBD1     d1       falsesrc  vdd 0  sg13g2_buf_1
XBD2     d2       truesrc   vdd 0  sg13g2_buf_1
XBD3     d3       falsesrc  vdd 0  sg13g2_buf_1
XBD4     d4       truesrc   vdd 0  sg13g2_buf_1
XBD5     d5       falsesrc  vdd 0  sg13g2_buf_1
XBD6     d6       truesrc   vdd 0  sg13g2_buf_1
XBD7     d7       falsesrc  vdd 0  sg13g2_buf_1
XBD8     d8       truesrc   vdd 0  sg13g2_buf_1
XBD9     d9       falsesrc  vdd 0  sg13g2_buf_1
XBD10    d10      truesrc   vdd 0  sg13g2_buf_1
XBD11    d11      falsesrc  vdd 0  sg13g2_buf_1
XBD12    d12      truesrc   vdd 0  sg13g2_buf_1
XBD13    d13      falsesrc  vdd 0  sg13g2_buf_1
XBD14    d14      truesrc   vdd 0  sg13g2_buf_1
XBD15    d15      falsesrc  vdd 0  sg13g2_buf_1
XBWE     we       truesrc   vdd 0  sg13g2_buf_1

XDUT    a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+       we hold qa0 qa1 qa2 qa3 qd0 qd1 qd2 qd3 qd4 qd5 qd6 qd7 qd8 qd9 qd10 qd11 qd12 qd13 qd14 qd15
+       qwe vdd 0  ioreg

* ----------------------------------------------------------------------------
* loads
* ----------------------------------------------------------------------------
* decoder with WLEN low and its wire, a write driver's two gates and wire on
* each data bit
XTIELO  wlen  vdd 0  sg13g2_tielo
XROW    qa0 qa1 qa2 qa3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7
+       wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0  rowdec
XCQA0    qa0    0  cparasitic c=6f
XCQA1    qa1    0  cparasitic c=6f
XCQA2    qa2    0  cparasitic c=6f
XCQA3    qa3    0  cparasitic c=6f
XCQD0    qd0    0  cparasitic c=10f
XCQD1    qd1    0  cparasitic c=10f
XCQD2    qd2    0  cparasitic c=10f
XCQD3    qd3    0  cparasitic c=10f
XCQD4    qd4    0  cparasitic c=10f
XCQD5    qd5    0  cparasitic c=10f
XCQD6    qd6    0  cparasitic c=10f
XCQD7    qd7    0  cparasitic c=10f
XCQD8    qd8    0  cparasitic c=10f
XCQD9    qd9    0  cparasitic c=10f
XCQD10   qd10   0  cparasitic c=10f
XCQD11   qd11   0  cparasitic c=10f
XCQD12   qd12   0  cparasitic c=10f
XCQD13   qd13   0  cparasitic c=10f
XCQD14   qd14   0  cparasitic c=10f
XCQD15   qd15   0  cparasitic c=10f
* write enable into the control block, two gates and wire
XCQWE   qwe    0  cparasitic c=10f

.tran 10p 22n

* ----------------------------------------------------------------------------
* measurements
* ----------------------------------------------------------------------------
* Every output is checked at each step against the value it must hold, and a
* level counts as wrong beyond 10 % of the supply from it.

.control
save v(vdd) v(hold) v(a0) v(a1) v(a2) v(a3) v(d0) v(d1) v(d2) v(d3) v(d4)
+ v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15)
+ v(we) v(qa0) v(qa1) v(qa2) v(qa3) v(qd0) v(qd1) v(qd2) v(qd3) v(qd4) v(qd5)
+ v(qd6) v(qd7) v(qd8) v(qd9) v(qd10) v(qd11) v(qd12) v(qd13) v(qd14) v(qd15)
+ v(qwe)
run

let vs  = v(vdd)[0]
let v10 = 0.1*vs
let v50 = 0.5*vs
let v90 = 0.9*vs

let d_to_q_ps = 0
let hold_to_q_ps = 0
let closed_droop_mv = 0
let wrong = 0
let measured = 0
set first = ( a0 a2 d0 d2 d4 d6 d8 d10 d12 d14 we )
set second = ( a1 a3 d1 d3 d5 d7 d9 d11 d13 d15 )

foreach input $first $second
  let t_in = -1
  let t_out = -1
  let t_hold = -1
  let t_open = -1
  meas tran t_in   when v($input)=$&v50 cross=1 td=1n
  meas tran t_out  when v(q$input)=$&v50 cross=1 td=1n
  meas tran t_hold when v(hold)=$&v50 fall=1 td=9n
  meas tran t_open when v(q$input)=$&v50 cross=1 td=10n
  if t_in gt 0 and t_out gt 0 and t_hold gt 0 and t_open gt 0
    let measured = measured + 1
  end
  let delay = (t_out - t_in)*1e12
  if delay gt d_to_q_ps
    let d_to_q_ps = delay
  end
  let delay = (t_open - t_hold)*1e12
  if delay gt hold_to_q_ps
    let hold_to_q_ps = delay
  end

* closed in cycle 0 with the input moved, taken and kept in cycle 1
  meas tran low0  min v(q$input) from=7n to=10.4n
  meas tran high0 max v(q$input) from=7n to=10.4n
  meas tran low1  min v(q$input) from=15.6n to=20.4n
  meas tran high1 max v(q$input) from=15.6n to=20.4n
  meas tran end2  find v(q$input) at=21.9n
  let expected = vs
  foreach odd $second
    if $input eq $odd
      let expected = 0
    end
  end
  if expected gt v50
    let droop = (vs - low0)*1e3
    let error = (vs - low1) gt v10 or end2 gt v10
  else
    let droop = high0*1e3
    let error = high1 gt v10 or (vs - end2) gt v10
  end
  if droop gt closed_droop_mv
    let closed_droop_mv = droop
  end
  if error
    let wrong = wrong + 1
  end
end

let ok = measured eq 21
foreach name d_to_q_ps hold_to_q_ps closed_droop_mv wrong
  let value = $name
  if ok
    echo "$name = $&value"
  else
    echo "$name = failed"
  end
end
quit
.endc

.end
