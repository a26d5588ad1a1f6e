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
XSW    VDDA VDD VDD VDDL VSSH 0 VDDV VSSV S1 S2 S3 S4 pswitch
XCTRL  ST VFB VDDL VDD 0 VDDA ctrldrv
XCOL   BL BLB PREB CLAMP VDD VDD VSSH 0 precharge

* ---------------------------------------------------------------------------
* cell with N1 noise sources
* ---------------------------------------------------------------------------
XINVQ  QBN Q  VDDV VSSV VFB VDDA 0 dminv
XINVQB QN  QB VDDV VSSV VFB VDDA 0 dminv
* One DC sweep of VX walks the noise through all four flips, because each dc
* command would start again from a new operating point. Each leg crosses the
* bistable half where its flip cannot lie in 10 mV steps, and the half where
* it can in 1 mV steps, so the flip points are those of a 1 mV sweep.
VX     X   0  0
BNA    QBN QB V = pwl(v(X), 0, -0.4, 0.04, 0, 0.44, 0.4, 0.48, 0, 0.88, -0.4, 0.92, 0, 1.84, 0)
BNB    QN  Q  V = pwl(v(X), 0, 0, 0.92, 0, 0.96, 0.4, 1.0, 0, 1.4, -0.4, 1.44, 0, 1.84, 0.4)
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
save v(x) v(q) v(qb) v(qbn) v(qn)
dc vx 0 1.84 1m

* Each leg starts where only its forced state exists. A flip lies halfway
* between the first point out of that state and the point before it, and a
* leg that never leaves that state, or never holds it, reads its end.
let na = v(qbn) - v(qb)
let nb = v(qn) - v(q)
let high = v(q) gt v(qb)
let low = 1 - high
let leg_a1 = v(x) lt 0.4405
let leg_a0 = (v(x) gt 0.4395) * (v(x) lt 0.8805)
let leg_b1 = (v(x) gt 0.9595) * (v(x) lt 1.4005)
let leg_b0 = v(x) gt 1.3995

* rising legs
let held = leg_a1 * high
let left = leg_a1 * low
let first = vecmin(na * left + 0.401 * (1 - left))
let held = held * (na lt first)
let flip_a1 = (vecmax(na * held - 0.401 * (1 - held)) + first) / 2
let held = leg_b0 * low
let left = leg_b0 * high
let first = vecmin(nb * left + 0.401 * (1 - left))
let held = held * (nb lt first)
let flip_b0 = (vecmax(nb * held - 0.401 * (1 - held)) + first) / 2

* falling legs
let held = leg_a0 * low
let left = leg_a0 * high
let first = vecmax(na * left - 0.401 * (1 - left))
let held = held * (na gt first)
let flip_a0 = (vecmin(na * held + 0.401 * (1 - held)) + first) / 2
let held = leg_b1 * high
let left = leg_b1 * low
let first = vecmax(nb * left - 0.401 * (1 - left))
let held = held * (nb gt first)
let flip_b1 = (vecmin(nb * held + 0.401 * (1 - held)) + first) / 2
print flip_a1 flip_a0 flip_b0 flip_b1

* worst of both states and both sides
let qsnm = flip_a1
if -flip_a0 < qsnm
  let qsnm = -flip_a0
end
if flip_b0 < qsnm
  let qsnm = flip_b0
end
if -flip_b1 < qsnm
  let qsnm = -flip_b1
end

* a sweep cut short by a point that failed to converge gives no flip point
if length(v(x)) eq 1841
  let qsnm_mv = 1000 * qsnm
  print qsnm_mv
else
  echo hold: the sweep ended early
  echo qsnm_mv = failed
end
.endc
.end
