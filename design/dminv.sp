* ============================================================================
* dminv.sp  dual-mode Schmitt-trigger inverter of the cell
* ============================================================================
* VFB = 0 gives a normal inverter, VFB = VDDL a Schmitt trigger. The feedback
* pMOS gate is on IN, the other inverter's output, as in the 10T cell.

.subckt dminv IN OUT VDDV VSSV VFB VNW VSUB wdrv=0.50u wlow=0.25u wfb=0.15u

* load, minimum device
XLOAD  OUT  IN  VDDV  VNW   sg13_lv_pmos w=0.15u  l=0.13u

* driver stack; the upper driver sets idle leakage and the read current
XDRVU  OUT  IN  MID   VSUB  sg13_lv_nmos w={wdrv} l=0.13u
* lower driver alone leaks in retention, so it is half the upper width
XDRVL  MID  IN  VSSV  VSUB  sg13_lv_nmos w={wlow} l=0.13u

* feedback, minimum width: wider only adds VFB leakage at fs_hot
XFB    MID  IN  VFB   VNW   sg13_lv_pmos w={wfb}  l=0.13u

.ends dminv
