SAWRAM always-on island and bitline paths with VDD off
* ============================================================================
* island_leak.sp  island power and dead-rail paths in retention
* ============================================================================
* The dead domain's outputs into the island sit at 0 V. Every block on the
* dead rail has its own 0 V source, so that each path from the clamped
* bitlines is printed apart; the precharge wells have their own VDDAO probe.

.include bench/rails.inc


* pA currents; the default gmin of 1e-12 S would pass more than they are
.option gmin=1e-15

* ---------------------------------------------------------------------------
* supplies and probes
* ---------------------------------------------------------------------------
VAO    VDDAO   0       {vdd}
VAOSW  VDDAOSW 0       {vdd}
VAOCT  VDDAOCT 0       {vdd}
VNWPC  VNWPC   0       {vdd}
VDDA   VDDA    0       {vdd}
VDDL   VDDL    0       {vddl_nom - dvret}
VSSH   VSSH    0       {vssh_nom + dvret}
VCLP   VSSHC   0       {vssh_nom + dvret}
VDDSW  VDDSW   0       0
VDDPC  VDDPC   0       0
VDDWD  VDDWD   0       0
VSSWD  VSSWD   0       0
VDDSA  VDDSA   0       0
VSSSA  VSSSA   0       0
VDDPCR VDDPCR  0       0
VDDWDR VDDWDR  0       0
VSSWDR VSSWDR  0       0
VDDSAR VDDSAR  0       0
VSSSAR VSSSAR  0       0
VOK    VDD_OK  0       0
VHIGH  HIGH    0       {vdd}
VNWR   VNWR    0       {vdd}
VDEAD  DEAD    0       0
VSET   SET     0       0

* ---------------------------------------------------------------------------
* island holding the retention values, drivers and switches
* ---------------------------------------------------------------------------
XISL   DEAD SET DEAD SET DEAD DEAD DEAD VDD_OK S1 S2 S3 S4 ST CLAMP PREB RET_ACK
+      WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDAO 0 island

XSW    VDDA VDDAOSW VDDSW VDDL VSSH 0 VDDV VSSV S1 S2 S3 S4 pswitch
XCTRL  ST VFB VDDL VDDAOCT 0 VDDA ctrldrv

* ---------------------------------------------------------------------------
* 16 columns on the dead rail, bitlines clamped, and a replica whose
* bitlines sit at 0 V. What the replica's dead rail takes comes from the
* wells and not from the bitlines, so the difference is the bitlines' part.
* The replica's gates and wells are fed apart from the island's.
* ---------------------------------------------------------------------------

XPC0   BL0   BLB0   PREB CLAMP VDDPC VNWPC VSSHC 0 precharge
XPC1   BL1   BLB1   PREB CLAMP VDDPC VNWPC VSSHC 0 precharge
XPC2   BL2   BLB2   PREB CLAMP VDDPC VNWPC VSSHC 0 precharge
XPC3   BL3   BLB3   PREB CLAMP VDDPC VNWPC VSSHC 0 precharge
XPC4   BL4   BLB4   PREB CLAMP VDDPC VNWPC VSSHC 0 precharge
XPC5   BL5   BLB5   PREB CLAMP VDDPC VNWPC VSSHC 0 precharge
XPC6   BL6   BLB6   PREB CLAMP VDDPC VNWPC VSSHC 0 precharge
XPC7   BL7   BLB7   PREB CLAMP VDDPC VNWPC VSSHC 0 precharge
XPC8   BL8   BLB8   PREB CLAMP VDDPC VNWPC VSSHC 0 precharge
XPC9   BL9   BLB9   PREB CLAMP VDDPC VNWPC VSSHC 0 precharge
XPC10  BL10  BLB10  PREB CLAMP VDDPC VNWPC VSSHC 0 precharge
XPC11  BL11  BLB11  PREB CLAMP VDDPC VNWPC VSSHC 0 precharge
XPC12  BL12  BLB12  PREB CLAMP VDDPC VNWPC VSSHC 0 precharge
XPC13  BL13  BLB13  PREB CLAMP VDDPC VNWPC VSSHC 0 precharge
XPC14  BL14  BLB14  PREB CLAMP VDDPC VNWPC VSSHC 0 precharge
XPC15  BL15  BLB15  PREB CLAMP VDDPC VNWPC VSSHC 0 precharge

