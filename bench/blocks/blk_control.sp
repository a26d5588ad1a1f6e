blk_control testbench
* ============================================================================
* blk_control.sp  access timing of the periphery front end
* ============================================================================
* Address, data and write enable switch one setup time ahead of the rising
* edge of cycle 2, so that the enables race the latched inputs at their worst.

.param setup = 0.3n

* ----------------------------------------------------------------------------
* supply and stimulus
* ----------------------------------------------------------------------------
VDD     vdd     0  {vdd}
VCLK    clksrc  0  PULSE(0 {vdd} 5n 100p 100p 4.9n 10n)
VCE     cesrc   0  {vdd}
VREADY  readysrc 0 {vdd}
VADDR   addrsrc 0  PWL(0 0 {15n-setup} 0 {15.1n-setup} {vdd} 16n {vdd} 16.1n 0)
VDATA   datasrc 0  PWL(0 0 {15n-setup} 0 {15.1n-setup} {vdd} 16n {vdd} 16.1n 0)
VWE     wesrc   0  PWL(0 0 {15n-setup} 0 {15.1n-setup} {vdd} 16n {vdd} 16.1n 0)
VCLAMP  clampsrc 0 PWL(0 0 31n 0 31.1n {vdd} 41n {vdd} 41.1n 0)
VWLON   wlonsrc 0  PWL(0 {vdd} 41n {vdd} 41.1n 0 51n 0 51.1n {vdd})

* input buffers, one for each pin
XBCLK   clk     clksrc   vdd 0  sg13g2_buf_1
XBCE    ce      cesrc    vdd 0  sg13g2_buf_1
XBRDY   ready   readysrc vdd 0  sg13g2_buf_1
XBCLAMP clamp   clampsrc vdd 0  sg13g2_buf_1
XBWLON  wlon    wlonsrc  vdd 0  sg13g2_buf_1
XBWE    we      wesrc    vdd 0  sg13g2_buf_1
XBA0    a0      addrsrc  vdd 0  sg13g2_buf_1
XBA1    a1      addrsrc  vdd 0  sg13g2_buf_1
XBA2    a2      addrsrc  vdd 0  sg13g2_buf_1
XBA3    a3      addrsrc  vdd 0  sg13g2_buf_1
XBD0    d0      datasrc  vdd 0  sg13g2_buf_1
XBD1    d1      datasrc  vdd 0  sg13g2_buf_1
XBD2    d2      datasrc  vdd 0  sg13g2_buf_1
XBD3    d3      datasrc  vdd 0  sg13g2_buf_1
XBD4    d4      datasrc  vdd 0  sg13g2_buf_1
XBD5    d5      datasrc  vdd 0  sg13g2_buf_1
XBD6    d6      datasrc  vdd 0  sg13g2_buf_1
XBD7    d7      datasrc  vdd 0  sg13g2_buf_1
XBD8    d8      datasrc  vdd 0  sg13g2_buf_1
XBD9    d9      datasrc  vdd 0  sg13g2_buf_1
XBD10   d10     datasrc  vdd 0  sg13g2_buf_1
XBD11   d11     datasrc  vdd 0  sg13g2_buf_1
XBD12   d12     datasrc  vdd 0  sg13g2_buf_1
XBD13   d13     datasrc  vdd 0  sg13g2_buf_1
XBD14   d14     datasrc  vdd 0  sg13g2_buf_1
XBD15   d15     datasrc  vdd 0  sg13g2_buf_1

* ----------------------------------------------------------------------------
* front end
* ----------------------------------------------------------------------------
XGATE   clk ce ready gclk vdd 0  clockgate
XREG    a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+       we hold qa0 qa1 qa2 qa3 qd0 qd1 qd2 qd3 qd4 qd5 qd6 qd7 qd8 qd9 qd10 qd11 qd12 qd13 qd14 qd15
+       qwe vdd 0  ioreg
XCTL    gclk qwe wlon clamp wlen pren preb sae wen hold vdd 0  control
XPRB    preb pren  vdd 0  prebdrv
XROW    qa0 qa1 qa2 qa3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+       vdd 0  rowdec

* ----------------------------------------------------------------------------
* loads
* ----------------------------------------------------------------------------
* Gate loads of 16 precharge blocks, sense amplifiers and write drivers, taken
* from the charge drawn by their netlists at tt.
XCPREB  preb  0  cparasitic c=30f
XCSAE   sae   0  cparasitic c=104f
XCWEN   wen   0  cparasitic c=60f

