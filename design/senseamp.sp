* ============================================================================
* senseamp.sp  double-tail sense amplifier with output latch
* ============================================================================
* A double-tail latch is used because a StrongARM input pair runs at a large
* overdrive with the bitlines near VDD, and its cross-coupled nMOS then set the
* offset. Here the first stage integrates alone on INTL and INTR.

.subckt senseamp BL BLB SAE Q VDD VSS

* ----------------------------------------------------------------------------
* Integrating stage
* ----------------------------------------------------------------------------
* reset, back to VDD well inside the low SAE phase
XRSTL    INTL   SAE    VDD    VDD  sg13_lv_pmos w=0.50u l=0.13u
XRSTR    INTR   SAE    VDD    VDD  sg13_lv_pmos w=0.50u l=0.13u

* input pair, area for offset against the kick it gives a floating bitline
* Its inversion charge is drawn from the bitlines when SAE rises, and doubling
* the width cut the offset far less than it raised the kick.
XINL     INTL   BL     TAIL   VSS  sg13_lv_nmos w=2.00u l=0.26u
XINR     INTR   BLB    TAIL   VSS  sg13_lv_nmos w=2.00u l=0.26u

* tail, weak so that INTL and INTR fall slowly and build a larger difference
XTAIL    TAIL   SAE    VSS    VSS  sg13_lv_nmos w=0.50u l=0.26u

* ----------------------------------------------------------------------------
* Latch stage
* ----------------------------------------------------------------------------
* two inverters in parallel, drawn as mirror images about the amplifier's
* centre line so that SAE and SAEB load BL and BLB alike
XSAEBL   SAEB   SAE           VDD  VSS  sg13g2_inv_1
XSAEBR   SAEB   SAE           VDD  VSS  sg13g2_inv_1

* supply switch
XTOP     TOP    SAEB   VDD    VDD  sg13_lv_pmos w=2.00u l=0.13u

* cross-coupled pMOS, long for offset
XPL      OUTL   OUTR   TOP    VDD  sg13_lv_pmos w=2.00u l=0.26u
XPR      OUTR   OUTL   TOP    VDD  sg13_lv_pmos w=2.00u l=0.26u

* cross-coupled nMOS, their offset is divided by the first-stage gain
XNL      OUTL   OUTR   VSS    VSS  sg13_lv_nmos w=0.50u l=0.13u
XNR      OUTR   OUTL   VSS    VSS  sg13_lv_nmos w=0.50u l=0.13u

* release, holds OUTL and OUTR low until INTL and INTR fall; long for offset
XRELL    OUTL   INTL   VSS    VSS  sg13_lv_nmos w=2.00u l=0.26u
XRELR    OUTR   INTR   VSS    VSS  sg13_lv_nmos w=2.00u l=0.26u

* ----------------------------------------------------------------------------
* Output latch
* ----------------------------------------------------------------------------
* OUTL and OUTR rise together for a moment before the latch resolves, so
* inverters keep the unequal loads of the NAND pair off them.
XINVL    SETB   OUTL          VDD  VSS  sg13g2_inv_1
XINVR    RESETB OUTR          VDD  VSS  sg13g2_inv_1
XNANDQ   Q      SETB   QB     VDD  VSS  sg13g2_nand2_1
XNANDQB  QB     RESETB Q      VDD  VSS  sg13g2_nand2_1

.ends senseamp
