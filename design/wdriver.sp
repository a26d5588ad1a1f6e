* ============================================================================
* wdriver.sp  gated bitline pull-downs of one column
* ============================================================================

.subckt wdriver BL BLB D WE VDD VSS

* gating, PULLBL = WE and not D, PULLBLB = WE and D
XINVWE   WEB      WE         VDD  VSS  sg13g2_inv_1
XINVD    DB       D          VDD  VSS  sg13g2_inv_1
XGATEBL  PULLBL   WEB   D    VDD  VSS  sg13g2_nor2_1
XGATEBLB PULLBLB  WEB   DB   VDD  VSS  sg13g2_nor2_1

* pull-downs, kept at the minimum length because the kit's thin nMOS leaks
* more at longer channels (1.0/0.5 leaks 11 times 1.0/0.13 at 85 C)
XPDBL    BL   PULLBL   FOOT  VSS  sg13_lv_nmos w=1.00u l=0.13u
XPDBLB   BLB  PULLBLB  FOOT  VSS  sg13_lv_nmos w=1.00u l=0.13u

* Shared thick-oxide footer, on whenever VDD is up. With VDD at 0 V in
* retention it holds the clamped bitlines' leakage to its own, about a
* thirtieth of the thin pull-downs'. 8 um keeps the bitline below 0.1 V
* within 0.35 ns of WE at slow_cold, against 0.5 ns allowed.
XFOOT    FOOT VDD      VSS   VSS  sg13_hv_nmos w=8.0u l=0.45u ng=2

.ends wdriver
