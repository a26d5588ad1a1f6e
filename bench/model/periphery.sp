SAWRAM model parameters: periphery leakage, island power and VDD recharge
* ============================================================================
* periphery.sp  periphery and island in standby, VDD recharge
* ============================================================================
* Every block of the macro but the array, with CE low and the clock stopped.
* Each VDD-domain block and each VDDAO group has a source of its own. The
* bitlines carry no array, whose own bitline current is the cells' term.
* VDD starts at 0 V with the island holding retention, and its ramp
* recharges every node below from 0 V: clockgate, ioreg, control with
* saedelay, rowdec, the write drivers and sense amplifiers, the precharge
* devices' VDD side and PS3's output stage, with their wire estimates and a
* kit buffer's input on each Q. The sequencer and its buffers are not here.
* Wordlines and bitlines take no charge, being held at 0 V and VSSH.
* Retention with VDD on and idle follow. Retention with VDD at 0 V is the
* island bench's.

.include bench/rails.inc
.option gmin=1e-14

* ---------------------------------------------------------------------------
* timing
* ---------------------------------------------------------------------------
.param ramp = 100n
.param vdd_up = 100n
.param ok_up = 1500n
.param wake = 8000n

* ---------------------------------------------------------------------------
* VDD, one source per block, and the bench buffers' own copy
* ---------------------------------------------------------------------------
VDDCG  VDDCG   0  PWL(0 0 {vdd_up} 0 {vdd_up+ramp} {vdd})
VDDIO  VDDIO   0  PWL(0 0 {vdd_up} 0 {vdd_up+ramp} {vdd})
VDDCT  VDDCT   0  PWL(0 0 {vdd_up} 0 {vdd_up+ramp} {vdd})
VDDDEC VDDDEC  0  PWL(0 0 {vdd_up} 0 {vdd_up+ramp} {vdd})
VDDPC  VDDPC   0  PWL(0 0 {vdd_up} 0 {vdd_up+ramp} {vdd})
VDDWD  VDDWD   0  PWL(0 0 {vdd_up} 0 {vdd_up+ramp} {vdd})
VDDSA  VDDSA   0  PWL(0 0 {vdd_up} 0 {vdd_up+ramp} {vdd})
VDDSW  VDDSW   0  PWL(0 0 {vdd_up} 0 {vdd_up+ramp} {vdd})
VDDB   VDDB    0  PWL(0 0 {vdd_up} 0 {vdd_up+ramp} {vdd})

* ---------------------------------------------------------------------------
* always-on and retention supplies
* ---------------------------------------------------------------------------
VAO    VDDAO   0  {vdd}
VAOSW  VDDAOSW 0  {vdd}
VAOCT  VDDAOCT 0  {vdd}
VNWPC  VNWPC   0  {vdd}
VAOB   VDDAOB  0  {vdd}
VDDA   VDDA    0  {vdd}
VDDL   VDDL    0  {vddl_nom - dvret}
VSSH   VSSH    0  {vssh_nom + dvret}
VCLP   VSSHC   0  {vssh_nom + dvret}

* virtual rails held where the array holds them, so the switches carry nothing
VSWT   VDDV    0  PWL(0 {vddl_nom - dvret} {wake+10n} {vddl_nom - dvret} {wake+20n} {vdd})
VSWB   VSSV    0  PWL(0 {vssh_nom + dvret} {wake+10n} {vssh_nom + dvret} {wake+20n} 0)

* ---------------------------------------------------------------------------
* sequencer outputs and pins through kit buffers on the domain's supply,
* so that they sit at 0 V with it: retention, then wake at 8 us in the
* sequencer's 10 ns steps
* ---------------------------------------------------------------------------
VS13   S13IN   0  PWL(0 0 {wake+10n} 0 {wake+10.1n} {vdd})
VS24   S24IN   0  PWL(0 {vdd} {wake} {vdd} {wake+0.1n} 0)
VSTIN  STIN    0  PWL(0 {vdd} {wake+30n} {vdd} {wake+30.1n} 0)
VCLIN  CLIN    0  PWL(0 {vdd} {wake+30n} {vdd} {wake+30.1n} 0)
VRDYIN RDYIN   0  PWL(0 0 {wake+40n} 0 {wake+40.1n} {vdd})
VLOW   LOW     0  0
XBS1   S1D     S13IN  VDDB 0 sg13g2_buf_1
XBS3   S3D     S13IN  VDDB 0 sg13g2_buf_1
XBS2   S2D     S24IN  VDDB 0 sg13g2_buf_1
XBS4   S4D     S24IN  VDDB 0 sg13g2_buf_1
XBST   STD     STIN   VDDB 0 sg13g2_buf_1
XBCL   CLAMPD  CLIN   VDDB 0 sg13g2_buf_1
XBRDY  READY   RDYIN  VDDB 0 sg13g2_buf_1
XBWLON WLON    RDYIN  VDDB 0 sg13g2_buf_1
XBCLK  CLK     LOW    VDDB 0 sg13g2_buf_1
XBCE   CE      LOW    VDDB 0 sg13g2_buf_1
XBPIN  PIN     LOW    VDDB 0 sg13g2_buf_4

