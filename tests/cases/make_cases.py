#!/usr/bin/env python3
# ============================================================================
# make_cases.py  writes the generated cases of the readback and model tests
# ============================================================================
# Every case has one rising clock edge crossing half supply at 10.05 ns and a
# falling one at 15.05 ns. Outputs ramp over 0.2 ns, so each crosses half
# supply at the middle of its ramp.
import json
from pathlib import Path

HERE = Path(__file__).resolve().parent
VDD = 1.2


def level(points, time):
    """Piecewise-linear value of [(time, value)] at time."""
    if time <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def case(name, old, new, middles, note):
    """old and new words; middles[bit] is the ns at which that output crosses, or None if it stays."""
    clock = [(0, 0), (10.0, 0), (10.1, VDD), (15.0, VDD), (15.1, 0), (30, 0)]
    outputs = []
    for bit in range(16):
        before, after = (old >> bit & 1) * VDD, (new >> bit & 1) * VDD
        if middles[bit] is None:
            outputs.append([(0, before), (30, before)])
        else:
            outputs.append([(0, before), (middles[bit] - 0.1, before), (middles[bit] + 0.1, after), (30, after)])
    times = sorted({0.0, 30.0, *(t for points in [clock, *outputs] for t, _ in points)} | {k * 0.5 for k in range(61)})
    lines = [f"* {note}", "time v(clk) " + " ".join(f"v(qo{bit})" for bit in range(16))]
    for time in times:
        values = [level(clock, time)] + [level(points, time) for points in outputs]
        lines.append(f"{time * 1e-9:.9e} " + " ".join(f"{value:.6f}" for value in values))
    text = "\n".join(lines[1:]) + "\n"
    (HERE / f"{name}.txt").write_text(text)


def retention_case():
    """Entry edge at 20 ns, a start-up glitch on S1, PS1 open at 60 ns with V_FB 20 mV short of VDDL, PS2 closed
    from 70 ns to 305 ns, the hold window from 170 ns, ret taken low at 300 ns and the first read at 350 ns."""
    clock = [(0, 0)]
    for cycle in range(38):
        rise = 10.0 + 10.0 * cycle
        clock += [(rise, 0), (rise + 0.1, VDD), (rise + 5.0, VDD), (rise + 5.1, 0)]
    waves = {
        "v(clk)": clock + [(400, 0)],
        "v(xdut.s1i)": [(0, 0), (0.01, VDD), (0.03, 0), (5.0, 0), (5.1, VDD), (60.0, VDD), (60.1, 0), (400, 0)],
        "v(xdut.s2i)": [(0, 0), (70.0, 0), (70.1, VDD), (305.0, VDD), (305.1, 0), (400, 0)],
        "v(vddl)": [(0, 0.64), (400, 0.64)],
        "v(vssh)": [(0, 0.35), (400, 0.35)],
        "v(xdut.vfb)": [(0, 0), (30.0, 0), (50.0, 0.62), (400, 0.62)],
        "v(xdut.vddv)": [(0, VDD), (70.0, VDD), (80.0, 0.645), (400, 0.645)],
        "v(xdut.vssv)": [(0, 0), (70.0, 0), (80.0, 0.353), (400, 0.353)],
    }
    for bit in range(16):
        before, after = (0xFF00 >> bit & 1) * VDD, (0x00FF >> bit & 1) * VDD
        middle = 352.0 + 0.1 * bit
        waves[f"v(qo{bit})"] = [(0, before), (middle - 0.1, before), (middle + 0.1, after), (400, after)]
    times = sorted({time for points in waves.values() for time, _ in points} | {k * 1.0 for k in range(401)})
    lines = ["time " + " ".join(waves)]
    for time in times:
        lines.append(f"{time * 1e-9:.9e} " + " ".join(f"{level(points, time):.6f}" for points in waves.values()))
    (HERE / "readback_retention.txt").write_text("\n".join(lines) + "\n")


def step(points, time, value, ramp=0.4):
    """points with a ramp from its last value to value starting at time; a logic step crosses half supply at its
    middle."""
    points += [(time, points[-1][1]), (time + ramp, value)]
    return points


