* ============================================================================
* ioreg.sp  input latches for address, data and write enable
* ============================================================================

.subckt ioreg A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14
+ D15 WE HOLD QA0 QA1 QA2 QA3 QD0 QD1 QD2 QD3 QD4 QD5 QD6 QD7 QD8 QD9 QD10
+ QD11 QD12 QD13 QD14 QD15 QWE VDD VSS

* reset ties, one for each row of latches
XTIEA   RESETA  VDD VSS                     sg13g2_tiehi
XTIED   RESETD  VDD VSS                     sg13g2_tiehi

* address and write enable, Q straight into the decoder and control
XLA0    QA0   A0   HOLD  RESETA  VDD VSS    sg13g2_dllrq_1
XLA1    QA1   A1   HOLD  RESETA  VDD VSS    sg13g2_dllrq_1
XLA2    QA2   A2   HOLD  RESETA  VDD VSS    sg13g2_dllrq_1
XLA3    QA3   A3   HOLD  RESETA  VDD VSS    sg13g2_dllrq_1
XLWE    QWE   WE   HOLD  RESETA  VDD VSS    sg13g2_dllrq_1

* data, Q straight into the write drivers
XLD0    QD0   D0   HOLD  RESETD  VDD VSS    sg13g2_dllrq_1
XLD1    QD1   D1   HOLD  RESETD  VDD VSS    sg13g2_dllrq_1
XLD2    QD2   D2   HOLD  RESETD  VDD VSS    sg13g2_dllrq_1
XLD3    QD3   D3   HOLD  RESETD  VDD VSS    sg13g2_dllrq_1
XLD4    QD4   D4   HOLD  RESETD  VDD VSS    sg13g2_dllrq_1
XLD5    QD5   D5   HOLD  RESETD  VDD VSS    sg13g2_dllrq_1
XLD6    QD6   D6   HOLD  RESETD  VDD VSS    sg13g2_dllrq_1
XLD7    QD7   D7   HOLD  RESETD  VDD VSS    sg13g2_dllrq_1
XLD8    QD8   D8   HOLD  RESETD  VDD VSS    sg13g2_dllrq_1
XLD9    QD9   D9   HOLD  RESETD  VDD VSS    sg13g2_dllrq_1
XLD10   QD10  D10  HOLD  RESETD  VDD VSS    sg13g2_dllrq_1
XLD11   QD11  D11  HOLD  RESETD  VDD VSS    sg13g2_dllrq_1
XLD12   QD12  D12  HOLD  RESETD  VDD VSS    sg13g2_dllrq_1
XLD13   QD13  D13  HOLD  RESETD  VDD VSS    sg13g2_dllrq_1
XLD14   QD14  D14  HOLD  RESETD  VDD VSS    sg13g2_dllrq_1
XLD15   QD15  D15  HOLD  RESETD  VDD VSS    sg13g2_dllrq_1

.ends ioreg
