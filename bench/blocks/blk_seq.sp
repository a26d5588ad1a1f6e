blk_seq  mode sequencer in co-simulation

* ============================================================================
* blk_seq.sp  sequencer order, edges and break-before-make
* ============================================================================
* The stimulus leaves room for a wait of up to 60 cycles. hold in the control
* block must equal WAIT_CYCLES of rtl/sawram_seq.sv.

.include ../../design/seqio.sp

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

VSUP   vdd      0  {vdd}

* clock, rising at multiples of 10 ns
VCLK   clk_src  0  PULSE(0 {vdd} 0 100p 100p 4.9n 10n)
XBCLK  clk      clk_src  vdd  0  sg13g2_buf_1

* reset at power-up, then once in retention
VRST   rst_n    0  PWL(0 0  22n 0  22.1n {vdd}
+                     3152.3n {vdd}  3152.4n 0  3202.3n 0  3202.4n {vdd})

* ret moves 1 ns after a falling edge
* normal entry and wake, ret low during entry, ret high during wake, and
* a reset that leaves ret high
VRET   ret      0  PWL(0 0
+                     126n 0      126.1n {vdd}   806n {vdd}   806.1n 0
+                     906n 0      906.1n {vdd}   1006n {vdd}  1006.1n 0
+                     1706n 0     1706.1n {vdd}  2406n {vdd}  2406.1n 0
+                     2426n 0     2426.1n {vdd}  3956n {vdd}  3956.1n 0)

* VDD stays up and no array is retained
XSEQ   clk rst_n ret vdd 0 ready wlon clamp s1 s2 s3 s4 st vdd 0  seqio

* loads
XCLREADY  ready  0  cparasitic c=20f
XCLWLON   wlon   0  cparasitic c=20f
XCLCLAMP  clamp  0  cparasitic c=20f
XCLS1     s1     0  cparasitic c=20f
XCLS2     s2     0  cparasitic c=20f
XCLS3     s3     0  cparasitic c=20f
XCLS4     s4     0  cparasitic c=20f
XCLST     st     0  cparasitic c=20f

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
tran 10n 4100n 0 50p

let supply = vecmax(v(vdd))
let half   = supply / 2
let low    = supply / 10

* clock: the period over 400 falling edges, because the phase of an edge
* 4 us into the run carries 400 times the error of one measured period
let t_fall1 = -1
let t_fall400 = -1
meas tran t_fall1   when v(clk)=$&half fall=1
meas tran t_fall400 when v(clk)=$&half fall=400
let clock_ok = (t_fall1 ge 0) and (t_fall400 gt t_fall1)
let period = (t_fall400 - t_fall1) / 399

* first entry
let t_ret_up    = -1
let t_sample_up = -1
let t_st_on     = -1
let t_s1_off    = -1
let t_s3_off    = -1
let t_s2_on     = -1
let t_s4_on     = -1
meas tran t_ret_up    when v(ret)=$&half rise=1
meas tran t_sample_up when v(clk)=$&half rise=1 from=$&t_ret_up
meas tran t_st_on     when v(st)=$&half  rise=1 from=$&t_ret_up
meas tran t_s1_off    when v(s1)=$&half  fall=1 from=$&t_ret_up
meas tran t_s3_off    when v(s3)=$&half  fall=1 from=$&t_ret_up
meas tran t_s2_on     when v(s2)=$&half  rise=1 from=$&t_ret_up
meas tran t_s4_on     when v(s4)=$&half  rise=1 from=$&t_ret_up
let entry_ok = clock_ok and (t_ret_up ge 0) and (t_sample_up ge 0) and (t_st_on ge 0)
let entry_ok = entry_ok and (t_s1_off ge 0) and (t_s3_off ge 0) and (t_s2_on ge 0) and (t_s4_on ge 0)

* first wake
let t_ret_down    = -1
let t_sample_down = -1
let t_s2_off      = -1
let t_s4_off      = -1
let t_s1_on       = -1
let t_s3_on       = -1
let t_ready_on    = -1
meas tran t_ret_down    when v(ret)=$&half fall=1
meas tran t_sample_down when v(clk)=$&half rise=1 from=$&t_ret_down
meas tran t_s2_off      when v(s2)=$&half fall=1 from=$&t_ret_down
meas tran t_s4_off      when v(s4)=$&half fall=1 from=$&t_ret_down
meas tran t_s1_on       when v(s1)=$&half rise=1 from=$&t_ret_down
meas tran t_s3_on       when v(s3)=$&half rise=1 from=$&t_ret_down
meas tran t_ready_on    when v(ready)=$&half rise=1 from=$&t_ret_down
let wake_ok = clock_ok and (t_ret_down ge 0) and (t_sample_down ge 0) and (t_s2_off ge 0)
let wake_ok = wake_ok and (t_s4_off ge 0) and (t_s1_on ge 0) and (t_s3_on ge 0) and (t_ready_on ge 0)

* reset in retention
let t_reset     = -1
let t_s2_reset  = -1
let t_s4_reset  = -1
meas tran t_reset    when v(rst_n)=$&half fall=1
meas tran t_s2_reset when v(s2)=$&half fall=1 from=$&t_reset
meas tran t_s4_reset when v(s4)=$&half fall=1 from=$&t_reset
let reset_ok = (t_reset ge 0) and (t_s2_reset ge 0) and (t_s4_reset ge 0)