def plots_retention_case():
    """The retention bench of the plot tests, with VDD off in the hold, in time order (ns, half supply):
    RET 21.2 up, READY 35.2 down, S1 145.2 and its island copy 145.7 down, S2 155.2 and 155.7 up, RET_ACK 160.2
    up; VDD_OK 240.2 down, RST_N 250.2 down and the sequencer's S2 250.7 down, VDD 270 down and 350 up, RST_N
    380.2 up, S2 405.2 up three falling edges later, VDD_OK 420.2 up; RET 491.2 down, wake edge 500.05, S2 505.2
    and 505.7 down, RET_ACK 506.2 down, S1 515.2 and 515.7 up, READY 545.2 up, Q0 550.5 down and Q15 last at
    552.0, so t_wake is 51.95 ns. In the hold VDDL is 0.65 V, VSSH 0.35, V_FB 0.63, VDDV 0.655 and VSSV 0.345."""
    clock = [(0, 0)]
    for cycle in range(58):
        rise = 10.0 + 10.0 * cycle
        clock += [(rise, 0), (rise + 0.1, VDD), (rise + 5.0, VDD), (rise + 5.1, 0)]
    waves = {"v(clk)": clock + [(590, 0)]}
    for bit in range(16):
        before, after = (0x5555 >> bit & 1) * VDD, (0xAAAA >> bit & 1) * VDD
        waves[f"v(qo{bit})"] = step([(0, before)], 550.4 + 0.1 * bit, after, ramp=0.2)
    waves |= {
        "v(ret)":       step(step([(0, 0)], 21.0, VDD), 491.0, 0),
        "v(s1)":        step(step([(0, VDD)], 145.0, 0), 515.0, VDD),
        "v(s2)":        step(step(step(step([(0, 0)], 155.0, VDD), 250.5, 0), 405.0, VDD), 505.0, 0),
        "v(xdut.s1i)":  step(step([(0, VDD)], 145.5, 0), 515.5, VDD),
        "v(xdut.s2i)":  step(step([(0, 0)], 155.5, VDD), 505.5, 0),
        "v(ready)":     step(step([(0, VDD)], 35.0, 0), 545.0, VDD),
        "v(vddl)":      [(0, 0.65)],
        "v(vssh)":      [(0, 0.35)],
        "v(xdut.vfb)":  step(step([(0, 0)], 45.0, 0.63, ramp=10), 525.0, 0, ramp=10),
        "v(xdut.vddv)": step(step([(0, VDD)], 145.0, 0.655, ramp=20), 515.0, VDD, ramp=5),
        "v(xdut.vssv)": step(step([(0, 0)], 155.0, 0.345, ramp=15), 505.0, 0, ramp=5),
        "v(vdd)":       step(step([(0, VDD)], 260.0, 0, ramp=20), 340.0, VDD, ramp=20),
        "v(vdd_ok)":    step(step([(0, VDD)], 240.0, 0), 420.0, VDD),
        "v(ret_ack)":   step(step([(0, 0)], 160.0, VDD), 506.0, 0),
        "v(rst_n)":     step(step(step([(0, 0)], 5.0, VDD), 250.0, 0), 380.0, VDD),
    }
    times = sorted({0.0, 590.0} | {time for points in waves.values() for time, _ in points})
    lines = ["time " + " ".join(waves)]
    for time in times:
        lines.append(f"{time * 1e-9:.9e} " + " ".join(f"{level(points, time):.6f}" for points in waves.values()))
    (HERE / "plots_retention_waves.txt").write_text("\n".join(lines) + "\n")

    expected = {"period_ns": 10.0, "first_edge_ns": 10.0, "strobe_ns": 9.0,
                "reads": [{"cycle": 1, "edge_ns": 20.0, "address": 14, "word": 0x5555},
                          {"cycle": 54, "edge_ns": 550.0, "address": 15, "word": 0xAAAA}],
                "entry_edge_ns": 30.0, "bounce_from_ns": 195.0, "bounce_to_ns": 495.0, "wake_cycle": 49,
                "first_read_cycle": 54, "hold_ns": 300.0, "settle_ns": 40.0, "ok_low_ns": 240.0, "reset_ns": 250.0,
                "vdd_fall_ns": 260.0, "vdd_off_ns": 280.0, "vdd_rise_ns": 340.0, "vdd_up_ns": 360.0,
                "release_ns": 380.0, "ok_high_ns": 420.0, "bounce_period_ns": 20.0}
    (HERE / "plots_retention.json").write_text(json.dumps(expected, indent=1) + "\n")
    (HERE / "plots_retention_post.log").write_text("errors = 0\nhold_ns = 300\nfirst_read_untoggled = 0\n"
                                                   "t_wake_ns = 51.95\n")


