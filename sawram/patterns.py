# ============================================================================
# patterns.py  whole-macro benches: stimulus, expected reads, decks
# ============================================================================
import argparse
import json
import random
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORDS = 16
BITS = 16
PERIOD = 10.0        # ns, the 100 MHz bench clock
FIRST_EDGE = 10.0    # ns, first rising edge of CLK
SETUP_AFTER = 1.0    # ns, inputs change this long after a rising edge
EDGE = 0.1           # ns, source edges
STROBE = 9.0         # ns after the read's edge, just ahead of the next edge
SENSE_FROM = 1.0     # ns after the read's edge, sense window of every corner
SENSE_TO = 2.8
SENSE_GRID = 0.1     # ns between forced time points in that window
EDGE_POINTS = (0.025, 0.05, 0.075)  # ns into each rising clock edge, forced time points
READY_CYCLE = 12     # first cycle after the reset release and the wake sequence
CHECKERBOARD = 0x5555
BOUNCE_PERIOD = 20.0 # ns, the 50 MHz antiphase bounce on VDDL and VSSH


def edge(cycle):
    """Time in ns of the rising edge that starts a cycle."""
    return FIRST_EDGE + cycle * PERIOD


@dataclass
class Program:
    """Cycle-by-cycle operations of one bench. An operation is None, ('w', address, data) or ('r', address)."""

    operations: list = field(default_factory=list)
    ret: list = field(default_factory=list)    # (cycle, level): ret takes the level for that edge

    def idle(self, count=1):
        self.operations += [None] * count

    def write(self, address, data):
        self.operations.append(("w", address, data & 0xFFFF))

    def read(self, address):
        self.operations.append(("r", address))

    @property
    def cycles(self):
        return len(self.operations)

    def reads(self):
        """[(cycle, address, expected word)] from the writes before each read."""
        memory, found = {}, []
        for cycle, operation in enumerate(self.operations):
            if operation and operation[0] == "w":
                memory[operation[1]] = operation[2]
            elif operation and operation[0] == "r":
                if operation[1] not in memory:
                    raise ValueError(f"cycle {cycle} reads word {operation[1]}, which was never written")
                found.append((cycle, operation[1], memory[operation[1]]))
        return found


def checkerboard(word):
    return CHECKERBOARD if word % 2 == 0 else CHECKERBOARD ^ 0xFFFF


def walking_one(word):
    return 1 << (word % BITS)


def random_rw_program(seed, operations=72):
    """Every word written with random data, then a seeded random run of reads (about half), writes and idle cycles
    at random addresses, for the robustness set of the simulator settings."""
    draw = random.Random(seed)
    program = Program()
    program.idle(READY_CYCLE)
    for word in range(WORDS):
        program.write(word, draw.getrandbits(BITS))
    for _ in range(operations):
        kind = draw.random()
        if kind < 0.55:
            program.read(draw.randrange(WORDS))
        elif kind < 0.9:
            program.write(draw.randrange(WORDS), draw.getrandbits(BITS))
        else:
            program.idle()
    program.idle(1)
    return program


def random_words(seed):
    """A word function over a seeded draw of random data, for the retention and standby stimuli."""
    draw = random.Random(seed)
    words = [draw.getrandbits(BITS) for _ in range(WORDS)]
    return lambda word: words[word]


def rw_program():
    """Checkerboard, its inverse and a walking one. Consecutive writes change every bit, the first read of each
    pass follows a write of opposite data, and consecutive reads return opposite data."""
    program = Program()
    program.idle(READY_CYCLE)
    for pattern in (checkerboard, lambda word: checkerboard(word) ^ 0xFFFF, walking_one):
        for word in range(WORDS):
            program.write(word, pattern(word))
        for word in range(WORDS):
            program.read(word)
    program.idle(1)
    return program


