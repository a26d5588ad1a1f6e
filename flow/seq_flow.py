#!/usr/bin/env python3
# =============================================================================
# seq_flow.py  sequencer through the stock ORFS flow
# =============================================================================
import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "sawram_seq"
PLATFORM = "ihp-sg13g2"
TOOLS = ("make", "yosys", "openroad", "klayout")

# name: Liberty, capacitance scale of the flow's nominal extraction
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.12),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.88),
}


class FlowError(Exception):
    pass


# -----------------------------------------------------------------------------
# Report parsing
# -----------------------------------------------------------------------------

def _count(pattern, text, what):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise FlowError(f"{what}: expected one line, found {len(found)}")
    return int(found[0])


def router_violations(report, log):
    """The detailed router's count for the final route: its DRC report, checked against its log."""
    listed = len(re.findall(r"^\s*violation type:", report, re.M))
    counts = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)", log)
    if not counts:
        raise FlowError("router log: no violation count")
    if int(counts[-1]) != listed:
        raise FlowError(f"router log gives {counts[-1]} violations, its report lists {listed}")
    return listed


def kit_drc_violations(lyrdb):
    """Markers in a KLayout report database."""
    try:
        root = ElementTree.fromstring(lyrdb)
    except ElementTree.ParseError as error:
        raise FlowError(f"kit DRC report: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowError("kit DRC report: no report database with items")
    return len(items.findall("item"))


def route_checks(report):
    """Antenna and open-net counts of the final layout."""
    return (_count(r"^antenna net violations = (\d+)$", report, "antenna count")
            + _count(r"^unrouted nets = (\d+)$", report, "open-net count"))


def slacks(report):
    """Worst setup and hold slack (ns) of one corner's timing report."""
    if _count(r"^unannotated loaded drivers = (\d+)$", report, "annotation") != 0:
        raise FlowError("timing report: some loaded nets have no parasitics")
    if _count(r"^check_setup issues = (\d+)$", report, "check_setup") != 0:
        raise FlowError("timing report: check_setup found unconstrained or unclocked paths")
    found = {}
    for side in ("max", "min"):
        values = re.findall(rf"^worst slack {side} (\S+)$", report, re.M)
        if len(values) != 1:
            raise FlowError(f"timing report: expected one worst {side} slack, found {len(values)}")
        try:
            value = float(values[0])
        except ValueError:
            raise FlowError(f"timing report: worst {side} slack {values[0]!r} is no number") from None
        if not math.isfinite(value):
            raise FlowError(f"timing report: worst {side} slack is {values[0]}, so nothing was timed")
        found[side] = value
    return found["max"], found["min"]


def worst(per_corner):
    """Worst setup and hold slack over {corner: (setup, hold)}."""
    if not per_corner:
        raise FlowError("no corner was timed")
    return (min(setup for setup, _ in per_corner.values()),
            min(hold for _, hold in per_corner.values()))


def read(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


# -----------------------------------------------------------------------------
# Tool runs
# -----------------------------------------------------------------------------

def run(command, log, env=None, allowed=(0,)):
    with open(log, "w") as sink:
        code = subprocess.run(command, cwd=ROOT, stdout=sink, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, env=env).returncode
    if code not in allowed:
        raise FlowError(f"{Path(command[0]).name} exited with {code}; see {log}")
    return code


def flow(work, home):
    run(["make", "-f", f"{home}/Makefile", f"DESIGN_CONFIG={FLOW / 'config.mk'}",
         f"WORK_HOME={work}", "FLOW_VARIANT=base", "NUM_CORES=1"], work / "flow.log")


def kit_drc(gds, work, kit):
    # Density rules are left out because they hold for the whole chip, not for a block.
    folder = work / "kit_drc"
    folder.mkdir()
    code = run([sys.executable, f"{kit}/libs.tech/klayout/tech/drc/run_drc.py", f"--path={gds}",
                f"--run_dir={folder}", f"--topcell={DESIGN}", "--no_density", "--mp=1"],
               folder / "run.log", allowed=(0, 1))
    reports = list(folder.glob("*.lyrdb"))
    if len(reports) != 1:
        raise FlowError(f"kit DRC left {len(reports)} report databases in {folder}")
    count = kit_drc_violations(read(reports[0]))
    if code and not count:
        raise FlowError(f"kit DRC failed with no marker; see {folder / 'run.log'}")
    return count


def checks(odb, work):
    folder = work / "checks"
    folder.mkdir()
    env = dict(os.environ, SEQ_ODB=str(odb), SEQ_OUT=str(folder))
    run(["openroad", "-no_init", "-exit", str(FLOW / "signoff_route.tcl")], folder / "route.log", env)
    return route_checks(read(folder / "route.rpt"))


def timing(results, work, kit):
    found = {}
    for corner, (liberty, scale) in CORNERS.items():
        folder = work / "sta" / corner
        folder.mkdir(parents=True)
        env = dict(os.environ, SEQ_ODB=str(results / "6_final.odb"), SEQ_SPEF=str(results / "6_final.spef"),
                   SEQ_LIB=f"{kit}/libs.ref/sg13g2_stdcell/lib/{liberty}",
                   SEQ_SDC=str(FLOW / f"{DESIGN}.sdc"), SEQ_CAP_SCALE=str(scale), SEQ_OUT=str(folder))
        run(["openroad", "-no_init", "-exit", str(FLOW / "signoff_sta.tcl")], folder / "sta.log", env)
        found[corner] = slacks(read(folder / "timing.rpt"))
    return found


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def main():
    home, pdk = os.environ.get("FLOW_HOME"), os.environ.get("PDK_ROOT")
    if not home or not pdk:
        raise FlowError("FLOW_HOME and PDK_ROOT must be set")
    if missing := [tool for tool in TOOLS if shutil.which(tool) is None]:
        raise FlowError(f"not on PATH: {' '.join(missing)}")
    kit = f"{pdk}/{PLATFORM}"

    # Under signoff the run folder holds the work; by hand it is build/seq_flow.
    base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build"
    work = (base / "seq_flow").resolve()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    flow(work, home)
    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"

    # Routed with no violation: the detailed router's count of the final route,
    # the kit's DRC deck on the final GDS, antenna violations and open nets.
    drc = router_violations(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log"))
    drc += kit_drc(results / "6_final.gds", work, kit)
    drc += checks(results / "6_final.odb", work)

    setup, hold = worst(timing(results, work, kit))

    used = os.times()
    print(f"seq_flow: CPU time of the tools {used.children_user + used.children_system:.0f} s", file=sys.stderr)
    print(f"drc_violations = {drc}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"seq_flow: {error}", file=sys.stderr)
        sys.exit(1)
