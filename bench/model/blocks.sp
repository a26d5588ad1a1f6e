SAWRAM model parameters: leakage of the cell, switches, CTRL driver and columns
* ============================================================================
* blocks.sp  block leakage in idle and in retention
* ============================================================================
* Tile A holds 0 in every cell and tile B holds 1. Every port of a block has
* a source of its own, whose current is the block's draw from that rail. A
* 0 V probe in series with a rail took 30 Newton iterations a time point
* here, so probes are kept to the bitlines. Modes and windows are those of
* the whole-array leakage bench: idle to 1 us, retention after it.

.include bench/rails.inc
.option gmin=1e-14

* ---------------------------------------------------------------------------
* controls through kit buffers
* ---------------------------------------------------------------------------
VDDB   VDDB    0      {vdd}
VS13   S13IN   0      PWL(0 {vdd} 1000n {vdd} 1000.1n 0)
VS24   S24IN   0      PWL(0 0 1010n 0 1010.1n {vdd})
VSTIN  STIN    0      PWL(0 0 600n 0 600.1n {vdd})
VCLIN  CLIN    0      PWL(0 0 550n 0 550.1n {vdd})
VHIGH  HIGH    0      {vdd}
XBS1   S1      S13IN  VDDB 0 sg13g2_buf_1
XBS3   S3      S13IN  VDDB 0 sg13g2_buf_1
XBS2   S2      S24IN  VDDB 0 sg13g2_buf_1
XBS4   S4      S24IN  VDDB 0 sg13g2_buf_1
XBST   ST      STIN   VDDB 0 sg13g2_buf_1
XBPRE  PREB    CLIN   VDDB 0 sg13g2_buf_1
XBCLP  CLAMP   CLIN   VDDB 0 sg13g2_buf_1
XWLDRV WLOFF   HIGH   VDDB 0 sg13g2_inv_1

* ---------------------------------------------------------------------------
* two tiles, their rails at the levels that the switches and the CTRL
* driver give them: full supply in idle, retention rails from 1 us
* ---------------------------------------------------------------------------
VTA    TOPA    0      PWL(0 {vdd} 1000n {vdd} 1010n {vddl_nom - dvret})
VBA    BOTA    0      PWL(0 0 1000n 0 1010n {vssh_nom + dvret})
VFA    FBA     0      PWL(0 0 600n 0 610n {vddl_nom - dvret})
VNA    NWA     0      {vdd}
VTB    TOPB    0      PWL(0 {vdd} 1000n {vdd} 1010n {vddl_nom - dvret})
VBBT   BOTB    0      PWL(0 0 1000n 0 1010n {vssh_nom + dvret})
VFB    FBB     0      PWL(0 0 600n 0 610n {vddl_nom - dvret})
VNB    NWB     0      {vdd}
XTA    BLa0 BLa1 BLa2 BLa3 BLBa0 BLBa1 BLBa2 BLBa3 WLOFF WLOFF TOPA BOTA FBA NWA 0 tile2x4
XTB    BLb0 BLb1 BLb2 BLb3 BLBb0 BLBb1 BLBb2 BLBb3 WLOFF WLOFF TOPB BOTB FBB NWB 0 tile2x4

.ic v(xta.xc0_0_q)=0 v(xta.xc0_0_qb)={vdd}
.ic v(xta.xc0_1_q)=0 v(xta.xc0_1_qb)={vdd}
.ic v(xta.xc0_2_q)=0 v(xta.xc0_2_qb)={vdd}
.ic v(xta.xc0_3_q)=0 v(xta.xc0_3_qb)={vdd}
.ic v(xta.xc1_0_q)=0 v(xta.xc1_0_qb)={vdd}
.ic v(xta.xc1_1_q)=0 v(xta.xc1_1_qb)={vdd}
.ic v(xta.xc1_2_q)=0 v(xta.xc1_2_qb)={vdd}
.ic v(xta.xc1_3_q)=0 v(xta.xc1_3_qb)={vdd}
.ic v(xtb.xc0_0_q)={vdd} v(xtb.xc0_0_qb)=0
.ic v(xtb.xc0_1_q)={vdd} v(xtb.xc0_1_qb)=0
.ic v(xtb.xc0_2_q)={vdd} v(xtb.xc0_2_qb)=0
.ic v(xtb.xc0_3_q)={vdd} v(xtb.xc0_3_qb)=0
.ic v(xtb.xc1_0_q)={vdd} v(xtb.xc1_0_qb)=0
.ic v(xtb.xc1_1_q)={vdd} v(xtb.xc1_1_qb)=0
.ic v(xtb.xc1_2_q)={vdd} v(xtb.xc1_2_qb)=0
.ic v(xtb.xc1_3_q)={vdd} v(xtb.xc1_3_qb)=0

