# ============================================================================
# rails.py  hold QSNM and leakage ratio over widths and rails
# ============================================================================
import argparse
import csv
import itertools
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import ngspice

ROOT = Path(__file__).resolve().parent.parent
SPAN = 0.40

CELL = """\
* rails sweep point
{header}
.include {root}/design/dminv.sp
.option gmin=1e-14
.param wdrv={wdrv}u wfb={wfb}u wlow={wlow}u vssh={vssh} vddl={vddl}

* cell loop with N1 noise sources
XINVQ  QBN Q  VDDV VSSV VFB VNW 0 dminv wdrv={{wdrv}} wfb={{wfb}} wlow={{wlow}}
XINVQB QN  QB VDDV VSSV VFB VNW 0 dminv wdrv={{wdrv}} wfb={{wfb}} wlow={{wlow}}
VNA QBN QB 0
VNB QN  Q  0
XPASS  BL  WL Q  0 sg13_lv_nmos w=0.15u l=0.18u
XPASSB BL  WL QB 0 sg13_lv_nmos w=0.15u l=0.18u

* rails, retention
VDDVS VDDV 0 {{vddl}}
VFBS  VFB  0 {{vddl}}
VSSVS VSSV 0 {{vssh}}
VBLS  BL   0 {{vssh}}
VNWS  VNW  0 {{vdd}}
VWL   WL   0 0
.nodeset v(Q)={vdd} v(QB)=0

.control
op
let p_vddl = -{vddl} * (i(vddvs) + i(vfbs))
let p_vssh = -{vssh} * (i(vssvs) + i(vbls))
let p_vdda = -{vdd} * i(vnws)
let p_ret = p_vddl * (p_vddl gt 0) + p_vssh * (p_vssh gt 0) + p_vdda * (p_vdda gt 0)
print p_ret
* flip points from the share of sweep points on each side
dc vna -{span} {span} 1m
let flip_a1 = -{span} + 0.001 * length(v(q)) * mean(v(q) gt v(qb)) - 0.0005
print flip_a1
dc vna {span} -{span} -1m
let flip_a0 = {span} - 0.001 * length(v(q)) * mean(v(q) lt v(qb)) + 0.0005
print flip_a0
dc vnb -{span} {span} 1m
let flip_b0 = -{span} + 0.001 * length(v(q)) * mean(v(q) lt v(qb)) - 0.0005
print flip_b0
dc vnb {span} -{span} -1m
let flip_b1 = {span} - 0.001 * length(v(q)) * mean(v(q) gt v(qb)) + 0.0005
print flip_b1
alter vddvs dc={vdd}
alter vfbs dc=0
alter vssvs dc=0
alter vbls dc={vdd}
op
* the precharged bitline is inside the boundary in idle too, counted while it delivers
let p_bl_idle = -{vdd} * i(vbls)
let p_idle = -{vdd} * (i(vddvs) + i(vnws)) + p_bl_idle * (p_bl_idle gt 0)
print p_idle
.endc
.end
"""


def margin(found):
    """QSNM in mV: the least noise that flips the cell, over both states and both sides."""
    up_a, down_a, up_b, down_b = ngspice.need(found, "flip_a1", "flip_a0", "flip_b0", "flip_b1")
    return 1000 * min(up_a, -down_a, up_b, -down_b)


def ratio(found):
    """Retention power over idle power, in percent."""
    retention, idle = ngspice.need(found, "p_ret", "p_idle")
    if idle <= 0:
        raise ngspice.SimulationError(f"idle power {idle} W is not positive")
    return 100 * retention / idle


def point(corner, wdrv, wfb, wlow, vssh, vcell, folder):
    vdd = ngspice.CONDITIONS[corner][1]
    text = CELL.format(header=ngspice.header(corner), root=ROOT, wdrv=wdrv, wfb=wfb, wlow=wlow, vssh=vssh,
                       vddl=round(vssh + vcell, 4), vdd=vdd, span=SPAN)
    name = f"{corner}_w{wdrv}_f{wfb}_l{wlow}_s{vssh}_c{vcell}"
    found = ngspice.figures(ngspice.run(text, Path(folder) / name, name))
    return margin(found), ratio(found)


def main():
    parser = argparse.ArgumentParser(description="hold QSNM and leakage ratio over the cell's widths and rails")
    parser.add_argument("--out", default="build/rails")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--wdrv", default="0.25,0.36,0.5,0.7")
    parser.add_argument("--wfb", default="0.15,0.25,0.36,0.5")
    parser.add_argument("--wlow", default="0.25")
    parser.add_argument("--vssh", default="0.2,0.3,0.35,0.4,0.5")
    parser.add_argument("--vcell", default="0.2,0.28")
    parser.add_argument("--corners", default="tt,fs_hot")
    args = parser.parse_args()
    numbers = {key: [float(word) for word in getattr(args, key).split(",")] for key in ("wdrv", "wfb", "wlow", "vssh", "vcell")}
    grid = list(itertools.product(args.corners.split(","), *numbers.values()))

    def one(values):
        try:
            return (*values, *point(*values, args.out))
        except ngspice.SimulationError as error:
            return (*values, "failed", str(error))

    with ThreadPoolExecutor(args.jobs) as pool:
        rows = list(pool.map(one, grid))
    Path(args.out).mkdir(parents=True, exist_ok=True)
    with open(Path(args.out) / "rails.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["corner", "wdrv_um", "wfb_um", "wlow_um", "vssh_v", "vcell_v", "qsnm_mv", "ratio_pct"])
        writer.writerows(rows)
    failed = [row for row in rows if row[-2] == "failed"]
    print(f"{len(rows)} points, {len(failed)} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    raise SystemExit(main())
