SAWRAM model parameters: entry and wake of the switches and CTRL driver
* ============================================================================
* energy.sp  entry and wake charge with the array as load
* ============================================================================
* The controls step as the sequencer does, one 10 ns step each: clamps at
* 210 ns, V_FB at 220 ns, PS1 and PS3 off at 310 ns, PS2 and PS4 on at
* 320 ns; at wake PS2 and PS4 off at 1000 ns, PS1 and PS3 on at 1010 ns,
* V_FB and clamps off at 1030 ns. The bench's buffers have their own supply.

.include bench/rails.inc
.include design/array16x16.sp
.include ARRAY_IC

* ---------------------------------------------------------------------------
* supplies
* ---------------------------------------------------------------------------
VDDA   VDDA    0      {vdd}
VDD    VDD     0      {vdd}
VDDB   VDDB    0      {vdd}
VDDLS  VDDLS   0      {vddl_nom - dvret}
RDDL   VDDLS   VDDL   100
VSSHS  VSSHS   0      {vssh_nom + dvret}
RSSH   VSSHS   VSSH   100

* ---------------------------------------------------------------------------
* sequencer steps through kit buffers
* ---------------------------------------------------------------------------
VS13   S13IN   0      PWL(0 {vdd} 310n {vdd} 310.1n 0 1010n 0 1010.1n {vdd})
VS24   S24IN   0      PWL(0 0 320n 0 320.1n {vdd} 1000n {vdd} 1000.1n 0)
VSTIN  STIN    0      PWL(0 0 220n 0 220.1n {vdd} 1030n {vdd} 1030.1n 0)
VCLIN  CLIN    0      PWL(0 0 210n 0 210.1n {vdd} 1030n {vdd} 1030.1n 0)
VHIGH  HIGH    0      {vdd}
XBS1   S1      S13IN  VDDB 0 sg13g2_buf_1
XBS3   S3      S13IN  VDDB 0 sg13g2_buf_1
XBS2   S2      S24IN  VDDB 0 sg13g2_buf_1
XBS4   S4      S24IN  VDDB 0 sg13g2_buf_1
XBST   ST      STIN   VDDB 0 sg13g2_buf_1
XBPRE  PREB    CLIN   VDDB 0 sg13g2_buf_4
XBCLP  CLAMP   CLIN   VDDB 0 sg13g2_buf_4
XWLDRV WLOFF   HIGH   VDDB 0 sg13g2_inv_4

* ---------------------------------------------------------------------------
* switches, CTRL driver, array and columns
* ---------------------------------------------------------------------------
XSW    VDDA VDD VDD VDDL VSSH 0 VDDV VSSV S1 S2 S3 S4 pswitch
XCTRL  ST VFB VDDL VDD 0 VDDA ctrldrv
XARR   BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+      BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+      WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF
+      VDDV VSSV VFB VDDA 0 array16x16
XPC0   BL0   BLB0   PREB CLAMP VDD VDD VSSH 0 precharge
XPC1   BL1   BLB1   PREB CLAMP VDD VDD VSSH 0 precharge
XPC2   BL2   BLB2   PREB CLAMP VDD VDD VSSH 0 precharge
XPC3   BL3   BLB3   PREB CLAMP VDD VDD VSSH 0 precharge
XPC4   BL4   BLB4   PREB CLAMP VDD VDD VSSH 0 precharge
XPC5   BL5   BLB5   PREB CLAMP VDD VDD VSSH 0 precharge
XPC6   BL6   BLB6   PREB CLAMP VDD VDD VSSH 0 precharge
XPC7   BL7   BLB7   PREB CLAMP VDD VDD VSSH 0 precharge
XPC8   BL8   BLB8   PREB CLAMP VDD VDD VSSH 0 precharge
XPC9   BL9   BLB9   PREB CLAMP VDD VDD VSSH 0 precharge
XPC10  BL10  BLB10  PREB CLAMP VDD VDD VSSH 0 precharge
XPC11  BL11  BLB11  PREB CLAMP VDD VDD VSSH 0 precharge
XPC12  BL12  BLB12  PREB CLAMP VDD VDD VSSH 0 precharge
XPC13  BL13  BLB13  PREB CLAMP VDD VDD VSSH 0 precharge
XPC14  BL14  BLB14  PREB CLAMP VDD VDD VSSH 0 precharge
XPC15  BL15  BLB15  PREB CLAMP VDD VDD VSSH 0 precharge

.tran 0.1n 1400n 0 1n
.control
set num_threads=1
save v(vddv) v(vssv) v(vfb) v(vddl) v(vssh) v(vdda) v(vdd) v(vddls) v(vsshs) v(st) v(s1) i(vdda) i(vdd) i(vddls) i(vsshs)
run

* energy a source delivers over a window, none where it sinks
let p_vdda = -v(vdda) * i(vdda)
let p_vdd  = -v(vdd) * i(vdd)
let p_vddl = -v(vddls) * i(vddls)
let p_vssh = -v(vsshs) * i(vsshs)
foreach name p_vdda p_vdd p_vddl p_vssh
  meas tran entry_$name integ $name from=200n to=900n
  meas tran wake_$name  integ $name from=1000n to=1400n
end
let entry_pj = 1e12 * (entry_p_vdda * (entry_p_vdda gt 0) + entry_p_vdd * (entry_p_vdd gt 0) + entry_p_vddl * (entry_p_vddl gt 0) + entry_p_vssh * (entry_p_vssh gt 0))
let wake_pj  = 1e12 * (wake_p_vdda * (wake_p_vdda gt 0) + wake_p_vdd * (wake_p_vdd gt 0) + wake_p_vddl * (wake_p_vddl gt 0) + wake_p_vssh * (wake_p_vssh gt 0))
print entry_p_vdda entry_p_vdd entry_p_vddl entry_p_vssh wake_p_vdda wake_p_vdd wake_p_vddl wake_p_vssh
print entry_pj wake_pj

* V_FB at VDDL after ST rises, and the rails at the full supply after PS1 and PS3 close
meas tran supply find v(vdd) at=100n
let half = supply / 2
meas tran vfb_final find v(vfb) at=900n
let vfb_gap = vfb_final - v(vfb)
let vddv_gap = v(vdda) - v(vddv)
meas tran t_st    when v(st)=$&half rise=1
meas tran t_vfb   when vfb_gap=0.01 fall=1 td=220n
meas tran t_s1    when v(s1)=$&half rise=1 td=1000n
meas tran t_vddv  when vddv_gap=0.01 fall=1 td=1010n
meas tran t_vssv  when v(vssv)=0.01 fall=1 td=1010n
let t_rails = t_vddv
if t_vssv > t_vddv
  let t_rails = t_vssv
end
let vfb_entry_ns = 1e9 * (t_vfb - t_st)
let rail_wake_ns = 1e9 * (t_rails - t_s1)
print vfb_entry_ns rail_wake_ns
.endc
.end
