* ============================================================================
* rowdec.sp  predecoders, row NAND gates and wordline drivers
* ============================================================================

.subckt rowdec A0 A1 A2 A3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10
+ WL11 WL12 WL13 WL14 WL15 VDD VSS

* ----------------------------------------------------------------------------
* predecoders
* ----------------------------------------------------------------------------
* A NAND and an inverter settle faster than a NOR into the line load, which
* adds to the input setup margin ahead of WLEN.

* address complements, two NAND inputs each
XINV0      A0B      A0              VDD VSS  sg13g2_inv_1
XINV1      A1B      A1              VDD VSS  sg13g2_inv_1
XINV2      A2B      A2              VDD VSS  sg13g2_inv_1
XINV3      A3B      A3              VDD VSS  sg13g2_inv_1

* A1:A0, each line into four row gates and 8 fF of wire
XLOWN0     LOWN0     A0B  A1B         VDD VSS  sg13g2_nand2_1
XLOW0      LOW0      LOWN0            VDD VSS  sg13g2_inv_2
XLOWN1     LOWN1     A0   A1B         VDD VSS  sg13g2_nand2_1
XLOW1      LOW1      LOWN1            VDD VSS  sg13g2_inv_2
XLOWN2     LOWN2     A0B  A1          VDD VSS  sg13g2_nand2_1
XLOW2      LOW2      LOWN2            VDD VSS  sg13g2_inv_2
XLOWN3     LOWN3     A0   A1          VDD VSS  sg13g2_nand2_1
XLOW3      LOW3      LOWN3            VDD VSS  sg13g2_inv_2

* A3:A2, each line into four row gates and 8 fF of wire
XHIGHN0    HIGHN0    A2B  A3B         VDD VSS  sg13g2_nand2_1
XHIGH0     HIGH0     HIGHN0           VDD VSS  sg13g2_inv_2
XHIGHN1    HIGHN1    A2   A3B         VDD VSS  sg13g2_nand2_1
XHIGH1     HIGH1     HIGHN1           VDD VSS  sg13g2_inv_2
XHIGHN2    HIGHN2    A2B  A3          VDD VSS  sg13g2_nand2_1
XHIGH2     HIGH2     HIGHN2           VDD VSS  sg13g2_inv_2
XHIGHN3    HIGHN3    A2   A3          VDD VSS  sg13g2_nand2_1
XHIGH3     HIGH3     HIGHN3           VDD VSS  sg13g2_inv_2

* predecode line wire, 40 um along the rows
XCLOW0     LOW0      VSS  cparasitic c=8f
XCLOW1     LOW1      VSS  cparasitic c=8f
XCLOW2     LOW2      VSS  cparasitic c=8f
XCLOW3     LOW3      VSS  cparasitic c=8f
XCHIGH0    HIGH0     VSS  cparasitic c=8f
XCHIGH1    HIGH1     VSS  cparasitic c=8f
XCHIGH2    HIGH2     VSS  cparasitic c=8f
XCHIGH3    HIGH3     VSS  cparasitic c=8f

* ----------------------------------------------------------------------------
* rows
* ----------------------------------------------------------------------------
* WLEN arrives last and takes the input next to the output.
XROW0      WLB0      WLEN  HIGH0  LOW0   VDD VSS  sg13g2_nand3_1
XROW1      WLB1      WLEN  HIGH0  LOW1   VDD VSS  sg13g2_nand3_1
XROW2      WLB2      WLEN  HIGH0  LOW2   VDD VSS  sg13g2_nand3_1
XROW3      WLB3      WLEN  HIGH0  LOW3   VDD VSS  sg13g2_nand3_1
XROW4      WLB4      WLEN  HIGH1  LOW0   VDD VSS  sg13g2_nand3_1
XROW5      WLB5      WLEN  HIGH1  LOW1   VDD VSS  sg13g2_nand3_1
XROW6      WLB6      WLEN  HIGH1  LOW2   VDD VSS  sg13g2_nand3_1
XROW7      WLB7      WLEN  HIGH1  LOW3   VDD VSS  sg13g2_nand3_1
XROW8      WLB8      WLEN  HIGH2  LOW0   VDD VSS  sg13g2_nand3_1
XROW9      WLB9      WLEN  HIGH2  LOW1   VDD VSS  sg13g2_nand3_1
XROW10     WLB10     WLEN  HIGH2  LOW2   VDD VSS  sg13g2_nand3_1
XROW11     WLB11     WLEN  HIGH2  LOW3   VDD VSS  sg13g2_nand3_1
XROW12     WLB12     WLEN  HIGH3  LOW0   VDD VSS  sg13g2_nand3_1
XROW13     WLB13     WLEN  HIGH3  LOW1   VDD VSS  sg13g2_nand3_1
XROW14     WLB14     WLEN  HIGH3  LOW2   VDD VSS  sg13g2_nand3_1
XROW15     WLB15     WLEN  HIGH3  LOW3   VDD VSS  sg13g2_nand3_1

