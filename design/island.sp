* ============================================================================
* island.sp  always-on isolation, retention flag and hold-offs
* ============================================================================
* The island leaks through all of retention beside an array of a few nW, so
* its devices are thick oxide. A thin-oxide device leaks through its channel
* when off and through its gate when on (about 0.3 nA/um2 at 85 C).

* ----------------------------------------------------------------------------
* thick-oxide gates
* ----------------------------------------------------------------------------
.subckt island_inv Y A VDD VSS
XP  Y  A  VDD  VDD  sg13_hv_pmos w=1.0u l=0.4u
XN  Y  A  VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u
.ends island_inv

.subckt island_nand2 Y A B VDD VSS
XPA Y  A  VDD  VDD  sg13_hv_pmos w=1.0u l=0.4u
XPB Y  B  VDD  VDD  sg13_hv_pmos w=1.0u l=0.4u
XNA Y  A  NS   VSS  sg13_hv_nmos w=1.0u l=0.45u
XNB NS B  VSS  VSS  sg13_hv_nmos w=1.0u l=0.45u
.ends island_nand2

.subckt island_nor2 Y A B VDD VSS
XPA PS A  VDD  VDD  sg13_hv_pmos w=2.0u l=0.4u
XPB Y  B  PS   VDD  sg13_hv_pmos w=2.0u l=0.4u
XNA Y  A  VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u
XNB Y  B  VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u
.ends island_nor2

* Y = not (A and B or C)
.subckt island_aoi21 Y A B C VDD VSS
XPA PS A  VDD  VDD  sg13_hv_pmos w=2.0u l=0.4u
XPB PS B  VDD  VDD  sg13_hv_pmos w=2.0u l=0.4u
XPC Y  C  PS   VDD  sg13_hv_pmos w=2.0u l=0.4u
XNA Y  A  NS   VSS  sg13_hv_nmos w=1.0u l=0.45u
XNB NS B  VSS  VSS  sg13_hv_nmos w=1.0u l=0.45u
XNC Y  C  VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u
.ends island_aoi21

* output stages into the switch drivers and the hold-off line
.subckt island_drv Y A VDD VSS
XP  Y  A  VDD  VDD  sg13_hv_pmos w=2.0u l=0.4u
XN  Y  A  VSS  VSS  sg13_hv_nmos w=1.0u l=0.45u
.ends island_drv

* ----------------------------------------------------------------------------
* island
* ----------------------------------------------------------------------------
.subckt island S1D S2D S3D S4D STD CLAMPD PREN VDD_OK S1 S2 S3 S4 ST CLAMP PREB RET_ACK
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDAO VSS

* retention flag
* RET_ACK is set while S2 and S4 both conduct and cleared while VDD_OK is high
* and wake has opened both; it holds through a domain reset, whose pattern has
* S2 and S4 low, because the power controller keeps VDD_OK low around it.
XOPEN   OPEN    S2D   S4D             VDDAO VSS  island_nor2
XFLAGB  FLAGB   S2D   S4D   FLAG      VDDAO VSS  island_aoi21
XFLAG   FLAG    VDD_OK OPEN FLAGB     VDDAO VSS  island_aoi21
XACK    RET_ACK FLAGB                 VDDAO VSS  island_inv

* isolation while the array is retained and VDD is not yet good
XOKB    OKB     VDD_OK                VDDAO VSS  island_inv
XISOB   ISOB    FLAG  OKB             VDDAO VSS  island_nand2
XISO    ISO     ISOB                  VDDAO VSS  island_inv

* controls held low: S1 and S3
XS1N    S1N     S1D   ISOB            VDDAO VSS  island_nand2
XS1     S1      S1N                   VDDAO VSS  island_drv
XS3N    S3N     S3D   ISOB            VDDAO VSS  island_nand2
XS3     S3      S3N                   VDDAO VSS  island_drv

* controls held high: S2, S4, ST and CLAMP
XS2N    S2N     S2D   ISO             VDDAO VSS  island_nor2
XS2     S2      S2N                   VDDAO VSS  island_drv
XS4N    S4N     S4D   ISO             VDDAO VSS  island_nor2
XS4     S4      S4N                   VDDAO VSS  island_drv
XSTN    STN     STD   ISO             VDDAO VSS  island_nor2
XST     ST      STN                   VDDAO VSS  island_drv
XCLN    CLN     CLAMPD ISO            VDDAO VSS  island_nor2
* 32 clamp gates, the control interlock and 14 fF of wire
XCLP    CLAMP   CLN   VDDAO VDDAO  sg13_hv_pmos w=4.0u l=0.4u
XCLNN   CLAMP   CLN   VSS   VSS    sg13_hv_nmos w=2.0u l=0.45u

* wordline hold-off, on wherever CLAMP is
XWLOFFN WLOFFN  CLAMPD ISO            VDDAO VSS  island_nor2
XWLOFF  WLOFF   WLOFFN                VDDAO VSS  island_drv

* ----------------------------------------------------------------------------
* precharge gate drive
* ----------------------------------------------------------------------------
XPREB   PREB    PREN                  VDDAO VSS  prebdrv

* ----------------------------------------------------------------------------
* hold-offs
* ----------------------------------------------------------------------------
* Thick oxide, since a thin gate held at VDDAO leaks about 45 pA each at
* 85 C; 4 um holds a line below 0.1 V against the wordline driver's
* pMOS on a VDD that is still ramping.
XH0     WL0     WLOFF VSS VSS  sg13_hv_nmos w=4.0u l=0.45u
XH1     WL1     WLOFF VSS VSS  sg13_hv_nmos w=4.0u l=0.45u
XH2     WL2     WLOFF VSS VSS  sg13_hv_nmos w=4.0u l=0.45u
XH3     WL3     WLOFF VSS VSS  sg13_hv_nmos w=4.0u l=0.45u
XH4     WL4     WLOFF VSS VSS  sg13_hv_nmos w=4.0u l=0.45u
XH5     WL5     WLOFF VSS VSS  sg13_hv_nmos w=4.0u l=0.45u
XH6     WL6     WLOFF VSS VSS  sg13_hv_nmos w=4.0u l=0.45u
XH7     WL7     WLOFF VSS VSS  sg13_hv_nmos w=4.0u l=0.45u
XH8     WL8     WLOFF VSS VSS  sg13_hv_nmos w=4.0u l=0.45u
XH9     WL9     WLOFF VSS VSS  sg13_hv_nmos w=4.0u l=0.45u
XH10    WL10    WLOFF VSS VSS  sg13_hv_nmos w=4.0u l=0.45u
XH11    WL11    WLOFF VSS VSS  sg13_hv_nmos w=4.0u l=0.45u
XH12    WL12    WLOFF VSS VSS  sg13_hv_nmos w=4.0u l=0.45u
XH13    WL13    WLOFF VSS VSS  sg13_hv_nmos w=4.0u l=0.45u
XH14    WL14    WLOFF VSS VSS  sg13_hv_nmos w=4.0u l=0.45u
XH15    WL15    WLOFF VSS VSS  sg13_hv_nmos w=4.0u l=0.45u

.ends island
