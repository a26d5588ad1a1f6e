seq_leak  mode sequencer as kit cells, clock running and stopped

* ============================================================================
* seq_leak.sp  sequencer power in ACTIVE, clocked and stopped
* ============================================================================
* The input drivers and output loads sit on their own supply VDRV, so that
* VSEQ carries the sequencer's own power alone. The clock's input pin charge
* comes from VDRV and is not counted.

.include ../../design/seqgates.sp

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

VSEQ   vddseq  0  {vdd}
VDRV   vdrv    0  {vdd}

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* 100 MHz, rising at 5 ns + k 10 ns, 70 pulses, then low from 700 ns on.
* The model bench needs the stopped window alone and sets 16 pulses, which
* reach ACTIVE and stop the clock at 160 ns; the running figure is then
* not printed, because its window sees no clock.
.param clock_pulses = 70
.csparam clock_pulses = clock_pulses
VCLK   clk_src  0  PULSE(0 {vdd} 5n 100p 100p 4.9n 10n {clock_pulses})
XBCLK  clk      clk_src  vdrv  0  sg13g2_buf_4

* reset released at 22 ns; ret low, vdd_ok high and ret_ack low throughout,
* so the sequencer walks through the wake steps to ACTIVE and stays there
VRST   rst_src  0  PWL(0 0  22n 0  22.1n {vdd})
XBRST  rst_n    rst_src  vdrv  0  sg13g2_buf_1
XBRET  ret      0        vdrv  0  sg13g2_buf_1
XBOK   vdd_ok   vdrv     vdrv  0  sg13g2_buf_1
XBACK  ret_ack  0        vdrv  0  sg13g2_buf_1

* ----------------------------------------------------------------------------
* Sequencer and its next stage, the buffers of the co-simulated wrapper
* ----------------------------------------------------------------------------

XSEQ   clk rst_n ret vdd_ok ret_ack ready wlon clamp s1 s2 s3 s4 st vddseq 0  seqgates

XLREADY  ready_l  ready  vdrv  0  sg13g2_buf_1
XLWLON   wlon_l   wlon   vdrv  0  sg13g2_buf_1
XLCLAMP  clamp_l  clamp  vdrv  0  sg13g2_buf_1
XLS1     s1_l     s1     vdrv  0  sg13g2_buf_1
XLS2     s2_l     s2     vdrv  0  sg13g2_buf_1
XLS3     s3_l     s3     vdrv  0  sg13g2_buf_1
XLS4     s4_l     s4     vdrv  0  sg13g2_buf_1
XLST     st_l     st     vdrv  0  sg13g2_buf_1

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
save vddseq i(vseq) clk rst_n ready wlon clamp s1 s2 s3 s4 st
* The stopped window starts 2.2 us after the last falling edge, because
* leakage settles slowly once the clock stops: at slow_cold, 85 C it still
* fell 2 % between 0.2 us and 4 us after the stop. Steps of up to 100 ns
* are taken there; the running stretch is held far shorter by its edges.
* The run goes 1 ns past the window, because a measure at a computed end
* time can land a rounding error beyond the last time point and fail.
let stop_at    = clock_pulses * 10n
let stop_start = stop_at + 2200n
let stop_half  = stop_start + 1000n
let stop_end   = stop_start + 2000n
let run_end    = stop_end + 1n
tran 100p $&run_end 0 100n

* windows: 20 clock periods a half from 299 ns, 1 ns before a falling edge,
* and 1 us a half once stopped
let q_run1  = 0
let q_run2  = 0
let q_stop1 = 0
let q_stop2 = 0
meas tran q_run1  integ i(vseq) from=299n  to=499n
meas tran q_run2  integ i(vseq) from=499n  to=699n
meas tran q_stop1 integ i(vseq) from=$&stop_start to=$&stop_half
meas tran q_stop2 integ i(vseq) from=$&stop_half  to=$&stop_end

let supply     = mean(v(vddseq))
let run_first  = -1e6 * supply * q_run1 / 200n
let run_second = -1e6 * supply * q_run2 / 200n
let stop_first  = -1e9 * supply * q_stop1 / 1000n
let stop_second = -1e9 * supply * q_stop2 / 1000n
echo "seq_leak: running halves $&run_first and $&run_second uW"
echo "seq_leak: stopped halves $&stop_first and $&stop_second nW"

* ACTIVE drives ready wlon clamp s1 s2 s3 s4 st as 1 1 0 1 0 1 0 0, and is
* the only step with ready high; the clock must be low once stopped
let high = 0.9 * supply
let low  = 0.1 * supply
let active = 1
foreach at 499n 699n $&stop_half $&stop_end
  meas tran ready_v find v(ready) at=$at
  meas tran wlon_v  find v(wlon)  at=$at
  meas tran clamp_v find v(clamp) at=$at
  meas tran s1_v    find v(s1)    at=$at
  meas tran s2_v    find v(s2)    at=$at
  meas tran s3_v    find v(s3)    at=$at
  meas tran s4_v    find v(s4)    at=$at
  meas tran st_v    find v(st)    at=$at
  let state_ok = (ready_v gt high) & (wlon_v gt high) & (s1_v gt high) & (s3_v gt high)
  let state_ok = state_ok & (clamp_v lt low) & (s2_v lt low) & (s4_v lt low) & (st_v lt low)
  let active = active & state_ok
end
meas tran clk_end find v(clk) at=$&stop_end
let stopped = clk_end lt low

* both halves of a window must agree within 1 %
let run_spread  = abs(run_first - run_second) / abs(run_first + run_second) * 2
let stop_spread = abs(stop_first - stop_second) / abs(stop_first + stop_second) * 2

if clock_pulses lt 70
  echo seq_leak: running window not simulated with $&clock_pulses clock pulses
else
  if active & stopped & (run_first gt 0) & (run_spread lt 0.01)
    let running_uw = (run_first + run_second) / 2
    print running_uw
  else
    echo seq_leak: not in ACTIVE, or the running halves differ by more than 1 %
    echo running_uw = failed
  end
end
if active & stopped & (stop_first gt 0) & (stop_spread lt 0.01)
  let stopped_nw = (stop_first + stop_second) / 2
  print stopped_nw
else
  echo seq_leak: not in ACTIVE, or the stopped halves differ by more than 1 %
  echo stopped_nw = failed
end
rusage all
.endc

.end
