#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_vtune_cycle.py  locked VTUNE over one quiet reference cycle
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))
from guntra import measure  # noqa: E402
from rig import PERIOD, T_ALIGN  # noqa: E402
from supply import QUIET_CYCLES  # noqa: E402

# last quiet cycle before the ripple starts, from just before its REF edge
QUIET_START = T_ALIGN + 1.9 * PERIOD
CYCLE_START = QUIET_START + (QUIET_CYCLES - 1) * PERIOD


def cycle(folder):
    # runs before the locked-start check saved VTUNE and VDD, later ones FB too
    path = Path(folder) / "loop.txt"
    with open(path, encoding="ascii", errors="replace") as handle:
        columns = len(handle.readline().split())
    if columns not in (4, 6):
        raise SystemExit(f"{path}: {columns} columns, a supply run has 4 or 6")
    data = measure.read_wrdata(path, columns)
    time, tune = data[:, 0], data[:, 1]
    inside = (time >= CYCLE_START) & (time <= CYCLE_START + PERIOD)
    if inside.sum() < 50:
        raise SystemExit(f"{folder}: too few samples in the quiet cycle")
    swing = measure.peak_to_peak(time, tune, QUIET_START, QUIET_START + QUIET_CYCLES * PERIOD)
    shown = time[inside]
    return (shown - CYCLE_START) * 1e9, (tune[inside] - tune[inside][0]) * 1e3, swing * 1e3


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("png")
    parser.add_argument("runs", nargs="+", help="FOLDER=LABEL, a supply run folder and its label")
    args = parser.parse_args()

    figure, axes = plt.subplots(1, 2, figsize=(8.5, 3.2), gridspec_kw={"width_ratios": [1, 1.6]})
    for run in args.runs:
        folder, label = run.split("=", 1)
        time_ns, tune_mv, swing_mv = cycle(folder)
        for axis in axes:
            axis.plot(time_ns, tune_mv, linewidth=1, label=f"{label} ({swing_mv:.2f} mV p-p, ten cycles)")
    axes[0].set_xlim(48, 60)
    axes[0].set_title("REF edge and reset pulse", fontsize=9)
    axes[1].set_title("whole reference cycle", fontsize=9)
    for axis in axes:
        axis.set_xlabel("time (ns), REF edge at 50 ns")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("VTUNE change (mV)")
    axes[1].legend(fontsize=7, loc="lower right")
    figure.suptitle("Locked VTUNE without supply ripple, fast_hot, N = 858", fontsize=10)
    figure.tight_layout()
    figure.savefig(args.png, dpi=80)


if __name__ == "__main__":
    main()
