# ============================================================================
# plots.py  datasheet figures from a sign-off run
# ============================================================================
import argparse
import io
import json
import os
import re
import sys
import tomllib
from pathlib import Path

from sawram import ngspice
from sawram.readback import ReadbackError, Waves

SPEC = Path("build/signoff/sawram/spec")
LIMITS = Path("signoff/sawram.limits.toml")
NAMES = ("fig-access.png", "fig-mode-sequence.png", "fig-leakage.png", "fig-block-diagram.png")

WIDTH, HEIGHT, DPI = 7.0, 4.0, 100
FOOTNOTE = dict(fontsize=6, color="0.35")
TITLE = re.compile(r"(?im)^Circuit:\s*\*\s*run at (\w+),\s*([-+\d.]+)\s*v,\s*([-+\d.]+)\s*c\b")

# S1 and S2 twice, as the sequencer drives them and as the island holds them
LOGIC = [("v(clk)",      "CLK"),
         ("v(ret)",      "RET"),
         ("v(vdd_ok)",   "VDD_OK"),
         ("v(rst_n)",    "RST_N"),
         ("v(vdd)",      "VDD"),
         ("v(ready)",    "READY"),
         ("v(ret_ack)",  "RET_ACK"),
         ("v(s1)",       "S1 (seq)"),
         ("v(xdut.s1i)", "S1 (isl.)"),
         ("v(s2)",       "S2 (seq)"),
         ("v(xdut.s2i)", "S2 (isl.)"),
         ("v(qo0)",      "Q0")]
ISLAND = ("v(xdut.s1i)", "v(xdut.s2i)")
PITCH = 1.4
SEQUENCE_HEIGHT = 5.6
RAILS = [("v(vddl)",      "VDDL", "tab:orange", ":"),
         ("v(vssh)",      "VSSH", "tab:purple", ":"),
         ("v(xdut.vfb)",  "V_FB", "tab:green",  "-"),
         ("v(xdut.vddv)", "VDDV", "tab:red",    "-"),
         ("v(xdut.vssv)", "VSSV", "tab:blue",   "-")]


class PlotError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# run files
# ---------------------------------------------------------------------------

def folder(root, *parts):
    path = Path(root, SPEC, *parts)
    if not path.is_dir():
        raise PlotError(f"no run folder {path}")
    return path


def text(path):
    if not path.is_file():
        raise PlotError(f"no file {path}")
    return path.read_text(errors="replace")


def printed(path, *names):
    """Figures that a bench or its post script printed, in order."""
    return ngspice.need(ngspice.figures(text(path)), *names)


def condition(run_folder):
    """(process, supply, temperature) from the deck's title as ngspice echoed it."""
    match = TITLE.search(text(run_folder / "run.log"))
    if not match:
        raise PlotError(f"{run_folder / 'run.log'} names no condition in its circuit title")
    return match[1].lower(), float(match[2]), float(match[3])


def described(corner, process, vdd, temp):
    return f"{corner} ({process}, {vdd:g} V, {temp:g} \u00b0C)"


def bench(root, name):
    path = Path(root, "bench", name)
    try:
        return json.loads(text(path))
    except json.JSONDecodeError as error:
        raise PlotError(f"{path}: {error}") from None


def waves(run_folder, names):
    found = Waves(run_folder / "waves.txt")
    for name in names:
        found.vector(name)
    return found


def window(found, name, start, end):
    """Times (ns) and values of one vector from start to end (s)."""
    if start < found.time[0] or end > found.time[-1]:
        raise PlotError(f"the waveforms do not cover {start * 1e9:.4g} to {end * 1e9:.4g} ns")
    values = found.vector(name)
    picked = [index for index, time in enumerate(found.time) if start <= time <= end]
    return [found.time[index] * 1e9 for index in picked], [values[index] for index in picked]


def rising_edge(found, vdd, near_ns):
    edge = found.crossing("v(clk)", vdd / 2, (near_ns - 2) * 1e-9, rising=True)
    if edge is None:
        raise PlotError(f"no rising clock edge near {near_ns:g} ns")
    return edge


def read_at(expected, cycle):
    for read in expected["reads"]:
        if read["cycle"] == cycle:
            return read
    raise PlotError(f"the bench holds no read at cycle {cycle}")


# ---------------------------------------------------------------------------
# data of each figure
# ---------------------------------------------------------------------------