* latched inputs, wire to the decoder and control, and a write driver's
* two gates on each data bit
XCQA0   qa0   0  cparasitic c=6f
XCQA1   qa1   0  cparasitic c=6f
XCQA2   qa2   0  cparasitic c=6f
XCQA3   qa3   0  cparasitic c=6f
XCQWE   qwe   0  cparasitic c=6f
XCQD0   qd0   0  cparasitic c=10f
XCQD1   qd1   0  cparasitic c=10f
XCQD2   qd2   0  cparasitic c=10f
XCQD3   qd3   0  cparasitic c=10f
XCQD4   qd4   0  cparasitic c=10f
XCQD5   qd5   0  cparasitic c=10f
XCQD6   qd6   0  cparasitic c=10f
XCQD7   qd7   0  cparasitic c=10f
XCQD8   qd8   0  cparasitic c=10f
XCQD9   qd9   0  cparasitic c=10f
XCQD10  qd10  0  cparasitic c=10f
XCQD11  qd11  0  cparasitic c=10f
XCQD12  qd12  0  cparasitic c=10f
XCQD13  qd13  0  cparasitic c=10f
XCQD14  qd14  0  cparasitic c=10f
XCQD15  qd15  0  cparasitic c=10f

* wordlines: 16 pass gates on each side of the row, and the row's wire
* The pass gates are lumped by side, with the bitline side at VDD and the
* storage side at ground, which gives the larger gate capacitance.
XPGH0   vdd wl0   vdd 0  sg13_lv_nmos w=2.4u l=0.18u ng=16
XPGL0   0   wl0   0   0  sg13_lv_nmos w=2.4u l=0.18u ng=16
XCWL0   wl0   0  cparasitic c=9.6f
XPGH1   vdd wl1   vdd 0  sg13_lv_nmos w=2.4u l=0.18u ng=16
XPGL1   0   wl1   0   0  sg13_lv_nmos w=2.4u l=0.18u ng=16
XCWL1   wl1   0  cparasitic c=9.6f
XPGH2   vdd wl2   vdd 0  sg13_lv_nmos w=2.4u l=0.18u ng=16
XPGL2   0   wl2   0   0  sg13_lv_nmos w=2.4u l=0.18u ng=16
XCWL2   wl2   0  cparasitic c=9.6f
XPGH3   vdd wl3   vdd 0  sg13_lv_nmos w=2.4u l=0.18u ng=16
XPGL3   0   wl3   0   0  sg13_lv_nmos w=2.4u l=0.18u ng=16
XCWL3   wl3   0  cparasitic c=9.6f
XPGH4   vdd wl4   vdd 0  sg13_lv_nmos w=2.4u l=0.18u ng=16
XPGL4   0   wl4   0   0  sg13_lv_nmos w=2.4u l=0.18u ng=16
XCWL4   wl4   0  cparasitic c=9.6f
XPGH5   vdd wl5   vdd 0  sg13_lv_nmos w=2.4u l=0.18u ng=16
XPGL5   0   wl5   0   0  sg13_lv_nmos w=2.4u l=0.18u ng=16
XCWL5   wl5   0  cparasitic c=9.6f
XPGH6   vdd wl6   vdd 0  sg13_lv_nmos w=2.4u l=0.18u ng=16
XPGL6   0   wl6   0   0  sg13_lv_nmos w=2.4u l=0.18u ng=16
XCWL6   wl6   0  cparasitic c=9.6f
XPGH7   vdd wl7   vdd 0  sg13_lv_nmos w=2.4u l=0.18u ng=16
XPGL7   0   wl7   0   0  sg13_lv_nmos w=2.4u l=0.18u ng=16
XCWL7   wl7   0  cparasitic c=9.6f
XPGH8   vdd wl8   vdd 0  sg13_lv_nmos w=2.4u l=0.18u ng=16
XPGL8   0   wl8   0   0  sg13_lv_nmos w=2.4u l=0.18u ng=16
XCWL8   wl8   0  cparasitic c=9.6f
XPGH9   vdd wl9   vdd 0  sg13_lv_nmos w=2.4u l=0.18u ng=16
XPGL9   0   wl9   0   0  sg13_lv_nmos w=2.4u l=0.18u ng=16
XCWL9   wl9   0  cparasitic c=9.6f
XPGH10  vdd wl10  vdd 0  sg13_lv_nmos w=2.4u l=0.18u ng=16
XPGL10  0   wl10  0   0  sg13_lv_nmos w=2.4u l=0.18u ng=16
XCWL10  wl10  0  cparasitic c=9.6f
XPGH11  vdd wl11  vdd 0  sg13_lv_nmos w=2.4u l=0.18u ng=16
XPGL11  0   wl11  0   0  sg13_lv_nmos w=2.4u l=0.18u ng=16
XCWL11  wl11  0  cparasitic c=9.6f
XPGH12  vdd wl12  vdd 0  sg13_lv_nmos w=2.4u l=0.18u ng=16
XPGL12  0   wl12  0   0  sg13_lv_nmos w=2.4u l=0.18u ng=16
XCWL12  wl12  0  cparasitic c=9.6f
XPGH13  vdd wl13  vdd 0  sg13_lv_nmos w=2.4u l=0.18u ng=16
XPGL13  0   wl13  0   0  sg13_lv_nmos w=2.4u l=0.18u ng=16
XCWL13  wl13  0  cparasitic c=9.6f
XPGH14  vdd wl14  vdd 0  sg13_lv_nmos w=2.4u l=0.18u ng=16
XPGL14  0   wl14  0   0  sg13_lv_nmos w=2.4u l=0.18u ng=16
XCWL14  wl14  0  cparasitic c=9.6f
XPGH15  vdd wl15  vdd 0  sg13_lv_nmos w=2.4u l=0.18u ng=16
XPGL15  0   wl15  0   0  sg13_lv_nmos w=2.4u l=0.18u ng=16
XCWL15  wl15  0  cparasitic c=9.6f