# block currents of the model bench (A), idle and retention of each probe;
# window 2 of retention reads 1.5 times window 1 on vta alone
MODEL_BLOCKS = {
    "vta":  (8e-12,   2.4e-11), "vba":  (-4e-12, -8e-12),   "vfa":  (0,       1.6e-11),
    "vna":  (8e-13,   1.6e-12), "vtb":  (1.6e-11, 4.8e-11), "vbbt": (-4e-12, -2.4e-11),
    "vfb":  (0,       3.2e-11), "vnb":  (2.4e-12, 3.2e-12), "vpcd": (1e-11,   4e-12),
    "vpcs": (0,      -6e-12),   "vswa": (1e-13,   3e-12),   "vswd": (2e-10,   3e-10),
    "vswl": (-5e-11,  2e-12),   "vswh": (3e-11,  -1e-12),   "vswt": (4e-11,  -5e-12),
    "vswb": (0,       7e-12),   "vctl": (6e-12,   9e-12),   "vctd": (1e-10,   1.1e-10),
    "vctn": (5e-13,   6e-13),   "vknown": (0,     3.5e-10), "bit_a": (8e-13, -4e-13),
    "bit_b": (1.2e-12, 2.4e-12), "bit_all": (2e-12, 2e-12),
}


def domain_off_case():
    """Rails under a 50 mV bounce of 2 ns period with VDD off from 2 to 8 ns and VDD_OK high at 9 ns. VDDV sits 2 mV
    under VDDL, with a 20 mV spike on every bounce edge that must not count. Known answers: VDDV moves +12 and
    -7 mV, so 12 mV; VSSV -15 and +4 mV, so 15 mV; V_FB 3 mV inside the window and 30 mV after it; WL5 peaks at
    80 mV inside, WL12 at 120 mV after VDD is back."""
    names = ["time", "v(xdut.vddv)", "v(vddl)", "v(xdut.vssv)", "v(vssh)", "v(xdut.vfb)"]
    names += [f"v(xdut.wl{row})" for row in range(16)]
    lines = ["    ".join(names)]
    for step in range(21):
        high = step % 4 < 2
        vddl = 0.65 + (0.025 if high else -0.025)
        vssh = 0.35 - (0.025 if high else -0.025)
        vddv = vddl + {13: 0.010, 15: -0.009}.get(step, -0.002) + (0.020 if step % 2 == 0 else 0.0)
        vssv = vssh + {10: -0.015, 14: 0.004}.get(step, 0.0)
        vfb = vddl + {17: 0.003, 19: 0.030}.get(step, 0.0)
        wordlines = [0.0] * 16
        for row, (when, value) in {5: (8, 0.080), 3: (6, 0.045), 12: (17, 0.120)}.items():
            if step == when:
                wordlines[row] = value
        row = [step * 0.5e-9, vddv, vddl, vssv, vssh, vfb] + wordlines
        lines.append(" ".join(f"{value:.9e}" for value in row))
    (HERE / "readback_domain_off.txt").write_text("\n".join(lines) + "\n")


def split_case(name, slopes, wrong=None, sae=True):
    """One read of 0x00FF at the edge of 10.05 ns, with SAE crossing half supply rising at 11.55 ns and falling at
    15.05 ns. From 11.05 ns the bitline that must fall for each column's bit (BLB for a 1, BL for a 0) falls at
    slopes[bit] V/ns, so its split at SAE is 500 * slopes[bit] mV, and eight times that when SAE falls. In column
    wrong the other bitline falls instead."""
    clock = [(0, 0), (10.0, 0), (10.1, VDD), (15.0, VDD), (15.1, 0), (30, 0)]
    enable = [(0, 0), (11.5, 0), (11.6, VDD), (15.0, VDD), (15.1, 0), (30, 0)] if sae else [(0, 0), (30, 0)]
    waves = {"v(clk)": clock, "v(xdut.sae)": enable}
    for bit in range(16):
        falling = [(0, VDD), (11.05, VDD), (15.05, VDD - 4.0 * slopes[bit]), (30, VDD - 4.0 * slopes[bit])]
        low_side = "blb" if (0x00FF >> bit & 1) != (bit == wrong) else "bl"
        waves[f"v(xdut.{low_side}{bit})"] = falling
        waves[f"v(xdut.{'bl' if low_side == 'blb' else 'blb'}{bit})"] = [(0, VDD), (30, VDD)]
    for bit in range(16):
        waves[f"v(qo{bit})"] = [(0, (0x00FF >> bit & 1) * VDD), (30, (0x00FF >> bit & 1) * VDD)]
    times = sorted({time for points in waves.values() for time, _ in points} | {k * 0.05 for k in range(601)})
    lines = ["time " + " ".join(waves)]
    for time in times:
        lines.append(f"{time * 1e-9:.9e} " + " ".join(f"{level(points, time):.6f}" for points in waves.values()))
    (HERE / f"{name}.txt").write_text("\n".join(lines) + "\n")