def access_data(root):
    run_folder = folder(root, "access", "slow_cold")
    process, vdd, temp = condition(run_folder)
    expected = bench(root, "access.json")
    (access_ns,) = printed(run_folder / "post.log", "t_access_ns")
    found = waves(run_folder, ["v(clk)", *(f"v(qo{bit})" for bit in range(16))])
    read = read_at(expected, expected["timed_cycle"])
    edge = rising_edge(found, vdd, read["edge_ns"])
    start, end = edge - 1e-9, edge + (access_ns + 2) * 1e-9
    return {
        "vdd": vdd,
        "corner": described("slow_cold", process, vdd, temp),
        "edge_ns": edge * 1e9,
        "access_ns": access_ns,
        "word": read["word"],
        "clock": window(found, "v(clk)", start, end),
        "outputs": [window(found, f"v(qo{bit})", start, end) for bit in range(16)],
    }


def sequence_data(root):
    run_folder = folder(root, "retention", "tt")
    process, vdd, temp = condition(run_folder)
    expected = bench(root, "retention.json")
    (wake_ns,) = printed(run_folder / "post.log", "t_wake_ns")
    found = waves(run_folder, [name for name, _ in LOGIC] + [name for name, *_ in RAILS])
    period = expected["period_ns"]

    # entry from the edge that takes ret until a few cycles after PS2 closes and RET_ACK rises
    entry = expected["entry_edge_ns"] * 1e-9
    closed = found.crossing("v(s2)", vdd / 2, entry, rising=True)
    if closed is None:
        raise PlotError("S2 never rises after the entry edge")
    acknowledged = found.crossing("v(ret_ack)", vdd / 2, entry, rising=True)
    if acknowledged is None:
        raise PlotError("RET_ACK never rises after the entry edge")
    entry_window = (expected["entry_edge_ns"] - 1.5 * period, max(closed, acknowledged) * 1e9 + 4 * period)

    # hold from VDD_OK's fall to its return, the domain reset and VDD off inside it
    off_window = (expected["ok_low_ns"] - 3 * period, expected["ok_high_ns"] + 3 * period)
    off = (expected["vdd_fall_ns"], expected["vdd_up_ns"])
    if not off_window[0] < off[0] < off[1] < off_window[1]:
        raise PlotError(f"VDD's fall and return ({off[0]:g} to {off[1]:g} ns) lie outside VDD_OK's low time")

    # wake from the edge that takes ret low until just after the first read
    request = rising_edge(found, vdd, expected["first_edge_ns"] + expected["wake_cycle"] * period) * 1e9
    first_read = read_at(expected, expected["first_read_cycle"])
    wake_window = (request - 1.5 * period, first_read["edge_ns"] + 1.5 * period)

    panels = []
    for start, end in (entry_window, off_window, wake_window):
        panels.append({"start": start, "end": end,
                       "logic": [window(found, name, start * 1e-9, end * 1e-9) for name, _ in LOGIC],
                       "rails": [window(found, name, start * 1e-9, end * 1e-9) for name, *_ in RAILS]})
    return {
        "vdd": vdd,
        "corner": described("tt", process, vdd, temp),
        "panels": panels,
        "vdd_off_ns": off,
        "request_ns": request,
        "wake_ns": wake_ns,
    }


def leakage_limit(root):
    """The ratio limit and the folder suffix of the leakage row's condition."""
    path = Path(root, LIMITS)
    try:
        specs = tomllib.loads(text(path)).get("spec", [])
    except tomllib.TOMLDecodeError as error:
        raise PlotError(f"{path}: {error}") from None
    rows = [spec for spec in specs if spec.get("name") == "leakage_ratio"]
    if len(rows) != 1 or "max" not in rows[0]:
        raise PlotError(f"{path} holds no single leakage_ratio row with a max")
    at = rows[0].get("at", {})
    if any(isinstance(value, list) for value in at.values()):
        raise PlotError(f"{path}: the leakage_ratio row runs at more than one condition")
    return float(rows[0]["max"]), "".join(f"_{key}_{value}" for key, value in at.items())


def leakage_data(root):
    limit, suffix = leakage_limit(root)
    corners = []
    for corner in ngspice.CORNERS:
        run_folder = folder(root, "leakage", corner + suffix)
        process, vdd, temp = condition(run_folder)
        idle, retention, ratio = printed(run_folder / "run.log", "idle_nw", "retention_nw", "ratio_pct")
        corners.append({"corner": corner, "process": process, "vdd": vdd, "temp": temp,
                        "idle": idle, "retention": retention, "ratio": ratio})
    return {"limit": limit, "corners": corners}


# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------

def footnote(figure, label, corner):
    figure.text(0.01, 0.012, f"{label}; {corner}", ha="left", va="bottom", **FOOTNOTE)


def draw_access(plt, data, label):
    vdd, edge, access = data["vdd"], data["edge_ns"], data["access_ns"]
    figure, axis = plt.subplots(figsize=(WIDTH, HEIGHT))
    axis.plot(*data["clock"], color="black", linewidth=1.4, label="CLK")
    labelled = set()
    for bit, (times, values) in enumerate(data["outputs"]):
        one = data["word"] >> bit & 1
        words = "outputs reading 1" if one else "outputs reading 0"
        axis.plot(times, values, color="tab:red" if one else "tab:blue", linewidth=0.8, alpha=0.8,
                  label=None if words in labelled else words)
        labelled.add(words)

    axis.axhline(vdd / 2, color="0.6", linestyle=":", linewidth=0.8)
    for time in (edge, edge + access):
        axis.axvline(time, color="0.3", linestyle="--", linewidth=0.8)
    top = 1.12 * vdd
    axis.annotate("", xy=(edge + access, top), xytext=(edge, top),
                  arrowprops=dict(arrowstyle="<->", color="0.2", linewidth=0.8))
    axis.text(edge + access / 2, top + 0.02 * vdd, f"t_access = {access:.4g} ns", ha="center", va="bottom", fontsize=8)
    axis.text(data["clock"][0][-1], vdd / 2, " VDD/2", ha="right", va="bottom", fontsize=7, color="0.4")

    axis.set_ylim(-0.08 * vdd, 1.28 * vdd)
    axis.set_xlim(data["clock"][0][0], data["clock"][0][-1])
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("voltage (V)")
    axis.set_title(f"Timed read: clock edge to all 16 outputs settled (word 0x{data['word']:04X})", fontsize=9)
    axis.legend(loc="center left", bbox_to_anchor=(0.2, 0.5), fontsize=7, frameon=False)
    axis.tick_params(labelsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footnote(figure, label, data["corner"])
    return figure


def draw_sequence(plt, data, label):
    vdd, rows = data["vdd"], len(LOGIC)
    figure, axes = plt.subplots(2, 3, figsize=(WIDTH, SEQUENCE_HEIGHT), sharey="row",
                                gridspec_kw=dict(height_ratios=(3, 1), width_ratios=(4, 6, 3), hspace=0.06,
                                                 wspace=0.06))
    titles = ("Entry", "VDD off, sequencer reset", "Wake")
    for column, (panel, title) in enumerate(zip(data["panels"], titles)):
        logic, rails = axes[0][column], axes[1][column]

        # one trace a signal, each scaled from 0 to VDD, on a shaded band every other row
        for row, ((times, values), (name, _)) in enumerate(zip(panel["logic"], LOGIC)):
            base = (rows - 1 - row) * PITCH
            if row % 2:
                logic.axhspan(base - 0.2, base + PITCH - 0.2, color="0.95", linewidth=0, zorder=0)
            color = "tab:blue" if name in ISLAND else "black"
            logic.plot(times, [base + value / vdd for value in values], color=color,
                       linewidth=0.5 if name == "v(clk)" else 0.8)
        logic.set_ylim(-0.3, rows * PITCH + 1.0)
        logic.set_title(title, fontsize=9)
        logic.tick_params(labelbottom=False, labelsize=7)

        for (times, values), (_, name, color, style) in zip(panel["rails"], RAILS):
            rails.plot(times, values, color=color, linestyle=style, linewidth=1.0, label=name)
        rails.set_ylim(-0.1, 1.1 * vdd)
        rails.set_xlabel("time (ns)", fontsize=8)
        rails.tick_params(labelsize=7)
        for axis in (logic, rails):
            axis.set_xlim(panel["start"], panel["end"])
            axis.grid(axis="x", color="0.9", linewidth=0.5)

    logic = axes[0][0]
    logic.set_yticks([(rows - 1 - row) * PITCH + 0.5 for row in range(rows)])
    logic.set_yticklabels([name for _, name in LOGIC], fontsize=7)
    for tick, (name, _) in zip(logic.get_yticklabels(), LOGIC):
        tick.set_color("tab:blue" if name in ISLAND else "black")

    # VDD from the start of its fall to the end of its return
    for axis in (axes[0][1], axes[1][1]):
        axis.axvspan(*data["vdd_off_ns"], color="0.92", linewidth=0, zorder=0)

    # wake time from the edge that takes ret low
    logic = axes[0][2]
    request, wake = data["request_ns"], data["wake_ns"]
    top = rows * PITCH - 0.1
    logic.annotate("", xy=(request + wake, top), xytext=(request, top),
                   arrowprops=dict(arrowstyle="<->", color="tab:red", linewidth=0.8))
    logic.text(request + wake / 2, top + 0.15, f"t_wake = {wake:.4g} ns", ha="center", va="bottom", fontsize=7,
               color="tab:red")
    for time in (request, request + wake):
        logic.axvline(time, color="tab:red", linestyle="--", linewidth=0.6)

    axes[0][0].set_ylabel("logic (0 to VDD)", fontsize=8)
    axes[1][0].set_ylabel("voltage (V)", fontsize=8)
    axes[1][1].legend(loc="upper center", fontsize=6, frameon=False, ncol=5, handlelength=1.6, columnspacing=1.0)
    figure.subplots_adjust(left=0.11, right=0.985, top=0.95, bottom=0.1)
    footnote(figure, label, data["corner"])
    return figure


def draw_leakage(plt, data, label):
    corners = data["corners"]
    names = [entry["corner"] for entry in corners]
    places = range(len(corners))
    figure, (power, ratio) = plt.subplots(1, 2, figsize=(WIDTH, HEIGHT), gridspec_kw=dict(width_ratios=(3, 2)))

    width = 0.38
    power.bar([place - width / 2 for place in places], [entry["idle"] for entry in corners], width,
              color="tab:gray", label="idle (full supply)")
    power.bar([place + width / 2 for place in places], [entry["retention"] for entry in corners], width,
              color="tab:blue", label="retention")
    power.set_yscale("log")
    power.set_ylabel("array leakage (nW)", fontsize=8)
    power.set_xticks(list(places), names, fontsize=7, rotation=20)
    power.tick_params(labelsize=7)
    power.legend(fontsize=7, frameon=False, loc="upper right")
    power.set_title("Idle and retention leakage", fontsize=9)
    power.grid(axis="y", which="both", color="0.92", linewidth=0.5)
    power.set_axisbelow(True)

    ratio.bar(list(places), [entry["ratio"] for entry in corners], 0.6, color="tab:blue")
    for place, entry in zip(places, corners):
        ratio.text(place, entry["ratio"], f"{entry['ratio']:.1f} %", ha="center", va="bottom", fontsize=7)
    limit = data["limit"]
    ratio.axhline(limit, color="tab:red", linestyle="--", linewidth=0.9)
    ratio.text(-0.45, limit, f"limit {limit:g} %", ha="left", va="bottom", fontsize=7, color="tab:red")
    ratio.set_ylim(0, 1.2 * max(limit, *(entry["ratio"] for entry in corners)))
    ratio.set_ylabel("retention over idle (%)", fontsize=8)
    ratio.set_xticks(list(places), names, fontsize=7, rotation=20)
    ratio.tick_params(labelsize=7)
    ratio.set_title("Leakage ratio", fontsize=9)

    temps = sorted({entry["temp"] for entry in corners})
    where = ", ".join(f"{entry['corner']} ({entry['process']}, {entry['vdd']:g} V)" for entry in corners)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    footnote(figure, label, f"corners at {' and '.join(f'{temp:g}' for temp in temps)} \u00b0C: {where}")
    return figure


# ---------------------------------------------------------------------------
# block diagram
# ---------------------------------------------------------------------------

BLOCKS = {
    # name        x    y   width height  text
    "seq":       (22,  69, 102,  7,  "mode sequencer (sawram_seq)"),
    "clockgate": (21,  51,  20,  9,  "clock gate\n(clockgate)"),
    "control":   (46,  51,  22,  9,  "control\n(control, saedelay)"),
    "ctrldrv":   (74,  51,  22,  9,  "CTRL driver\n(ctrldrv)"),
    "ioreg":     (21,  27,  20,  15, "input latches\n(ioreg)"),
    "rowdec":    (46,  24,  16,  22, "row\ndecoder\n(rowdec)"),
    "array":     (67,  24,  34,  22, "16 x 16 array of 10T cells\n(array16x16,\n8 x 4 tile2x4)"),
    "pswitch":   (106, 24,  17,  22, "power\nswitches\nPS1 to PS4\n(pswitch)"),
    "precharge": (67,  17,  34,  4.5, "precharge, clamps (precharge) x16"),
    "senseamp":  (67,  11,  34,  4.5, "sense amplifiers (senseamp) x16"),
    "wdriver":   (67,  5,   34,  4.5, "write drivers (wdriver) x16"),
    "island":    (50,  62,  74,  3.4, "always-on island on VDDAO: isolation, RET_ACK, hold-offs, precharge gate drive"),
}
MACRO = (18, 0, 108, 67.3)


def box(axis, patches, name, color):
    x, y, width, height, words = BLOCKS[name]
    axis.add_patch(patches.FancyBboxPatch((x, y), width, height, boxstyle="round,pad=0.3,rounding_size=0.8",
                                          facecolor=color, edgecolor="0.25", linewidth=0.8))
    size = 6.5 if height > 5 else 6
    axis.text(x + width / 2, y + height / 2, words, ha="center", va="center", fontsize=size, linespacing=1.15)


def wire(axis, points, words="", at=None, style="-|>", align=("center", "bottom"), size=5.5):
    """A line through points with an arrow head on its last segment, and its label at 'at'."""
    for start, end in zip(points[:-2], points[1:-1]):
        axis.plot([start[0], end[0]], [start[1], end[1]], color="0.2", linewidth=0.7, solid_capstyle="butt")
    axis.annotate("", xy=points[-1], xytext=points[-2],
                  arrowprops=dict(arrowstyle=style, color="0.2", linewidth=0.7, shrinkA=0, shrinkB=0,
                                  mutation_scale=6))
    if words:
        axis.text(*at, words, ha=align[0], va=align[1], fontsize=size, color="0.15")


def draw_blocks(plt):
    from matplotlib import patches

    figure, axis = plt.subplots(figsize=(WIDTH, HEIGHT))
    axis.set_xlim(0, 140)
    axis.set_ylim(-1, 79)
    axis.axis("off")
    figure.subplots_adjust(left=0.005, right=0.995, top=0.995, bottom=0.005)

    x, y, width, height = MACRO
    axis.add_patch(patches.Rectangle((x, y), width, height, fill=False, linestyle="--", edgecolor="0.45",
                                     linewidth=0.8))
    axis.text(19.5, 1.5, "sawram\n(transistors)", ha="left", va="bottom", fontsize=6, color="0.4", style="italic")

    periphery, cells, power = "#dbe8f5", "#fde9c8", "#e3f1dc"
    for name in ("clockgate", "ioreg", "control", "rowdec", "precharge", "wdriver", "senseamp"):
        box(axis, patches, name, periphery)
    box(axis, patches, "array", cells)
    for name in ("ctrldrv", "pswitch", "island"):
        box(axis, patches, name, power)
    box(axis, patches, "seq", "#eeeeee")

    # input pins
    for place, name, target in ((75, "CLK", 21.7), (72.5, "RST_N", 21.7), (70, "RET", 21.7),
                                (57.5, "CLK", 20.7), (53.5, "CE", 20.7),
                                (38.5, "A[3:0]", 20.7), (34.5, "D[15:0]", 20.7), (30.5, "WE", 20.7)):
        wire(axis, [(2, place), (target, place)], name, (2.5, place + 0.4), align=("left", "bottom"), size=6)

    # sequencer outputs, through the island where they must hold with VDD off
    wire(axis, [(31, 68.7), (31, 60.3)], "READY", (30, 65.8), align=("right", "center"))
    wire(axis, [(57, 68.7), (57, 60.3)], "WLON, CLAMP", (58, 67.3), align=("left", "center"), size=5)
    wire(axis, [(85, 68.7), (85, 60.3)], "ST", (86, 67.3), align=("left", "center"), size=5)
    wire(axis, [(114, 68.7), (114, 46.3)], "S1 to S4", (115, 67.3), align=("left", "center"), size=5)
    wire(axis, [(100, 65.7), (100, 68.7)], "RET_ACK", (99, 67.3), align=("right", "center"), size=5)
    wire(axis, [(2, 64.4), (49.7, 64.4)], "VDD_OK", (2.5, 64.8), align=("left", "bottom"), size=6)

    # clock, latched inputs and decoder
    wire(axis, [(41.3, 55.5), (45.7, 55.5)], "GCLK", (43.5, 56), size=5)
    wire(axis, [(45.7, 50.7), (41.3, 42.3)], "HOLD, QWE", (42, 47.5), style="<|-|>", align=("right", "center"),
         size=5)
    wire(axis, [(41.3, 35), (45.7, 35)], "QA", (43.5, 35.5), size=5)
    wire(axis, [(54, 50.7), (54, 46.3)], "WLEN", (55, 48.5), align=("left", "center"), size=5)
    wire(axis, [(62.3, 35), (66.7, 35)], "WL", (64.5, 35.5), size=5)
    wire(axis, [(36, 26.7), (36, 2.5), (80, 2.5), (80, 4.7)], "QD", (58, 3), size=5)

    # column timing, one bus down the gap between decoder and array
    wire(axis, [(64.5, 50.7), (64.5, 7.25), (66.7, 7.25)], "WEN", (64.2, 7.6), align=("right", "bottom"), size=5)
    wire(axis, [(64.5, 19.25), (66.7, 19.25)], "PREB", (64.2, 19.6), align=("right", "bottom"), size=5)
    wire(axis, [(64.5, 13.25), (66.7, 13.25)], "SAE", (64.2, 13.6), align=("right", "bottom"), size=5)

    # bitlines and outputs
    wire(axis, [(90, 23.7), (90, 21.8)], "BL, BLB [15:0]", (91, 22.2), style="<|-|>", align=("left", "center"),
         size=5)
    wire(axis, [(101.3, 13.25), (138, 13.25)], "Q[15:0]", (137.5, 13.7), align=("right", "bottom"), size=6)

    # supplies
    wire(axis, [(85, 50.7), (85, 46.3)], "V_FB", (86, 48.5), align=("left", "center"), size=5)
    wire(axis, [(105.7, 38), (101.3, 38)], "VDDV", (103.5, 38.5), size=5)
    wire(axis, [(105.7, 30), (101.3, 30)], "VSSV", (103.5, 30.5), size=5)
    for place, name in ((43, "VDDA"), (38.5, "VDDL"), (34, "VSSH"), (29.5, "VSS")):
        wire(axis, [(138, place), (123.3, place)], name, (137.5, place + 0.4), align=("right", "bottom"), size=6)
    wire(axis, [(138, 7), (112, 7)], "VDD", (137.5, 7.4), align=("right", "bottom"), size=6)
    axis.text(112.5, 6.3, "periphery and\nsequencer", ha="left", va="top", fontsize=5, color="0.35")
    wire(axis, [(138, 63.7), (124.3, 63.7)], "VDDAO", (137.5, 64.1), align=("right", "bottom"), size=6)
    wire(axis, [(101, 55.5), (96.3, 55.5)], "VDDL", (101.3, 55.5), align=("left", "center"), size=5)
    wire(axis, [(97, 50), (97, 46.3)], "VDDA (n-wells)", (97.5, 48.5), align=("left", "center"), size=4.5)
    wire(axis, [(106, 19.25), (101.3, 19.25)], "VSSH", (106.3, 19.25), align=("left", "center"), size=5)
    return figure


# ---------------------------------------------------------------------------
# command
# ---------------------------------------------------------------------------

def render(figure, plt):
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    return buffer.getvalue()


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the datasheet's figures from a sign-off run")
    parser.add_argument("root", help="project clone that holds the run in build/signoff/sawram/spec")
    parser.add_argument("--run", required=True, help="label of the run, printed in each figure")
    parser.add_argument("--out", default="doc", help="folder for the PNG files (default: doc)")
    args = parser.parse_args(argv)

    try:
        import matplotlib
    except ImportError:
        print("plots: matplotlib is not installed (see requirements-dev.txt)", file=sys.stderr)
        return 2
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # Every file is read and checked before anything is drawn, so that a broken run leaves no figure behind.
    try:
        if not Path(args.root, SPEC).is_dir():
            raise PlotError(f"no sign-off run in {args.root} ({SPEC} is missing)")
        access, sequence, leakage = access_data(args.root), sequence_data(args.root), leakage_data(args.root)
        images = {
            "fig-access.png":        render(draw_access(plt, access, args.run), plt),
            "fig-mode-sequence.png": render(draw_sequence(plt, sequence, args.run), plt),
            "fig-leakage.png":       render(draw_leakage(plt, leakage, args.run), plt),
            "fig-block-diagram.png": render(draw_blocks(plt), plt),
        }
    except (PlotError, ReadbackError, ngspice.SimulationError, KeyError, TypeError, ValueError, OSError) as error:
        print(f"plots: {type(error).__name__}: {error}", file=sys.stderr)
        return 2

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, image in images.items():
        partial = out / f".{name}.part"
        partial.write_bytes(image)
        os.replace(partial, out / name)
        print(f"{out / name}: {len(image) // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