.tran 10p 52n

* ----------------------------------------------------------------------------
* measurements
* ----------------------------------------------------------------------------
* Cycle 1 (edge at 5 ns) reads row 0. Cycle 2 writes row 15 with every input
* switching one setup time ahead of its edge, cycle 3 reads row 0 again,
* cycle 4 runs with CLAMP high and cycle 5 with WLON low. The sequencer moves
* CLAMP and WLON 1 ns after a falling edge. Edges are timed at 50 %, an input
* counts as settled at 90 % of its swing and an enable as started at 10 %.

.control
save v(vdd) v(clk) v(gclk) v(wlen) v(wen) v(sae) v(preb) v(hold) v(qwe) v(qa0)
+ v(wl0) v(wl15) v(xrow.low0) v(xrow.low3) v(xrow.high0) v(xrow.high3)
+ v(qd0) v(qd1) v(qd2) v(qd3) v(qd4) v(qd5) v(qd6) v(qd7) v(qd8) v(qd9)
+ v(qd10) v(qd11) v(qd12) v(qd13) v(qd14) v(qd15)
run

let vs  = v(vdd)[0]
let v10 = 0.1*vs
let v50 = 0.5*vs
let v90 = 0.9*vs

* edge times, -1 until measured
foreach name t_clk2 t_clk3 t_clkfall2 t_wlen2 t_wlen3 t_wlenon2 t_wenon2 t_wl15 t_wl0 t_wl0lo t_wl0hi t_wl0fhi t_wl0flo t_wlenfall2 t_wenfall2 t_holdrise2 t_holdfall2 t_prebrise2 t_prebfall2 t_sae1 t_sae3 t_wl15fall t_clkfall3 t_saefall3
  let $name = -1
end

