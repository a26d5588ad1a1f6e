# ============================================================================
# readback.py  read data, access and wake times from macro waveforms
# ============================================================================
import argparse
import json
import math
import os
import sys
from pathlib import Path


class ReadbackError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# waveforms
# ---------------------------------------------------------------------------

class Waves:
    """Vectors written by ngspice's wrdata with wr_singlescale and wr_vecnames."""

    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise ReadbackError(f"no waveform file {path}")
        lines = path.read_text().split("\n")
        names = lines[0].split()
        if len(names) < 2 or names[0].lower() != "time":
            raise ReadbackError(f"{path}: the first line names no time column")
        self.names = [name.lower() for name in names]
        self.columns = [[] for _ in names]
        for number, line in enumerate(lines[1:], 2):
            if not line.strip():
                continue
            words = line.split()
            if len(words) != len(names):
                raise ReadbackError(f"{path}:{number}: {len(words)} values for {len(names)} vectors")
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise ReadbackError(f"{path}:{number}: not a number") from None
            if not all(map(math.isfinite, values)):
                raise ReadbackError(f"{path}:{number}: a value is not finite")
            for column, value in zip(self.columns, values):
                column.append(value)
        self.time = self.columns[0]
        if len(self.time) < 2 or any(later < earlier for earlier, later in zip(self.time, self.time[1:])):
            raise ReadbackError(f"{path}: time is missing or runs backwards")

    def vector(self, name):
        try:
            return self.columns[self.names.index(name.lower())]
        except ValueError:
            raise ReadbackError(f"the waveforms hold no {name}") from None

    def at(self, name, time):
        values, times = self.vector(name), self.time
        if not times[0] <= time <= times[-1]:
            raise ReadbackError(f"{name} has no value at {time * 1e9:.4g} ns")
        low, high = 0, len(times) - 1
        while high - low > 1:
            middle = (low + high) // 2
            if times[middle] <= time:
                low = middle
            else:
                high = middle
        span = times[high] - times[low]
        share = 0.0 if span == 0 else (time - times[low]) / span
        return values[low] + share * (values[high] - values[low])

    def crossing(self, name, level, after, rising=None, before=math.inf):
        """First time after 'after' at which the vector crosses level (rising True, False, or either)."""
        values, times = self.vector(name), self.time
        for index in range(1, len(times)):
            if times[index] <= after or times[index - 1] >= before:
                continue
            first, second = values[index - 1] - level, values[index] - level
            up, down = first < 0 <= second, first > 0 >= second
            if (up and rising is not False) or (down and rising is not True):
                share = first / (first - second)
                crossed = times[index - 1] + share * (times[index] - times[index - 1])
                if crossed > after:
                    return crossed
        return None


# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------

def output(bit):
    return f"v(qo{bit})"


def word_at(waves, time, vdd, bits=16):
    return sum((waves.at(output(bit), time) > vdd / 2) << bit for bit in range(bits))


def bit_errors(waves, expected, vdd):
    """Wrong bits over every read, each sampled at its strobe."""
    errors = 0
    for read in expected["reads"]:
        got = word_at(waves, (read["edge_ns"] + expected["strobe_ns"]) * 1e-9, vdd)
        errors += bin(got ^ read["word"]).count("1")
    return errors


