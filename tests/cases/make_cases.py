#!/usr/bin/env python3
# ============================================================================
# make_cases.py  writes the waveform cases of the readback tests
# ============================================================================
# Every case has one rising clock edge crossing half supply at 10.05 ns and a
# falling one at 15.05 ns. Outputs ramp over 0.2 ns, so each crosses half
# supply at the middle of its ramp.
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


if __name__ == "__main__":
    rising = [12.0 + 0.1 * bit for bit in range(16)]
    case("readback_ascending", 0xFF00, 0x00FF, rising, "bit 15 last, at 13.5 ns")
    case("readback_descending", 0xFF00, 0x00FF, rising[::-1], "bit 0 last, at 13.5 ns")
    case("readback_stuck", 0xFF00, 0x00FF, rising[:3] + [None] + rising[4:], "bit 3 never toggles")
    case("readback_slow", 0xFF00, 0x00FF, [12.0 + 0.2 * bit for bit in range(16)], "bit 15 last, at 15.0 ns")
