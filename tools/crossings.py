#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# crossings.py  block benches at the crossing corners, record table
# ------------------------------------------------------------------------------

import csv
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
CONFIG = "tools/crossings.toml"
OUT    = ROOT / "build/crossings"

# each block's shortest bench and the figures it is judged on
BENCHES = (
    ("pfd_reset", "PFD",                    ("reset_ns", "skew_ps")),
    ("cp_charge", "pump",                   ("charge_fc", "leak_pa")),
    ("updn",      "bias, trim bank, pump",  ("mismatch_pct",)),
    ("trim",      "trim bank and filter",   ("err_pct", "code")),
)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# ------------------------------------------------------------------------------
# Configuration: crossing corners and the rows that judge each figure
# ------------------------------------------------------------------------------
def load(path):
    config = tomllib.loads((ROOT / path).read_text())
    included = config.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        inner = load(name)
        for key in ("corner", "spec"):
            config[key] = inner.get(key, []) + config.get(key, [])
    return config


def crossing_corners():
    own = tomllib.loads((ROOT / CONFIG).read_text()).get("corner", [])
    if len(own) != 4:
        raise SystemExit(f"{CONFIG}: {len(own)} crossing corners, 4 expected")
    return own


# trimming.py prints its error after trim also as drift_pct, for the drift row
JUDGED_AS = {"trim.err_pct": ("trim.err_pct", "trim.drift_pct")}


def limits(config, bench, figure, condition):
    """The rows on BENCH.FIGURE whose conditions include the run's."""
    judged = JUDGED_AS.get(f"{bench}.{figure}", (f"{bench}.{figure}",))
    found = []
    for row in config["spec"]:
        if row.get("figure") not in judged or row.get("samples") or row.get("stretch"):
            continue
        at = row.get("at", {})
        if all(key in condition and any(math.isclose(condition[key], float(value))
                                        for value in listed(at[key])) for key in at):
            found.append(row)
    return found


def listed(value):
    return value if isinstance(value, list) else [value]


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def simulate(bench, corner):
    """signoff sim at the corner's own temperature and supply; its output and folder."""
    out = OUT / f"{bench}.{corner['name']}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner["name"], "--samples", "0",
               "--at", f"temp={corner['temp']}", "--at", f"vdd={corner['vdd']}",
               "--out", str(out.relative_to(ROOT)), "-j", "3"]
    print("$ " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = result.stdout + result.stderr
    print(output.rstrip(), flush=True)
    return output, result.returncode, out


def runs(bench, corner, output, folder):
    """Each run of the bench: condition, figures, netlists, failure."""
    found = []
    for run in sorted(path for path in (folder / f"spec/{bench}").glob(f"{corner['name']}*") if path.is_dir()):
        words = run.name[len(corner["name"]):].strip("_").split("_")
        condition = {name: float(value) for name, value in zip(words[0::2], words[1::2])}
        label = " ".join(f"{name}={value}" for name, value in zip(words[0::2], words[1::2]))

        # the bench's own output: run.log of a deck, command.log of a command
        figures = {}
        for log in (run / "run.log", run / "command.log"):
            if log.exists():
                for match in re.finditer(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})\s*$", log.read_text(errors="replace")):
                    figures.setdefault(match.group(1), []).append(float(match.group(2)))

        cells = run / "cells.spice"
        drawn = re.findall(r"(?m)^\* (\S+), extracted", cells.read_text()) if cells.exists() else []
        netlist = ("extracted " + ", ".join(drawn) + ", others schematic") if drawn else "schematic"
        if not cells.exists():
            netlist = "unknown"

        failure = next((line.split(": ", 1)[1] for line in output.splitlines()
                        if line.startswith(f"{bench} {corner['name']} {label}:".replace("  ", " "))
                        and re.search(r"ngspice|error|fail|time-out|timed out", line, re.I)), None)
        found.append((label, condition, figures, netlist, run, failure))
    return found


