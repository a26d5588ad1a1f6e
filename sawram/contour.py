# ============================================================================
# contour.py  QSNM and leakage-ratio map of the rails sweep
# ============================================================================
import argparse
import csv
from collections import defaultdict
from pathlib import Path


def table(path):
    """{(wdrv, wfb, wlow, vssh, vcell): {corner: (qsnm, ratio)}} from the sweep's CSV."""
    found = defaultdict(dict)
    with open(path) as stream:
        for row in csv.DictReader(stream):
            if row["qsnm_mv"] == "failed":
                raise ValueError(f"{path}: a point failed: {row}")
            key = tuple(float(row[name]) for name in ("wdrv_um", "wfb_um", "wlow_um", "vssh_v", "vcell_v"))
            found[key][row["corner"]] = (float(row["qsnm_mv"]), float(row["ratio_pct"]))
    return found


def main():
    parser = argparse.ArgumentParser(description="plot the worst QSNM over W_DRV and W_FB for each VSSH and cell voltage")
    parser.add_argument("csv")
    parser.add_argument("png")
    parser.add_argument("--wlow", type=float, help="lower driver width to plot (default: the widest swept)")
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    found = table(args.csv)
    wlow = args.wlow or max(key[2] for key in found)
    panels = sorted({(key[3], key[4]) for key in found})
    vcells = sorted({vcell for _, vcell in panels})
    vsshs = sorted({vssh for vssh, _ in panels})
    figure, axes = plt.subplots(len(vcells), len(vsshs), figsize=(3.0 * len(vsshs), 2.6 * len(vcells)), squeeze=False, sharex=True, sharey=True)
    for row, vcell in enumerate(vcells):
        for column, vssh in enumerate(vsshs):
            axis = axes[row][column]
            points = {(key[0], key[1]): value for key, value in found.items() if key[2:] == (wlow, vssh, vcell)}
            wdrvs = sorted({wdrv for wdrv, _ in points})
            wfbs = sorted({wfb for _, wfb in points})
            worst = [[min(margin for margin, _ in points[(wdrv, wfb)].values()) for wfb in wfbs] for wdrv in wdrvs]
            ratio = [[max(share for _, share in points[(wdrv, wfb)].values()) for wfb in wfbs] for wdrv in wdrvs]
            filled = axis.contourf(wfbs, wdrvs, worst, levels=range(0, 161, 20), cmap="viridis")
            lines = axis.contour(wfbs, wdrvs, ratio, levels=[5, 10, 20], colors="white", linewidths=0.8)
            axis.clabel(lines, fmt="%g %%", fontsize=7)
            axis.set_title(f"VSSH {vssh:g} V, cell {vcell:g} V", fontsize=8)
            if row == len(vcells) - 1:
                axis.set_xlabel("W_FB (um)", fontsize=8)
            if column == 0:
                axis.set_ylabel("W_DRV (um)", fontsize=8)
    figure.colorbar(filled, ax=axes, label="worst nominal QSNM (mV)")
    figure.suptitle(f"Hold QSNM (fill) and worst leakage ratio (white), lower driver {wlow:g} um", fontsize=9)
    Path(args.png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.png, dpi=80)


if __name__ == "__main__":
    main()
