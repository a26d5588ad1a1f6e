* ============================================================================
* prebdrv.sp  always-on precharge gate driver
* ============================================================================
* With VDD at 0 V, PREN is 0 V, so PREB stays at VDDAO and the precharge pMOS
* cannot conduct from a clamped bitline into the dead rail. The rising edge
* ends precharge ahead of WLEN, so the pull-up keeps the thin-oxide pMOS of
* the kit inverter that drove PREB before (30 fF of precharge gates and 14 fF
* of wire). The thick-oxide pull-down only starts precharge.

.subckt prebdrv PREB PREN VDD VSS
XP  PREB  PREN  VDD  VDD  sg13_lv_pmos w=8.96u l=0.13u ng=8
XN  PREB  PREN  VSS  VSS  sg13_hv_nmos w=12u   l=0.45u ng=4
.ends prebdrv
