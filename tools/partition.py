#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# partition.py  each drawn block's share of the supply bench's figures
# ------------------------------------------------------------------------------
# make partition (outside CI) runs the supply bench of signoff/guntra.toml at
# tt, slow_cold and fast_hot in these variants, at most three ngspice runs at
# a time, each in its own --out folder build/partition/COMMIT/VARIANT/CORNER:
#
#   extracted            the configuration as it is (pump, bias, trim bank drawn)
#   schematic            every block as its schematic (--schematic)
#   BLOCK_schematic      that block alone as schematic, the others extracted
#   BLOCK_extracted      that block alone extracted, the others as schematics
#   split_all, split_none, split_pfd, split_trim
#                        tools/supply_split.py on the extracted blocks: the
#                        ripple on every block, on none, on the PFD's own
#                        supply or on the trim bank's own supply
#   cp_copy, cp_out, cp_vddside_vss, cp_wires
#                        the pump's extraction (from the extracted tt run) as
#                        an edited copy under build/variants/: nothing dropped,
#                        OUT's couplings to its inner and gate nets and VDD,
#                        the VDD-side nets' couplings to VSS, every wire
#                        capacitor (--no-carriers leaves these out); run by
#                        tools/supply_split.py bench, which inlines the
#                        netlist key's include for bench/rig.py
#
# The variant configurations are copies of signoff/guntra.toml under
# build/partition/COMMIT/configs/ with [[cell]] layout keys removed, or a
# netlist key in place of the pump's, or the split benches added. The tool
# then writes the record (doc/supply_partition.rst) and fails if the split
# copy's all and none runs do not reproduce the supply bench within 0.05 mV.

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


def carrier_netlists(source, commit):
    """The edited copies under build/variants/: name, path, dropped count and fF."""
    text = source.read_text()
    first, _, rest = text.partition("\n")
    made = []
    for name, about, test in CARRIERS:
        edited, count, total, largest = drop_capacitors(text, test)
        if name != "copy" and count == 0:
            raise SystemExit(f"carrier group {name}: no capacitor of the pump matched")
        body = edited.partition("\n")[2]
        path = ROOT / f"build/variants/guntra_cp_{name}.spice"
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
        self.figures, self.failure, self.seconds = {}, None, 0.0

    def command(self):
        words = ["signoff", "sim", self.config, self.bench, "--corner", self.corner,
                 "--out", str(self.folder.relative_to(ROOT)), "-j", "1"]
        return words + (["--schematic"] if self.schematic else [])

    def execute(self):
        start = time.monotonic()
        result = subprocess.run(self.command(), cwd=ROOT, capture_output=True, text=True)
        self.seconds = time.monotonic() - start
        self.output = result.stdout + result.stderr
        (self.folder / "partition.log").write_text("$ " + " ".join(self.command()) + "\n" + self.output)
        self.read(result.returncode)
        state = self.failure or ", ".join(f"{k}={v:.4g}" for k, v in self.figures.items())
        print(f"partition: {self.variant} {self.corner} in {self.seconds:.0f} s: {state}", flush=True)
        return self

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
    return "-" if value is None or not math.isfinite(value) else f"{value:+.2f}"


def figure(runs, variant, corner, name):
    run = runs.get((variant, corner))
    if run is None or run.failure:
        return None
    return run.figures.get(name)


def difference(runs, first, second, corner, name, second_name=None):
    a, b = figure(runs, first, corner, name), figure(runs, second, corner, second_name or name)
    return None if a is None or b is None else a - b