* ---------------------------------------------------------------------------
* columns, precharged in idle and clamped in retention
* ---------------------------------------------------------------------------
VPCD   PCVDD   0      {vdd}
VPCS   PCVSSH  0      {vssh_nom + dvret}
XPCA0  PBLa0  PBLBa0  PREB CLAMP PCVDD PCVDD PCVSSH 0 precharge
XPCA1  PBLa1  PBLBa1  PREB CLAMP PCVDD PCVDD PCVSSH 0 precharge
XPCA2  PBLa2  PBLBa2  PREB CLAMP PCVDD PCVDD PCVSSH 0 precharge
XPCA3  PBLa3  PBLBa3  PREB CLAMP PCVDD PCVDD PCVSSH 0 precharge
XPCB0  PBLb0  PBLBb0  PREB CLAMP PCVDD PCVDD PCVSSH 0 precharge
XPCB1  PBLb1  PBLBb1  PREB CLAMP PCVDD PCVDD PCVSSH 0 precharge
XPCB2  PBLb2  PBLBb2  PREB CLAMP PCVDD PCVDD PCVSSH 0 precharge
XPCB3  PBLb3  PBLBb3  PREB CLAMP PCVDD PCVDD PCVSSH 0 precharge
VBA0   PBLa0   BLa0   0
VBBA0  PBLBa0  BLBa0  0
VBA1   PBLa1   BLa1   0
VBBA1  PBLBa1  BLBa1  0
VBA2   PBLa2   BLa2   0
VBBA2  PBLBa2  BLBa2  0
VBA3   PBLa3   BLa3   0
VBBA3  PBLBa3  BLBa3  0
VBB0   PBLb0   BLb0   0
VBBB0  PBLBb0  BLBb0  0
VBB1   PBLb1   BLb1   0
VBBB1  PBLBb1  BLBb1  0
VBB2   PBLb2   BLb2   0
VBBB2  PBLBb2  BLBb2  0
VBB3   PBLb3   BLb3   0
VBBB3  PBLBb3  BLBb3  0

* ---------------------------------------------------------------------------
* switches, VDDV and VSSV held where the array holds them; they equal the
* retention rails exactly, so the on switch PS2 or PS4 carries nothing
* ---------------------------------------------------------------------------
VSWA   SWVDDA  0      {vdd}
VSWD   SWVDD   0      {vdd}
VSWL   SWVDDL  0      {vddl_nom - dvret}
VSWH   SWVSSH  0      {vssh_nom + dvret}
VSWT   SWTOP   0      PWL(0 {vdd} 1000n {vdd} 1010n {vddl_nom - dvret})
VSWB   SWBOT   0      PWL(0 0 1000n 0 1010n {vssh_nom + dvret})
XSW    SWVDDA SWVDD SWVDD SWVDDL SWVSSH 0 SWTOP SWBOT S1 S2 S3 S4 pswitch

* ---------------------------------------------------------------------------
* CTRL driver, unloaded
* ---------------------------------------------------------------------------
VCTL   CTVDDL  0      {vddl_nom - dvret}
VCTD   CTVDD   0      {vdd}
VCTN   CTVNW   0      {vdd}
XCTRL  ST CTVFB CTVDDL CTVDD 0 CTVNW ctrldrv

* ---------------------------------------------------------------------------
* known answer, 1 Gohm on a source at VSSH
* ---------------------------------------------------------------------------
VKNOWN KNOWN   0      {vssh_nom + dvret}
RKNOWN KNOWN   0      1g

.tran 1n 30000n 0 20n
.control
set num_threads=1
save v(known) v(ctvddl) v(pcvssh) i(vta) i(vba) i(vfa) i(vna) i(vtb) i(vbbt) i(vfb) i(vnb) i(vpcd) i(vpcs)
save i(vswa) i(vswd) i(vswl) i(vswh) i(vswt) i(vswb) i(vctl) i(vctd) i(vctn) i(vknown)
save i(vba0) i(vbba0) i(vba1) i(vbba1) i(vba2) i(vbba2) i(vba3) i(vbba3)
save i(vbb0) i(vbbb0) i(vbb1) i(vbbb1) i(vbb2) i(vbbb2) i(vbb3) i(vbbb3)
run

* drawn by each block from each rail; the bitline probes point into the tiles
let bit_a = i(vba0) + i(vbba0) + i(vba1) + i(vbba1) + i(vba2) + i(vbba2) + i(vba3) + i(vbba3)
let bit_b = i(vbb0) + i(vbbb0) + i(vbb1) + i(vbbb1) + i(vbb2) + i(vbbb2) + i(vbb3) + i(vbbb3)
let bit_all = bit_a + bit_b
foreach name vta vba vfa vna vtb vbbt vfb vnb vpcd vpcs vswa vswd vswl vswh vswt vswb vctl vctd vctn vknown
  let draw_$name = -i($name)
end
foreach name bit_a bit_b bit_all
  let draw_$name = $name
end

* two windows a mode
meas tran known_v avg v(known) from=20000n to=30000n
meas tran vddl_v avg v(ctvddl) from=20000n to=30000n
meas tran vssh_v avg v(pcvssh) from=20000n to=30000n
print known_v vddl_v vssh_v
foreach name vta vba vfa vna vtb vbbt vfb vnb vpcd vpcs vswa vswd vswl vswh vswt vswb vctl vctd vctn vknown bit_a bit_b bit_all
  meas tran idle1_$name avg draw_$name from=100n to=300n
  meas tran idle2_$name avg draw_$name from=300n to=500n
  meas tran ret1_$name avg draw_$name from=20000n to=25000n
  meas tran ret2_$name avg draw_$name from=25000n to=30000n
  print idle1_$name idle2_$name ret1_$name ret2_$name
end
rusage all
.endc
.end
