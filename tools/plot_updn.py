#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_updn.py  static UP and DOWN current against VTUNE
# ------------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from guntra import measure  # noqa: E402
from plot_runs import CORNERS, PlotError, describe, figure_value, footnote, read_text, run_folders, save  # noqa: E402

# the deck's sweep point of 0.8 V, where it takes Icp
MID_INDEX = 8
COLOURS = ("tab:blue", "tab:orange", "tab:green", "tab:red")


def sweeps(folder):
    """VTUNE, UP and DOWN current of each code that the run wrote."""
    files = sorted(folder.glob("updn_code*.txt"), key=lambda path: int(re.sub(r"\D", "", path.stem)))
    if not files:
        raise PlotError(f"{folder}: no updn_code*.txt, the deck's wrdata of its sweeps")
    found = {}
    for path in files:
        data = measure.read_wrdata(path, 4)
        if not np.array_equal(data[:, 0], data[:, 2]):
            raise PlotError(f"{path}: UP and DOWN sweeps are not on the same VTUNE points")
        if data.shape[0] <= MID_INDEX or abs(data[MID_INDEX, 0] - 0.8) > 1e-9:
            raise PlotError(f"{path}: point {MID_INDEX} of the sweep is not 0.8 V")
        found[int(re.sub(r"\D", "", path.stem))] = (data[:, 0], data[:, 1], -data[:, 3])
    return found


def checked(folder):
    """The sweeps of a run, once they give the mismatch and currents it printed."""
    log_path = folder / "run.log"
    log = read_text(log_path)
    data = sweeps(folder)
    worst = 0.0
    for code, (vtune, up, down) in data.items():
        icp = (up[MID_INDEX] + down[MID_INDEX]) / 2
        worst = max(worst, np.max(np.abs(up - down)) / icp * 100)
    printed = figure_value(log, "mismatch_pct", log_path)
    if abs(worst - printed) > 1e-4 * max(abs(printed), 1e-3):
        raise PlotError(f"{folder}: the sweeps give mismatch {worst:.6g} %, the run printed {printed:.6g} %")
    if 8 in data:
        for name, column in (("iup_ua", 1), ("idn_ua", 2)):
            value = data[8][column][MID_INDEX] * 1e6
            if abs(value - figure_value(log, name, log_path)) > 1e-4 * value:
                raise PlotError(f"{folder}: the sweep at code 8 gives {name} {value:.6g}, not the printed one")
    return data, printed


def main():
    parser = argparse.ArgumentParser(description="UP and DOWN current against VTUNE from updn runs")
    parser.add_argument("sources", nargs="+", help="signoff roots (build/signoff/guntra) or updn run folders")
    parser.add_argument("png")
    parser.add_argument("--corners", default=",".join(CORNERS))
    args = parser.parse_args()

    try:
        folders = run_folders(args.sources, "updn", args.corners.split(","))
        runs = {corner: checked(folder) for corner, folder in folders.items()}
        codes = sorted(next(iter(runs.values()))[0])
        if any(sorted(data) != codes for data, _ in runs.values()):
            raise PlotError("the runs swept different trim codes")
        name = describe(folders, "updn")
    except (PlotError, measure.MeasureError) as error:
        sys.exit(f"plot_updn.py: {error}")

    figure, axes = plt.subplots(2, len(runs), sharex=True, sharey="row", squeeze=False,
                                figsize=(3.0 * len(runs) + 0.6, 5.4),
                                gridspec_kw={"height_ratios": [1.6, 1]})
    for column, (corner, (data, printed)) in enumerate(runs.items()):
        upper, lower = axes[0, column], axes[1, column]
        for code, colour in zip(codes, COLOURS):
            vtune, up, down = data[code]
            icp = (up[MID_INDEX] + down[MID_INDEX]) / 2
            upper.plot(vtune, up * 1e6, color=colour, linewidth=1.2, label=f"code {code} UP")
            upper.plot(vtune, down * 1e6, color=colour, linewidth=1.2, linestyle="--", label=f"code {code} DOWN")
            lower.plot(vtune, (up - down) / icp * 100, color=colour, linewidth=1.2, label=f"code {code}")
        upper.set_title(f"{corner}, worst mismatch {printed:.2f} %", fontsize=9)
        lower.axhline(0, color="0.5", linewidth=0.6)
        lower.set_xlabel("VTUNE (V)")
        for axis in (upper, lower):
            axis.grid(alpha=0.3)
            axis.tick_params(labelsize=8)
    axes[0, 0].set_ylabel("pump current (uA)")
    axes[1, 0].set_ylabel("UP minus DOWN (% of Icp)")
    handles, labels = axes[0, 0].get_legend_handles_labels()
    figure.legend(handles, labels, fontsize=7, ncol=2 * len(codes), loc="upper center",
                  bbox_to_anchor=(0.5, 0.96), frameon=False, handlelength=2.2)
    figure.suptitle("Static UP and DOWN current against VTUNE", fontsize=10)
    bottom = footnote(figure, f"{name}\nIcp is the mean of UP and DOWN at 0.8 V")
    figure.tight_layout(rect=(0, bottom, 1, 0.95))
    save(figure, args.png, "tools/plot_updn.py", folders)


if __name__ == "__main__":
    main()
