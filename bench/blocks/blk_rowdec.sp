blk_rowdec testbench
* ============================================================================
* blk_rowdec.sp  row decoder into loaded wordlines
* ============================================================================
* Four accesses (rows 0, 15, 5 and 10) touch every predecode line. The address
* moves 1 ns into each low phase of WLEN, as it does when the input latches
* reopen. Rows 0 and 15 carry 16 real cells, the others their pass gates.

.include design/cell10t.sp

* ----------------------------------------------------------------------------
* supply and stimulus
* ----------------------------------------------------------------------------
VDD     vdd     0  {vdd}
VWLEN   wlensrc 0  PULSE(0 {vdd} 5n 100p 100p 4.9n 10n)
VA0     a0src   0  PWL(0 0 11n 0 11.1n {vdd} 21n {vdd} 21.1n {vdd} 31n {vdd} 31.1n 0)
VA1     a1src   0  PWL(0 0 11n 0 11.1n {vdd} 21n {vdd} 21.1n 0      31n 0      31.1n {vdd})
VA2     a2src   0  PWL(0 0 11n 0 11.1n {vdd} 21n {vdd} 21.1n {vdd} 31n {vdd} 31.1n 0)
VA3     a3src   0  PWL(0 0 11n 0 11.1n {vdd} 21n {vdd} 21.1n 0      31n 0      31.1n {vdd})

* address from latch-sized buffers, WLEN from a driver like the control block's
XBA0    a0      a0src    vdd 0  sg13g2_buf_1
XBA1    a1      a1src    vdd 0  sg13g2_buf_1
XBA2    a2      a2src    vdd 0  sg13g2_buf_1
XBA3    a3      a3src    vdd 0  sg13g2_buf_1
XBWLEN  wlen    wlensrc  vdd 0  sg13g2_buf_8
XCWLEN  wlen    0  cparasitic c=12f

XDUT    a0 a1 a2 a3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11
+       wl12 wl13 wl14 wl15 vdd 0  rowdec

* ----------------------------------------------------------------------------
* wordline loads
* ----------------------------------------------------------------------------
* Bitlines are held at the precharge level and the cells run in normal mode.
XC0_0   vdd vdd wl0  vdd 0 0 vdd 0  cell10t
XC0_1   vdd vdd wl0  vdd 0 0 vdd 0  cell10t
XC0_2   vdd vdd wl0  vdd 0 0 vdd 0  cell10t
XC0_3   vdd vdd wl0  vdd 0 0 vdd 0  cell10t
XC0_4   vdd vdd wl0  vdd 0 0 vdd 0  cell10t
XC0_5   vdd vdd wl0  vdd 0 0 vdd 0  cell10t
XC0_6   vdd vdd wl0  vdd 0 0 vdd 0  cell10t
XC0_7   vdd vdd wl0  vdd 0 0 vdd 0  cell10t
XC0_8   vdd vdd wl0  vdd 0 0 vdd 0  cell10t
XC0_9   vdd vdd wl0  vdd 0 0 vdd 0  cell10t
XC0_10  vdd vdd wl0  vdd 0 0 vdd 0  cell10t
XC0_11  vdd vdd wl0  vdd 0 0 vdd 0  cell10t
XC0_12  vdd vdd wl0  vdd 0 0 vdd 0  cell10t
XC0_13  vdd vdd wl0  vdd 0 0 vdd 0  cell10t
XC0_14  vdd vdd wl0  vdd 0 0 vdd 0  cell10t
XC0_15  vdd vdd wl0  vdd 0 0 vdd 0  cell10t
XC15_0  vdd vdd wl15 vdd 0 0 vdd 0  cell10t
XC15_1  vdd vdd wl15 vdd 0 0 vdd 0  cell10t
XC15_2  vdd vdd wl15 vdd 0 0 vdd 0  cell10t
XC15_3  vdd vdd wl15 vdd 0 0 vdd 0  cell10t
XC15_4  vdd vdd wl15 vdd 0 0 vdd 0  cell10t
XC15_5  vdd vdd wl15 vdd 0 0 vdd 0  cell10t
XC15_6  vdd vdd wl15 vdd 0 0 vdd 0  cell10t
XC15_7  vdd vdd wl15 vdd 0 0 vdd 0  cell10t
XC15_8  vdd vdd wl15 vdd 0 0 vdd 0  cell10t
XC15_9  vdd vdd wl15 vdd 0 0 vdd 0  cell10t
XC15_10 vdd vdd wl15 vdd 0 0 vdd 0  cell10t
XC15_11 vdd vdd wl15 vdd 0 0 vdd 0  cell10t
XC15_12 vdd vdd wl15 vdd 0 0 vdd 0  cell10t
XC15_13 vdd vdd wl15 vdd 0 0 vdd 0  cell10t
XC15_14 vdd vdd wl15 vdd 0 0 vdd 0  cell10t
XC15_15 vdd vdd wl15 vdd 0 0 vdd 0  cell10t

