* ============================================================================
* cell10t.sp  dual-mode 10T Schmitt-trigger retention cell
* ============================================================================

.subckt cell10t BL BLB WL VDDV VSSV VFB VNW VSUB

* storage loop
XINVQ   Q   QB  VDDV VSSV VFB VNW VSUB dminv
XINVQB  QB  Q   VDDV VSSV VFB VNW VSUB dminv

* access; longer than minimum so that the stacked drivers win a read
XPASS   BL  WL  Q   VSUB sg13_lv_nmos w=0.15u l=0.18u
XPASSB  BLB WL  QB  VSUB sg13_lv_nmos w=0.15u l=0.18u

.ends cell10t