* VDD_OK from the power controller, on the always-on supply
VOKIN  OKIN    0  PWL(0 0 {ok_up} 0 {ok_up+1n} {vdd})
XBOK   VDD_OK  OKIN   VDDAOB 0 sg13g2_buf_1

* ---------------------------------------------------------------------------
* front end, timing and decoder
* ---------------------------------------------------------------------------
XCG    CLK CE READY GCLK VDDCG 0 clockgate
XIO    PIN PIN PIN PIN PIN PIN PIN PIN PIN PIN PIN PIN PIN PIN PIN PIN PIN PIN PIN PIN PIN
+      HOLD QA0 QA1 QA2 QA3 QD0 QD1 QD2 QD3 QD4 QD5 QD6 QD7 QD8 QD9 QD10 QD11 QD12 QD13 QD14 QD15
+      QWE VDDIO 0 ioreg
XCTL   GCLK QWE WLON CLAMPI WLEN PREN PREB SAE WEN HOLD VDDCT 0 control
XDEC   QA0 QA1 QA2 QA3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+      VDDDEC 0 rowdec

* ---------------------------------------------------------------------------
* island, switches and CTRL driver
* ---------------------------------------------------------------------------
XISL   S1D S2D S3D S4D STD CLAMPD PREN VDD_OK S1I S2I S3I S4I STI CLAMPI PREB RET_ACK
+      WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDAO 0 island
XSW    VDDA VDDAOSW VDDSW VDDL VSSH 0 VDDV VSSV S1I S2I S3I S4I pswitch
XCTRL  STI VFB VDDL VDDAOCT 0 VDDA ctrldrv

