* ============================================================================
* control.sp  single-phase access timing from the gated clock
* ============================================================================
* WLON and CLAMP are not synchronised here. The sequencer must move them only
* while the clock is gated or in its low phase after WLEN has fallen, or WLEN
* can be cut short.

.subckt control CLK WE WLON CLAMP WLEN PREN PREB SAE WEN HOLD VDD VSS

* qualifiers, static during an access
XWLONB   WLONB   WLON                       VDD VSS  sg13g2_inv_1
XWLOK    WLOK    WLONB  CLAMP               VDD VSS  sg13g2_nor2_1
XWEB     WEB     WE                         VDD VSS  sg13g2_inv_1

* ----------------------------------------------------------------------------
* precharge
* ----------------------------------------------------------------------------
* PREB stays high while the clock, WLEN or WEN is high, and always in CLAMP.
* Its inverter is in the always-on island, so that the precharge gates stay
* high while VDD is off; double strength to drive it in one stage.
XPREN    PREN    CLAMP  CLK  WLEN  WEN      VDD VSS  sg13g2_nor4_2

* ----------------------------------------------------------------------------
* wordline enable
* ----------------------------------------------------------------------------
XCLKOK   CLKOK   CLK  WLOK                  VDD VSS  sg13g2_and2_1
* PREB arrives last and takes the input next to the output, so WLEN can
* only rise once precharge is off
XENB     ENB     PREB  CLKOK                VDD VSS  sg13g2_nand2_2
* 16 row gates, the enables below and 12 fF of wire
XWLEN    WLEN    ENB                        VDD VSS  sg13g2_inv_8

* ----------------------------------------------------------------------------
* write pulse, inside the WLEN window
* ----------------------------------------------------------------------------
XWENB    WENB    WLEN  WE                   VDD VSS  sg13g2_nand2_1
* 60 fF of write driver gates and 14 fF of wire
XWEN     WEN     WENB                       VDD VSS  sg13g2_inv_4

* ----------------------------------------------------------------------------
* sense enable, reads only
* ----------------------------------------------------------------------------
XDELAY   WLEN    SENSE                      VDD VSS  saedelay
* SAE falls with the clock, long before the delayed enable does
XSAEB    SAEB    SENSE  CLK  WEB            VDD VSS  sg13g2_nand3_1
* 104 fF of sense amplifier gates and 14 fF of wire
XSAE     SAE     SAEB                       VDD VSS  sg13g2_inv_4

* ----------------------------------------------------------------------------
* input latch hold
* ----------------------------------------------------------------------------
* HOLD falls only once CLK, WLEN and WEN are all low. WEN falls last and takes
* the pMOS next to the output.
XHOLDN   HOLDN   CLK  WLEN  WEN             VDD VSS  sg13g2_nor3_1
* 21 latch gates of 2.5 fF and 30 fF of wire
XHOLD    HOLD    HOLDN                      VDD VSS  sg13g2_inv_4

* ----------------------------------------------------------------------------
* wire estimates at 0.2 fF/um
* ----------------------------------------------------------------------------
* 60 um down the decoder column
XCWLEN   WLEN    VSS  cparasitic c=12f
* 70 um across the 16 columns
XCWEN    WEN     VSS  cparasitic c=14f
XCSAE    SAE     VSS  cparasitic c=14f
XCPREB   PREB    VSS  cparasitic c=14f
* 150 um along the 21 latches
XCHOLD   HOLD    VSS  cparasitic c=30f

.ends control
