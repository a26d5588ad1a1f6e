blk_clockgate testbench
* ============================================================================
* blk_clockgate.sp  gated clock under enable changes
* ============================================================================
* CE and READY each fall and rise again in the middle of a high phase, where a
* plain AND gate would clip a pulse or make a runt.

* ----------------------------------------------------------------------------
* supply and stimulus
* ----------------------------------------------------------------------------
VDD     vdd       0  {vdd}
VCLK    clksrc    0  PULSE(0 {vdd} 5n 100p 100p 4.9n 10n)
VCE     cesrc     0  PWL(0 {vdd} 27n {vdd} 27.1n 0 47n 0 47.1n {vdd})
VREADY  readysrc  0  PWL(0 {vdd} 67n {vdd} 67.1n 0 87n 0 87.1n {vdd})

XBCLK   clk       clksrc    vdd 0  sg13g2_buf_1
XBCE    ce        cesrc     vdd 0  sg13g2_buf_1
XBRDY   ready     readysrc  vdd 0  sg13g2_buf_1

XDUT    clk ce ready gclk vdd 0  clockgate

* ----------------------------------------------------------------------------
* load: the gates on CLK inside the control block, and wire
* ----------------------------------------------------------------------------
XTIEHI  one   vdd 0  sg13g2_tiehi
XTIELO  zero  vdd 0  sg13g2_tielo
XLAND   land  gclk one                vdd 0  sg13g2_and2_1
XLNAND  lnand one  gclk one           vdd 0  sg13g2_nand3_1
XLNOR4  lnor4 zero gclk zero zero     vdd 0  sg13g2_nor4_2
XLNOR3  lnor3 gclk zero zero          vdd 0  sg13g2_nor3_1
XCGCLK  gclk  0  cparasitic c=5f

.tran 10p 102n

* ----------------------------------------------------------------------------
* measurements
* ----------------------------------------------------------------------------
* Pulses 3, 6, 7 and 10 must pass whole, and pulses 4, 5, 8 and 9 not at all.

.control
save v(vdd) v(clk) v(gclk)
run

let vs  = v(vdd)[0]
let v50 = 0.5*vs

foreach name t_clkrise t_clkfall t_rise t_fall
  let $name = -1
end
meas tran t_clkrise when v(clk)=$&v50  rise=1
meas tran t_clkfall when v(clk)=$&v50  fall=1
meas tran t_rise    when v(gclk)=$&v50 rise=1
meas tran t_fall    when v(gclk)=$&v50 fall=1
let clk_to_gclk_rise_ps = (t_rise - t_clkrise)*1e12
let clk_to_gclk_fall_ps = (t_fall - t_clkfall)*1e12
let measured = t_clkrise gt 0 and t_clkfall gt 0 and t_rise gt 0 and t_fall gt 0

let width_error_ps = 0
foreach pulse 3 6 7 10
  let from = ($pulse - 1)*10e-9 + 4e-9
  foreach name c_rise c_fall g_rise g_fall
    let $name = -1
  end
  meas tran c_rise when v(clk)=$&v50  rise=1 td=$&from
  meas tran c_fall when v(clk)=$&v50  fall=1 td=$&from
  meas tran g_rise when v(gclk)=$&v50 rise=1 td=$&from
  meas tran g_fall when v(gclk)=$&v50 fall=1 td=$&from
  let measured = measured and c_rise gt 0 and c_fall gt 0 and g_rise gt 0 and g_fall gt 0
  let error = abs((g_fall - g_rise) - (c_fall - c_rise))*1e12
  if g_rise gt (c_rise + 2e-9)
    let error = 1e6
  end
  if error gt width_error_ps
    let width_error_ps = error
  end
end

let gated_max_mv = 0
foreach pulse 4 5 8 9
  let from = ($pulse - 1)*10e-9 + 4e-9
  let to = from + 7e-9
  meas tran level max v(gclk) from=$&from to=$&to
  let level = level*1e3
  if level gt gated_max_mv
    let gated_max_mv = level
  end
end

foreach name clk_to_gclk_rise_ps clk_to_gclk_fall_ps width_error_ps gated_max_mv
  let value = $name
  if measured
    echo "$name = $&value"
  else
    echo "$name = failed"
  end
end
quit
.endc

.end
