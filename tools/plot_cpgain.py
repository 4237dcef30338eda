#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_cpgain.py  average pump current against phase error
# ------------------------------------------------------------------------------

import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))
from plot_runs import CORNERS, PlotError, describe, figure_value, footnote, read_text, run_folders, save  # noqa: E402
from rig import BenchError, spice_number  # noqa: E402

POINTS_HEADER = "code icp_a error_late_s charge_late_c error_early_s charge_early_c"
COLOURS = ("tab:blue", "tab:orange", "tab:green", "tab:red")
GAIN_LIMIT_PCT = 10


def period(folder):
    """The clock period of the deck that the run simulated."""
    path = folder / "run.sp"
    found = re.findall(r"(?im)^\.param\b.*\bperiod\s*=\s*(\S+)", read_text(path))
    if len(found) != 1:
        raise PlotError(f"{path}: {len(found)} .param lines with period, expected one")
    try:
        return spice_number(found[0])
    except BenchError as error:
        raise PlotError(f"{path}: {error}") from None


def points(folder):
    """Per code: Icp, and the error and charge of each late and early FB run.

    Each row must give the gain that the run printed for it, so the file is
    known to be this run's.
    """
    path = folder / "cpgain_points.txt"
    lines = read_text(path).splitlines()
    if not lines or lines[0].strip() != POINTS_HEADER:
        raise PlotError(f"{path}: first line is not '{POINTS_HEADER}'")
    log_path = folder / "run.log"
    log = read_text(log_path)
    printed = re.findall(r"(?m)^code (\d+) error (\S+) gain (\S+)\s*$", log)
    if len(printed) != len(lines) - 1:
        raise PlotError(f"{log_path}: {len(printed)} printed gains for {len(lines) - 1} rows of {path}")

    codes = {}
    for number, (line, (code, _, gain)) in enumerate(zip(lines[1:], printed), start=2):
        fields = line.split()
        try:
            if len(fields) != 6:
                raise ValueError
            values = [float(field) for field in fields]
            gain = float(gain)
        except ValueError:
            raise PlotError(f"{path}:{number}: not six numbers: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values) or values[0] != int(code):
            raise PlotError(f"{path}:{number}: row {line.strip()!r} is not the run's code {code}")
        _, icp, error_late, charge_late, error_early, charge_early = values
        if not error_early < 0 < error_late:
            raise PlotError(f"{path}:{number}: errors {error_late:g} and {error_early:g} s do not have both signs")
        ours = (charge_late - charge_early) / ((error_late - error_early) * icp)
        if abs(ours - gain) > 2e-5 * abs(gain):
            raise PlotError(f"{path}:{number}: gives gain {ours:.6g}, the run printed {gain:.6g}")
        entry = codes.setdefault(int(code), {"icp": icp, "rows": []})
        if entry["icp"] != icp:
            raise PlotError(f"{path}:{number}: Icp of code {code} changes between rows")
        entry["rows"].append((error_late, charge_late, error_early, charge_early, gain))
    if not codes:
        raise PlotError(f"{path}: no rows")
    worst = figure_value(log, "gain_err_pct", log_path)
    ours = max(abs(row[4] - 1) * 100 for entry in codes.values() for row in entry["rows"])
    if abs(ours - worst) > 1e-4 * max(worst, 1e-3):
        raise PlotError(f"{path}: worst gain error {ours:.6g} %, the run printed {worst:.6g} %")
    return codes, worst


def main():
    parser = argparse.ArgumentParser(description="average pump current against phase error from cpgain runs")
    parser.add_argument("sources", nargs="+", help="signoff roots (build/signoff/guntra) or cpgain run folders")
    parser.add_argument("png")
    parser.add_argument("--corners", default=",".join(CORNERS))
    args = parser.parse_args()

    try:
        folders = run_folders(args.sources, "cpgain", args.corners.split(","))
        runs = {corner: (period(folder), *points(folder)) for corner, folder in folders.items()}
        codes = sorted(next(iter(runs.values()))[1])
        if any(sorted(run[1]) != codes for run in runs.values()):
            raise PlotError("the runs used different trim codes")
        name = describe(folders, "cpgain")
    except PlotError as error:
        sys.exit(f"plot_cpgain.py: {error}")

    figure, axes = plt.subplots(2, len(runs), sharex="row", sharey="row", squeeze=False,
                                figsize=(3.0 * len(runs) + 0.6, 5.8))
    for column, (corner, (clock, data, worst)) in enumerate(runs.items()):
        upper, lower = axes[0, column], axes[1, column]
        for code, colour in zip(codes, COLOURS):
            icp = data[code]["icp"]
            rows = np.array(data[code]["rows"])
            order = np.argsort(rows[:, 0])
            rows = rows[order]
            errors = np.concatenate([rows[::-1, 2], rows[:, 0]])
            currents = np.concatenate([rows[::-1, 3], rows[:, 1]]) / clock
            upper.plot(errors * 1e9, currents * 1e6, color=colour, marker="o", markersize=2.5,
                       linewidth=1.1, label=f"code {code}, Icp {icp * 1e6:.2f} uA")
            upper.plot(errors * 1e9, icp * errors / clock * 1e6, color=colour, linewidth=0.6,
                       linestyle=":")

            magnitude = rows[:, 0] * 1e9
            late = rows[:, 1] / (rows[:, 0] * icp)
            early = rows[:, 3] / (rows[:, 2] * icp)
            lower.plot(magnitude, rows[:, 4], color=colour, marker="o", markersize=2.5, linewidth=1.1,
                       label=f"code {code}, both signs")
            lower.plot(magnitude, late, color=colour, linewidth=0.8, linestyle="--", label="REF leads")
            lower.plot(-rows[:, 2] * 1e9, early, color=colour, linewidth=0.8, linestyle="-.",
                       label="FB leads")
        upper.set_title(f"{corner}, worst gain error {worst:.2f} %", fontsize=9)
        upper.axhline(0, color="0.5", linewidth=0.6)
        upper.axvline(0, color="0.5", linewidth=0.6)
        upper.set_xlabel("phase error, FB after REF (ns)", fontsize=8)
        lower.axhspan(1 - GAIN_LIMIT_PCT / 100, 1 + GAIN_LIMIT_PCT / 100, color="tab:green", alpha=0.08)
        lower.axhline(1, color="0.5", linewidth=0.6)
        lower.set_xscale("log")
        lower.set_xlabel("phase error magnitude (ns)", fontsize=8)
        for axis in (upper, lower):
            axis.grid(alpha=0.3)
            axis.tick_params(labelsize=8)
    axes[0, 0].set_ylabel("average pump current (uA)", fontsize=9)
    axes[1, 0].set_ylabel("slope / (Icp / 2 pi)", fontsize=9)

    handles, labels = axes[0, 0].get_legend_handles_labels()
    handles.append(plt.Line2D([], [], color="0.3", linewidth=0.6, linestyle=":"))
    labels.append("Icp x error / period")
    figure.legend(handles, labels, fontsize=7, ncol=len(handles), loc="upper center",
                  bbox_to_anchor=(0.5, 0.965), frameon=False)
    styles = [plt.Line2D([], [], color="0.3", marker="o", markersize=2.5, linewidth=1.1),
              plt.Line2D([], [], color="0.3", linewidth=0.8, linestyle="--"),
              plt.Line2D([], [], color="0.3", linewidth=0.8, linestyle="-."),
              plt.Rectangle((0, 0), 1, 1, color="tab:green", alpha=0.15)]
    axes[1, -1].legend(styles, ["both signs, the bench's gain", "REF leads, charge / e", "FB leads, charge / e",
                                f"cp_gain limit, {GAIN_LIMIT_PCT} %"], fontsize=6.5, loc="lower right")
    figure.suptitle(f"Pump gain against phase error, one {clock * 1e9:.0f} ns clock period averaged",
                    fontsize=10)
    bottom = footnote(figure, f"{name}\nslope is (charge at +e minus charge at -e) / (e+ minus e-) for both "
                              "signs, charge / e for one sign; e between the REF and FB pins")
    figure.tight_layout(rect=(0, bottom, 1, 0.945))
    save(figure, args.png, "tools/plot_cpgain.py", folders)


if __name__ == "__main__":
    main()