* The flag is set as the array was left by entry. An operating point alone
* lands on the cleared flag (the island bench's own finding).
.ic v(xisl.flag)={vdd} v(xisl.flagb)=0

* ---------------------------------------------------------------------------
* 16 columns
* ---------------------------------------------------------------------------
XPC0   BL0    BLB0   PREB CLAMPI VDDPC VNWPC VSSHC 0 precharge
XPC1   BL1    BLB1   PREB CLAMPI VDDPC VNWPC VSSHC 0 precharge
XPC2   BL2    BLB2   PREB CLAMPI VDDPC VNWPC VSSHC 0 precharge
XPC3   BL3    BLB3   PREB CLAMPI VDDPC VNWPC VSSHC 0 precharge
XPC4   BL4    BLB4   PREB CLAMPI VDDPC VNWPC VSSHC 0 precharge
XPC5   BL5    BLB5   PREB CLAMPI VDDPC VNWPC VSSHC 0 precharge
XPC6   BL6    BLB6   PREB CLAMPI VDDPC VNWPC VSSHC 0 precharge
XPC7   BL7    BLB7   PREB CLAMPI VDDPC VNWPC VSSHC 0 precharge
XPC8   BL8    BLB8   PREB CLAMPI VDDPC VNWPC VSSHC 0 precharge
XPC9   BL9    BLB9   PREB CLAMPI VDDPC VNWPC VSSHC 0 precharge
XPC10  BL10   BLB10  PREB CLAMPI VDDPC VNWPC VSSHC 0 precharge
XPC11  BL11   BLB11  PREB CLAMPI VDDPC VNWPC VSSHC 0 precharge
XPC12  BL12   BLB12  PREB CLAMPI VDDPC VNWPC VSSHC 0 precharge
XPC13  BL13   BLB13  PREB CLAMPI VDDPC VNWPC VSSHC 0 precharge
XPC14  BL14   BLB14  PREB CLAMPI VDDPC VNWPC VSSHC 0 precharge
XPC15  BL15   BLB15  PREB CLAMPI VDDPC VNWPC VSSHC 0 precharge

XWD0   BL0    BLB0   QD0   WEN VDDWD 0 wdriver
XWD1   BL1    BLB1   QD1   WEN VDDWD 0 wdriver
XWD2   BL2    BLB2   QD2   WEN VDDWD 0 wdriver
XWD3   BL3    BLB3   QD3   WEN VDDWD 0 wdriver
XWD4   BL4    BLB4   QD4   WEN VDDWD 0 wdriver
XWD5   BL5    BLB5   QD5   WEN VDDWD 0 wdriver
XWD6   BL6    BLB6   QD6   WEN VDDWD 0 wdriver
XWD7   BL7    BLB7   QD7   WEN VDDWD 0 wdriver
XWD8   BL8    BLB8   QD8   WEN VDDWD 0 wdriver
XWD9   BL9    BLB9   QD9   WEN VDDWD 0 wdriver
XWD10  BL10   BLB10  QD10  WEN VDDWD 0 wdriver
XWD11  BL11   BLB11  QD11  WEN VDDWD 0 wdriver
XWD12  BL12   BLB12  QD12  WEN VDDWD 0 wdriver
XWD13  BL13   BLB13  QD13  WEN VDDWD 0 wdriver
XWD14  BL14   BLB14  QD14  WEN VDDWD 0 wdriver
XWD15  BL15   BLB15  QD15  WEN VDDWD 0 wdriver

XSA0   BL0    BLB0   SAE Q0   VDDSA 0 senseamp
XSA1   BL1    BLB1   SAE Q1   VDDSA 0 senseamp
XSA2   BL2    BLB2   SAE Q2   VDDSA 0 senseamp
XSA3   BL3    BLB3   SAE Q3   VDDSA 0 senseamp
XSA4   BL4    BLB4   SAE Q4   VDDSA 0 senseamp
XSA5   BL5    BLB5   SAE Q5   VDDSA 0 senseamp
XSA6   BL6    BLB6   SAE Q6   VDDSA 0 senseamp
XSA7   BL7    BLB7   SAE Q7   VDDSA 0 senseamp
XSA8   BL8    BLB8   SAE Q8   VDDSA 0 senseamp
XSA9   BL9    BLB9   SAE Q9   VDDSA 0 senseamp
XSA10  BL10   BLB10  SAE Q10  VDDSA 0 senseamp
XSA11  BL11   BLB11  SAE Q11  VDDSA 0 senseamp
XSA12  BL12   BLB12  SAE Q12  VDDSA 0 senseamp
XSA13  BL13   BLB13  SAE Q13  VDDSA 0 senseamp
XSA14  BL14   BLB14  SAE Q14  VDDSA 0 senseamp
XSA15  BL15   BLB15  SAE Q15  VDDSA 0 senseamp

* outputs into the pins' next stage, as in the read-write bench
XBQ0   QO0   Q0    VDDB 0 sg13g2_buf_1
XBQ1   QO1   Q1    VDDB 0 sg13g2_buf_1
XBQ2   QO2   Q2    VDDB 0 sg13g2_buf_1
XBQ3   QO3   Q3    VDDB 0 sg13g2_buf_1
XBQ4   QO4   Q4    VDDB 0 sg13g2_buf_1
XBQ5   QO5   Q5    VDDB 0 sg13g2_buf_1
XBQ6   QO6   Q6    VDDB 0 sg13g2_buf_1
XBQ7   QO7   Q7    VDDB 0 sg13g2_buf_1
XBQ8   QO8   Q8    VDDB 0 sg13g2_buf_1
XBQ9   QO9   Q9    VDDB 0 sg13g2_buf_1
XBQ10  QO10  Q10   VDDB 0 sg13g2_buf_1
XBQ11  QO11  Q11   VDDB 0 sg13g2_buf_1
XBQ12  QO12  Q12   VDDB 0 sg13g2_buf_1
XBQ13  QO13  Q13   VDDB 0 sg13g2_buf_1
XBQ14  QO14  Q14   VDDB 0 sg13g2_buf_1
XBQ15  QO15  Q15   VDDB 0 sg13g2_buf_1

* ---------------------------------------------------------------------------
* known answers: 1 Gohm and 1 pF on copies of the VDD ramp
* ---------------------------------------------------------------------------
* The capacitor's source has a point every 5 ns through the recharge window,
* which holds every time step there to 5 ns. With 20 ns steps the current of
* the ideal capacitor, which stops dead at the ramp's end, integrated 2 % high.
VKR    KNOWNR  0  PWL(0 0 {vdd_up} 0 {vdd_up+ramp} {vdd})
RKNOWN KNOWNR  0  1g
VKC    KNOWNC  0  PWL(0 0 {vdd_up} 0 {vdd_up+5n} {vdd*0.05} {vdd_up+10n} {vdd*0.10}
+                 {vdd_up+15n} {vdd*0.15} {vdd_up+20n} {vdd*0.20} {vdd_up+25n} {vdd*0.25}
+                 {vdd_up+30n} {vdd*0.30} {vdd_up+35n} {vdd*0.35} {vdd_up+40n} {vdd*0.40}
+                 {vdd_up+45n} {vdd*0.45} {vdd_up+50n} {vdd*0.50} {vdd_up+55n} {vdd*0.55}
+                 {vdd_up+60n} {vdd*0.60} {vdd_up+65n} {vdd*0.65} {vdd_up+70n} {vdd*0.70}
+                 {vdd_up+75n} {vdd*0.75} {vdd_up+80n} {vdd*0.80} {vdd_up+85n} {vdd*0.85}
+                 {vdd_up+90n} {vdd*0.90} {vdd_up+95n} {vdd*0.95} {vdd_up+100n} {vdd*1.00}
+                 {vdd_up+ramp+5n} {vdd} {vdd_up+ramp+10n} {vdd} {vdd_up+ramp+15n} {vdd}
+                 {vdd_up+ramp+20n} {vdd} {vdd_up+ramp+25n} {vdd} {vdd_up+ramp+30n} {vdd}
+                 {vdd_up+ramp+35n} {vdd} {vdd_up+ramp+40n} {vdd} {vdd_up+ramp+45n} {vdd}
+                 {vdd_up+ramp+50n} {vdd} {vdd_up+ramp+55n} {vdd} {vdd_up+ramp+60n} {vdd}
+                 {vdd_up+ramp+65n} {vdd} {vdd_up+ramp+70n} {vdd} {vdd_up+ramp+75n} {vdd}
+                 {vdd_up+ramp+80n} {vdd} {vdd_up+ramp+85n} {vdd} {vdd_up+ramp+90n} {vdd}
+                 {vdd_up+ramp+95n} {vdd} {vdd_up+ramp+100n} {vdd} {vdd_up+ramp+105n} {vdd}
+                 {vdd_up+ramp+110n} {vdd} {vdd_up+ramp+115n} {vdd} {vdd_up+ramp+120n} {vdd}
+                 {vdd_up+ramp+125n} {vdd} {vdd_up+ramp+130n} {vdd} {vdd_up+ramp+135n} {vdd}
+                 {vdd_up+ramp+140n} {vdd} {vdd_up+ramp+145n} {vdd} {vdd_up+ramp+150n} {vdd}
+                 {vdd_up+ramp+155n} {vdd} {vdd_up+ramp+160n} {vdd} {vdd_up+ramp+165n} {vdd}
+                 {vdd_up+ramp+170n} {vdd} {vdd_up+ramp+175n} {vdd} {vdd_up+ramp+180n} {vdd}
+                 {vdd_up+ramp+185n} {vdd} {vdd_up+ramp+190n} {vdd} {vdd_up+ramp+195n} {vdd}
+                 {vdd_up+ramp+200n} {vdd} {vdd_up+ramp+205n} {vdd} {vdd_up+ramp+210n} {vdd}
+                 {vdd_up+ramp+215n} {vdd} {vdd_up+ramp+220n} {vdd} {vdd_up+ramp+225n} {vdd}
+                 {vdd_up+ramp+230n} {vdd} {vdd_up+ramp+235n} {vdd} {vdd_up+ramp+240n} {vdd}
+                 {vdd_up+ramp+245n} {vdd} {vdd_up+ramp+250n} {vdd} {vdd_up+ramp+255n} {vdd}
+                 {vdd_up+ramp+260n} {vdd} {vdd_up+ramp+265n} {vdd} {vdd_up+ramp+270n} {vdd}
+                 {vdd_up+ramp+275n} {vdd} {vdd_up+ramp+280n} {vdd} {vdd_up+ramp+285n} {vdd}
+                 {vdd_up+ramp+290n} {vdd} {vdd_up+ramp+295n} {vdd} {vdd_up+ramp+300n} {vdd}
+                 {vdd_up+ramp+305n} {vdd} {vdd_up+ramp+310n} {vdd} {vdd_up+ramp+315n} {vdd}
+                 {vdd_up+ramp+320n} {vdd} {vdd_up+ramp+325n} {vdd} {vdd_up+ramp+330n} {vdd}
+                 {vdd_up+ramp+335n} {vdd} {vdd_up+ramp+340n} {vdd} {vdd_up+ramp+345n} {vdd}
+                 {vdd_up+ramp+350n} {vdd} {vdd_up+ramp+355n} {vdd} {vdd_up+ramp+360n} {vdd}
+                 {vdd_up+ramp+365n} {vdd} {vdd_up+ramp+370n} {vdd} {vdd_up+ramp+375n} {vdd}
+                 {vdd_up+ramp+380n} {vdd} {vdd_up+ramp+385n} {vdd} {vdd_up+ramp+390n} {vdd}
+                 {vdd_up+ramp+395n} {vdd} {vdd_up+ramp+400n} {vdd})
CKNOWN KNOWNC  0  1p

.tran 1n 12000n 0 20n
.control
set num_threads=1
save v(vddcg) v(knownc) v(ret_ack) v(s1i) v(clampi) v(preb)
save i(vddcg) i(vddio) i(vddct) i(vdddec) i(vddpc) i(vddwd) i(vddsa) i(vddsw)
save i(vao) i(vaosw) i(vaoct) i(vnwpc) i(vclp) i(vkr) i(vkc)
run

* current delivered by each source, and VDD's power
foreach name vddcg vddio vddct vdddec vddpc vddwd vddsa vddsw vao vaosw vaoct vnwpc vclp vkr
  let draw_$name = -i($name)
end
let draw_vdd = draw_vddcg + draw_vddio + draw_vddct + draw_vdddec + draw_vddpc + draw_vddwd + draw_vddsa + draw_vddsw
let draw_vddao = draw_vao + draw_vaosw + draw_vaoct + draw_vnwpc
let p_vdd = v(vddcg) * draw_vdd
let p_known = -v(knownc) * i(vkc)

* two windows a mode, retention with VDD on and idle
foreach name vddcg vddio vddct vdddec vddpc vddwd vddsa vddsw vdd vao vaosw vaoct vnwpc vddao vclp vkr
  meas tran ret1_$name  avg draw_$name from=4000n to=6000n
  meas tran ret2_$name  avg draw_$name from=6000n to=8000n
  meas tran idle1_$name avg draw_$name from=10000n to=11000n
  meas tran idle2_$name avg draw_$name from=11000n to=12000n
  print ret1_$name ret2_$name idle1_$name idle2_$name
end

* Recharge counts the ramp and 400 ns of settling, less the settled
* retention leakage over the same 500 ns, which standby already counts.
meas tran recharge_all integ p_vdd from=100n to=600n
meas tran settled_p avg p_vdd from=6000n to=8000n
meas tran tail_p avg p_vdd from=500n to=600n
meas tran known_e integ p_known from=100n to=600n
let recharge_pj = 1e12 * (recharge_all - 500n * settled_p)
let recharge_tail_nw = 1e9 * tail_p
let recharge_settled_nw = 1e9 * settled_p
let known_pj = 1e12 * known_e
print recharge_pj recharge_tail_nw recharge_settled_nw known_pj

* the island holds retention while VDD returns and lets go at wake
meas tran supply find v(vddcg) at=6000n
meas tran ack_ramp find v(ret_ack) at=150n
meas tran clamp_ramp find v(clampi) at=150n
meas tran ack_ret find v(ret_ack) at=6000n
meas tran s1_ret find v(s1i) at=6000n
meas tran preb_ret find v(preb) at=6000n
meas tran ack_idle find v(ret_ack) at=11000n
meas tran s1_idle find v(s1i) at=11000n
meas tran preb_idle find v(preb) at=11000n
let high = 0.9 * supply
let low = 0.1 * supply
if (ack_ramp > high) & (clamp_ramp > high) & (ack_ret > high) & (s1_ret < low) & (preb_ret > high) & (ack_idle < low) & (s1_idle > high) & (preb_idle < low)
  let island_held = 1
else
  echo periphery: the island does not hold retention while VDD returns, or does not let go at wake
  let island_held = 0
end
print island_held
.endc
.end