def model_blocks_case():
    """The block runs' printed windows, with one of ngspice's meas lines."""
    lines = ["known_v = 3.500000e-01", "vddl_v = 6.500000e-01", "vssh_v = 3.500000e-01"]
    for name, (idle, retention) in MODEL_BLOCKS.items():
        lines.append(f"idle1_{name}           =  {idle:.6e} from=  1.000000e-07 to=  3.004800e-07")
        second = retention * (1.5 if name == "vta" else 1)
        for prefix, value in (("idle1", idle), ("idle2", idle), ("ret1", retention), ("ret2", second)):
            lines.append(f"{prefix}_{name} = {value:.6e}")
    (HERE / "model_blocks.log").write_text("\n".join(lines) + "\n")


def standby_case(name, step):
    """Supplies over an idle window from 10 to 20 ns and a retention window from 30 to 40 ns, VDD falling from 22
    to 24 ns. Known answers: idle VDD 120 nW, VDDA 12, VDDAO 1.2, VDDL 0 and VSSH -1.4 nW (it sinks, so it is not
    counted), 133.2 nW in all; retention VDD 0, VDDA a triangle from 2 to 4 nA and back, so 3.6 nW in each half,
    VDDAO 1.2, VDDL 1.3 and VSSH -1.05 nW, 6.1 nW in all, a ratio of 4.5796 % and an island share of 19.672 %.
    With step, VDDA's retention current jumps from 2 to 4 nA at 35 ns instead, and the window is not settled."""
    def vdda_current(time):
        if time < 25:
            return -10e-9
        if step:
            return -2e-9 if time < 35 else -4e-9
        return -(2e-9 + 2e-9 * (1 - abs(time - 35) / 5)) if 30 <= time <= 40 else -2e-9

    names = ["time", "v(vdd)", "i(vdd)", "v(vdda)", "i(vdda)", "v(vddao)", "i(vao)", "v(vddls)", "i(vddls)",
             "v(vsshs)", "i(vsshs)"]
    lines = ["  ".join(names)]
    times = sorted({k * 1.0 for k in range(41)} | ({34.999, 35.001} if step else set()))
    for time in times:
        vdd = level([(0, VDD), (22, VDD), (24, 0), (40, 0)], time)
        idle = time < 25
        row = [time * 1e-9, vdd, -100e-9 if idle else 0.0, VDD, vdda_current(time), VDD, -1e-9,
               0.65, 0.0 if idle else -2e-9, 0.35, 4e-9 if idle else 3e-9]
        lines.append(" ".join(f"{value:.9e}" for value in row))
    (HERE / f"{name}.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    retention_case()
    plots_retention_case()
    domain_off_case()
    model_blocks_case()
    ascending = [0.2 + 0.02 * bit for bit in range(16)]
    split_case("readback_split_ascending", ascending)
    split_case("readback_split_descending", ascending[::-1])
    split_case("readback_split_wrong_side", ascending, wrong=9)
    split_case("readback_split_no_sae", ascending, sae=False)
    standby_case("standby_windows", step=False)
    standby_case("standby_unsettled", step=True)
    rising = [12.0 + 0.1 * bit for bit in range(16)]
    case("readback_ascending", 0xFF00, 0x00FF, rising, "bit 15 last, at 13.5 ns")
    case("readback_descending", 0xFF00, 0x00FF, rising[::-1], "bit 0 last, at 13.5 ns")
    case("readback_stuck", 0xFF00, 0x00FF, rising[:3] + [None] + rising[4:], "bit 3 never toggles")
    case("readback_slow", 0xFF00, 0x00FF, [12.0 + 0.2 * bit for bit in range(16)], "bit 15 last, at 15.0 ns")