* falling-edge alignment, over every edge outside reset
* let has no min or max of two values, so both are formed with abs
let points = length(time)
let t      = time[1,points-1]
let phase  = (t - t_fall1) - period * floor((t - t_fall1) / period)
let live   = v(rst_n)[1,points-1] gt half
let edges  = 0
let align_low  = 1
let align_high = 0
foreach name ready wlon clamp s1 s2 s3 s4 st
  let level  = v($name) gt half
  let change = abs(level[1,points-1] - level[0,points-2]) * live
  let edges  = edges + mean(change) * length(change)
  let lowest  = vecmin(phase + (1 - change))
  let highest = vecmax(phase * change)
  let align_low  = (align_low + lowest - abs(align_low - lowest)) / 2
  let align_high = (align_high + highest + abs(align_high - highest)) / 2
end

* overlap and Schmitt mode at full resolution
let full13  = (v(s1) gt half) and (v(s3) gt half)
let on13    = (v(s1) gt low) or (v(s3) gt low)
let on24    = (v(s2) gt low) or (v(s4) gt low)
let overlap = vecmax(on13 and on24)
let unheld  = vecmax((v(st) lt half) and (full13 eq 0) and (v(rst_n) gt half))

* ----------------------------------------------------------------------------
* Cycle by cycle against the reference order
* ----------------------------------------------------------------------------
* Samples fall on the rising edges, midway between two output steps. State
* numbers: 0 reset, 1 active, 2 gate, 3 isolate, 4 Schmitt, 5 cut, 6 retain,
* 7 release, 8 restore, 9 settle, 10 normal.

set base = $curplot
linearize vdd ret rst_n ready wlon clamp s1 s2 s3 s4 st
let hold     = 8
let half     = vecmax(vdd) / 2
let retbit   = ret gt half
let rstbit   = rst_n gt half
let readybit = ready gt half
let wlonbit  = wlon gt half
let clampbit = clamp gt half
let s1bit    = s1 gt half
let s2bit    = s2 gt half
let s3bit    = s3 gt half
let s4bit    = s4 gt half
let stbit    = st gt half
let code     = 128*readybit + 64*wlonbit + 32*clampbit + 16*s1bit + 8*s2bit + 4*s3bit + 2*s4bit + stbit
compose expected values 33 212 84 52 53 33 43 33 53 53 20

let samples   = length(code)
let state     = 0
let sync      = 0
let count     = 0
let sampled   = 0
let mismatches = 0
let k = 1
while k < samples
  if rstbit[k] eq 0
    let state   = 0
    let sync    = 0
    let count   = 0
    let sampled = 0
  else
    let now = state
    if now eq 0
      if sync ge 2
        let state = 7
      end
    end
    if now eq 1
      if sampled eq 1
        let state = 2
      end
    end
    if now eq 2
      let state = 3
    end
    if now eq 3
      let state = 4
      let count = 0
    end
    if now eq 4
      if count eq hold
        let state = 5
      else
        let count = count + 1
      end
    end
    if now eq 5
      let state = 6
    end
    if now eq 6
      if sampled eq 0
        let state = 7
      end
    end
    if now eq 7
      let state = 8
    end
    if now eq 8
      let state = 9
    end
    if now eq 9
      let state = 10
    end
    if now eq 10
      let state = 1
    end
    let sync    = sync + 1
    let sampled = retbit[k]
  end

  let seen = code[k]
  let want = expected[state]
  let at   = k * 10
  if seen ne code[k-1]
    let b0 = readybit[k]
    let b1 = wlonbit[k]
    let b2 = clampbit[k]
    let b3 = s1bit[k]
    let b4 = s2bit[k]
    let b5 = s3bit[k]
    let b6 = s4bit[k]
    let b7 = stbit[k]
    echo "seq $&at ns  ready $&b0 wlon $&b1 clamp $&b2 s1 $&b3 s2 $&b4 s3 $&b5 s4 $&b6 st $&b7"
  end
  if seen ne want
    let mismatches = mismatches + 1
    echo "seq $&at ns  code $&seen where the reference order gives $&want"
  end
  let k = k + 1
end
set mismatch_count = "$&mismatches"
setplot $base

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

let order_errors = $mismatch_count + overlap + unheld
echo "order_errors = $&order_errors"

if clock_ok
  let align_min = align_low / 1n
  let align_max = align_high / 1n
  echo "output_edges = $&edges"
  echo "align_min = $&align_min"
  echo "align_max = $&align_max"
else
  echo "output_edges = failed"
  echo "align_min = failed"
  echo "align_max = failed"
end

if entry_ok
  let gap13 = t_s2_on - t_s1_off
  let gap24 = t_s4_on - t_s3_off
  let bbm_entry    = (gap13 + gap24 - abs(gap13 - gap24)) / 2 / 1n
  let entry_cycles = ceil((t_s2_on - t_sample_up) / period)
  let hold_cycles  = floor((t_s1_off - t_st_on) / period + 0.5)
  echo "bbm_entry = $&bbm_entry"
  echo "entry_cycles = $&entry_cycles"
  echo "hold_cycles = $&hold_cycles"
else
  echo "bbm_entry = failed"
  echo "entry_cycles = failed"
  echo "hold_cycles = failed"
end

if wake_ok
  let gap13 = t_s1_on - t_s2_off
  let gap24 = t_s3_on - t_s4_off
  let bbm_wake    = (gap13 + gap24 - abs(gap13 - gap24)) / 2 / 1n
  let wake_cycles = ceil((t_ready_on - t_sample_down) / period)
  echo "bbm_wake = $&bbm_wake"
  echo "wake_cycles = $&wake_cycles"
else
  echo "bbm_wake = failed"
  echo "wake_cycles = failed"
end

if reset_ok
  let last_off    = (t_s2_reset + t_s4_reset + abs(t_s2_reset - t_s4_reset)) / 2
  let reset_delay = (last_off - t_reset) / 1n
  echo "reset_delay = $&reset_delay"
else
  echo "reset_delay = failed"
end
.endc

.end
