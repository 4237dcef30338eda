#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# partition.py  each drawn block's share of the supply figures
# ------------------------------------------------------------------------------

import argparse
import math
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/guntra.toml"
BENCH = "supply"
CORNERS = ("tt", "slow_cold", "fast_hot")
DRAWN = {"cp": "guntra_cp", "bias": "guntra_bias", "trim": "guntra_trim"}
SPLIT = ("all", "none", "pfd", "trim")
TOLERANCE_MV = 0.05
MAX_JOBS = 3

# the pump's carrier groups: name, what the record calls it, test on a C line's nets
OUT_PEERS = {"a", "guo", "gud", "gdo", "gdd", "k2", "vdd"}
VDD_SIDE = {"vdd", "itrim", "vbpc", "vbpcn", "a", "pr", "pc", "guo", "gud", "gut", "gop"}
CARRIERS = (
    ("copy", "nothing dropped (the extraction through the netlist key)",
     lambda a, b: False),
    ("out", "OUT to a, guo, gud, gdo, gdd, k2 and VDD",
     lambda a, b: (a == "out" and b in OUT_PEERS) or (b == "out" and a in OUT_PEERS)),
    ("vddside_vss", "VDD, ITRIM, VBPC, vbpcn, a, pr, pc, guo, gud, gut and gop to VSS",
     lambda a, b: (a in VDD_SIDE and b == "vss") or (b in VDD_SIDE and a == "vss")),
    ("wires", "every wire capacitor of the pump",
     lambda a, b: True),
)

RIPPLE = "vtune_ripple_mvpp"
QUIET = "vtune_quiet_mvpp"
CARRIERS_BY_NAME = {name: test for name, _, test in CARRIERS}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def git(*words):
    return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True).stdout.strip()


# ------------------------------------------------------------------------------
# Configurations
# ------------------------------------------------------------------------------
def cell_blocks(text):
    """Each [[cell]] table of the configuration: name and its line range."""
    lines = text.splitlines(keepends=True)
    heads = [i for i, line in enumerate(lines) if re.match(r"^\s*\[", line)]
    blocks = {}
    for k, start in enumerate(heads):
        if lines[start].strip() != "[[cell]]":
            continue
        end = heads[k + 1] if k + 1 < len(heads) else len(lines)
        table = tomllib.loads("".join(lines[start + 1:end]))
        blocks[table["name"]] = (start, end)
    return lines, blocks


def variant_config(text, schematic=(), netlist=None, benches=""):
    """The configuration with the layout key of each cell in schematic removed,
    the pump's layout key replaced by netlist, and benches appended."""
    lines, blocks = cell_blocks(text)
    for cell in DRAWN.values():
        if cell not in blocks:
            raise SystemExit(f"{CONFIG}: no [[cell]] entry for {cell}")
    swap = {cell: None for cell in schematic}
    if netlist:
        swap[DRAWN["cp"]] = f'netlist = "{netlist}"\n'
    for cell, replacement in swap.items():
        start, end = blocks[cell]
        keys = [i for i in range(start + 1, end) if re.match(r"^\s*layout\s*=", lines[i])]
        if len(keys) != 1:
            raise SystemExit(f"{CONFIG}: [[cell]] {cell} has {len(keys)} layout keys, 1 expected")
        lines[keys[0]] = replacement or ""
    out = "".join(lines) + benches
    # the copy must say what it was made to say
    config = tomllib.loads(out)
    for entry in config["cell"]:
        name = entry["name"]
        if name in swap and "layout" in entry:
            raise SystemExit(f"variant configuration keeps {name}'s layout")
        if name in DRAWN.values() and name not in swap and "layout" not in entry:
            raise SystemExit(f"variant configuration lost {name}'s layout")
    return out


def split_benches(modes=SPLIT):
    """[[bench]] entries of tools/supply_split.py, with the supply bench's cells."""
    config = tomllib.loads((ROOT / CONFIG).read_text())
    cells = next(bench["cell"] for bench in config["bench"] if bench["name"] == BENCH)
    listed = ", ".join(f'"{cell}"' for cell in cells)
    return "".join(f'\n# tools/supply_split.py {mode} (tools/partition.py)\n[[bench]]\nname = "supply_split_{mode}"\n'
                   f'command = "python3 tools/supply_split.py {mode}"\ncell = [{listed}]\n'
                   for mode in modes)


