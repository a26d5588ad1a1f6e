* Pin order of a few IHP SG13G2 standard cells, typed from the kit's
* subcircuit lines; the converter reads nothing else.

.subckt sg13g2_inv_1 Y A VDD VSS
.ends

.subckt sg13g2_nand2_1 Y A B VDD VSS
.ends

.subckt sg13g2_a21oi_1 Y A1 A2
+ B1 VDD VSS
.ends

.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends

.subckt sg13g2_tiehi L_HI VDD VSS
.ends

.subckt sg13g2_fill_1 VDD VSS
.ends
