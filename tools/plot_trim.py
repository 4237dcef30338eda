#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_trim.py  ATEST against trim code, with the code picked
# ------------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from guntra import trim  # noqa: E402
from plot_runs import CORNERS, PlotError, describe, figure_value, footnote, read_text, run_folders, save  # noqa: E402

# the production trim runs at 27 C and 1.8 V, which the trim_process rows name
RUN_NAMES = ("{corner}_temp_27_vdd_1.8", "{corner}")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:purple", "fast_hot": "tab:red"}


def readings(folder):
    """ATEST at each code, the code picked, and Icp and R at that code."""
    log_path = folder / "trim_readings.log"
    found = {}
    for match in re.finditer(r"(?m)^atest\s+(\d+)\s*=\s*(\S+)\s*$", read_text(log_path)):
        code = int(match.group(1))
        if code in found:
            raise PlotError(f"{log_path}: code {code} read twice")
        try:
            found[code] = float(match.group(2))
        except ValueError:
            raise PlotError(f"{log_path}: unparsed value in '{match.group(0)}'") from None
    if sorted(found) != list(trim.CODES):
        raise PlotError(f"{log_path}: ATEST read at codes {sorted(found)}, expected 0 to 15")

    command_path = folder / "command.log"
    command = read_text(command_path)
    printed = re.findall(r"(?m)^trim: ATEST ((?:\S+ ?)+)$", command)
    if len(printed) != 1:
        raise PlotError(f"{command_path}: {len(printed)} lines 'trim: ATEST ...', expected one")
    listed = printed[0].split()
    if listed != [f"{found[code]:.4f}" for code in trim.CODES]:
        raise PlotError(f"{command_path}: its ATEST line is not the readings of {log_path}")
    code = figure_value(command, "code", command_path)
    if code != int(code) or int(code) not in found:
        raise PlotError(f"{command_path}: code {code} is not a trim code")
    pump = re.findall(r"(?m)^trim: Icp (\S+) uA, R (\S+) kOhm$", command)
    if len(pump) != 1:
        raise PlotError(f"{command_path}: {len(pump)} lines 'trim: Icp ...', expected one")
    icp, resistance = (float(value) for value in pump[0])
    return [found[c] for c in trim.CODES], int(code), icp, resistance


def main():
    parser = argparse.ArgumentParser(description="ATEST against trim code from trim runs")
    parser.add_argument("sources", nargs="+", help="signoff roots (build/signoff/guntra) or trim run folders")
    parser.add_argument("png")
    parser.add_argument("--corners", default=",".join(CORNERS))
    args = parser.parse_args()

    try:
        folders = run_folders(args.sources, "trim", args.corners.split(","), RUN_NAMES)
        runs = {corner: readings(folder) for corner, folder in folders.items()}
        name = describe(folders, "trim")
    except PlotError as error:
        sys.exit(f"plot_trim.py: {error}")

    nominal = trim.P0 / trim.REPLICA_RATIO
    figure, axis = plt.subplots(figsize=(6.4, 4.4))
    axis.axhline(nominal, color="0.3", linewidth=0.9, linestyle="--",
                 label=f"nominal P0/{trim.REPLICA_RATIO} = {nominal:.2f} V")
    for corner, (volts, code, icp, resistance) in runs.items():
        colour = COLOURS.get(corner)
        axis.plot(list(trim.CODES), volts, color=colour, marker="o", markersize=3.5, linewidth=1.1,
                  label=f"{corner}: code {code}, Icp {icp:.2f} uA, R {resistance:.1f} kOhm")
        axis.plot([code], [volts[code]], linestyle="none", marker="o", markersize=11,
                  markerfacecolor="none", markeredgecolor=colour, markeredgewidth=1.5)
        axis.annotate(f"{code}", (code, volts[code]), xytext=(0, 9), textcoords="offset points",
                      ha="center", va="bottom", fontsize=8, color=colour)
    axis.set_xticks(list(trim.CODES))
    axis.set_xlabel("trim code TRIM3 to TRIM0")
    axis.set_ylabel("ATEST in TEST mode (V)")
    right = axis.secondary_yaxis("right", functions=(lambda v: v * trim.REPLICA_RATIO,
                                                     lambda v: v / trim.REPLICA_RATIO))
    right.set_ylabel(f"Icp times R, {trim.REPLICA_RATIO} x ATEST (V)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7.5, loc="upper left")
    axis.set_title("Production trim at 27 C and 1.8 V on each corner's models, code picked circled",
                   fontsize=9)
    bottom = footnote(figure, f"{name}\nIcp is the mean of static UP and DOWN at 0.8 V and R the filter's "
                              "at 1 MHz, both at the code picked")
    figure.tight_layout(rect=(0, bottom, 1, 1))
    save(figure, args.png, "tools/plot_trim.py", folders)


if __name__ == "__main__":
    main()