# ------------------------------------------------------------------------------
# The pump's extraction with groups of capacitors dropped
# ------------------------------------------------------------------------------
def drop_capacitors(text, test):
    """The netlist without the C lines of guntra_cp whose two nets pass test
    (lower case); the count and sum in fF of the dropped, and the largest."""
    kept, count, total, inside, largest = [], 0, 0.0, False, None
    for line in text.splitlines():
        fields = line.split()
        low = line.lower()
        if low.startswith(".subckt"):
            inside = fields[1].lower() == DRAWN["cp"]
        elif low.startswith(".ends"):
            inside = False
        elif line.startswith("+"):
            raise SystemExit(f"continuation line not read in the pump's extraction: {line[:60]}")
        elif inside and fields and fields[0][0] in "cC":
            if len(fields) != 4:
                raise SystemExit(f"capacitor line not read: {line}")
            if test(fields[1].lower(), fields[2].lower()):
                count += 1
                value = float(fields[3]) * 1e15
                total += value
                if largest is None or value > largest[1]:
                    largest = (f"{fields[1]} to {fields[2]}", value)
                continue
        kept.append(line)
    return "\n".join(kept) + "\n", count, total, largest


def carrier_netlists(source, commit, write=True):
    """The edited copies under build/variants/: name, path, dropped count, fF, largest."""
    text = source.read_text()
    first, _, rest = text.partition("\n")
    made = []
    for name, about, test in CARRIERS:
        edited, count, total, largest = drop_capacitors(text, test)
        if name != "copy" and count == 0:
            raise SystemExit(f"carrier group {name}: no capacitor of the pump matched")
        body = edited.partition("\n")[2]
        path = ROOT / f"build/variants/guntra_cp_{name}.spice"
        if not write:
            made.append((name, about, path, count, total, largest))
            continue
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(f"{first}\n* edited by tools/partition.py from {source.relative_to(ROOT)} "
                        f"(commit {commit}): dropped {count} capacitors, {total:.2f} fF: {about}\n{body}")
        made.append((name, about, path, count, total, largest))
    return made


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
class Run:
    def __init__(self, variant, corner, config, bench, folder, extracted, schematic=False, pump_cs=None):
        self.variant, self.corner, self.config, self.bench = variant, corner, config, bench
        self.folder, self.extracted, self.schematic, self.pump_cs = folder, extracted, schematic, pump_cs
        self.config = str(Path(config).relative_to(ROOT)) if Path(config).is_absolute() else config
        self.figures, self.failure, self.seconds = {}, None, 0.0

    def command(self):
        words = ["signoff", "sim", self.config, self.bench, "--corner", self.corner,
                 "--out", str(self.folder.relative_to(ROOT)), "-j", "1"]
        return words + (["--schematic"] if self.schematic else [])

    def execute(self):
        self.folder.mkdir(parents=True, exist_ok=True)
        start = time.monotonic()
        result = subprocess.run(self.command(), cwd=ROOT, capture_output=True, text=True)
        self.seconds = time.monotonic() - start
        self.output = result.stdout + result.stderr
        (self.folder / "partition.log").write_text("$ " + " ".join(self.command()) + "\n" + self.output)
        self.read(result.returncode)
        state = self.failure or ", ".join(f"{k}={v:.4g}" for k, v in self.figures.items())
        print(f"partition: {self.variant} {self.corner} in {self.seconds:.0f} s: {state}", flush=True)
        return self

    def reread(self):
        log = self.folder / "partition.log"
        self.output = log.read_text(errors="replace") if log.exists() else ""
        self.read(None)

    def read(self, status):
        run = self.folder / f"spec/{self.bench}/{self.corner}"
        log = run / "command.log"
        if not log.exists():
            lines = [line for line in self.output.splitlines() if line.strip()]
            self.failure = f"signoff sim exit {status}, no run: " + (lines[-1] if lines else "no output")
            return
        for match in re.finditer(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})\s*$", log.read_text(errors="replace")):
            self.figures[match.group(1)] = float(match.group(2))
        missing = [name for name in ("vtune_ripple_mvpp", "vtune_quiet_mvpp") if name not in self.figures]
        if missing:
            lines = [line for line in log.read_text(errors="replace").splitlines() if line.strip()]
            self.failure = f"no {', '.join(missing)}: " + (lines[-1] if lines else "empty log")
            return
        # the cells that ran must be the variant's
        inlined = run / "cells_inlined.spice"
        cells = (inlined if inlined.exists() else run / "cells.spice").read_text()
        drawn = set(re.findall(r"(?m)^\* (\S+), extracted", cells))
        if drawn != self.extracted:
            self.failure = (f"ran with {', '.join(sorted(drawn)) or 'no block'} extracted, "
                            f"expected {', '.join(sorted(self.extracted)) or 'none'}")
        elif self.pump_cs is not None:
            count = len(re.findall(r"(?m)^[cC]\S*\s", subcircuit(cells, DRAWN["cp"])))
            if count != self.pump_cs:
                self.failure = f"pump ran with {count} capacitors, the edited copy has {self.pump_cs}"


