SAWRAM read noise margin, N1 noise swept in DC with WL high
* ============================================================================
* read_margin.sp  read noise margin of one cell in access mode
* ============================================================================
* The cell is wired from its two dminv and pass nMOS, as in cell10t, with a
* noise source in each N1 link. The wordline is high and the precharge holds
* both bitlines at VDD, the static worst case of a read.

.include bench/rails.inc

* The default gmin of 1e-12 S passes more than the cell's own subthreshold
* current at slow corners; 1e-14 S is kept from the hold bench.
.option gmin=1e-14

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
* access mode through kit buffers
* ---------------------------------------------------------------------------
VHIGH  HIGH   0      {vdd}
XBS1   S1     HIGH   VDD 0 sg13g2_buf_1
XBS2   S2     0      VDD 0 sg13g2_buf_1
XBS3   S3     HIGH   VDD 0 sg13g2_buf_1
XBS4   S4     0      VDD 0 sg13g2_buf_1
XBST   ST     0      VDD 0 sg13g2_buf_1
XBPRE  PREB   0      VDD 0 sg13g2_buf_1
XBCLP  CLAMP  0      VDD 0 sg13g2_buf_1
XWLDRV WL     0      VDD 0 sg13g2_inv_1

* ---------------------------------------------------------------------------
* switches, CTRL driver and precharge
* ---------------------------------------------------------------------------
XSW    VDDA VDD VDD VDDL VSSH 0 VDDV VSSV S1 S2 S3 S4 pswitch
XCTRL  ST VFB VDDL VDD 0 VDDA ctrldrv
XCOL   BL BLB PREB CLAMP VDD VDD VSSH 0 precharge

* ---------------------------------------------------------------------------
* cell with N1 noise sources
* ---------------------------------------------------------------------------
XINVQ  QBN Q  VDDV VSSV VFB VDDA 0 dminv
XINVQB QN  QB VDDV VSSV VFB VDDA 0 dminv
* One DC sweep of VX walks the noise through all four flips, as in the hold
* bench: 10 mV steps where a leg's flip cannot lie and 1 mV steps where it can.
VX     X   0  0
BNA    QBN QB V = pwl(v(X), 0, -0.6, 0.06, 0, 0.66, 0.6, 0.72, 0, 1.32, -0.6, 1.38, 0, 2.76, 0)
BNB    QN  Q  V = pwl(v(X), 0, 0, 1.38, 0, 1.44, 0.6, 1.5, 0, 2.1, -0.6, 2.16, 0, 2.76, 0.6)
XPASS  BL  WL Q  0 sg13_lv_nmos w=0.15u l=0.18u
XPASSB BLB WL QB 0 sg13_lv_nmos w=0.15u l=0.18u

.control
save v(x) v(q) v(qb) v(qbn) v(qn)
dc vx 0 2.76 1m

* A flip lies halfway between the first point out of the forced state and
* the point before it, and a leg that never leaves that state, or never
* holds it, reads its end.
let na = v(qbn) - v(qb)
let nb = v(qn) - v(q)
let high = v(q) gt v(qb)
let low = 1 - high
let leg_a1 = v(x) lt 0.6605
let leg_a0 = (v(x) gt 0.6595) * (v(x) lt 1.3205)
let leg_b1 = (v(x) gt 1.4395) * (v(x) lt 2.1005)
let leg_b0 = v(x) gt 2.0995

* rising legs
let held = leg_a1 * high
let left = leg_a1 * low
let first = vecmin(na * left + 0.601 * (1 - left))
let held = held * (na lt first)
let flip_a1 = (vecmax(na * held - 0.601 * (1 - held)) + first) / 2
let held = leg_b0 * low
let left = leg_b0 * high
let first = vecmin(nb * left + 0.601 * (1 - left))
let held = held * (nb lt first)
let flip_b0 = (vecmax(nb * held - 0.601 * (1 - held)) + first) / 2

* falling legs
let held = leg_a0 * low
let left = leg_a0 * high
let first = vecmax(na * left - 0.601 * (1 - left))
let held = held * (na gt first)
let flip_a0 = (vecmin(na * held + 0.601 * (1 - held)) + first) / 2
let held = leg_b1 * high
let left = leg_b1 * low
let first = vecmax(nb * left - 0.601 * (1 - left))
let held = held * (nb gt first)
let flip_b1 = (vecmin(nb * held + 0.601 * (1 - held)) + first) / 2
print flip_a1 flip_a0 flip_b0 flip_b1

* worst of both states and both sides
let rnm = flip_a1
if -flip_a0 < rnm
  let rnm = -flip_a0
end
if flip_b0 < rnm
  let rnm = flip_b0
end
if -flip_b1 < rnm
  let rnm = -flip_b1
end

* a sweep cut short by a point that failed to converge gives no flip point
if length(v(x)) eq 2761
  let rnm_mv = 1000 * rnm
  print rnm_mv
else
  echo read_margin: the sweep ended early
  echo rnm_mv = failed
end
.endc
.end
