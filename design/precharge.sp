* ============================================================================
* precharge.sp  bitline precharge, equaliser and retention clamps
* ============================================================================

* The pMOS wells sit on the always-on VNW. On VDD a clamped bitline would
* forward-bias them whenever VDD is off.

.subckt precharge BL BLB PREB CLAMP VDD VNW VSSH VSS

* precharge, a written bitline back to VDD in a fraction of the low phase
XPREBL   BL   PREB   VDD   VNW  sg13_lv_pmos w=0.50u l=0.13u
XPREBLB  BLB  PREB   VDD   VNW  sg13_lv_pmos w=0.50u l=0.13u

* equaliser, only trims what the two precharge devices leave
XEQ      BL   PREB   BLB   VNW  sg13_lv_pmos w=0.30u l=0.13u

* retention clamps, small since they settle the bitlines once and then hold
* A written 0 takes the bitline below VSSH, where the off clamp conducts at
* Vgs = 0. The subthreshold current it draws from VSSH was accepted.
XCLBL    BL   CLAMP  VSSH  VSS  sg13_lv_nmos w=0.30u l=0.13u
XCLBLB   BLB  CLAMP  VSSH  VSS  sg13_lv_nmos w=0.30u l=0.13u

.ends precharge
