#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_lock.py  VTUNE and FB frequency error of a lock run
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from guntra import measure  # noqa: E402
from plot_runs import PlotError, describe, footnote, read_text, save  # noqa: E402


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_lock.py RUN_FOLDER PNG")
    folder, target = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        read_text(folder / "lock_edges.txt")
        name = describe({folder.name: folder}, "lock")
    except PlotError as error:
        sys.exit(f"plot_lock.py: {error}")
    data = measure.read_wrdata(folder / "loop.txt", 4)
    lines = (folder / "lock_edges.txt").read_text().splitlines()
    step = float(lines[0].split("step at")[1].split()[0])
    edges = np.array([float(line) for line in lines[1:]])
    ends, frequencies = measure.window_frequencies(edges)
    error_ppm = (frequencies / 2e6 - 1) * 1e6
    settle = measure.settling_time(edges, step)

    time_us = (data[:, 0] - step) * 1e6
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.2), dpi=90)
    upper.plot(time_us, data[:, 3], linewidth=0.8)
    upper.set_ylabel("VTUNE (V)")
    upper.grid(alpha=0.3)
    upper.set_title(f"Lock step N 850 to 858, {folder.name}", fontsize=10)

    lower.plot((ends - step) * 1e6, error_ppm, linewidth=0.8)
    lower.axhspan(-10, 10, color="tab:green", alpha=0.2, label="10 ppm")
    lower.axvline(settle * 1e6, color="tab:red", linewidth=0.8,
                  label=f"settled {settle * 1e6:.1f} us")
    lower.set_yscale("symlog", linthresh=10)
    lower.set_ylabel("FB error, 10-cycle mean (ppm)")
    lower.set_xlabel("time from N step (us)")
    lower.grid(alpha=0.3)
    lower.legend(loc="upper right")
    bottom = footnote(figure, name)
    figure.tight_layout(rect=(0, bottom, 1, 1))
    save(figure, target, "tools/plot_lock.py", {folder.name: folder})


if __name__ == "__main__":
    main()