XWD0   BL0   BLB0   DEAD DEAD VDDWD VSSWD wdriver
XWD1   BL1   BLB1   DEAD DEAD VDDWD VSSWD wdriver
XWD2   BL2   BLB2   DEAD DEAD VDDWD VSSWD wdriver
XWD3   BL3   BLB3   DEAD DEAD VDDWD VSSWD wdriver
XWD4   BL4   BLB4   DEAD DEAD VDDWD VSSWD wdriver
XWD5   BL5   BLB5   DEAD DEAD VDDWD VSSWD wdriver
XWD6   BL6   BLB6   DEAD DEAD VDDWD VSSWD wdriver
XWD7   BL7   BLB7   DEAD DEAD VDDWD VSSWD wdriver
XWD8   BL8   BLB8   DEAD DEAD VDDWD VSSWD wdriver
XWD9   BL9   BLB9   DEAD DEAD VDDWD VSSWD wdriver
XWD10  BL10  BLB10  DEAD DEAD VDDWD VSSWD wdriver
XWD11  BL11  BLB11  DEAD DEAD VDDWD VSSWD wdriver
XWD12  BL12  BLB12  DEAD DEAD VDDWD VSSWD wdriver
XWD13  BL13  BLB13  DEAD DEAD VDDWD VSSWD wdriver
XWD14  BL14  BLB14  DEAD DEAD VDDWD VSSWD wdriver
XWD15  BL15  BLB15  DEAD DEAD VDDWD VSSWD wdriver

XSA0   BL0   BLB0   DEAD Q0   VDDSA VSSSA senseamp
XSA1   BL1   BLB1   DEAD Q1   VDDSA VSSSA senseamp
XSA2   BL2   BLB2   DEAD Q2   VDDSA VSSSA senseamp
XSA3   BL3   BLB3   DEAD Q3   VDDSA VSSSA senseamp
XSA4   BL4   BLB4   DEAD Q4   VDDSA VSSSA senseamp
XSA5   BL5   BLB5   DEAD Q5   VDDSA VSSSA senseamp
XSA6   BL6   BLB6   DEAD Q6   VDDSA VSSSA senseamp
XSA7   BL7   BLB7   DEAD Q7   VDDSA VSSSA senseamp
XSA8   BL8   BLB8   DEAD Q8   VDDSA VSSSA senseamp
XSA9   BL9   BLB9   DEAD Q9   VDDSA VSSSA senseamp
XSA10  BL10  BLB10  DEAD Q10  VDDSA VSSSA senseamp
XSA11  BL11  BLB11  DEAD Q11  VDDSA VSSSA senseamp
XSA12  BL12  BLB12  DEAD Q12  VDDSA VSSSA senseamp
XSA13  BL13  BLB13  DEAD Q13  VDDSA VSSSA senseamp
XSA14  BL14  BLB14  DEAD Q14  VDDSA VSSSA senseamp
XSA15  BL15  BLB15  DEAD Q15  VDDSA VSSSA senseamp

