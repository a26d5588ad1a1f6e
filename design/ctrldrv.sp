* ============================================================================
* ctrldrv.sp  CTRL driver of the feedback bias V_FB
* ============================================================================
* IN high puts V_FB at VDDL (Schmitt-trigger mode), low at 0 (normal mode).

.subckt ctrldrv IN VFB VDDL VDDAO VSS VNW

* gate drive on the always-on VDDAO, thick oxide where off in retention
XGAP  INB  IN   VDDAO VDDAO sg13_hv_pmos w=1.5u  l=0.4u
XGAN  INB  IN   VSS   VSS   sg13_lv_nmos w=0.3u  l=0.13u
XGBP  INBF INB  VDDAO VDDAO sg13_lv_pmos w=0.5u  l=0.13u
XGBN  INBF INB  VSS   VSS   sg13_hv_nmos w=1.0u  l=0.45u

* CTRL inverter; its gate is 0.6 V above VDDL when off, so width costs no leakage
XCTP  VFB  INB  VDDL VNW  sg13_lv_pmos w=4u    l=0.13u ng=2
* thick-oxide pull-down, because it leaks VDDL to VSS through all of retention
XCTN  VFB  INB  VSS  VSS  sg13_hv_nmos w=1.0u  l=0.45u

* nMOS boost to VDDL; the pMOS alone, at |Vgs| = VDDL and 0.6 V back bias,
* takes microseconds for the last 10 mV at slow_cold
XBST  VDDL INBF VFB  VSS  sg13_lv_nmos w=2u    l=0.13u

.ends ctrldrv
