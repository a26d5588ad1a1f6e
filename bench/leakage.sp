SAWRAM array leakage in idle and in retention
* ============================================================================
* leakage.sp  array leakage, idle against retention, with probes
* ============================================================================
* Each path of a rail has its own 0 V probe, so that PS2 and PS4 can be left
* out of idle and every switch is printed in both modes. The bitlines are
* probed at the array's ports and counted at the supply that feeds them, VDD
* through the precharge devices in idle and VSSH through the clamps in
* retention. A replica pair of rails with a 100 Mohm resistor, and a replica
* column with a 1 Gohm resistor from its bitline to VSS, are the known answers.

.include bench/rails.inc

* The default gmin of 1e-12 S passes more than the cell's own subthreshold
* current at slow_cold, and the operating points then fail or land on a
* saddle; 1e-14 S is below every current measured here.
.option gmin=1e-14
.include design/array16x16.sp
.include bench/array_ic.inc


* ---------------------------------------------------------------------------
* supplies and probes
* ---------------------------------------------------------------------------
VDD    VDD     0       {vdd}
VNW    VNW     0       {vdd}
VPS1   VDDAS   0       {vdd}
VDDLS  VDDLS   0       {vddl_nom - dvret}
RDDL   VDDLS   VDDL    100
VPS2   VDDL    VDDLSW  0
VCTL   VDDL    VDDLCT  0
VSSHS  VSSHS   0       {vssh_nom + dvret}
RSSH   VSSHS   VSSH    100
VPS4   VSSH    VSSHSW  0
VCLP   VSSH    VSSHCL  0
VPS3   VSSSW   0       0

* known answer
VDDLK  VDDLKS  0       {vddl_nom - dvret}
RDDLK  VDDLKS  VDDLK   100
VSSHK  VSSHKS  0       {vssh_nom + dvret}
RSSHK  VSSHKS  VSSHK   100
* 100 Mohm, also written in the expected current below
RKNOWN VDDLK   VSSHK   100meg

* bitline probe replica on its own clamp rail; 1 Gohm, also written below
VSSHBS VSSHBS  0       {vssh_nom + dvret}
RSSHB  VSSHBS  VSSHB   100
XPCK   BLKP    BLBKP   PREB CLAMP VDD VDD VSSHB 0 precharge
VPBLK  BLKP    BLK     0
RBLK   BLK     0       1g

* ---------------------------------------------------------------------------
* mode controls through kit buffers: idle, then retention from 1 us; the
* stack nodes of the cells take tens of microseconds to settle on pA
* ---------------------------------------------------------------------------
VS13   S13IN   0       PWL(0 {vdd} 1000n {vdd} 1000.1n 0)
VS24   S24IN   0       PWL(0 0 1010n 0 1010.1n {vdd})
VSTIN  STIN    0       PWL(0 0 600n 0 600.1n {vdd})
VCLIN  CLIN    0       PWL(0 0 550n 0 550.1n {vdd})
VHIGH  HIGH    0       {vdd}
XBS1   S1      S13IN   VDD 0 sg13g2_buf_1
XBS3   S3      S13IN   VDD 0 sg13g2_buf_1
XBS2   S2      S24IN   VDD 0 sg13g2_buf_1
XBS4   S4      S24IN   VDD 0 sg13g2_buf_1
XBST   ST      STIN    VDD 0 sg13g2_buf_1
XBPRE  PREB    CLIN    VDD 0 sg13g2_buf_1
XBCLP  CLAMP   CLIN    VDD 0 sg13g2_buf_1
XWLDRV WLOFF   HIGH    VDD 0 sg13g2_inv_4