XPCR0   BLR0   BLRB0   HIGH HIGH VDDPCR VNWR 0 0 precharge
XPCR1   BLR1   BLRB1   HIGH HIGH VDDPCR VNWR 0 0 precharge
XPCR2   BLR2   BLRB2   HIGH HIGH VDDPCR VNWR 0 0 precharge
XPCR3   BLR3   BLRB3   HIGH HIGH VDDPCR VNWR 0 0 precharge
XPCR4   BLR4   BLRB4   HIGH HIGH VDDPCR VNWR 0 0 precharge
XPCR5   BLR5   BLRB5   HIGH HIGH VDDPCR VNWR 0 0 precharge
XPCR6   BLR6   BLRB6   HIGH HIGH VDDPCR VNWR 0 0 precharge
XPCR7   BLR7   BLRB7   HIGH HIGH VDDPCR VNWR 0 0 precharge
XPCR8   BLR8   BLRB8   HIGH HIGH VDDPCR VNWR 0 0 precharge
XPCR9   BLR9   BLRB9   HIGH HIGH VDDPCR VNWR 0 0 precharge
XPCR10  BLR10  BLRB10  HIGH HIGH VDDPCR VNWR 0 0 precharge
XPCR11  BLR11  BLRB11  HIGH HIGH VDDPCR VNWR 0 0 precharge
XPCR12  BLR12  BLRB12  HIGH HIGH VDDPCR VNWR 0 0 precharge
XPCR13  BLR13  BLRB13  HIGH HIGH VDDPCR VNWR 0 0 precharge
XPCR14  BLR14  BLRB14  HIGH HIGH VDDPCR VNWR 0 0 precharge
XPCR15  BLR15  BLRB15  HIGH HIGH VDDPCR VNWR 0 0 precharge

XWDR0   BLR0   BLRB0   DEAD DEAD VDDWDR VSSWDR wdriver
XWDR1   BLR1   BLRB1   DEAD DEAD VDDWDR VSSWDR wdriver
XWDR2   BLR2   BLRB2   DEAD DEAD VDDWDR VSSWDR wdriver
XWDR3   BLR3   BLRB3   DEAD DEAD VDDWDR VSSWDR wdriver
XWDR4   BLR4   BLRB4   DEAD DEAD VDDWDR VSSWDR wdriver
XWDR5   BLR5   BLRB5   DEAD DEAD VDDWDR VSSWDR wdriver
XWDR6   BLR6   BLRB6   DEAD DEAD VDDWDR VSSWDR wdriver
XWDR7   BLR7   BLRB7   DEAD DEAD VDDWDR VSSWDR wdriver
XWDR8   BLR8   BLRB8   DEAD DEAD VDDWDR VSSWDR wdriver
XWDR9   BLR9   BLRB9   DEAD DEAD VDDWDR VSSWDR wdriver
XWDR10  BLR10  BLRB10  DEAD DEAD VDDWDR VSSWDR wdriver
XWDR11  BLR11  BLRB11  DEAD DEAD VDDWDR VSSWDR wdriver
XWDR12  BLR12  BLRB12  DEAD DEAD VDDWDR VSSWDR wdriver
XWDR13  BLR13  BLRB13  DEAD DEAD VDDWDR VSSWDR wdriver
XWDR14  BLR14  BLRB14  DEAD DEAD VDDWDR VSSWDR wdriver
XWDR15  BLR15  BLRB15  DEAD DEAD VDDWDR VSSWDR wdriver

XSAR0   BLR0   BLRB0   DEAD QR0   VDDSAR VSSSAR senseamp
XSAR1   BLR1   BLRB1   DEAD QR1   VDDSAR VSSSAR senseamp
XSAR2   BLR2   BLRB2   DEAD QR2   VDDSAR VSSSAR senseamp
XSAR3   BLR3   BLRB3   DEAD QR3   VDDSAR VSSSAR senseamp
XSAR4   BLR4   BLRB4   DEAD QR4   VDDSAR VSSSAR senseamp
XSAR5   BLR5   BLRB5   DEAD QR5   VDDSAR VSSSAR senseamp
XSAR6   BLR6   BLRB6   DEAD QR6   VDDSAR VSSSAR senseamp
XSAR7   BLR7   BLRB7   DEAD QR7   VDDSAR VSSSAR senseamp
XSAR8   BLR8   BLRB8   DEAD QR8   VDDSAR VSSSAR senseamp
XSAR9   BLR9   BLRB9   DEAD QR9   VDDSAR VSSSAR senseamp
XSAR10  BLR10  BLRB10  DEAD QR10  VDDSAR VSSSAR senseamp
XSAR11  BLR11  BLRB11  DEAD QR11  VDDSAR VSSSAR senseamp
XSAR12  BLR12  BLRB12  DEAD QR12  VDDSAR VSSSAR senseamp
XSAR13  BLR13  BLRB13  DEAD QR13  VDDSAR VSSSAR senseamp
XSAR14  BLR14  BLRB14  DEAD QR14  VDDSAR VSSSAR senseamp
XSAR15  BLR15  BLRB15  DEAD QR15  VDDSAR VSSSAR senseamp

