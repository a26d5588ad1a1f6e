# ============================================================================
# standby.py  standby power windows and read-back of the macro
# ============================================================================
import sys

from sawram.readback import ReadbackError, bit_errors, domain_off_figures, post, wake_time

# source voltage and current of each supply into the macro
SUPPLIES = {
    "vdd":   ("v(vdd)",   "i(vdd)"),
    "vdda":  ("v(vdda)",  "i(vdda)"),
    "vddao": ("v(vddao)", "i(vao)"),
    "vddl":  ("v(vddls)", "i(vddls)"),
    "vssh":  ("v(vsshs)", "i(vsshs)"),
}
SETTLED_PCT = 1.0


def delivered(waves, supply, start, stop):
    """Average power in W that a supply delivers over [start, stop] s, by the trapezoid rule on the waveform's own
    time points, with the ends interpolated."""
    voltage, current = SUPPLIES[supply]
    if not waves.time[0] <= start < stop <= waves.time[-1]:
        raise ReadbackError(f"no waveform over {start * 1e9:.6g} to {stop * 1e9:.6g} ns")
    inside = [(time, -v * i) for time, v, i in zip(waves.time, waves.vector(voltage), waves.vector(current))
              if start < time < stop]
    ends = [(time, -waves.at(voltage, time) * waves.at(current, time)) for time in (start, stop)]
    points = [ends[0], *inside, ends[1]]
    energy = sum((later - earlier) * (first + second) / 2
                 for (earlier, first), (later, second) in zip(points, points[1:]))
    return energy / (stop - start)


def window(waves, name, start, stop):
    """Each supply's power over a window in nW, signed, and the window's total, which counts a supply only while
    it delivers. The two halves of the window must agree within SETTLED_PCT."""
    middle = (start + stop) / 2
    halves = [{supply: 1e9 * delivered(waves, supply, first, last) for supply in SUPPLIES}
              for first, last in ((start, middle), (middle, stop))]
    totals = [sum(max(0.0, power) for power in half.values()) for half in halves]
    if min(totals) <= 0:
        raise ReadbackError(f"the {name} window draws no power")
    drift = 100 * abs(totals[0] - totals[1]) / ((totals[0] + totals[1]) / 2)
    if drift > SETTLED_PCT:
        raise ReadbackError(f"the {name} window is not settled: its halves differ by {drift:.3g} %")
    found = {f"{name}_{supply}_nw": (halves[0][supply] + halves[1][supply]) / 2 for supply in SUPPLIES}
    found[f"{name}_nw"] = (totals[0] + totals[1]) / 2
    found[f"{name}_window_pct"] = drift
    return found


def power_figures(waves, windows):
    """Every window, {name: [start, stop]} in ns, the ratio of retention to idle with the clock stopped and the
    island's share of retention."""
    if not {"idle", "retention"} <= set(windows):
        raise ReadbackError("the bench gives no idle or no retention window")
    found = {}
    for name, (start, stop) in windows.items():
        found |= window(waves, name, start * 1e-9, stop * 1e-9)
    found["ratio_pct"] = 100 * found["retention_nw"] / found["idle_nw"]
    found["island_share_pct"] = 100 * max(0.0, found["retention_vddao_nw"]) / found["retention_nw"]
    return found


def figures(waves, expected, vdd):
    found = {"errors": bit_errors(waves, expected, vdd)} | power_figures(waves, expected["windows"])

    request, wake, untoggled = wake_time(waves, expected, vdd)
    found["errors"] += untoggled
    found["t_wake_ns"] = wake
    if wake is not None:
        found["t_wake_vdd_ns"] = request * 1e9 + wake - expected["vdd_rise_ns"]
    found |= domain_off_figures(waves, expected)
    return found


def main(argv=None):
    return post(argv, "standby", "standby power windows, slow-ramp excursions and read-back", figures)


if __name__ == "__main__":
    sys.exit(main())
