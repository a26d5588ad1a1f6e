* ============================================================================
* pswitch.sp  header and footer power switches PS1 to PS4
* ============================================================================
* S1..S4 high turn the switch on. The gate drivers sit on the always-on
* VDDAO, with thick oxide wherever a device is off in retention and for the
* two wide ones that are on, whose thin gates would leak. The output stage of
* PS3 stays on VDD. At 0 V it can only hold G3 low, PS3's retention value,
* and its wide pMOS then leaks nothing.

.subckt pswitch VDDA VDDAO VDD VDDL VSSH VSS VDDV VSSV S1 S2 S3 S4

* ---------------------------------------------------------------------------
* gate drivers
* ---------------------------------------------------------------------------
* PS1 off in retention
XG1P  G1   S1  VDDAO VDDAO sg13_hv_pmos w=2.0u l=0.4u
XG1N  G1   S1  VSS   VSS   sg13_hv_nmos w=4.0u l=0.45u

* PS2 on in retention
XG2AP G2B  S2  VDDAO VDDAO sg13_hv_pmos w=1.0u l=0.4u
XG2AN G2B  S2  VSS   VSS   sg13_lv_nmos w=0.15u l=0.13u
XG2BP G2   G2B VDDAO VDDAO sg13_lv_pmos w=0.3u l=0.13u
XG2BN G2   G2B VSS   VSS   sg13_hv_nmos w=0.5u l=0.45u

* PS3 off in retention
XG3AP G3B  S3  VDDAO VDDAO sg13_lv_pmos w=0.5u l=0.13u
XG3AN G3B  S3  VSS   VSS   sg13_hv_nmos w=1.0u l=0.45u
XG3BP G3   G3B VDD   VDD   sg13_lv_pmos w=4.0u l=0.13u
XG3BN G3   G3B VSS   VSS   sg13_hv_nmos w=2.0u l=0.45u

* PS4 on in retention
XG4AP G4B  S4  VDDAO VDDAO sg13_hv_pmos w=1.0u l=0.4u
XG4AN G4B  S4  VSS   VSS   sg13_lv_nmos w=0.15u l=0.13u
XG4BP G4   G4B VDDAO VDDAO sg13_lv_pmos w=0.3u l=0.13u
XG4BN G4   G4B VSS   VSS   sg13_hv_nmos w=0.5u l=0.45u

* ---------------------------------------------------------------------------
* switches
* ---------------------------------------------------------------------------
* PS1 and PS3 are thick oxide: a thin-oxide switch of the same drop leaks
* about 1 nA/um off at fs_hot, more than the whole array in retention
XPS1  VDDV G1  VDDA VDDA sg13_hv_pmos w=40u  l=0.4u  ng=8
* PS3 carries the read current of 16 columns
XPS3  VSSV G3  VSS  VSS  sg13_hv_nmos w=120u l=0.45u ng=24

* PS2 is a transmission gate. The pMOS pulls VDDV down from the full supply
* and finishes the last 10 mV, where the nMOS has only VDD - VDDL of gate
* drive and sits in weak inversion at slow_cold.
XPS2  VDDV G2  VDDL VSS  sg13_lv_nmos w=2u l=0.13u
XPS2P VDDV G2B VDDL VDDA sg13_lv_pmos w=4u l=0.13u ng=2
XPS4  VSSV G4  VSSH VSS  sg13_lv_nmos w=2u l=0.13u

.ends pswitch
