#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# flow.py  stock flow of guntra_ctrl, slack and violations
# ------------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

import rig
from rig import BenchError, ROOT

CORNERS    = ("slow", "fast")
CHECKS     = ("setup", "hold")
ELECTRICAL = ("max slew", "max fanout", "max cap", "setup", "hold")
STAGE      = Path("sky130hd/guntra_ctrl/base")

SECTION   = re.compile(r"^={20,}\n(.*)\n-{20,}\n", re.M)
GROUP_ROW = re.compile(r"^(\S.*?)\s+(-?\d+(?:\.\d+)?)$")


# ------------------------------------------------------------------------------
# Report readers
# ------------------------------------------------------------------------------
def sections(text):
    """The sections of an ORFS report by title, each title once."""
    parts = SECTION.split(text)
    if parts[0].strip():
        raise BenchError(f"text before the first section: {parts[0].strip().splitlines()[0]}")
    found = {}
    for title, body in zip(parts[1::2], parts[2::2]):
        title = title.strip()
        if title in found:
            raise BenchError(f"section twice: {title}")
        found[title] = body
    return found


def group_slacks(body, title):
    """The worst slack of each path group in a slack_only table."""
    lines = [line.strip() for line in body.splitlines() if line.strip()]
    if len(lines) < 3 or not re.fullmatch(r"Group\s+Slack", lines[0]) or not re.fullmatch(r"-+", lines[1]):
        raise BenchError(f"no slack table in {title}")
    slacks = {}
    for line in lines[2:]:
        found = GROUP_ROW.match(line)
        if not found:
            raise BenchError(f"unparsed line in {title}: {line}")
        slacks[found.group(1)] = float(found.group(2))
    return slacks


def corner_slacks(text):
    """Worst slack of each check at each corner, from 6_corners.rpt."""
    found = sections(text)
    worst = {check: {} for check in CHECKS}
    for corner in CORNERS:
        for check in CHECKS:
            title = f"finish {corner} {check}"
            if title not in found:
                raise BenchError(f"no section '{title}'")
            worst[check][corner] = min(group_slacks(found[title], title).values())
    return worst


def violation_counts(text):
    """The final report's violation counts: slew, fanout, capacitance, setup, hold."""
    counts = {}
    for name, value in re.findall(r"(?m)^(.+) violation count (\S+)\s*$", text):
        if name in counts:
            raise BenchError(f"{name} violation count given twice")
        counts[name] = int(value)
    missing = [name for name in ELECTRICAL if name not in counts]
    if missing:
        raise BenchError(f"no violation count for {', '.join(missing)}")
    return counts


def route_violations(text):
    """Routing DRC and antenna pin violations left by the detailed route step.

    Both come from the last pass: its DRC count must be followed by the
    router's completion line, and that by the final antenna check.
    """
    drc = list(re.finditer(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text))
    if not drc:
        raise BenchError("no DRC count in the route log")
    rest = text[drc[-1].end():]
    done = rest.find("[INFO DRT-0198] Complete detail routing.")
    if done < 0:
        raise BenchError("detailed routing did not complete")
    rest = rest[done:]
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", rest)
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", rest)
    if not pins or not nets:
        raise BenchError("no antenna check after detailed routing")
    return int(drc[-1].group(1)), int(pins[-1])


def read(path):
    if not path.is_file():
        raise BenchError(f"missing report: {path}")
    return path.read_text()


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise BenchError("not run by signoff: SIGNOFF_DIR unset")
    run = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    run.mkdir(parents=True, exist_ok=True)

    # the flow's own output goes to its log, so that no line of it reads as a figure
    log = run / "run.log"
    with log.open("w") as out:
        result = subprocess.run(["bash", str(ROOT / "flow/run.sh"), str(run)],
                                cwd=ROOT, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode:
        raise BenchError(f"flow failed with exit code {result.returncode}, log in {log}")

    reports, logs = run / "reports" / STAGE, run / "logs" / STAGE
    for result_file in ("6_final.odb", "6_final.gds"):
        if not (run / "results" / STAGE / result_file).is_file():
            raise BenchError(f"flow left no {result_file}")
    slacks = corner_slacks(read(reports / "6_corners.rpt"))
    counts = violation_counts(read(reports / "6_finish.rpt"))
    drc, antenna = route_violations(read(logs / "5_2_route.log"))

    rig.figure("setup_slack_ns", min(slacks["setup"].values()))
    rig.figure("hold_slack_ns", min(slacks["hold"].values()))
    rig.figure("violations", drc + antenna + sum(counts.values()))


if __name__ == "__main__":
    rig.bench_main("flow", main)