def settle_time(waves, expected, cycle, start_ns, vdd, held_ok=False):
    """Time from start_ns until every output of the read at cycle has crossed to its new level. Each bit must
    toggle, so that a read that never fired cannot pass on the word already held. With held_ok, a bit that
    already holds its new level is left out of the time and not counted, but at least one bit must toggle; the
    read's value is still judged at its strobe."""
    reads = {read["cycle"]: read for read in expected["reads"]}
    if cycle not in reads:
        raise ReadbackError(f"cycle {cycle} holds no read")
    read = reads[cycle]
    edge = waves.crossing("v(clk)", vdd / 2, (read["edge_ns"] - 2) * 1e-9, rising=True)
    if edge is None:
        raise ReadbackError(f"no rising clock edge near {read['edge_ns']} ns")
    before = word_at(waves, edge, vdd)
    held = ~(before ^ read["word"]) & 0xFFFF
    untoggled = bin(held).count("1")
    latest = -math.inf
    if held_ok:
        if held == 0xFFFF:
            return None, 1
        untoggled = 0
    for bit in range(16):
        if held_ok and held >> bit & 1:
            continue
        rising = bool(read["word"] >> bit & 1)
        crossed = waves.crossing(output(bit), vdd / 2, edge, rising=rising, before=edge + expected["period_ns"] * 1e-9)
        if crossed is None:
            return None, untoggled or 1
        latest = max(latest, crossed)
    start = edge if start_ns is None else start_ns * 1e-9
    return (latest - start) * 1e9, untoggled


# S1 and S2 as the switches see them, after the island, which holds them
# while the sequencer is reset with VDD off
SWITCH = {"s1": "v(xdut.s1i)", "s2": "v(xdut.s2i)"}


def retention_figures(waves, expected, vdd):
    """V_FB error when PS1/PS3 open, rail errors when the hold window opens, the hold time that the rails really
    had, and the wake time."""
    found = {}
    # from the edge that takes ret, so that start-up edges are never taken for PS1 opening
    entry = expected["entry_edge_ns"] * 1e-9
    opened = waves.crossing(SWITCH["s1"], vdd / 2, entry, rising=False)
    closed = waves.crossing(SWITCH["s2"], vdd / 2, entry, rising=True)
    if opened is None or closed is None:
        raise ReadbackError("the sequencer never opened PS1 or never closed PS2")
    woke = waves.crossing(SWITCH["s2"], vdd / 2, closed, rising=False)
    if woke is None:
        raise ReadbackError("PS2 never opened again")
    found["vfb_err_mv"] = 1000 * abs(waves.at("v(vddl)", opened) - waves.at("v(xdut.vfb)", opened))
    start = expected["bounce_from_ns"] * 1e-9
    found["vddv_err_mv"] = 1000 * abs(waves.at("v(xdut.vddv)", start) - waves.at("v(vddl)", start))
    found["vssv_err_mv"] = 1000 * abs(waves.at("v(xdut.vssv)", start) - waves.at("v(vssh)", start))
    held = woke - max(closed + expected["settle_ns"] * 1e-9, start)
    found["hold_ns"] = held * 1e9
    _, wake, found["first_read_untoggled"] = wake_time(waves, expected, vdd)
    found["t_wake_ns"] = wake
    return found, held * 1e9 < expected["hold_ns"] - 1e-6


def wake_time(waves, expected, vdd):
    """The clock edge that takes ret low (s), the time from it until the first read after wake has settled (ns),
    and that read's untoggled bits."""
    wake_edge = (expected["first_edge_ns"] + expected["wake_cycle"] * expected["period_ns"]) * 1e-9
    request = waves.crossing("v(clk)", vdd / 2, wake_edge - 2e-9, rising=True)
    if request is None:
        raise ReadbackError("no clock edge where ret is taken low")
    # Q is driven from VDD, so after VDD was off it holds no known word and the
    # first read need not toggle every bit
    off = "vdd_fall_ns" in expected
    wake, untoggled = settle_time(waves, expected, expected["first_read_cycle"], request * 1e9, vdd, held_ok=off)
    return request, wake, untoggled


SENSE = "v(xdut.sae)"


def difference(waves, node, rail, time):
    return waves.at(node, time) - waves.at(rail, time)


def excursion(waves, node, rail, start, stop, period):
    """Largest move of node - rail over [start, stop], in mV, each sample against the sample of the same bounce
    phase in the last bounce period before start. The rail is taken off and the phase is matched, so that the
    bench's own bounce and the transients it leaves on each edge are not counted."""
    values, rails, times = waves.vector(node), waves.vector(rail), waves.time
    moves = []
    for time, value, level in zip(times, values, rails):
        if start <= time <= stop:
            reference = start - period + (time - start) % period
            moves.append(abs(value - level - difference(waves, node, rail, reference)))
    if not moves:
        raise ReadbackError(f"no samples of {node} between {start * 1e9:.4g} and {stop * 1e9:.4g} ns")
    return 1000 * max(moves)