* Each driver takes 32 pass gates and 10 fF of wire, sized for a 150 ps edge
* at slow_cold. The pMOS is twice the nMOS for equal rise and fall.
XPWL0      WL0    WLB0     VDD VDD  sg13_lv_pmos w=2.0u l=0.13u ng=2
XNWL0      WL0    WLB0     VSS VSS  sg13_lv_nmos w=1.0u l=0.13u
XPWL1      WL1    WLB1     VDD VDD  sg13_lv_pmos w=2.0u l=0.13u ng=2
XNWL1      WL1    WLB1     VSS VSS  sg13_lv_nmos w=1.0u l=0.13u
XPWL2      WL2    WLB2     VDD VDD  sg13_lv_pmos w=2.0u l=0.13u ng=2
XNWL2      WL2    WLB2     VSS VSS  sg13_lv_nmos w=1.0u l=0.13u
XPWL3      WL3    WLB3     VDD VDD  sg13_lv_pmos w=2.0u l=0.13u ng=2
XNWL3      WL3    WLB3     VSS VSS  sg13_lv_nmos w=1.0u l=0.13u
XPWL4      WL4    WLB4     VDD VDD  sg13_lv_pmos w=2.0u l=0.13u ng=2
XNWL4      WL4    WLB4     VSS VSS  sg13_lv_nmos w=1.0u l=0.13u
XPWL5      WL5    WLB5     VDD VDD  sg13_lv_pmos w=2.0u l=0.13u ng=2
XNWL5      WL5    WLB5     VSS VSS  sg13_lv_nmos w=1.0u l=0.13u
XPWL6      WL6    WLB6     VDD VDD  sg13_lv_pmos w=2.0u l=0.13u ng=2
XNWL6      WL6    WLB6     VSS VSS  sg13_lv_nmos w=1.0u l=0.13u
XPWL7      WL7    WLB7     VDD VDD  sg13_lv_pmos w=2.0u l=0.13u ng=2
XNWL7      WL7    WLB7     VSS VSS  sg13_lv_nmos w=1.0u l=0.13u
XPWL8      WL8    WLB8     VDD VDD  sg13_lv_pmos w=2.0u l=0.13u ng=2
XNWL8      WL8    WLB8     VSS VSS  sg13_lv_nmos w=1.0u l=0.13u
XPWL9      WL9    WLB9     VDD VDD  sg13_lv_pmos w=2.0u l=0.13u ng=2
XNWL9      WL9    WLB9     VSS VSS  sg13_lv_nmos w=1.0u l=0.13u
XPWL10     WL10   WLB10    VDD VDD  sg13_lv_pmos w=2.0u l=0.13u ng=2
XNWL10     WL10   WLB10    VSS VSS  sg13_lv_nmos w=1.0u l=0.13u
XPWL11     WL11   WLB11    VDD VDD  sg13_lv_pmos w=2.0u l=0.13u ng=2
XNWL11     WL11   WLB11    VSS VSS  sg13_lv_nmos w=1.0u l=0.13u
XPWL12     WL12   WLB12    VDD VDD  sg13_lv_pmos w=2.0u l=0.13u ng=2
XNWL12     WL12   WLB12    VSS VSS  sg13_lv_nmos w=1.0u l=0.13u
XPWL13     WL13   WLB13    VDD VDD  sg13_lv_pmos w=2.0u l=0.13u ng=2
XNWL13     WL13   WLB13    VSS VSS  sg13_lv_nmos w=1.0u l=0.13u
XPWL14     WL14   WLB14    VDD VDD  sg13_lv_pmos w=2.0u l=0.13u ng=2
XNWL14     WL14   WLB14    VSS VSS  sg13_lv_nmos w=1.0u l=0.13u
XPWL15     WL15   WLB15    VDD VDD  sg13_lv_pmos w=2.0u l=0.13u ng=2
XNWL15     WL15   WLB15    VSS VSS  sg13_lv_nmos w=1.0u l=0.13u

.ends rowdec