def access_program():
    """One timed read at the end that toggles every output bit."""
    program = Program()
    program.idle(READY_CYCLE)
    program.write(3, 0x5555)
    program.write(12, 0xAAAA)
    program.read(3)
    program.read(12)
    program.idle(1)
    return program


def power_program(pairs=6):
    """Alternating writes and reads of changing data and rows."""
    program = Program()
    program.idle(READY_CYCLE)
    for index in range(pairs):
        program.write(index, checkerboard(index))
        program.read(index)
    program.idle(1)
    return program


@dataclass
class RetentionPlan:
    wait_cycles: int = 8        # the sequencer's counted V_FB wait
    settle_ns: float = 100.0    # the rails settle in this time after PS2 and PS4 close
    hold_ns: float = 1000.0
    # the domain inside the hold, in ns from its start: VDD_OK low, the domain's
    # reset, VDD down and back in ramp_ns, the reset released once VDD has
    # settled, VDD_OK high before the wake request
    ok_low_ns: float = 22.0
    reset_ns: float = 32.0
    fall_ns: float = 40.0
    ramp_ns: float = 100.0
    rise_ns: float = 600.0
    release_ns: float = 802.0
    ok_high_ns: float = 902.0


def retention_program(plan, data=checkerboard):
    """Load all 256 bits, read the word before the last (the checkerboard's complement of the last write), write the
    last word on the edge where ret is taken, hold 1 us under bounce once the rails have settled, wake, read that
    last word first and then every word."""
    program = Program()
    program.idle(READY_CYCLE)
    for word in range(WORDS - 1):
        program.write(word, data(word))
    program.read(WORDS - 2)
    last = program.cycles
    program.write(WORDS - 1, data(WORDS - 1))
    program.ret.append((last, 1))
    # entry: ready, wl_en and clamp, st, the wait, PS1/PS3 off, PS2/PS4 on; one falling edge each
    closed = edge(last) + PERIOD / 2 + (3 + plan.wait_cycles + 1) * PERIOD
    start = closed + plan.settle_ns
    wake = int((start + plan.hold_ns - FIRST_EDGE) // PERIOD) + 1
    program.idle(wake - program.cycles)
    program.ret.append((wake, 0))
    # wake: five falling edges; the first rising edge with ready high takes the first read
    program.idle(5)
    program.read(WORDS - 1)
    for word in range(WORDS):
        program.read(word)
    program.idle(1)
    domain = {"ok_low_ns": start + plan.ok_low_ns, "reset_ns": start + plan.reset_ns, "vdd_fall_ns": start + plan.fall_ns,
              "vdd_off_ns": start + plan.fall_ns + plan.ramp_ns, "vdd_rise_ns": start + plan.rise_ns,
              "vdd_up_ns": start + plan.rise_ns + plan.ramp_ns, "release_ns": start + plan.release_ns,
              "ok_high_ns": start + plan.ok_high_ns, "bounce_period_ns": BOUNCE_PERIOD}
    return program, {"entry_edge_ns": edge(last), "bounce_from_ns": start, "bounce_to_ns": start + plan.hold_ns, "wake_cycle": wake,
                     "first_read_cycle": wake + 5, "hold_ns": plan.hold_ns, "settle_ns": plan.settle_ns} | domain


@dataclass
class StandbyPlan:
    wait_cycles: int = 8                 # the sequencer's counted V_FB wait
    idle_settle_ns: float = 8000.0       # from the clock's stop to the idle window
    retention_settle_ns: float = 10000.0 # from VDD's arrival at 0 V to the retention window
    window_ns: float = 2000.0            # two halves that must agree
    clocked_cycles: int = 10             # windows with the clock running, CE low
    ramp_ns: float = 10000.0             # VDD down and back up
    # the domain around the slow ramps, in ns: VDD_OK falls once RET_ACK is
    # up, then the clock stops, the reset is asserted and VDD falls; after
    # VDD's return the reset is released with the clock running, the clocked
    # retention window follows, then VDD_OK rises
    ok_low_ns: float = 20.0              # from PS2 and PS4 closing
    stop_ns: float = 10.0                # the clock's last edge, after VDD_OK's fall
    reset_ns: float = 10.0               # from the clock's stop
    fall_ns: float = 20.0
    release_ns: float = 200.0            # from VDD's return
    clocked_after_ns: float = 50.0       # from the release to the clocked retention window
    ok_high_ns: float = 20.0             # from that window's end
    request_ns: float = 100.0            # RET falls this long after VDD_OK rises


def cycle_after(time):
    """First cycle whose rising edge comes after time (ns)."""
    return int((time - FIRST_EDGE) // PERIOD) + 1


def standby_program(plan, data=checkerboard):
    """Load all 256 bits, idle with the clock stopped and then running, enter retention, stop the clock and take VDD
    down and back over the slow ramps with the retention window between them, run the clock in retention with VDD
    up, then wake and read every word. Returns the program, the cycles in which the clock runs, and the bench's
    times."""
    program = Program()
    program.idle(READY_CYCLE)
    for word in range(WORDS):
        program.write(word, data(word))
    program.idle(2)
    running = [(0, program.cycles)]

    # idle, first with the clock stopped after its last falling edge, then running
    idle_from = edge(program.cycles) + plan.idle_settle_ns
    idle_to = idle_from + plan.window_ns
    resume = cycle_after(idle_to)
    program.idle(resume + 1 - program.cycles)
    idle_clocked = [edge(program.cycles), edge(program.cycles + plan.clocked_cycles)]
    program.idle(plan.clocked_cycles)
    entry = program.cycles
    program.ret.append((entry, 1))

    # entry: ready, wl_en and clamp, st, the wait, PS1/PS3 off, PS2/PS4 on
    closed = edge(entry) + PERIOD / 2 + (3 + plan.wait_cycles + 1) * PERIOD
    ok_low = closed + plan.ok_low_ns
    stop = cycle_after(ok_low + plan.stop_ns)
    running.append((resume, stop))
    fall = edge(stop) + plan.fall_ns
    off = fall + plan.ramp_ns
    retention_from = off + plan.retention_settle_ns
    retention_to = retention_from + plan.window_ns
    up = retention_to + plan.ramp_ns

    # VDD back: the clock runs from the reset's release and the sequencer comes
    # up in retention; the clocked window, VDD_OK, then the wake request
    release = up + plan.release_ns
    restart = cycle_after(release) - 2
    first = cycle_after(release + plan.clocked_after_ns)
    retention_clocked = [edge(first), edge(first + plan.clocked_cycles)]
    ok_high = retention_clocked[1] + plan.ok_high_ns
    wake = cycle_after(ok_high + plan.request_ns)
    program.idle(wake - program.cycles)
    program.ret.append((wake, 0))
    program.idle(5)
    for word in range(WORDS):
        program.read(word)
    program.idle(1)
    running.append((restart, program.cycles))

    times = {"idle_from_ns": idle_from, "idle_to_ns": idle_to, "entry_edge_ns": edge(entry),
             "ok_low_ns": ok_low, "reset_ns": edge(stop) + plan.reset_ns,
             "vdd_fall_ns": fall, "vdd_off_ns": off, "retention_from_ns": retention_from,
             "retention_to_ns": retention_to, "vdd_rise_ns": retention_to, "vdd_up_ns": up,
             "release_ns": release, "ok_high_ns": ok_high, "wake_cycle": wake, "first_read_cycle": wake + 5,
             "bounce_period_ns": BOUNCE_PERIOD,
             "windows": {"idle": [idle_from, idle_to], "idle_clocked": idle_clocked,
                         "retention": [retention_from, retention_to], "retention_clocked": retention_clocked}}
    return program, running, times


def clock_pwl(running, end):
    """PWL text of the bench clock, which runs only in the given [first, last) cycle ranges."""
    points = ["0 0"]
    for first, last in running:
        for cycle in range(first, last):
            rise = edge(cycle)
            points.append(f"{rise:.6g}n 0 {rise + EDGE:.6g}n {{vdd}} {rise + PERIOD / 2:.6g}n {{vdd}} "
                          f"{rise + PERIOD / 2 + EDGE:.6g}n 0")
    points.append(f"{end:.6g}n 0")
    return "PWL(" + " ".join(points) + ")"


# ---------------------------------------------------------------------------
# deck text
# ---------------------------------------------------------------------------

def pwl(levels, end):
    """A PWL source text from [(time ns, 0 or 1)], with 100 ps edges, in units of {vdd}."""
    points, last = [], None
    for time, level in levels:
        if level == last:
            continue
        if last is None:
            points.append(f"0 {{{level}*vdd}}")
        else:
            points.append(f"{time:.6g}n {{{last}*vdd}} {time + EDGE:.6g}n {{{level}*vdd}}")
        last = level
    points.append(f"{end:.6g}n {{{last}*vdd}}")
    return "PWL(" + " ".join(points) + ")"


def input_levels(program, park=False):
    """{pin: [(time ns, level)]} for CE, WE, A0..A3 and D0..D15, changed shortly after each rising edge. With
    park, every input goes low in a cycle with no operation."""
    pins = {"CE": [], "WE": []} | {f"A{bit}": [] for bit in range(4)} | {f"D{bit}": [] for bit in range(BITS)}
    held = {pin: 0 for pin in pins}
    for cycle, operation in enumerate(program.operations):
        change = 0.0 if cycle == 0 else edge(cycle - 1) + SETUP_AFTER
        wanted = {pin: 0 for pin in pins} if park else {"CE": 0}
        if operation:
            wanted = {"CE": 1, "WE": int(operation[0] == "w")} | {f"A{bit}": operation[1] >> bit & 1 for bit in range(4)}
            if operation[0] == "w":
                wanted |= {f"D{bit}": operation[2] >> bit & 1 for bit in range(BITS)}
        for pin, level in wanted.items():
            held[pin] = level
        for pin in pins:
            pins[pin].append((change, held[pin]))
    return pins


def ret_levels(program):
    levels, level = [(0.0, 0)], 0
    for cycle, value in program.ret:
        levels.append((edge(cycle - 1) + SETUP_AFTER, value))
    return levels


def bounce(plan_window, nominal, sign):
    """PWL text of a 50 mV peak-to-peak, 1 ns-edge, 50 MHz square wave inside the hold window, nominal outside."""
    start, stop = plan_window
    half, rise, period = 0.025, 1.0, BOUNCE_PERIOD
    points = [f"0 {{{nominal}}}", f"{start:.6g}n {{{nominal}}}"]
    time, high = start, True
    while time + period / 2 <= stop + 1e-9:
        level = f"{nominal} {'+' if (sign > 0) == high else '-'} {half}"
        points.append(f"{time + rise:.6g}n {{{level}}}")
        points.append(f"{time + period / 2:.6g}n {{{level}}}")
        time += period / 2
        high = not high
    points.append(f"{time + rise:.6g}n {{{nominal}}}")
    return "PWL(" + " ".join(points) + ")"


def sense_points(program):
    """PWL text with a corner every SENSE_GRID ns through the sense window of every read."""
    points = ["0 0"]
    for cycle, _, _ in program.reads():
        start = edge(cycle) + SENSE_FROM
        for step in range(round((SENSE_TO - SENSE_FROM) / SENSE_GRID) + 1):
            points.append(f"{start + step * SENSE_GRID:.6g}n 0")
    return "PWL(" + " ".join(points) + ")"


def edge_points(cycles):
    """PWL text with a corner at each of EDGE_POINTS into the rising clock edge of every cycle given."""
    points = ["0 0"]
    for cycle in sorted(cycles):
        points += [f"{edge(cycle) + offset:.6g}n 0" for offset in EDGE_POINTS]
    return "PWL(" + " ".join(points) + ")"


HEADER = """\
{title}
* {rule}
* {name}.sp  {description}
* {rule}
* Generated by sawram/patterns.py; edit that script, not this file.

.include bench/rails.inc
.include design/sawram.sp
.include design/seqio.sp
.include bench/macro_ic.inc

* ---------------------------------------------------------------------------
* supplies; the bench's own buffers sit on VDDB
* ---------------------------------------------------------------------------
VDDA   VDDA   0      {{vdd}}
VDD    VDD    0      {vdd_source}
VDDB   VDDB   0      {{vdd}}
VDDLS  VDDLS  0      {vddl}
RDDL   VDDLS  VDDL   100
VSSHS  VSSHS  0      {vssh}
RSSH   VSSHS  VSSH   100

* ---------------------------------------------------------------------------
* clock, reset and mode request
* ---------------------------------------------------------------------------
VCLK   CLKS   0      {clock}
XBCLK  CLK    CLKS   VDDB 0 sg13g2_buf_4
* ivlng sees no level at time zero, so reset is held over the first falling edge
VRST   RSTS   0      {reset}
XBRST  RST_N  RSTS   VDDB 0 sg13g2_buf_1
{vdd_ok}
VRET   RETS   0      {ret}
XBRET  RET    RETS   VDDB 0 sg13g2_buf_1

* ---------------------------------------------------------------------------
* inputs through kit buffers
* ---------------------------------------------------------------------------
{inputs}

* ---------------------------------------------------------------------------
* sequencer and macro
* ---------------------------------------------------------------------------
XSEQ   CLK RST_N RET VDD_OK RET_ACK READY WLON CLAMP S1 S2 S3 S4 ST VDD 0 seqio
XDUT   CLK CE WE {address} {data} {outputs} READY WLON CLAMP S1 S2 S3 S4 ST VDD_OK RET_ACK
+      VDDA VDDAO VDD VDDL VSSH 0 sawram

* ---------------------------------------------------------------------------
* outputs, each into a kit buffer and 10 fF
* ---------------------------------------------------------------------------
{loads}
"""


# The always-on supply and VDD_OK sit at VDDA's level where VDD stays up. Each
# has a source of its own: a 0 V source from VDDA multiplied the Newton
# iterations of the access run by seven (doc/ci-options.rst).
ALWAYS_ON_SUPPLY = "VAO    VDDAO  0      {vdd}"
ALWAYS_ON = ALWAYS_ON_SUPPLY + "\nVOK    VDD_OK 0      {vdd}"


def deck(name, title, description, program, end, vddl="{vddl_nom - dvret}", vssh="{vssh_nom + dvret}", saved=(), analysis="",
         options=None, max_step=0.5, vdd_source="{vdd}", reset="PWL(0 0 25n 0 25.1n {vdd})", vdd_ok=ALWAYS_ON,
         sense_steps=False, edge_steps=False, edge_cycles=None, clock=None, park=False, extra=""):
    inputs = []
    for pin, levels in input_levels(program, park).items():
        inputs.append(f"V{pin:<5} {pin}S {' ' * (5 - len(pin))}0      {pwl(levels, end)}")
        inputs.append(f"XB{pin:<4} {pin} {' ' * (5 - len(pin))}{pin}S   VDDB 0 sg13g2_buf_1")
    loads = []
    for bit in range(BITS):
        loads.append(f"XBQ{bit:<3} QO{bit} Q{bit} VDDB 0 sg13g2_buf_1")
        loads.append(f"XCQ{bit:<3} QO{bit} 0 cparasitic c=10f")
    text = HEADER.format(
        title=title, rule="=" * 76, name=name, description=description, vddl=vddl, vssh=vssh,
        vdd_source=vdd_source, reset=reset, vdd_ok=vdd_ok,
        clock=clock or f"PULSE(0 {{vdd}} {FIRST_EDGE}n {EDGE}n {EDGE}n {PERIOD / 2 - EDGE}n {PERIOD}n)",
        ret=pwl(ret_levels(program), end),
        inputs="\n".join(inputs), address=" ".join(f"A{bit}" for bit in range(4)), data=" ".join(f"D{bit}" for bit in range(BITS)),
        outputs=" ".join(f"Q{bit}" for bit in range(BITS)), loads="\n".join(loads))
    waves = ["v(clk)", *(f"v(qo{bit})" for bit in range(BITS)), *saved]
    if sense_steps:
        text += f"""
* ---------------------------------------------------------------------------
* time points through every sense event
* ---------------------------------------------------------------------------
* The sense amplifier and its output latch regenerate within tens of ps, and
* under the options below ngspice stepped 90 to 130 ps across that, where the
* Newton iteration, with no voltage limiting in the PSP models, ran to kV and
* then NaN (doc/ci-options.rst, section 9). The corners of this source are
* breakpoints, which hold the steps in the window to about 50 ps.
VSNS   SNS    0      {sense_points(program)}
"""
    if edge_steps:
        text += f"""
* ---------------------------------------------------------------------------
* time points through every rising clock edge
* ---------------------------------------------------------------------------
* A step across the 0.1 ns clock edge ran the Newton iteration away through
* the whole array in reads after wake, and at one edge it never came back
* (doc/ci-options.rst, section 12). These corners split each edge in four.
VEDG   EDG    0      {edge_points(range(program.cycles) if edge_cycles is None else edge_cycles)}
"""
    text += extra
    lines = ""
    if options:
        lines = ("\n* The sequencer's bridges make ngspice cut trtol to 1, which doubles the time\n"
                 "* steps; these options were run both ways (doc/ci-options.rst).\n"
                 f".option {options}\n")
    text += f"""{lines}
* The whole macro's operating point takes minutes of gmin stepping, while the
* cells start from .ic anyway, so the run starts from initial conditions.
.tran 0.1n {end:.6g}n 0 {max_step:g}n uic
.control
set wr_singlescale
set wr_vecnames
save {' '.join(waves)}
run
rusage all > rusage.txt
{analysis}wrdata waves.txt {' '.join(waves)}
.endc
.end
"""
    return text


def expectation(program, **extra):
    return {"period_ns": PERIOD, "first_edge_ns": FIRST_EDGE, "strobe_ns": STROBE,
            "reads": [{"cycle": cycle, "edge_ns": edge(cycle), "address": address, "word": word}
                      for cycle, address, word in program.reads()]} | extra


def domain_sources(times, end):
    """VDD, the domain's reset and VDD_OK of a bench that takes VDD down and back, as deck() takes them."""
    vdd = (f"PWL(0 {{vdd}} {times['vdd_fall_ns']:.6g}n {{vdd}} {times['vdd_off_ns']:.6g}n 0 "
           f"{times['vdd_rise_ns']:.6g}n 0 {times['vdd_up_ns']:.6g}n {{vdd}})")
    reset = pwl([(0.0, 0), (25.0, 1), (times["reset_ns"], 0), (times["release_ns"], 1)], end)
    ok = pwl([(0.0, 1), (times["ok_low_ns"], 0), (times["ok_high_ns"], 1)], end)
    return {"vdd_source": vdd, "reset": reset, "vdd_ok": f"{ALWAYS_ON_SUPPLY}\nVOK    VDD_OK 0      {ok}"}


# The long decks' settings (rw, retention, power, standby): ngspice's usual trtol in place of the 1 that the
# XSPICE devices force, and a 2 ns step limit, with forced time points through every sense event and every
# rising clock edge. They were chosen on the robustness set below (doc/ci-options.rst, sections 10 and 12).
# access keeps ngspice's defaults, because trtol 7 moved it by 2 to 3 %.
LONG_RUN = {"options": "xtrtol=7", "max_step": 2, "sense_steps": True, "edge_steps": True}
# standby's quiet spans take long steps; its writes, reads and mode changes sit on a 2 ns breakpoint grid
STANDBY_STEP = 50

RETENTION_SAVED = ("v(ret)", "v(s1)", "v(s2)", "v(xdut.s1i)", "v(xdut.s2i)", "v(ready)", "v(vddl)", "v(vssh)",
                   "v(xdut.vfb)", "v(xdut.vddv)", "v(xdut.vssv)", "v(vdd)", "v(vdd_ok)", "v(ret_ack)", "v(rst_n)",
                   *(f"v(xdut.wl{row})" for row in range(WORDS)))


# the macro's own sense enable and every bitline, for the split when SAE rises
SPLIT_SAVED = ("v(xdut.sae)", *(f"v(xdut.bl{bit})" for bit in range(BITS)), *(f"v(xdut.blb{bit})" for bit in range(BITS)))


def rw_bench(program, name, title, description, settings):
    text = deck(name, title, description, program, edge(program.cycles), saved=SPLIT_SAVED, **settings)
    return program, text, expectation(program, split_columns=BITS)


def retention_bench(data, name, title, description, settings):
    program, window = retention_program(RetentionPlan(), data)
    span = (window["bounce_from_ns"], window["bounce_to_ns"])
    sources = domain_sources(window, edge(program.cycles))
    text = deck(name, title, description, program, edge(program.cycles),
                vddl=bounce(span, "vddl_nom - dvret", +1), vssh=bounce(span, "vssh_nom + dvret", -1),
                saved=RETENTION_SAVED, **sources, **settings)
    return program, text, expectation(program, **window)


def standby_bench(data, name, title, description, settings):
    """Standby: no bounce, the clock stopped in both windows and the slow ramps between them. Quiet spans take
    long steps, so a grid of 2 ns breakpoints holds the step wherever the macro writes, reads or changes mode; the
    start-up cycles and the clocked windows move only the clock path."""
    program, running, times = standby_program(StandbyPlan(), data)
    end = edge(program.cycles)
    clocked = [(cycle_after(start - PERIOD / 2), cycle_after(stop - PERIOD / 2))
               for window, (start, stop) in times["windows"].items() if window.endswith("_clocked")]
    gridded = [cycle for first, last in running for cycle in range(max(first, READY_CYCLE - 1), last)
               if not any(start <= cycle < stop for start, stop in clocked)]
    grid = " ".join(f"{edge(cycle) + step:.6g}n 0" for cycle in gridded for step in range(0, round(PERIOD), 2))
    extra = f"\n* a breakpoint every 2 ns while the clock runs\nVGRID  GRID   0      PWL(0 0 {grid} {end:.6g}n 0)\n"
    text = deck(name, title, description, program, end,
                saved=(*(vector for vector in RETENTION_SAVED if vector not in ("v(s1)", "v(s2)")),
                       "i(vdd)", "i(vdda)", "i(vao)", "i(vddls)", "i(vsshs)", "v(vdda)", "v(vddao)", "v(vddls)", "v(vsshs)"),
                **domain_sources(times, end), clock=clock_pwl(running, end), park=True, extra=extra, edge_cycles=gridded,
                **settings | {"max_step": STANDBY_STEP})
    return program, text, expectation(program, **times)


def sign_off_benches():
    """The whole-macro benches of the sign-off run."""
    benches = {}
    benches["rw"] = rw_bench(rw_program(), "rw", "SAWRAM write and read-back of three patterns",
                             "checkerboard, inverse and walking one", LONG_RUN)

    program = access_program()
    benches["access"] = (program, deck("access", "SAWRAM read access, clock edge to latched data", "one timed read that toggles every bit",
                                       program, edge(program.cycles)), expectation(program, timed_cycle=program.reads()[-1][0]))

    program = power_program()
    first, last = edge(READY_CYCLE + 2), edge(program.cycles - 1)
    analysis = (f"let power = -(v(vdd) * i(vdd) + v(vdda) * i(vdda) + v(vddao) * i(vao) + v(vddls) * i(vddls) + v(vsshs) * i(vsshs))\n"
                f"meas tran power_w avg power from={first:.6g}n to={last:.6g}n\n"
                "let avg_power_mw = power_w * 1000\nprint avg_power_mw\n")
    benches["power"] = (program, deck("power", "SAWRAM average power, alternating read and write at 100 MHz", "alternating read and write",
                                      program, edge(program.cycles), saved=("i(vdd)", "i(vdda)", "i(vao)", "i(vddls)", "i(vsshs)", "v(vdd)", "v(vdda)", "v(vddao)", "v(vddls)", "v(vsshs)"),
                                      analysis=analysis, **LONG_RUN), expectation(program))

    benches["retention"] = retention_bench(checkerboard, "retention", "SAWRAM retention under rail bounce with VDD off, wake and read-back",
                                           "256 bits through retention with VDD off, wake and read", LONG_RUN)
    benches["standby"] = standby_bench(checkerboard, "standby", "SAWRAM standby power in idle and in retention with VDD off, slow ramps",
                                       "standby windows, slow VDD ramps and read-back", LONG_RUN)
    return benches


# The robustness set: seeded random stimuli of each long deck's kind, run outside CI by `make robust` under the
# long decks' settings and under ngspice's default tolerances (no option line, so trtol 1 with the XSPICE
# devices and reltol 1e-3), with the same step limits and time points.
ROBUST_SEEDS = {"rw_random": 1801, "retention_random": 1802, "standby_random": 1803}
DEFAULT_TOLERANCES = {key: value for key, value in LONG_RUN.items() if key != "options"}


def robust_benches():
    benches = {}
    for suffix, settings, said in (("", LONG_RUN, "the long decks' settings"), ("_default", DEFAULT_TOLERANCES, "ngspice's default tolerances")):
        name = "rw_random" + suffix
        benches[name] = rw_bench(random_rw_program(ROBUST_SEEDS["rw_random"]), name,
                                 f"SAWRAM robustness set: random reads and writes, {said}",
                                 f"seeded random reads, writes and idle cycles, {said}", settings)
        name = "retention_random" + suffix
        benches[name] = retention_bench(random_words(ROBUST_SEEDS["retention_random"]), name,
                                        f"SAWRAM robustness set: random data through retention with VDD off, {said}",
                                        f"seeded random words through retention with VDD off, wake and read, {said}", settings)
        name = "standby_random" + suffix
        benches[name] = standby_bench(random_words(ROBUST_SEEDS["standby_random"]), name,
                                      f"SAWRAM robustness set: random data through standby and the slow ramps, {said}",
                                      f"seeded random words through the standby windows, slow ramps and read-back, {said}", settings)
    return benches


def write_all(folder, benches):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, (program, text, expected) in benches.items():
        (folder / f"{name}.sp").write_text(text)
        (folder / f"{name}.json").write_text(json.dumps(expected, indent=1) + "\n")
    return benches


def main():
    parser = argparse.ArgumentParser(description="write the whole-macro benches and their expected reads")
    parser.add_argument("--out", default=str(ROOT / "bench"))
    parser.add_argument("--robust", default=str(ROOT / "bench" / "robust"), help="folder of the robustness set")
    args = parser.parse_args()
    for folder, benches in ((args.out, sign_off_benches()), (args.robust, robust_benches())):
        for name, (program, _, _) in write_all(folder, benches).items():
            print(f"{name}: {program.cycles} cycles, {len(program.reads())} reads")


if __name__ == "__main__":
    main()