meas tran t_clk2      when v(clk)=$&v50  rise=1 td=14n
meas tran t_clk3      when v(clk)=$&v50  rise=1 td=24n
meas tran t_clkfall2  when v(clk)=$&v50  fall=1 td=19n
meas tran t_wlen2     when v(wlen)=$&v50 rise=1 td=14n
meas tran t_wlen3     when v(wlen)=$&v50 rise=1 td=24n
meas tran t_wlenon2   when v(wlen)=$&v10 rise=1 td=14n
meas tran t_wenon2    when v(wen)=$&v10  rise=1 td=14n
meas tran t_wl15      when v(wl15)=$&v50 rise=1 td=14n
meas tran t_wl0       when v(wl0)=$&v50  rise=1 td=24n
meas tran t_wl0lo     when v(wl0)=$&v10  rise=1 td=24n
meas tran t_wl0hi     when v(wl0)=$&v90  rise=1 td=24n
meas tran t_wl0fhi    when v(wl0)=$&v90  fall=1 td=24n
meas tran t_wl0flo    when v(wl0)=$&v10  fall=1 td=24n
meas tran t_wlenfall2 when v(wlen)=$&v50 fall=1 td=19n
meas tran t_wenfall2  when v(wen)=$&v50  fall=1 td=19n
meas tran t_holdrise2 when v(hold)=$&v50 rise=1 td=14n
meas tran t_holdfall2 when v(hold)=$&v50 fall=1 td=19n
meas tran t_prebrise2 when v(preb)=$&v50 rise=1 td=14n
meas tran t_prebfall2 when v(preb)=$&v50 fall=1 td=19n
meas tran t_sae3      when v(sae)=$&v50  rise=1 td=24n
meas tran t_sae1      when v(sae)=$&v50  rise=1 td=4n
meas tran t_wl15fall  when v(wl15)=$&v50 fall=1 td=19n
meas tran t_clkfall3  when v(clk)=$&v50  fall=1 td=29n
meas tran t_saefall3  when v(sae)=$&v50  fall=1 td=29n

* inputs of cycle 2: rising ones settle at 90 %, falling ones at 10 %
let t_settle = 0
let settle_ok = 1
foreach node xrow.high3 xrow.low3 qwe qd0 qd1 qd2 qd3 qd4 qd5 qd6 qd7 qd8 qd9 qd10 qd11 qd12 qd13 qd14 qd15
  let t_input = -1
  meas tran t_input when v($node)=$&v90 rise=1 td=14n
  if t_input lt 0
    let settle_ok = 0
  end
  if t_input gt t_settle
    let t_settle = t_input
  end
end
foreach node xrow.high0 xrow.low0
  let t_input = -1
  meas tran t_input when v($node)=$&v10 fall=1 td=14n
  if t_input lt 0
    let settle_ok = 0
  end
  if t_input gt t_settle
    let t_settle = t_input
  end
end

* levels
meas tran wl0_in_write  max v(wl0)  from=14n to=22n
meas tran sae_in_write  max v(sae)  from=14n to=22n
meas tran wen_in_read   max v(wen)  from=24n to=32n
meas tran qa0_in_high   min v(qa0)  from=16n to=20n
meas tran wlen_clamped  max v(wlen) from=32n to=42n
meas tran preb_clamped  min v(preb) from=32n to=40n
meas tran wlen_wlon_low max v(wlen) from=42n to=52n