def highest(waves, nodes, start, stop):
    """Highest value of any of the nodes over [start, stop], in mV."""
    peaks = []
    for node in nodes:
        values = [value for time, value in zip(waves.time, waves.vector(node)) if start <= time <= stop]
        if not values:
            raise ReadbackError(f"no samples of {node} between {start * 1e9:.4g} and {stop * 1e9:.4g} ns")
        peaks.append(max(values))
    return 1000 * max(peaks)


def domain_off_figures(waves, expected):
    """Moves of VDDV, VSSV and V_FB from the bounce period just before VDD falls until VDD_OK rises again, and the
    highest wordline while VDD is falling, off or rising."""
    fall, up, ready, period = (expected[key] * 1e-9 for key in ("vdd_fall_ns", "vdd_up_ns", "ok_high_ns", "bounce_period_ns"))
    return {"vddv_exc_mv": excursion(waves, "v(xdut.vddv)", "v(vddl)", fall, ready, period),
            "vssv_exc_mv": excursion(waves, "v(xdut.vssv)", "v(vssh)", fall, ready, period),
            "vfb_exc_mv": excursion(waves, "v(xdut.vfb)", "v(vddl)", fall, ready, period),
            "wl_max_mv": highest(waves, [f"v(xdut.wl{row})" for row in range(16)], fall, up)}


def split_at_sense(waves, expected, vdd):
    """Smallest bitline split over every read and column when the macro's own SAE rises through half supply, in
    mV, signed so that a split toward the word being read is positive. None where a read has no SAE pulse."""
    worst = math.inf
    for read in expected["reads"]:
        edge = read["edge_ns"] * 1e-9
        sense = waves.crossing(SENSE, vdd / 2, edge, rising=True, before=edge + expected["period_ns"] * 1e-9)
        if sense is None:
            return None
        for bit in range(expected["split_columns"]):
            split = difference(waves, f"v(xdut.bl{bit})", f"v(xdut.blb{bit})", sense)
            worst = min(worst, split if read["word"] >> bit & 1 else -split)
    return 1000 * worst


def figures(waves, expected, vdd):
    found = {"errors": bit_errors(waves, expected, vdd)}
    if "split_columns" in expected:
        found["split_mv"] = split_at_sense(waves, expected, vdd)
    if "timed_cycle" in expected:
        access, untoggled = settle_time(waves, expected, expected["timed_cycle"], None, vdd)
        found["errors"] += untoggled
        found["t_access_ns"] = access
    if "wake_cycle" in expected:
        more, short = retention_figures(waves, expected, vdd)
        found |= more
        found["errors"] += more["first_read_untoggled"] + int(short)
    if "vdd_fall_ns" in expected:
        found |= domain_off_figures(waves, expected)
    return found


def post(argv, program, description, measure):
    """A bench's post step: reads the expected JSON, the waveforms and the supply, and prints measure()'s figures."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("expected", help="the bench's JSON of expected reads")
    parser.add_argument("--waves", help="wrdata file (default: $SIGNOFF_DIR/waves.txt)")
    parser.add_argument("--vdd", type=float, help="supply (default: $SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    try:
        vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
        waves = Waves(args.waves or Path(os.environ["SIGNOFF_DIR"]) / "waves.txt")
        expected = json.loads(Path(args.expected).read_text())
        found = measure(waves, expected, vdd)
    except (KeyError, ValueError, OSError, ReadbackError) as error:
        print(f"{program}: {type(error).__name__}: {error}", file=sys.stderr)
        return 2
    # A read that never settled is the circuit's miss, printed as failed, not a broken run.
    for name, value in found.items():
        print(f"{name} = failed" if value is None else f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    return post(argv, "readback", "read data, access and wake times from a macro bench's waveforms", figures)


if __name__ == "__main__":
    sys.exit(main())
