SAWRAM tile, bitline split of one cell 1 ns after its wordline rises
* ============================================================================
* split.sp  bitline split of one drawn cell in a full column
* ============================================================================
* Eight tiles make one 16-row slice of the array. Cell 0 of column 1 is read
* with Q = 0 while every other cell of the column holds the opposite value,
* and the neighbouring columns hold the opposite pattern, so that leakage and
* bitline coupling both work against the split.

* periphery on each bitline: 8 fF of routing plus the precharge, clamp,
* write driver and sense amplifier devices
.param c_periphery = 16f

* ----------------------------------------------------------------------------
* supplies, access mode
* ----------------------------------------------------------------------------
VDD    VDD    0      {vdd}
VDDV   VDDV   0      {vdd}
VFB    VFB    0      0
VSSV   VSSV   0      0

* ----------------------------------------------------------------------------
* controls through kit buffers
* ----------------------------------------------------------------------------
* cell 0 written at 2 ns, the rest of the column at 6 ns with the inverse,
* both bitlines precharged from 9.5 ns, read from 13.5 ns. During a write
* the precharge of the side that stays high is left on, because fifteen
* open cells pull on it in the second write.
VPX    PXIN   0      PWL(0 0 2n 0 2.1n {vdd} 5.2n {vdd} 5.3n 0 13n 0 13.1n {vdd})
VPY    PYIN   0      PWL(0 0 6n 0 6.1n {vdd} 9.5n {vdd} 9.6n 0 13n 0 13.1n {vdd})
VWEA   WEAIN  0      PWL(0 0 2.2n 0 2.3n {vdd} 5n {vdd} 5.1n 0)
VWEB   WEBIN  0      PWL(0 0 6.2n 0 6.3n {vdd} 9n {vdd} 9.1n 0)
VWLS   WLSIN  0      PWL(0 0 2.5n 0 2.6n {vdd} 4.5n {vdd} 4.6n 0 13.5n 0 13.6n {vdd})
VWLO   WLOIN  0      PWL(0 0 6.5n 0 6.6n {vdd} 8.5n {vdd} 8.6n 0)
XBPX   PXB    PXIN   VDD 0 sg13g2_buf_4
XBPY   PYB    PYIN   VDD 0 sg13g2_buf_4
XBWEA  WEA    WEAIN  VDD 0 sg13g2_buf_4
XBWEB  WEB    WEBIN  VDD 0 sg13g2_buf_4
XBWLS  WLS    WLSIN  VDD 0 sg13g2_buf_4
XBWLO  WLO    WLOIN  VDD 0 sg13g2_buf_8

* ----------------------------------------------------------------------------
* bitlines: precharge, write pull-downs and periphery load
* ----------------------------------------------------------------------------
* WEA writes Q = 1, 0, 1, 0 into columns 0 to 3, WEB the inverse
XPBB0  BLB0   PXB    VDD VDD sg13_lv_pmos w=4u l=0.13u
XPBL1  BL1    PXB    VDD VDD sg13_lv_pmos w=4u l=0.13u
XPBB2  BLB2   PXB    VDD VDD sg13_lv_pmos w=4u l=0.13u
XPBL3  BL3    PXB    VDD VDD sg13_lv_pmos w=4u l=0.13u
XPBL0  BL0    PYB    VDD VDD sg13_lv_pmos w=4u l=0.13u
XPBB1  BLB1   PYB    VDD VDD sg13_lv_pmos w=4u l=0.13u
XPBL2  BL2    PYB    VDD VDD sg13_lv_pmos w=4u l=0.13u
XPBB3  BLB3   PYB    VDD VDD sg13_lv_pmos w=4u l=0.13u

XWA0   BLB0   WEA    0   0   sg13_lv_nmos w=4u l=0.13u
XWA1   BL1    WEA    0   0   sg13_lv_nmos w=4u l=0.13u
XWA2   BLB2   WEA    0   0   sg13_lv_nmos w=4u l=0.13u
XWA3   BL3    WEA    0   0   sg13_lv_nmos w=4u l=0.13u
XWB0   BL0    WEB    0   0   sg13_lv_nmos w=4u l=0.13u
XWB1   BLB1   WEB    0   0   sg13_lv_nmos w=4u l=0.13u
XWB2   BL2    WEB    0   0   sg13_lv_nmos w=4u l=0.13u
XWB3   BLB3   WEB    0   0   sg13_lv_nmos w=4u l=0.13u

XCBL0  BL0    0      cparasitic c={c_periphery}
XCBL1  BL1    0      cparasitic c={c_periphery}
XCBL2  BL2    0      cparasitic c={c_periphery}
XCBL3  BL3    0      cparasitic c={c_periphery}
XCBB0  BLB0   0      cparasitic c={c_periphery}
XCBB1  BLB1   0      cparasitic c={c_periphery}
XCBB2  BLB2   0      cparasitic c={c_periphery}
XCBB3  BLB3   0      cparasitic c={c_periphery}

* ----------------------------------------------------------------------------
* one column of tiles
* ----------------------------------------------------------------------------
XT0    BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 WLS WLO VDDV VSSV VFB VDD 0 tile2x4
XT1    BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 WLO WLO VDDV VSSV VFB VDD 0 tile2x4
XT2    BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 WLO WLO VDDV VSSV VFB VDD 0 tile2x4
XT3    BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 WLO WLO VDDV VSSV VFB VDD 0 tile2x4
XT4    BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 WLO WLO VDDV VSSV VFB VDD 0 tile2x4
XT5    BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 WLO WLO VDDV VSSV VFB VDD 0 tile2x4
XT6    BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 WLO WLO VDDV VSSV VFB VDD 0 tile2x4
XT7    BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 WLO WLO VDDV VSSV VFB VDD 0 tile2x4

.tran 10p 15.5n

.control
run
let supply = -1
let t_wl = -1
meas tran supply find v(vdd) at=1n
let half = supply / 2
meas tran t_wl when v(wls)=$&half rise=2
let t_sense = t_wl + 1e-9

* a split above the supply marks a measure that did not run
let split = 1e3
let bitsplit = v(blb1) - v(bl1)
meas tran split find bitsplit at=$&t_sense

if t_wl > 13e-9 and split < 10
  let split_mv = split * 1000
  print split_mv
else
  echo split_mv = failed
end
.endc

.end
