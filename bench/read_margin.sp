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
XPASS  BL  WL Q  0 sg13_lv_nmos w=0.15u l=0.18u
XPASSB BLB WL QB 0 sg13_lv_nmos w=0.15u l=0.18u

.control
save v(q) v(qb)

* Flip points come from the share of sweep points on each side, as in the
* hold bench, so a cell that never holds or never flips reads the range end.
dc vna -0.6 0.6 1m
let flip_a1 = -0.6 + 0.001 * length(v(q)) * mean(v(q) gt v(qb)) - 0.0005
let points = length(v(q))
dc vna 0.6 -0.6 -1m
let flip_a0 = 0.6 - 0.001 * length(v(q)) * mean(v(q) lt v(qb)) + 0.0005
let points = length(v(q))
dc vnb -0.6 0.6 1m
let flip_b0 = -0.6 + 0.001 * length(v(q)) * mean(v(q) lt v(qb)) - 0.0005
let points = length(v(q))
dc vnb 0.6 -0.6 -1m
let flip_b1 = 0.6 - 0.001 * length(v(q)) * mean(v(q) gt v(qb)) + 0.0005
let points = length(v(q))
print dc1.flip_a1 dc2.flip_a0 dc3.flip_b0 dc4.flip_b1

* a sweep cut short by a point that failed to converge gives no flip point
let all_points = dc1.points + dc2.points + dc3.points + dc4.points

* worst of both states and both sides
let rnm = dc1.flip_a1
if -dc2.flip_a0 < rnm
  let rnm = -dc2.flip_a0
end
if dc3.flip_b0 < rnm
  let rnm = dc3.flip_b0
end
if -dc4.flip_b1 < rnm
  let rnm = -dc4.flip_b1
end
if all_points eq 4 * 1201
  let rnm_mv = 1000 * rnm
  print rnm_mv
else
  echo read_margin: a sweep ended early
  echo rnm_mv = failed
end
.endc
.end
