* ============================================================================
* saedelay.sp  inverter chain that times the sense enable
* ============================================================================

.subckt saedelay IN SAE VDD VSS

* ----------------------------------------------------------------------------
* delay stages
* ----------------------------------------------------------------------------
* Four long-channel stages set about 1.0 ns from wordline to SAE at
* slow_cold. The pMOS is twice the nMOS for equal rise and fall.
XP1   N1   IN   VDD VDD  sg13_lv_pmos w=0.60u l=0.55u
XN1   N1   IN   VSS VSS  sg13_lv_nmos w=0.30u l=0.55u
XP2   N2   N1   VDD VDD  sg13_lv_pmos w=0.60u l=0.55u
XN2   N2   N1   VSS VSS  sg13_lv_nmos w=0.30u l=0.55u
XP3   N3   N2   VDD VDD  sg13_lv_pmos w=0.60u l=0.55u
XN3   N3   N2   VSS VSS  sg13_lv_nmos w=0.30u l=0.55u
XP4   N4   N3   VDD VDD  sg13_lv_pmos w=0.60u l=0.55u
XN4   N4   N3   VSS VSS  sg13_lv_nmos w=0.30u l=0.55u

* ----------------------------------------------------------------------------
* output stages
* ----------------------------------------------------------------------------
* minimum length, to sharpen the slow edge of the chain
XP5   N5   N4   VDD VDD  sg13_lv_pmos w=0.60u l=0.13u
XN5   N5   N4   VSS VSS  sg13_lv_nmos w=0.30u l=0.13u
* twice the stage before, for a clean edge into the SAE gate
XP6   SAE  N5   VDD VDD  sg13_lv_pmos w=1.20u l=0.13u
XN6   SAE  N5   VSS VSS  sg13_lv_nmos w=0.60u l=0.13u

.ends saedelay