* ---------------------------------------------------------------------------
* array, switches, CTRL driver and column clamps
* ---------------------------------------------------------------------------
XSW    VDDAS VDD VDD VDDLSW VSSHSW VSSSW VDDV VSSV S1 S2 S3 S4 pswitch
XCTRL  ST VFB VDDLCT VDD 0 VNW ctrldrv
XARR   BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+      BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+      WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF
+      VDDV VSSV VFB VNW 0 array16x16
XPC0   BLP0   BLBP0   PREB CLAMP VDD VDD VSSHCL 0 precharge
XPC1   BLP1   BLBP1   PREB CLAMP VDD VDD VSSHCL 0 precharge
XPC2   BLP2   BLBP2   PREB CLAMP VDD VDD VSSHCL 0 precharge
XPC3   BLP3   BLBP3   PREB CLAMP VDD VDD VSSHCL 0 precharge
XPC4   BLP4   BLBP4   PREB CLAMP VDD VDD VSSHCL 0 precharge
XPC5   BLP5   BLBP5   PREB CLAMP VDD VDD VSSHCL 0 precharge
XPC6   BLP6   BLBP6   PREB CLAMP VDD VDD VSSHCL 0 precharge
XPC7   BLP7   BLBP7   PREB CLAMP VDD VDD VSSHCL 0 precharge
XPC8   BLP8   BLBP8   PREB CLAMP VDD VDD VSSHCL 0 precharge
XPC9   BLP9   BLBP9   PREB CLAMP VDD VDD VSSHCL 0 precharge
XPC10  BLP10  BLBP10  PREB CLAMP VDD VDD VSSHCL 0 precharge
XPC11  BLP11  BLBP11  PREB CLAMP VDD VDD VSSHCL 0 precharge
XPC12  BLP12  BLBP12  PREB CLAMP VDD VDD VSSHCL 0 precharge
XPC13  BLP13  BLBP13  PREB CLAMP VDD VDD VSSHCL 0 precharge
XPC14  BLP14  BLBP14  PREB CLAMP VDD VDD VSSHCL 0 precharge
XPC15  BLP15  BLBP15  PREB CLAMP VDD VDD VSSHCL 0 precharge

* bitline probes at the array's ports
VPBL0   BLP0   BL0    0
VPBLB0  BLBP0   BLB0   0
VPBL1   BLP1   BL1    0
VPBLB1  BLBP1   BLB1   0
VPBL2   BLP2   BL2    0
VPBLB2  BLBP2   BLB2   0
VPBL3   BLP3   BL3    0
VPBLB3  BLBP3   BLB3   0
VPBL4   BLP4   BL4    0
VPBLB4  BLBP4   BLB4   0
VPBL5   BLP5   BL5    0
VPBLB5  BLBP5   BLB5   0
VPBL6   BLP6   BL6    0
VPBLB6  BLBP6   BLB6   0
VPBL7   BLP7   BL7    0
VPBLB7  BLBP7   BLB7   0
VPBL8   BLP8   BL8    0
VPBLB8  BLBP8   BLB8   0
VPBL9   BLP9   BL9    0
VPBLB9  BLBP9   BLB9   0
VPBL10  BLP10  BL10   0
VPBLB10 BLBP10  BLB10  0
VPBL11  BLP11  BL11   0
VPBLB11 BLBP11  BLB11  0
VPBL12  BLP12  BL12   0
VPBLB12 BLBP12  BLB12  0
VPBL13  BLP13  BL13   0
VPBLB13 BLBP13  BLB13  0
VPBL14  BLP14  BL14   0
VPBLB14 BLBP14  BLB14  0
VPBL15  BLP15  BL15   0
VPBLB15 BLBP15  BLB15  0

* The windows are settled, so a 100 ns step limit reads the same figures as
* 20 ns in half the time (doc/ci-options.rst).
.tran 1n 30000n 0 100n
.control
save i(vnw) i(vps1) i(vps2) i(vctl) i(vps3) i(vps4) i(vclp) i(vdd) i(vddlk) i(vsshk) v(vddl) v(vssh) v(vddlk) v(vsshk) v(vdd) i(vpblk) v(blk)
save i(vpbl0) i(vpblb0) i(vpbl1) i(vpblb1) i(vpbl2) i(vpblb2) i(vpbl3) i(vpblb3) i(vpbl4) i(vpblb4) i(vpbl5) i(vpblb5) i(vpbl6) i(vpblb6) i(vpbl7) i(vpblb7) i(vpbl8) i(vpblb8) i(vpbl9) i(vpblb9) i(vpbl10) i(vpblb10) i(vpbl11) i(vpblb11) i(vpbl12) i(vpblb12) i(vpbl13) i(vpblb13) i(vpbl14) i(vpblb14) i(vpbl15) i(vpblb15)
run