def subcircuit(text, cell):
    found = re.search(rf"(?ims)^\.subckt\s+{cell}\b.*?^\.ends", text)
    if not found:
        raise SystemExit(f"no subcircuit {cell}")
    return found.group(0)


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------
def rst_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(header), rule, *(line(row) for row in rows), rule])


def mv(value):
    return "-" if value is None or not math.isfinite(value) else f"{value:.2f}"


def signed(value):
    if value is None or not math.isfinite(value):
        return "-"
    return "0.00" if abs(value) < 0.005 else f"{value:+.2f}"


def figure(runs, variant, corner, name):
    run = runs.get((variant, corner))
    if run is None or run.failure:
        return None
    return run.figures.get(name)


def difference(runs, first, second, corner, name, second_name=None):
    a, b = figure(runs, first, corner, name), figure(runs, second, corner, second_name or name)
    return None if a is None or b is None else a - b


def write_record(path, runs, corners, commit, tree, checks, carriers, minutes, jobs):
    base = f"build/partition/{commit}"
    names = {"cp": "pump", "bias": "bias", "trim": "trim bank"}

    def pair(a, b, form=mv):
        return f"{form(a)} / {form(b)}"

    def row(variant, *lead):
        cells = [pair(figure(runs, variant, corner, RIPPLE), figure(runs, variant, corner, QUIET))
                 for corner in corners]
        return (*lead, *cells, f"{variant}/")

    def change(first, second, corner):
        return pair(difference(runs, first, second, corner, RIPPLE),
                    difference(runs, first, second, corner, QUIET), signed)

    exchange = [row("extracted", "extracted", "extracted", "extracted"),
                row("schematic", "schematic", "schematic", "schematic")]
    for block in DRAWN:
        for kind in ("schematic", "extracted"):
            other = "extracted" if kind == "schematic" else "schematic"
            exchange.append(row(f"{block}_{kind}", *(kind if b == block else other for b in DRAWN)))

    shares = []
    for block in DRAWN:
        for label, first, second in (("schematic to extracted, others schematic", f"{block}_extracted", "schematic"),
                                     ("extracted to schematic, others extracted", f"{block}_schematic", "extracted")):
            shares.append((names[block], label, *(change(first, second, corner) for corner in corners)))

    supplies = {"all": "every block", "none": "no block", "pfd": "PFD", "trim": "trim bank"}
    split_rows = [row(f"split_{which}", supplies[which]) for which in SPLIT]
    split_shares = [(supplies[which], *(signed(difference(runs, f"split_{which}", "split_none", corner, RIPPLE))
                                        for corner in corners))
                    for which in ("pfd", "trim")]
    check_rows = [(corner, what, mv(a), mv(b), signed(None if a is None or b is None else a - b), verdict)
                  for corner, what, a, b, verdict in checks]

    parts = [
        ".. Generated by tools/partition.py (make partition); do not edit.",
        "",
        "==============================================",
        "Guntra supply ripple: each drawn block's share",
        "==============================================",
        "",
        "The supply bench runs the locked loop at N = 858 for ten reference cycles without ripple",
        "and then for 25 cycles with 100 mV of square ripple on VDD. It prints the peak-to-peak",
        "VTUNE of each stretch as the ripple and quiet figures. The pump (``guntra_cp``), the bias",
        "(``guntra_bias``) and the trim bank (``guntra_trim``) are drawn, and each figure below is",
        "the supply bench with some of them extracted and the others as schematics. The PFD, the",
        "filter and the kit buffers are schematics in every run.",
        "",
        f"Every run was made by ``make partition`` on commit {commit}{tree}, outside CI, at tt,",
        "slow_cold and fast_hot. The run of a figure is named by its commit and variant, and its",
        f"folder ``{base}/VARIANT/CORNER/`` holds its decks, netlists and logs. The variants'",
        f"configurations are in ``{base}/configs/``. Each corner's column gives the ripple and",
        "quiet figures in mV, as ripple / quiet.",
        "",
        "1. Blocks exchanged",
        "===================",
        "",
        "Each variant is a copy of ``signoff/guntra.toml`` with the ``layout`` key removed from",
        "every block run as schematic. The first two rows are the configuration as it is and its",
        "``--schematic`` run. The figures of each variant are given below.",
        "",
        rst_table(("Pump", "Bias", "Trim bank", *corners, "Run"), exchange),
        "",
        "A block's share is the change in a figure when that block alone goes from schematic to",
        "extracted with the others as schematics, or from extracted to schematic with the others",
        "extracted. In the second case a negative change is what the block's extraction adds.",
        "The shares are given below in mV.",
        "",
        rst_table(("Block", "Change", *corners), shares),
        "",
        "2. Ripple on one block's own supply",
        "===================================",
        "",
        "The PFD and the trim bank hand no rail-referenced line to another block, so each is also",
        "run with the ripple on a supply of its own. ``tools/supply_split.py`` runs the supply",
        "bench on a copy of the top level in which the PFD and the trim bank have VDD pins of",
        "their own. The rippled supply then feeds that block alone, and the bias, pump and filter",
        "sit on a clean supply beside it, each supply through its own 1 Ohm. Bias and pump stay on",
        "one supply, because VBPC is made in the bias and decoupled in the pump. Every drawn block",
        "is extracted. The figures are given below.",
        "",
        rst_table(("Ripple on", *corners, "Run"), split_rows),
        "",
        f"The copy must reproduce the supply bench within {TOLERANCE_MV} mV. With the ripple on every",
        "block it must give the bench's ripple and quiet figures, and with the ripple on no block",
        "it must give the bench's quiet figure in both stretches. The unedited pump of section 3",
        "must give the bench's figures too. Each check is listed below.",
        "",
        rst_table(("Corner", "Check", "Copy", "Bench", "Change", "Verdict"), check_rows),
        "",
        "The share of the ripple on one block's own supply is the rise in the ripple figure over",
        "the run with the ripple on no block. It is given below in mV.",
        "",
        rst_table(("Ripple on", *corners), split_shares),
    ]
    if carriers:
        made, source = carriers
        carrier_rows = [row(f"cp_{name}", about, str(count), f"{total:.2f}",
                            f"{largest[0]}, {largest[1]:.2f} fF" if largest else "-")
                        for name, about, _, count, total, largest in made]
        carrier_change = [(name, *(change(f"cp_{name}", "extracted", corner) for corner in corners))
                          for name, *_ in made]
        parts += [
            "",
            "3. The pump's carriers",
            "======================",
            "",
            "Groups of the pump's extracted capacitors are dropped from copies of",
            f"``{source}``, the extraction of the extracted variant's",
            "tt run, written as ``build/variants/guntra_cp_GROUP.spice``. Each copy runs through a",
            "configuration whose pump ``[[cell]]`` has a ``netlist`` key in place of ``layout``, with",
            "the bias and the trim bank extracted. Such a key reaches the bench as an ``.include``",
            "line, which ``bench/rig.py`` does not read, so these runs take the supply bench through",
            "``tools/supply_split.py bench``. It writes the included netlist out in place and changes",
            "nothing else, and the copy with nothing dropped checks that route. Each group is given",
            "below with the count and sum of the capacitors dropped, the largest of them, and the",
            "figures.",
            "",
            rst_table(("Dropped", "Count", "fF", "Largest", *corners, "Run"), carrier_rows),
            "",
            "Each group's change against the extracted pump is given below in mV.",
            "",
            rst_table(("Group", *corners), carrier_change),
        ]
    if minutes is not None:
        parts += ["", f"The {len(runs)} runs took {minutes:.0f} minutes, at most {jobs} at a time and each "
                      "ngspice run on one thread."]
    failed = [run for run in runs.values() if run.failure]
    if failed:
        parts += ["", "These runs failed, and their figures stand as a dash above.", ""]
        parts += [f"- ``{run.variant}`` at ``{run.corner}``: {run.failure}" for run in failed]
    path.write_text("\n".join(parts) + "\n")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def plan(base, corners):
    """Every run of the set but the carriers."""
    configs = base / "configs"
    every = set(DRAWN.values())
    variants = [("extracted", CONFIG, BENCH, every, False),
                ("schematic", CONFIG, BENCH, set(), True)]
    split = configs / "split.toml"
    for which in ("all", "none"):
        variants.append((f"split_{which}", split, f"supply_split_{which}", every, False))
    for block, cell in DRAWN.items():
        for kind, schematic in (("schematic", {cell}), ("extracted", every - {cell})):
            variants.append((f"{block}_{kind}", configs / f"{block}_{kind}.toml", BENCH, every - schematic, False))
    for which in ("pfd", "trim"):
        variants.append((f"split_{which}", split, f"supply_split_{which}", every, False))
    runs = {}
    for variant, config, bench, extracted, schematic in variants:
        for corner in corners:
            runs[(variant, corner)] = Run(variant, corner, str(config), bench, base / variant / corner,
                                          extracted, schematic)
    return runs