* pass gates lumped by side, bitline side at VDD, storage side at ground
XPGH1   vdd wl1  vdd 0  sg13_lv_nmos w=2.4u l=0.18u ng=16
XPGL1   0   wl1  0   0  sg13_lv_nmos w=2.4u l=0.18u ng=16
XPGH2   vdd wl2  vdd 0  sg13_lv_nmos w=2.4u l=0.18u ng=16
XPGL2   0   wl2  0   0  sg13_lv_nmos w=2.4u l=0.18u ng=16
XPGH3   vdd wl3  vdd 0  sg13_lv_nmos w=2.4u l=0.18u ng=16
XPGL3   0   wl3  0   0  sg13_lv_nmos w=2.4u l=0.18u ng=16
XPGH4   vdd wl4  vdd 0  sg13_lv_nmos w=2.4u l=0.18u ng=16
XPGL4   0   wl4  0   0  sg13_lv_nmos w=2.4u l=0.18u ng=16
XPGH5   vdd wl5  vdd 0  sg13_lv_nmos w=2.4u l=0.18u ng=16
XPGL5   0   wl5  0   0  sg13_lv_nmos w=2.4u l=0.18u ng=16
XPGH6   vdd wl6  vdd 0  sg13_lv_nmos w=2.4u l=0.18u ng=16
XPGL6   0   wl6  0   0  sg13_lv_nmos w=2.4u l=0.18u ng=16
XPGH7   vdd wl7  vdd 0  sg13_lv_nmos w=2.4u l=0.18u ng=16
XPGL7   0   wl7  0   0  sg13_lv_nmos w=2.4u l=0.18u ng=16
XPGH8   vdd wl8  vdd 0  sg13_lv_nmos w=2.4u l=0.18u ng=16
XPGL8   0   wl8  0   0  sg13_lv_nmos w=2.4u l=0.18u ng=16
XPGH9   vdd wl9  vdd 0  sg13_lv_nmos w=2.4u l=0.18u ng=16
XPGL9   0   wl9  0   0  sg13_lv_nmos w=2.4u l=0.18u ng=16
XPGH10  vdd wl10 vdd 0  sg13_lv_nmos w=2.4u l=0.18u ng=16
XPGL10  0   wl10 0   0  sg13_lv_nmos w=2.4u l=0.18u ng=16
XPGH11  vdd wl11 vdd 0  sg13_lv_nmos w=2.4u l=0.18u ng=16
XPGL11  0   wl11 0   0  sg13_lv_nmos w=2.4u l=0.18u ng=16
XPGH12  vdd wl12 vdd 0  sg13_lv_nmos w=2.4u l=0.18u ng=16
XPGL12  0   wl12 0   0  sg13_lv_nmos w=2.4u l=0.18u ng=16
XPGH13  vdd wl13 vdd 0  sg13_lv_nmos w=2.4u l=0.18u ng=16
XPGL13  0   wl13 0   0  sg13_lv_nmos w=2.4u l=0.18u ng=16
XPGH14  vdd wl14 vdd 0  sg13_lv_nmos w=2.4u l=0.18u ng=16
XPGL14  0   wl14 0   0  sg13_lv_nmos w=2.4u l=0.18u ng=16