* -------------------------------------------------------------------------
* currents delivered by each path, two windows a mode
* -------------------------------------------------------------------------
let vdda_out  = -(i(vnw) + i(vps1))
let vddl_idle = i(vctl)
let vddl_ret  = i(vctl) + i(vps2)
let vssh_ret  = i(vps4)
let bl_in     = i(vpbl0) + i(vpblb0) + i(vpbl1) + i(vpblb1) + i(vpbl2) + i(vpblb2) + i(vpbl3) + i(vpblb3) + i(vpbl4) + i(vpblb4) + i(vpbl5) + i(vpblb5) + i(vpbl6) + i(vpblb6) + i(vpbl7) + i(vpblb7) + i(vpbl8) + i(vpblb8) + i(vpbl9) + i(vpblb9) + i(vpbl10) + i(vpblb10) + i(vpbl11) + i(vpblb11) + i(vpbl12) + i(vpblb12) + i(vpbl13) + i(vpblb13) + i(vpbl14) + i(vpblb14) + i(vpbl15) + i(vpblb15)
let known     = -i(vddlk)
let vdd_out   = -i(vdd)
meas tran vdda_i1  avg vdda_out  from=100n  to=300n
meas tran vdda_i2  avg vdda_out  from=300n  to=500n
meas tran vddl_i1  avg vddl_idle from=100n  to=300n
meas tran vddl_i2  avg vddl_idle from=300n  to=500n
meas tran bl_i1    avg bl_in     from=100n  to=300n
meas tran bl_i2    avg bl_in     from=300n  to=500n
meas tran vdda_r1  avg vdda_out  from=20000n to=25000n
meas tran vdda_r2  avg vdda_out  from=25000n to=30000n
meas tran vddl_r1  avg vddl_ret  from=20000n to=25000n
meas tran vddl_r2  avg vddl_ret  from=25000n to=30000n
meas tran vssh_r1  avg vssh_ret  from=20000n to=25000n
meas tran vssh_r2  avg vssh_ret  from=25000n to=30000n
meas tran bl_r1    avg bl_in     from=20000n to=25000n
meas tran bl_r2    avg bl_in     from=25000n to=30000n
meas tran known_i1 avg known     from=20000n to=25000n
meas tran known_i2 avg known     from=25000n to=30000n
meas tran rail_vdda avg v(vdd)   from=100n  to=500n
meas tran rail_vddl avg v(vddl)  from=20000n to=30000n
meas tran rail_vssh avg v(vssh)  from=20000n to=30000n
meas tran known_vh avg v(vddlk)  from=20000n to=30000n
meas tran known_vl avg v(vsshk)  from=20000n to=30000n
meas tran blk_idle_i avg i(vpblk) from=100n  to=500n
meas tran blk_idle_v avg v(blk)   from=100n  to=500n
meas tran blk_ret_i  avg i(vpblk) from=20000n to=30000n
meas tran blk_ret_v  avg v(blk)   from=20000n to=30000n

* per-switch and periphery leakage
meas tran ps1_idle_a avg i(vps1) from=100n  to=500n
meas tran ps1_ret_a  avg i(vps1) from=20000n to=30000n
meas tran ps2_idle_a avg i(vps2) from=100n  to=500n
meas tran ps2_ret_a  avg i(vps2) from=20000n to=30000n
meas tran ps3_idle_a avg i(vps3) from=100n  to=500n
meas tran ps3_ret_a  avg i(vps3) from=20000n to=30000n
meas tran ps4_idle_a avg i(vps4) from=100n  to=500n
meas tran ps4_ret_a  avg i(vps4) from=20000n to=30000n
meas tran periph_idle avg vdd_out from=100n  to=500n
meas tran periph_ret  avg vdd_out from=20000n to=30000n
meas tran clamp_idle_a avg i(vclp) from=100n  to=500n
meas tran clamp_ret_a  avg i(vclp) from=20000n to=30000n