.control
* S2 and S4 of the sequencer set the flag at the sweep's first point, and
* each later point starts from the one before, so the flag holds at 0 V.
dc vset 1 0 -0.25

meas dc vao_a    find i(vao)   at=0
meas dc vaosw_a  find i(vaosw) at=0
meas dc vaoct_a  find i(vaoct) at=0
meas dc vnwpc_a  find i(vnwpc) at=0
meas dc vddpc_a  find i(vddpc) at=0
meas dc vddwd_a  find i(vddwd) at=0
meas dc vddpcr_a find i(vddpcr) at=0
meas dc vddwdr_a find i(vddwdr) at=0
meas dc vddsar_a find i(vddsar) at=0
meas dc vsswd_a  find i(vsswd) at=0
meas dc vddsa_a  find i(vddsa) at=0
meas dc vsssa_a  find i(vsssa) at=0
meas dc vclp_a   find i(vclp)  at=0
meas dc vddao_v  find v(vddao) at=0
meas dc ret_ack_v find v(ret_ack) at=0
meas dc s1_v     find v(s1)    at=0
meas dc s2_v     find v(s2)    at=0
meas dc s3_v     find v(s3)    at=0
meas dc s4_v     find v(s4)    at=0
meas dc st_v     find v(st)    at=0
meas dc clamp_v  find v(clamp) at=0
meas dc preb_v   find v(preb)  at=0

* island's own supply, and the precharge wells beside it
let gates_nw   = -1e9 * vddao_v * vao_a
let drivers_nw = -1e9 * vddao_v * vaosw_a
let ctrlin_nw  = -1e9 * vddao_v * vaoct_a
let wells_nw   = -1e9 * vddao_v * vnwpc_a
let island_nw  = gates_nw + drivers_nw + ctrlin_nw + wells_nw

* paths from the bitlines into the dead rail, what the wells put into it,
* and the pull-downs to VSS that retention has with VDD on as well; a
* source's current is positive into it
let precharge_pa   = 1e12 * (vddpc_a - vddpcr_a)
let wdriver_pa     = 1e12 * (vddwd_a - vddwdr_a)
let senseamp_pa    = 1e12 * (vddsa_a - vddsar_a)
let deadrail_na    = (abs(precharge_pa) + abs(wdriver_pa) + abs(senseamp_pa)) / 1000
let wells_dead_pa  = 1e12 * (vddpcr_a + vddwdr_a + vddsar_a)
let wdriver_vss_pa = 1e12 * abs(vsswd_a)
let senseamp_vss_pa = 1e12 * abs(vsssa_a)
let clamp_pa       = -1e12 * vclp_a

* the flag must hold and the isolated values must be those of retention
let high = 0.9 * vddao_v
print gates_nw drivers_nw ctrlin_nw wells_nw
print precharge_pa wdriver_pa senseamp_pa wells_dead_pa wdriver_vss_pa senseamp_vss_pa clamp_pa
if (ret_ack_v > high) & (s1_v < 0.1) & (s3_v < 0.1) & (s2_v > high) & (s4_v > high) & (st_v > high) & (clamp_v > high) & (preb_v > high)
  print island_nw deadrail_na
else
  echo island_leak: the island does not hold the retention values
  echo island_nw = failed
  echo deadrail_na = failed
end
.endc
.end