* ----------------------------------------------------------------------------
* figures
* ----------------------------------------------------------------------------
let clk_to_wlen_ps      = (t_wlen3 - t_clk3)*1e12
let ok_clk_to_wlen_ps   = t_wlen3 gt 0 and t_clk3 gt 0
let clk_to_wl_ps        = (t_wl0 - t_clk3)*1e12
let ok_clk_to_wl_ps     = t_wl0 gt 0 and t_clk3 gt 0
let clk_to_wl_write_ps  = (t_wl15 - t_clk2)*1e12
let ok_clk_to_wl_write_ps = t_wl15 gt 0 and t_clk2 gt 0
let wl_rise_ps          = (t_wl0hi - t_wl0lo)*1e12
let ok_wl_rise_ps       = t_wl0hi gt 0 and t_wl0lo gt 0
let wl_fall_ps          = (t_wl0flo - t_wl0fhi)*1e12
let ok_wl_fall_ps       = t_wl0flo gt 0 and t_wl0fhi gt 0
let wlen_margin_ps      = (t_wlenon2 - t_settle)*1e12
let ok_wlen_margin_ps   = t_wlenon2 gt 0 and settle_ok
let wen_margin_ps       = (t_wenon2 - t_settle)*1e12
let ok_wen_margin_ps    = t_wenon2 gt 0 and settle_ok
let hold_rise_ps        = (t_holdrise2 - t_clk2)*1e12
let ok_hold_rise_ps     = t_holdrise2 gt 0 and t_clk2 gt 0
let hold_after_wlen_ps  = (t_holdfall2 - t_wlenfall2)*1e12
let ok_hold_after_wlen_ps = t_holdfall2 gt 0 and t_wlenfall2 gt 0
let hold_after_wen_ps   = (t_holdfall2 - t_wenfall2)*1e12
let ok_hold_after_wen_ps = t_holdfall2 gt 0 and t_wenfall2 gt 0
let hold_after_wl_ps    = (t_holdfall2 - t_wl15fall)*1e12
let ok_hold_after_wl_ps = t_holdfall2 gt 0 and t_wl15fall gt 0
let preb_before_wlen_ps = (t_wlen2 - t_prebrise2)*1e12
let ok_preb_before_wlen_ps = t_wlen2 gt 0 and t_prebrise2 gt 0
let preb_after_wlen_ps  = (t_prebfall2 - t_wlenfall2)*1e12
let ok_preb_after_wlen_ps = t_prebfall2 gt 0 and t_wlenfall2 gt 0
let wlen_after_clkfall_ps = (t_wlenfall2 - t_clkfall2)*1e12
let ok_wlen_after_clkfall_ps = t_wlenfall2 gt 0 and t_clkfall2 gt 0
let sae_after_wlen_ps   = (t_sae3 - t_wlen3)*1e12
let ok_sae_after_wlen_ps = t_sae3 gt 0 and t_wlen3 gt 0
let sae_after_wl_ps     = (t_sae3 - t_wl0)*1e12
let ok_sae_after_wl_ps  = t_sae3 gt 0 and t_wl0 gt 0
let sae_after_clkfall_ps = (t_saefall3 - t_clkfall3)*1e12
let ok_sae_after_clkfall_ps = t_saefall3 gt 0 and t_clkfall3 gt 0
let ok_t_sae1 = t_sae1 gt 0
let wl_unselected_mv    = wl0_in_write*1e3
let sae_in_write_mv     = sae_in_write*1e3
let wen_in_read_mv      = wen_in_read*1e3
let qa_droop_mv         = (vs - qa0_in_high)*1e3
let wlen_clamped_mv     = wlen_clamped*1e3
let preb_droop_clamped_mv = (vs - preb_clamped)*1e3
let wlen_wlon_low_mv    = wlen_wlon_low*1e3
foreach name wl_unselected_mv sae_in_write_mv wen_in_read_mv qa_droop_mv wlen_clamped_mv preb_droop_clamped_mv wlen_wlon_low_mv
  let ok_$name = 1
end

* every rule of the block, counted
let rule_failures = 0
foreach name clk_to_wl_ps wl_rise_ps wl_fall_ps wlen_margin_ps wen_margin_ps hold_rise_ps hold_after_wlen_ps hold_after_wen_ps preb_before_wlen_ps preb_after_wlen_ps sae_after_wlen_ps t_sae1
  let valid = ok_$name
  if valid = 0
    let rule_failures = rule_failures + 1
  end
end
if clk_to_wl_ps gt 1200 or wl_rise_ps gt 150 or wl_fall_ps gt 150
  let rule_failures = rule_failures + 1
end
if wlen_margin_ps lt 100 or wen_margin_ps lt 100 or hold_rise_ps gt 1000
  let rule_failures = rule_failures + 1
end
if hold_after_wlen_ps lt 0 or hold_after_wen_ps lt 0 or preb_before_wlen_ps lt 0 or preb_after_wlen_ps lt 0
  let rule_failures = rule_failures + 1
end
if wl_unselected_mv gt 100 or sae_in_write_mv gt 100 or wen_in_read_mv gt 100 or qa_droop_mv gt 100
  let rule_failures = rule_failures + 1
end
if wlen_clamped_mv gt 100 or preb_droop_clamped_mv gt 100 or wlen_wlon_low_mv gt 100
  let rule_failures = rule_failures + 1
end
let ok_rule_failures = 1

foreach name clk_to_wlen_ps clk_to_wl_ps clk_to_wl_write_ps wl_rise_ps wl_fall_ps wlen_margin_ps wen_margin_ps hold_rise_ps hold_after_wlen_ps hold_after_wen_ps hold_after_wl_ps preb_before_wlen_ps preb_after_wlen_ps wlen_after_clkfall_ps sae_after_wlen_ps sae_after_wl_ps sae_after_clkfall_ps wl_unselected_mv sae_in_write_mv wen_in_read_mv qa_droop_mv wlen_clamped_mv preb_droop_clamped_mv wlen_wlon_low_mv rule_failures
  let value = $name
  let valid = ok_$name
  if valid
    echo "$name = $&value"
  else
    echo "$name = failed"
  end
end
quit
.endc

.end