* wordline wire, as in the array
XCWL0   wl0   0  cparasitic c=9.6f
XCWL1   wl1   0  cparasitic c=9.6f
XCWL2   wl2   0  cparasitic c=9.6f
XCWL3   wl3   0  cparasitic c=9.6f
XCWL4   wl4   0  cparasitic c=9.6f
XCWL5   wl5   0  cparasitic c=9.6f
XCWL6   wl6   0  cparasitic c=9.6f
XCWL7   wl7   0  cparasitic c=9.6f
XCWL8   wl8   0  cparasitic c=9.6f
XCWL9   wl9   0  cparasitic c=9.6f
XCWL10  wl10  0  cparasitic c=9.6f
XCWL11  wl11  0  cparasitic c=9.6f
XCWL12  wl12  0  cparasitic c=9.6f
XCWL13  wl13  0  cparasitic c=9.6f
XCWL14  wl14  0  cparasitic c=9.6f
XCWL15  wl15  0  cparasitic c=9.6f

.tran 10p 42n

* ----------------------------------------------------------------------------
* measurements
* ----------------------------------------------------------------------------
* Edge rates are 10 % to 90 %, delays 50 % to 50 %. Every wordline other than
* the selected one is watched for 10 ns from the end of the previous access.

.control
save v(vdd) v(wlen) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
+ v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
run

let vs  = v(vdd)[0]
let v10 = 0.1*vs
let v50 = 0.5*vs
let v90 = 0.9*vs
compose selected values 0 15 5 10

let wlen_to_wl_ps = 0
let wl_rise_ps = 0
let wl_fall_ps = 0
let wl_high_droop_mv = 0
let unselected_mv = 0
let measured = 0
foreach access 0 1 2 3
  let row = selected[$access]
  set wordline = "wl$&row"
  let start = $access*10e-9 + 0.5e-9
  let stop = start + 10e-9
  let rise_from = start + 3.5e-9
  let fall_from = start + 8.5e-9
  foreach name t_wlen t_wl t_lo t_hi t_fhi t_flo
    let $name = -1
  end
  meas tran t_wlen when v(wlen)=$&v50 rise=1 td=$&rise_from
  meas tran t_wl   when v($wordline)=$&v50 rise=1 td=$&rise_from
  meas tran t_lo   when v($wordline)=$&v10 rise=1 td=$&rise_from
  meas tran t_hi   when v($wordline)=$&v90 rise=1 td=$&rise_from
  meas tran t_fhi  when v($wordline)=$&v90 fall=1 td=$&fall_from
  meas tran t_flo  when v($wordline)=$&v10 fall=1 td=$&fall_from
  meas tran peak   max v($wordline) from=$&start to=$&stop
  if t_wlen gt 0 and t_wl gt 0 and t_lo gt 0 and t_hi gt 0 and t_fhi gt 0 and t_flo gt 0
    let measured = measured + 1
  end
  let delay = (t_wl - t_wlen)*1e12
  let rise = (t_hi - t_lo)*1e12
  let fall = (t_flo - t_fhi)*1e12
  let droop = (vs - peak)*1e3
  echo "access $access row $&row delay $&delay rise $&rise fall $&fall"
  if delay gt wlen_to_wl_ps
    let wlen_to_wl_ps = delay
  end
  if rise gt wl_rise_ps
    let wl_rise_ps = rise
  end
  if fall gt wl_fall_ps
    let wl_fall_ps = fall
  end
  if droop gt wl_high_droop_mv
    let wl_high_droop_mv = droop
  end
  foreach other 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    if $other ne row
      meas tran level max v(wl$other) from=$&start to=$&stop
      let level = level*1e3
      if level gt unselected_mv
        let unselected_mv = level
      end
    end
  end
end

let ok = measured eq 4
foreach name wlen_to_wl_ps wl_rise_ps wl_fall_ps wl_high_droop_mv unselected_mv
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