def write_configs(text, base):
    configs = base / "configs"
    configs.mkdir(parents=True, exist_ok=True)
    (configs / "split.toml").write_text(variant_config(text, benches=split_benches()))
    for block, cell in DRAWN.items():
        (configs / f"{block}_schematic.toml").write_text(variant_config(text, schematic=[cell]))
        others = sorted(set(DRAWN.values()) - {cell})
        (configs / f"{block}_extracted.toml").write_text(variant_config(text, schematic=others))


def carrier_runs(text, base, corners, source, commit, write):
    """The pump's edited copies and their runs."""
    made = carrier_netlists(source, commit, write)
    runs = {}
    for name, about, path, count, total, largest in made:
        config = base / "configs" / f"cp_{name}.toml"
        if write:
            config.write_text(variant_config(text, netlist=str(path.relative_to(ROOT)),
                                             benches=split_benches(("bench",))))
        kept = len(re.findall(r"(?m)^[cC]\S*\s", subcircuit(drop_capacitors(source.read_text(),
                                                                               CARRIERS_BY_NAME[name])[0],
                                                               DRAWN["cp"])))
        for corner in corners:
            runs[(f"cp_{name}", corner)] = Run(f"cp_{name}", corner, str(config), "supply_split_bench",
                                               base / f"cp_{name}" / corner, set(DRAWN.values()), pump_cs=kept)
    return made, runs


