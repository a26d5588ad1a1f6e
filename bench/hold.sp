SAWRAM hold margin in retention, N1 noise swept in DC
* ============================================================================
* hold.sp  retention QSNM of one cell on the real switches
* ============================================================================
* The cell is wired from its two dminv and pass nMOS, as in cell10t, so that
* a noise source can sit in each N1 link. Starting each sweep at 0.4 V of
* noise leaves one stable state, so the sweep follows that state until it flips.

.include bench/rails.inc

* The default gmin of 1e-12 S passes more than the cell's own subthreshold
* current at slow_cold, and the operating points then fail or land on a
* saddle; 1e-14 S is below every current measured here. With 50 iterations a
* sweep point near the flip can fail and fall back to a transient operating
* point, which cannot show that the sweep stayed in the forced state, so the
* limits are raised and the rails and controls get node sets.
.option gmin=1e-14 itl1=500 itl2=500

* ---------------------------------------------------------------------------
* supplies
* ---------------------------------------------------------------------------
VDDA   VDDA   0      {vdd}
VDD    VDD    0      {vdd}
VDDLS  VDDLS  0      {vddl_nom - dvret}
RDDL   VDDLS  VDDL   100
VSSHS  VSSHS  0      {vssh_nom + dvret}
RSSH   VSSHS  VSSH   100

* ---------------------------------------------------------------------------
* retention controls through kit buffers
* ---------------------------------------------------------------------------
VHIGH  HIGH   0      {vdd}
XBS1   S1     0      VDD 0 sg13g2_buf_1
XBS2   S2     HIGH   VDD 0 sg13g2_buf_1
XBS3   S3     0      VDD 0 sg13g2_buf_1
XBS4   S4     HIGH   VDD 0 sg13g2_buf_1
XBST   ST     HIGH   VDD 0 sg13g2_buf_1
XBPRE  PREB   HIGH   VDD 0 sg13g2_buf_1
XBCLP  CLAMP  HIGH   VDD 0 sg13g2_buf_1
XWLDRV WL     HIGH   VDD 0 sg13g2_inv_1

* ---------------------------------------------------------------------------
* switches, CTRL driver and bitline clamp
* ---------------------------------------------------------------------------
XSW    VDDA VDD VDDL VSSH 0 VDDV VSSV S1 S2 S3 S4 pswitch
XCTRL  ST VFB VDDL VDD 0 VDDA ctrldrv
XCOL   BL BLB PREB CLAMP VDD VSSH 0 precharge

* ---------------------------------------------------------------------------
* cell with N1 noise sources
* ---------------------------------------------------------------------------
XINVQ  QBN Q  VDDV VSSV VFB VDDA 0 dminv
XINVQB QN  QB VDDV VSSV VFB VDDA 0 dminv
VNA    QBN QB 0
VNB    QN  Q  0
* pass nMOS as in cell10t
XPASS  BL  WL Q  0 sg13_lv_nmos w=0.15u l=0.18u
XPASSB BLB WL QB 0 sg13_lv_nmos w=0.15u l=0.18u

* ---------------------------------------------------------------------------
* retention levels as starting guesses
* ---------------------------------------------------------------------------
.nodeset v(vddl)={vddl_nom - dvret} v(vssh)={vssh_nom + dvret}
.nodeset v(vddv)={vddl_nom - dvret} v(vssv)={vssh_nom + dvret} v(vfb)={vddl_nom - dvret}
.nodeset v(bl)={vssh_nom + dvret} v(blb)={vssh_nom + dvret} v(wl)=0
.nodeset v(s1)=0 v(s2)={vdd} v(s3)=0 v(s4)={vdd} v(st)={vdd} v(preb)={vdd} v(clamp)={vdd}
.nodeset v(xsw.g1)={vdd} v(xsw.g2b)=0 v(xsw.g2)={vdd} v(xsw.g3b)={vdd} v(xsw.g3)=0 v(xsw.g4b)=0 v(xsw.g4)={vdd}
.nodeset v(xctrl.inb)=0 v(xctrl.inbf)={vdd}

.control
save v(q) v(qb)

* A sweep that starts in the forced state and flips once spends a share of its
* points on each side; that share gives the flip point even when the cell never
* holds the forced state (-0.4 V) or never flips (+0.4 V), where a measure
* would find no crossing.
dc vna -0.4 0.4 1m
let flip_a1 = -0.4 + 0.001 * length(v(q)) * mean(v(q) gt v(qb)) - 0.0005
dc vna 0.4 -0.4 -1m
let flip_a0 = 0.4 - 0.001 * length(v(q)) * mean(v(q) lt v(qb)) + 0.0005
dc vnb -0.4 0.4 1m
let flip_b0 = -0.4 + 0.001 * length(v(q)) * mean(v(q) lt v(qb)) - 0.0005
dc vnb 0.4 -0.4 -1m
let flip_b1 = 0.4 - 0.001 * length(v(q)) * mean(v(q) gt v(qb)) + 0.0005
print dc1.flip_a1 dc2.flip_a0 dc3.flip_b0 dc4.flip_b1

* worst of both states and both sides; each dc run has its own plot
let qsnm = dc1.flip_a1
if -dc2.flip_a0 < qsnm
  let qsnm = -dc2.flip_a0
end
if dc3.flip_b0 < qsnm
  let qsnm = dc3.flip_b0
end
if -dc4.flip_b1 < qsnm
  let qsnm = -dc4.flip_b1
end
let qsnm_mv = 1000 * qsnm
print qsnm_mv
.endc
.end
