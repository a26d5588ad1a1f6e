* ============================================================================
* clockgate.sp  latch-based gate of the periphery clock
* ============================================================================

.subckt clockgate CLK CE READY GCLK VDD VSS

* enable
XEN     ENABLE  CE  READY       VDD VSS  sg13g2_and2_1

* The latch in the gate takes ENABLE only while CLK is low, so a change of CE
* or READY in a high phase never clips it.
XGATE   RAW     CLK  ENABLE     VDD VSS  sg13g2_lgcp_1

* four gates of the control block and 5 fF of wire
XDRV    GCLK    RAW             VDD VSS  sg13g2_buf_2

.ends clockgate
