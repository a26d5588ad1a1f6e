* ============================================================================
* wdriver.sp  gated bitline pull-downs of one column
* ============================================================================

.subckt wdriver BL BLB D WE VDD VSS

* gating, PULLBL = WE and not D, PULLBLB = WE and D
XINVWE   WEB      WE         VDD  VSS  sg13g2_inv_1
XINVD    DB       D          VDD  VSS  sg13g2_inv_1
XGATEBL  PULLBL   WEB   D    VDD  VSS  sg13g2_nor2_1
XGATEBLB PULLBLB  WEB   DB   VDD  VSS  sg13g2_nor2_1

* pull-downs, sized for a bitline below 0.1 V within 0.5 ns at slow_cold
* against the cell being written
XPDBL    BL   PULLBL   VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u
XPDBLB   BLB  PULLBLB  VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u

.ends wdriver