def judge(value, rows):
    if not rows:
        return "printed", "none"
    bounds = []
    status = "met"
    for row in rows:
        if "min" in row:
            bounds.append(f"at least {row['min']:g}")
            status = status if value >= row["min"] else "missed"
        if "max" in row:
            bounds.append(f"at most {row['max']:g}")
            status = status if value <= row["max"] else "missed"
    return status, ", ".join(dict.fromkeys(bounds)) + " (" + ", ".join(row["name"] for row in rows) + ")"


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------
HEAD = """\
.. Generated by tools/crossings.py (make crossings) from tools/crossings.toml; do not edit.

==============================
Guntra crossing corners
==============================

The three sign-off corners pair slow transistors with cold, low supply and
high R and C, and fast transistors with hot, high supply and low R and C.
Each block's shortest bench is also run once, outside CI, at the crossings
of the specification's ranges that those corners leave out. The benches
take the cells as ``signoff/guntra.toml`` does when the record is made, so
a drawn block is simulated from its extraction.

1. Crossings
============

The crossing corners are listed below. The two passives-against-transistors
corners put each resistor and MIM corner against the other transistor
corner at the temperature where the resistor is furthest from nominal
(its temperature coefficient is positive), and at that transistor corner's
own supply.

{corners}

2. Results
==========

Every figure below is from one run of ``signoff sim {config}`` at the
corner's own temperature and supply, on {tree}, with the run's folder
under ``build/crossings/``. A bench that sweeps its own conditions gives
one line for each. A figure is judged against the rows of
``signoff/guntra.toml`` on it that apply at those conditions. A run that
failed is listed with its reason.

{results}

3. Open items
=============

{summary}
"""


def tree():
    def git(*words):
        return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    commit = git("rev-parse", "--short", "HEAD") or "an unknown commit"
    changed = git("status", "--porcelain", "--untracked-files=no")
    return f"commit {commit}" + (" with uncommitted changes" if changed else "")


def rst_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(header), rule, *(line(row) for row in rows), rule])


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: crossings.py RECORD.rst")
    record = Path(sys.argv[1])
    config = load("signoff/guntra.toml")
    corners = crossing_corners()

    corner_rows = [(c["name"], c["process"], f"{c['temp']:g}", f"{c['vdd']:g}", c["res"], c["cap"])
                   for c in corners]
    results, open_items = [], []
    for bench, block, names in BENCHES:
        for corner in corners:
            output, status, folder = simulate(bench, corner)
            found = runs(bench, corner, output, folder)
            if not found:
                lines = [line for line in output.splitlines() if line.strip()]
                reason = f"signoff sim exit {status}, no run: " + (lines[-1] if lines else "no output")
                for name in names:
                    results.append((corner["name"], "-", block, f"{bench}.{name}", "-", "-", "failed", "-", "-"))
                open_items.append(f"``{bench}`` at ``{corner['name']}``: {reason}")
                continue
            for label, condition, figures, netlist, run, failure in found:
                where = str(run.relative_to(ROOT / "build/crossings"))
                extra = " ".join(word for word in label.split() if not word.startswith(("temp=", "vdd="))) or "-"
                for name in names:
                    values = figures.get(name, [])
                    if failure or len(values) != 1 or not math.isfinite(values[0]):
                        reason = failure or f"{len(values)} values of {name} printed, 1 expected"
                        results.append((corner["name"], extra, block, f"{bench}.{name}", "-", "-", "failed",
                                        netlist, where))
                        open_items.append(f"``{bench}.{name}`` at ``{corner['name']}`` ({label}): "
                                          f"run failed, {reason}")
                        continue
                    verdict, bound = judge(values[0], limits(config, bench, name, condition))
                    results.append((corner["name"], extra, block, f"{bench}.{name}", f"{values[0]:.4g}", bound,
                                    verdict, netlist, where))
                    if verdict == "missed":
                        open_items.append(f"``{bench}.{name}`` at ``{corner['name']}`` ({label}): "
                                          f"{values[0]:.4g}, {bound}")

    summary = ("\n".join(f"- {item}" for item in open_items) if open_items
               else "Every figure above met its rows.")
    record.write_text(HEAD.format(
        config=CONFIG,
        tree=tree(),
        corners=("The table gives each crossing corner.\n\n"
                 + rst_table(("Corner", "Transistors", "Temp (C)", "VDD (V)", "R", "MIM"), corner_rows)),
        results=("The table gives each figure with its run.\n\n"
                 + rst_table(("Corner", "Bench at", "Block", "Figure", "Value", "Limit (rows)", "Status", "Netlist", "Run"),
                             results)),
        summary=summary))
    print(f"crossings: {len(results)} figures, {len(open_items)} not met, written to {record}")
    if open_items:
        sys.exit(1)


if __name__ == "__main__":
    main()