def main():
    parser = argparse.ArgumentParser(description="each drawn block's share of the supply figures")
    parser.add_argument("record", type=Path, help="the record to write, doc/supply_partition.rst")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--jobs", type=int, default=MAX_JOBS)
    parser.add_argument("--no-carriers", action="store_true", help="leave out the pump's carrier runs")
    parser.add_argument("--from-runs", metavar="COMMIT",
                        help="write the record from the run folders of COMMIT, running nothing")
    args = parser.parse_args()
    corners = args.corners.split(",")
    jobs = max(1, min(args.jobs, MAX_JOBS))
    text = (ROOT / CONFIG).read_text()

    if args.from_runs:
        name = args.from_runs
        commit, tree = name.removesuffix("-dirty"), " with uncommitted changes" if name.endswith("-dirty") else ""
    else:
        commit = git("rev-parse", "--short", "HEAD") or "unknown"
        dirty = git("status", "--porcelain", "--untracked-files=no", "--", "ip", "layout", "bench", "signoff", "tools")
        tree = " with uncommitted changes" if dirty else ""
        name = commit + ("-dirty" if dirty else "")
    base = ROOT / f"build/partition/{name}"
    runs = plan(base, corners)
    source = runs[("extracted", corners[0])].folder / f"netlists/{DRAWN['cp']}.spice"

    start = time.monotonic()
    carriers = None
    if args.from_runs:
        if not base.is_dir():
            raise SystemExit(f"no run folders in {base}")
        for run in runs.values():
            run.reread()
        if not args.no_carriers:
            made, more = carrier_runs(text, base, corners, source, commit + tree, write=False)
            for run in more.values():
                run.reread()
            runs.update(more)
            carriers = (made, str(source.relative_to(ROOT)))
        minutes = elapsed(base)
    else:
        write_configs(text, base)
        pool = ThreadPoolExecutor(max_workers=jobs)
        futures = [pool.submit(run.execute) for run in runs.values()]
        if not args.no_carriers:
            futures[0].result()  # the extracted run at the first corner holds the pump's extraction
            if not source.exists():
                raise SystemExit(f"no extraction of the pump at {source}")
            made, more = carrier_runs(text, base, corners, source, commit + tree, write=True)
            runs.update(more)
            futures += [pool.submit(run.execute) for run in more.values()]
            carriers = (made, str(source.relative_to(ROOT)))
        for future in futures:
            future.result()
        pool.shutdown()
        minutes = (time.monotonic() - start) / 60
        (base / "elapsed_min").write_text(f"{minutes:.1f}\n")

    # every corner's run must have simulated the extraction the carriers were cut from
    problems = []
    if carriers:
        reference = source.read_text()
        for corner in corners:
            other = runs[("extracted", corner)].folder / f"netlists/{DRAWN['cp']}.spice"
            if other.exists() and other.read_text() != reference:
                problems.append(f"the pump's extraction at {corner} differs from the one edited")

    checks = []
    pairs = [("all, ripple", "split_all", RIPPLE, RIPPLE), ("all, quiet", "split_all", QUIET, QUIET),
             ("none, ripple against quiet", "split_none", RIPPLE, QUIET), ("none, quiet", "split_none", QUIET, QUIET)]
    if carriers:
        pairs += [("netlist key, ripple", "cp_copy", RIPPLE, RIPPLE), ("netlist key, quiet", "cp_copy", QUIET, QUIET)]
    for corner in corners:
        for what, copy, copy_name, bench_name in pairs:
            a = figure(runs, copy, corner, copy_name)
            b = figure(runs, "extracted", corner, bench_name)
            good = a is not None and b is not None and abs(a - b) <= TOLERANCE_MV
            checks.append((corner, what, a, b, "reproduced" if good else "NOT reproduced"))
            if not good:
                problems.append(f"{copy} {what} at {corner}: {mv(a)} against {mv(b)} mV")

    record = args.record if args.record.is_absolute() else ROOT / args.record
    write_record(record, runs, corners, commit, tree, checks, carriers, minutes, jobs)
    problems += [f"{run.variant} at {run.corner}: {run.failure}" for run in runs.values() if run.failure]
    print(f"partition: {len(runs)} runs, record written to {args.record}")
    for problem in problems:
        print(f"partition: {problem}")
    if problems:
        sys.exit(1)


def elapsed(base):
    found = base / "elapsed_min"
    return float(found.read_text()) if found.exists() else None


if __name__ == "__main__":
    main()