def write_record(path, runs, corners, commit, tree, checks, carriers, seconds, jobs):
    base = f"build/partition/{commit}"
    state = {"cp": "pump", "bias": "bias", "trim": "trim bank"}
    columns = list(corners)

    def pair(a, b, form=None):
        form = form or mv
        return f"{form(a)} / {form(b)}"

    def row(variant, *lead):
        cells = []
        for corner in corners:
            cells.append(pair(figure(runs, variant, corner, "vtune_ripple_mvpp"),
                              figure(runs, variant, corner, "vtune_quiet_mvpp")))
        return (*lead, *cells, f"{variant}/")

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
            cells = []
            for corner in corners:
                cells.append(pair(difference(runs, first, second, corner, "vtune_ripple_mvpp"),
                                  difference(runs, first, second, corner, "vtune_quiet_mvpp"), signed))
            shares.append((state[block], label, *cells))

    split_rows = [row(f"split_{which}", {"all": "every block", "none": "no block", "pfd": "PFD",
                                         "trim": "trim bank"}[which]) for which in SPLIT]
    split_shares = []
    for which, name in (("pfd", "PFD"), ("trim", "trim bank")):
        cells = []
        for corner in corners:
            cells.append(signed(difference(runs, f"split_{which}", "split_none", corner, "vtune_ripple_mvpp")))
        split_shares.append((name, *cells))

    check_rows = [(corner, what, mv(a), mv(b), signed(None if a is None or b is None else a - b), verdict)
                  for corner, what, a, b, verdict in checks]

    failed = [run for run in runs.values() if run.failure]
    parts = [
        ".. Generated by tools/partition.py (make partition); do not edit.",
        "",
        "=============================================",
        "Guntra supply ripple: each drawn block's share",
        "=============================================",
        "",
        "The supply bench (``signoff sim signoff/guntra.toml supply``) runs the locked loop at",
        "N = 858 for ten reference cycles without ripple and then 25 cycles with 100 mV of square",
        "ripple on VDD, and prints the peak-to-peak VTUNE of each stretch: ripple and quiet, in mV.",
        "Each corner's column of the tables below gives the two as ripple / quiet.",
        f"Every figure here is from one such run on commit {commit}{tree}, outside CI, by",
        "``make partition``. The run of each figure is its commit and variant: the folder",
        f"``{base}/VARIANT/CORNER/`` holds the run's decks, netlists and logs, and",
        f"``{base}/configs/`` the configurations that the variants ran.",
        "",
        "The pump (``guntra_cp``), the bias (``guntra_bias``) and the trim bank (``guntra_trim``)",
        "are drawn; the PFD, the filter and the kit buffers are schematics in every run. Each",
        "variant but the first two is a copy of ``signoff/guntra.toml`` with the ``layout`` key of",
        "the blocks named schematic removed. The table gives each variant's figures, with its",
        "blocks and its run.",
        "",
        rst_table(("Pump", "Bias", "Trim bank", *columns, "Run"), exchange),
        "",
        "A block's share is the figure's change when that block alone goes from schematic to",
        "extracted with the others as schematics, and when it goes from extracted to schematic",
        "with the others extracted; a negative change in the second means that the block's",
        "extraction adds that much. The table gives each share in mV.",
        "",
        rst_table(("Block", "Change", *columns), shares),
        "",
        "The PFD and the trim bank hand no rail-referenced line to another block, so each also",
        "runs on a supply of its own (``tools/supply_split.py``, the supply bench on a copy of the",
        "top level with the PFD's and the trim bank's VDD on pins of their own): the ripple reaches",
        "that block alone, and the bias, pump and filter sit on a clean supply beside it, each",
        "supply through its own 1 Ohm. Bias and pump stay on one supply, because VBPC is made in the",
        "bias and decoupled in the pump. All blocks are extracted as in the first row above. The",
        "table gives the figures with the ripple on each supply.",
        "",
        rst_table(("Ripple on", *columns, "Run"), split_rows),
        "",
        "The copy's runs with the ripple on every block and on none must reproduce the supply",
        f"bench within {TOLERANCE_MV} mV: the first its ripple and quiet figures, the second its quiet",
        "figure in both its stretches, since nothing is rippled. The pump's unedited copy through",
        "the netlist key (below) must reproduce it too. The table gives each check.",
        "",
        rst_table(("Corner", "Check", "Copy", "Bench", "Change", "Verdict"), check_rows),
        "",
        "With the ripple on one block's own supply, the ripple figure rises above the run with",
        "the ripple on no block by the amount below, in mV.",
        "",
        rst_table(("Ripple on", *corners), split_shares),
    ]
    if carriers:
        made, source = carriers
        carrier_rows = [row(f"cp_{name}", about, str(count), f"{total:.2f}",
                            f"{largest[0]}, {largest[1]:.2f} fF" if largest else "-")
                        for name, about, _, count, total, largest in made]
        carrier_change = []
        for name, *_ in made:
            cells = []
            for corner in corners:
                cells.append(pair(difference(runs, f"cp_{name}", "extracted", corner, "vtune_ripple_mvpp"),
                                  difference(runs, f"cp_{name}", "extracted", corner, "vtune_quiet_mvpp"), signed))
            carrier_change.append((name, *cells))
        parts += [
            "",
            "The pump's carriers are found by dropping groups of its extracted capacitors. Each",
            f"group is dropped from a copy of ``{source}``, the pump's extraction of the first",
            "row's tt run, written under ``build/variants/`` as ``guntra_cp_GROUP.spice``, and the",
            "copy runs through a configuration whose pump ``[[cell]]`` names it by its ``netlist``",
            "key in place of ``layout``; the bias and the trim bank stay extracted. Such a key reaches",
            "the bench as an ``.include`` line, which ``bench/rig.py`` does not read, so these runs",
            "take the supply bench through ``tools/supply_split.py bench``, which writes the included",
            "netlist out in place and changes nothing else. The copy with nothing dropped checks",
            "that route against the first row. The table gives each group,",
            "the count and sum of the capacitors dropped, the largest of them, and the figures.",
            "",
            rst_table(("Dropped", "Count", "fF", "Largest", *columns, "Run"), carrier_rows),
            "",
            "The table gives each group's change against the pump as extracted, in mV.",
            "",
            rst_table(("Group", *columns), carrier_change),
        ]
    parts += [
        "",
        f"The {len(runs)} runs took {seconds / 60:.0f} minutes, at most {jobs} at a time, "
        "each ngspice run on one thread.",
    ]
    if failed:
        parts += ["", "These runs failed, and their figures stand as a dash above.", ""]
        parts += [f"- ``{run.variant}`` at ``{run.corner}``: {run.failure}" for run in failed]
    path.write_text("\n".join(parts) + "\n")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="each drawn block's share of the supply figures")
    parser.add_argument("record", type=Path, help="the record to write, doc/supply_partition.rst")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--jobs", type=int, default=MAX_JOBS)
    parser.add_argument("--no-carriers", action="store_true", help="leave out the pump's carrier runs")
    args = parser.parse_args()
    corners = args.corners.split(",")
    jobs = max(1, min(args.jobs, MAX_JOBS))

    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    dirty = git("status", "--porcelain", "--untracked-files=no", "--", "ip", "layout", "bench", "signoff", "tools")
    tree = " with uncommitted changes" if dirty else ""
    name = commit + ("-dirty" if dirty else "")
    base = ROOT / f"build/partition/{name}"
    configs = base / "configs"
    configs.mkdir(parents=True, exist_ok=True)
    text = (ROOT / CONFIG).read_text()

    every = set(DRAWN.values())
    variants = [("extracted", CONFIG, BENCH, every, False),
                ("schematic", CONFIG, BENCH, set(), True)]
    split_config = configs / "split.toml"
    split_config.write_text(variant_config(text, benches=split_benches()))
    for which in ("all", "none"):
        variants.append((f"split_{which}", str(split_config.relative_to(ROOT)), f"supply_split_{which}", every, False))
    for block, cell in DRAWN.items():
        for kind, schematic in (("schematic", [cell]), ("extracted", sorted(every - {cell}))):
            path = configs / f"{block}_{kind}.toml"
            path.write_text(variant_config(text, schematic=schematic))
            variants.append((f"{block}_{kind}", str(path.relative_to(ROOT)), BENCH, every - set(schematic), False))
    for which in ("pfd", "trim"):
        variants.append((f"split_{which}", str(split_config.relative_to(ROOT)), f"supply_split_{which}", every, False))

    runs = {}
    start = time.monotonic()
    pool = ThreadPoolExecutor(max_workers=jobs)
    futures = []
    for variant, config, bench, extracted, schematic in variants:
        for corner in corners:
            folder = base / variant / corner
            folder.mkdir(parents=True, exist_ok=True)
            run = Run(variant, corner, config, bench, folder, extracted, schematic)
            runs[(variant, corner)] = run
            futures.append(pool.submit(run.execute))

    carriers = None
    if not args.no_carriers:
        first = futures[0].result()  # the extracted run at the first corner
        source = first.folder / f"netlists/{DRAWN['cp']}.spice"
        if not source.exists():
            raise SystemExit(f"no extraction of the pump at {source}")
        made = carrier_netlists(source, commit + tree)
        for name_, about, path, count, total, largest in made:
            config = configs / f"cp_{name_}.toml"
            config.write_text(variant_config(text, netlist=str(path.relative_to(ROOT)),
                                             benches=split_benches(("bench",))))
            cs = len(re.findall(r"(?m)^[cC]\S*\s", subcircuit(path.read_text(), DRAWN["cp"])))
            for corner in corners:
                folder = base / f"cp_{name_}" / corner
                folder.mkdir(parents=True, exist_ok=True)
                run = Run(f"cp_{name_}", corner, str(config.relative_to(ROOT)), "supply_split_bench", folder,
                          every, pump_cs=cs)
                runs[(f"cp_{name_}", corner)] = run
                futures.append(pool.submit(run.execute))
        carriers = (made, str(source.relative_to(ROOT)))
    for future in futures:
        future.result()
    pool.shutdown()
    seconds = time.monotonic() - start

    # the extraction every variant ran must be the one the carriers were cut from
    problems = []
    if carriers:
        reference = (ROOT / carriers[1]).read_text()
        for corner in corners:
            other = runs[("extracted", corner)].folder / f"netlists/{DRAWN['cp']}.spice"
            if other.exists() and other.read_text() != reference:
                problems.append(f"the pump's extraction at {corner} differs from the one edited")

    checks = []
    for corner in corners:
        for what, copy, copy_name, bench_name in (
                ("all, ripple", "split_all", "vtune_ripple_mvpp", "vtune_ripple_mvpp"),
                ("all, quiet", "split_all", "vtune_quiet_mvpp", "vtune_quiet_mvpp"),
                ("none, ripple against quiet", "split_none", "vtune_ripple_mvpp", "vtune_quiet_mvpp"),
                ("none, quiet", "split_none", "vtune_quiet_mvpp", "vtune_quiet_mvpp")):
            a = figure(runs, copy, corner, copy_name)
            b = figure(runs, "extracted", corner, bench_name)
            good = a is not None and b is not None and abs(a - b) <= TOLERANCE_MV
            checks.append((corner, what, a, b, "reproduced" if good else "NOT reproduced"))
            if not good:
                problems.append(f"split copy {what} at {corner}: {mv(a)} against {mv(b)} mV")
        if carriers:
            for what, name in (("netlist key, ripple", "vtune_ripple_mvpp"), ("netlist key, quiet", "vtune_quiet_mvpp")):
                a, b = figure(runs, "cp_copy", corner, name), figure(runs, "extracted", corner, name)
                good = a is not None and b is not None and abs(a - b) <= TOLERANCE_MV
                checks.append((corner, what, a, b, "reproduced" if good else "NOT reproduced"))
                if not good:
                    problems.append(f"pump copy {what} at {corner}: {mv(a)} against {mv(b)} mV")

    write_record(ROOT / args.record if not args.record.is_absolute() else args.record,
                 runs, corners, commit, tree, checks, carriers, seconds, jobs)
    failed = [run for run in runs.values() if run.failure]
    problems += [f"{run.variant} at {run.corner}: {run.failure}" for run in failed]
    print(f"partition: {len(runs)} runs in {seconds / 60:.1f} min, record written to {args.record}")
    for problem in problems:
        print(f"partition: {problem}")
    if problems:
        sys.exit(1)


if __name__ == "__main__":
    main()