* -------------------------------------------------------------------------
* powers, counting each rail only while it delivers
* -------------------------------------------------------------------------
let blid1 = rail_vdda * bl_i1 * (bl_i1 gt 0)
let blid2 = rail_vdda * bl_i2 * (bl_i2 gt 0)
let blrt1 = rail_vssh * bl_r1 * (bl_r1 gt 0)
let blrt2 = rail_vssh * bl_r2 * (bl_r2 gt 0)
let idle1 = rail_vdda * vdda_i1 * (vdda_i1 gt 0) + rail_vddl * vddl_i1 * (vddl_i1 gt 0) + blid1
let idle2 = rail_vdda * vdda_i2 * (vdda_i2 gt 0) + rail_vddl * vddl_i2 * (vddl_i2 gt 0) + blid2
let ret1  = rail_vdda * vdda_r1 * (vdda_r1 gt 0) + rail_vddl * vddl_r1 * (vddl_r1 gt 0) + rail_vssh * vssh_r1 * (vssh_r1 gt 0) + blrt1
let ret2  = rail_vdda * vdda_r2 * (vdda_r2 gt 0) + rail_vddl * vddl_r2 * (vddl_r2 gt 0) + rail_vssh * vssh_r2 * (vssh_r2 gt 0) + blrt2
let idle_nw      = 1e9 * (idle1 + idle2) / 2
let retention_nw = 1e9 * (ret1 + ret2) / 2
* the current that the rails deliver into the array in retention
let cur1 = vdda_r1 * (vdda_r1 gt 0) + vddl_r1 * (vddl_r1 gt 0) + vssh_r1 * (vssh_r1 gt 0) + bl_r1 * (bl_r1 gt 0)
let cur2 = vdda_r2 * (vdda_r2 gt 0) + vddl_r2 * (vddl_r2 gt 0) + vssh_r2 * (vssh_r2 gt 0) + bl_r2 * (bl_r2 gt 0)
let retention_na = 1e9 * (cur1 + cur2) / 2
let idle_cell_pw = 1000 * idle_nw / 256
let bitline_idle_nw = 1e9 * (blid1 + blid2) / 2
let bitline_ret_nw  = 1e9 * (blrt1 + blrt2) / 2
let bitline_idle_na = 1e9 * (bl_i1 + bl_i2) / 2
let bitline_ret_na  = 1e9 * (bl_r1 + bl_r2) / 2
let known_bl_idle_pct = 100 * abs(blk_idle_i - blk_idle_v / 1e9) / (blk_idle_v / 1e9)
let known_bl_ret_pct  = 100 * abs(blk_ret_i - blk_ret_v / 1e9) / (blk_ret_v / 1e9)
let window_idle_pct = 100 * abs(idle1 - idle2) / idle_nw * 1e9
let window_ret_pct  = 100 * abs(ret1 - ret2) / retention_nw * 1e9
let known_expect = (known_vh - known_vl) / 100e6
let known_err_pct = 100 * abs((known_i1 + known_i2) / 2 - known_expect) / known_expect
let ps1_idle_na = -1e9 * ps1_idle_a
let ps1_ret_na  = -1e9 * ps1_ret_a
let ps2_idle_na = 1e9 * ps2_idle_a
let ps2_ret_na  = 1e9 * ps2_ret_a
let ps3_idle_na = 1e9 * ps3_idle_a
let ps3_ret_na  = 1e9 * ps3_ret_a
let ps4_idle_na = 1e9 * ps4_idle_a
let ps4_ret_na  = 1e9 * ps4_ret_a
let periphery_idle_nw = 1e9 * rail_vdda * periph_idle
let periphery_ret_nw  = 1e9 * rail_vdda * periph_ret
let clamp_idle_na = 1e9 * clamp_idle_a
let clamp_ret_na  = 1e9 * clamp_ret_a
print idle_nw retention_nw retention_na idle_cell_pw window_idle_pct window_ret_pct known_err_pct
print bitline_idle_nw bitline_ret_nw bitline_idle_na bitline_ret_na known_bl_idle_pct known_bl_ret_pct
print clamp_idle_na clamp_ret_na
print ps1_idle_na ps1_ret_na ps2_idle_na ps2_ret_na ps3_idle_na ps3_ret_na ps4_idle_na ps4_ret_na
print periphery_idle_nw periphery_ret_nw

* the ratio stands only on a measurement that passed both known answers
if (known_err_pct < 3) & (known_bl_idle_pct < 3) & (known_bl_ret_pct < 3) & (window_idle_pct < 1) & (window_ret_pct < 1)
  let ratio_pct = 100 * retention_nw / idle_nw
  print ratio_pct
else
  echo "ratio_pct = failed"
end
.endc
.end
