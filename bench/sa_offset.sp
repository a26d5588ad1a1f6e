SAWRAM sense amplifier input offset, bisection on one SAE pulse
* ============================================================================
* sa_offset.sp  input offset of one sense amplifier
* ============================================================================
* The inputs are sources at VDD plus or minus half the split, each through
* 5 kohm with 16 fF, which stands for a floating precharged bitline so that
* kickback acts as on the column.

.param split = 0

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
VSUPPLY  VDD     0  {vdd}

* ----------------------------------------------------------------------------
* Amplifier on source-driven bitlines
* ----------------------------------------------------------------------------
VINP     INPSRC  0  {vdd + split/2}
VINN     INNSRC  0  {vdd - split/2}
RINP     INPSRC  INP  5k
RINN     INNSRC  INN  5k
XCINP    INP  0  cparasitic c=16f
XCINN    INN  0  cparasitic c=16f

VSAE     SAEIN   0  pulse(0 {vdd} 0.5n 100p 100p 1.5n 3n)
XBUFSAE  SAE  SAEIN  VDD 0 sg13g2_buf_1

XSA      INP INN SAE Q VDD 0  senseamp
XQLOAD   QNEXT Q VDD 0        sg13g2_buf_1
XCQ      Q    0  cparasitic c=10f

.control
save v(q) v(vdd)
let failures = 0

* Q is read after SAE has fallen, because at slow corners it is still
* rising 1 ns after SAE rose for inputs within a few mV of the offset.
* Each decision is kept in a shell variable, since reset drops the plot.
* A 50 ps step moved single samples by up to 0.9 mV against 10 ps at
* slow_cold, so the step of the column testbench is kept.
set low = -0.06
set high = 0.06
repeat 10
  let middle = ($low + $high) / 2
  set middlev = "$&middle"
  alterparam split = $middlev
  reset
  tran 10p 2.4n
  let last = length(v(q)) - 1
  if v(q)[last] gt v(vdd)[last] / 2
    set high = $middlev
  else
    set low = $middlev
  end
  destroy
end
let offset = ($low + $high) / 2
set offsetv = "$&offset"

* the decision must flip 1 mV either side of the result
let probe = offset - 0.001
set probev = "$&probe"
alterparam split = $probev
reset
tran 10p 2.4n
let last = length(v(q)) - 1
if v(q)[last] gt v(vdd)[last] / 2
  echo sa_offset: Q high 1 mV below the offset
  let failures = failures + 1
end
set failuresv = "$&failures"
destroy

let probe = $offsetv + 0.001
set probev = "$&probe"
alterparam split = $probev
reset
tran 10p 2.4n
let last = length(v(q)) - 1
let failures = $failuresv
if v(q)[last] lt v(vdd)[last] / 2
  echo sa_offset: Q low 1 mV above the offset
  let failures = failures + 1
end

if failures gt 0
  echo offset_mv = failed
else
  let offset_mv = 1000 * $offsetv
  print offset_mv
end
.endc

.end
