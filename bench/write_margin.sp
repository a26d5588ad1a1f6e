SAWRAM write margin, bitline write-trip voltage swept in DC with WL high
* ============================================================================
* write_margin.sp  bitline write-trip voltage of one cell
* ============================================================================
* The cell is wired from its two dminv and pass nMOS, as in cell10t, with the
* column's precharge (off) and write driver (WE low) on its bitlines. Each
* bitline comes from a source through 100 ohm, and one of them is swept down
* from VDD while the other stays at VDD.

.include bench/rails.inc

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
XBPRE  PREB   HIGH   VDD 0 sg13g2_buf_1
XBCLP  CLAMP  0      VDD 0 sg13g2_buf_1
XBWE   WE     0      VDD 0 sg13g2_buf_1
XBD    D      0      VDD 0 sg13g2_buf_1
XWLDRV WL     0      VDD 0 sg13g2_inv_1

* ---------------------------------------------------------------------------
* switches, CTRL driver and column
* ---------------------------------------------------------------------------
XSW    VDDA VDD VDD VDDL VSSH 0 VDDV VSSV S1 S2 S3 S4 pswitch
XCTRL  ST VFB VDDL VDD 0 VDDA ctrldrv
XCOL   BL BLB PREB CLAMP VDD VDD VSSH 0 precharge
XWD    BL BLB D WE VDD 0 wdriver

* ---------------------------------------------------------------------------
* bitline sources
* ---------------------------------------------------------------------------
* A DC sweep keeps its state from point to point but each dc command starts
* from a new operating point, so one sweep of VX runs the whole sequence:
* BLB to 0 and back sets Q = 1, BL falls to -0.2 V and back, then BLB falls.
* Each ramp falls 1 V per volt of VX and ends within a window of fixed length.
VX     X      0      0
BBL    BLS    0      V = pwl(v(X), 0, {vdd}, 1.0, {vdd}, {1.2 + vdd}, -0.2, 2.6, -0.2,
+                             3.1, {vdd}, 4.7, {vdd})
BBLB   BLBS   0      V = pwl(v(X), 0, {vdd}, 0.5, 0, 1.0, {vdd}, 3.1, {vdd},
+                             {3.3 + vdd}, -0.2, 4.7, -0.2)
RBL    BLS    BL     100
RBLB   BLBS   BLB    100

* ---------------------------------------------------------------------------
* cell
* ---------------------------------------------------------------------------
XINVQ  QB Q  VDDV VSSV VFB VDDA 0 dminv
XINVQB Q  QB VDDV VSSV VFB VDDA 0 dminv
XPASS  BL  WL Q  0 sg13_lv_nmos w=0.15u l=0.18u
XPASSB BLB WL QB 0 sg13_lv_nmos w=0.15u l=0.18u

.control
save v(x) v(q) v(qb) v(bl) v(blb)
let failures = 0

* 1 mV of bitline a point on both ramps
dc vx 0 4.7 1m

* Each ramp must start with the state that its bitline can overwrite and end
* with it written. The trip is the lowest voltage of the cell's own bitline
* node at which the cell still holds.
let on_bl = (v(x) ge 1.0) * (v(x) le 2.6)
let on_blb = v(x) ge 3.1
let held_bl = on_bl * (v(q) gt v(qb))
let held_blb = on_blb * (v(qb) gt v(q))
let written_bl = on_bl * (v(q) lt v(qb))
let written_blb = on_blb * (v(qb) lt v(q))

if length(v(x)) ne 4701
  echo write_margin: the sweep ended early
  let failures = failures + 1
end
if (mean(held_bl) eq 0) or (mean(written_bl) eq 0)
  echo write_margin: the BL ramp does not take the cell from 1 to 0
  let failures = failures + 1
end
if (mean(held_blb) eq 0) or (mean(written_blb) eq 0)
  echo write_margin: the BLB ramp does not take the cell from 0 to 1
  let failures = failures + 1
end

let trip_bl = vecmin(v(bl) + 10 * (1 - held_bl))
let trip_blb = vecmin(v(blb) + 10 * (1 - held_blb))
let trip_bl_mv = 1000 * trip_bl
let trip_blb_mv = 1000 * trip_blb

* worst of both sides
if failures gt 0
  echo trip_bl_mv = failed
  echo trip_blb_mv = failed
  echo trip_mv = failed
else
  print trip_bl_mv trip_blb_mv
  let trip_mv = trip_bl_mv
  if trip_blb_mv lt trip_mv
    let trip_mv = trip_blb_mv
  end
  print trip_mv
end
.endc
.end
