#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# ctrl.py  control register bench and reset test in Icarus
# ------------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

import rig
from rig import ROOT, BenchError

RTL = ROOT / "rtl/guntra_ctrl.sv"
MODEL = ROOT / "model/guntra_loop.sv"

# testbench, its sources and the counts it must print
TESTBENCHES = {
    "ctrl_reset_tb": ([RTL, ROOT / "bench/ctrl_reset_tb.sv"], ("checks", "failures", "unknown_outputs")),
    "ctrl_tb":       ([RTL, MODEL, ROOT / "bench/ctrl_tb.sv"], ("checks", "failures")),
}

COUNT = re.compile(r"(\w+) = (\d+)")
FAILURE = re.compile(r"FAIL (.+?): (.*)")
UNKNOWN = re.compile(r"UNKNOWN ([1-5]) of 5 bits, (.*)")
NOTE = re.compile(r"note (.*)")
FINISH = re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)")


def read_log(text, top, counts):
    """Counts, failed checks, unknown-output lines and notes of a testbench log.

    The log must end its run with the line 'TOP: end', print each count once,
    list as many FAIL lines as it counts failures and UNKNOWN bits as it
    counts unknown outputs, and hold no other line.
    """
    found, failed, unknown, notes, ended = {}, [], [], [], False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or FINISH.fullmatch(line):
            continue
        if ended:
            raise BenchError(f"{top}: line {number} after the end line: {line[:80]}")
        if line == f"{top}: end":
            ended = True
        elif match := COUNT.fullmatch(line):
            name, value = match.groups()
            if name not in counts or name in found:
                raise BenchError(f"{top}: line {number}, unexpected or repeated count: {line[:80]}")
            found[name] = int(value)
        elif match := FAILURE.fullmatch(line):
            failed.append(line)
        elif match := UNKNOWN.fullmatch(line):
            unknown.append((int(match.group(1)), line))
        elif match := NOTE.fullmatch(line):
            notes.append(match.group(1))
        else:
            raise BenchError(f"{top}: line {number} not read: {line[:80]}")
    if not ended:
        raise BenchError(f"{top}: the run did not reach its end line")
    missing = [name for name in counts if name not in found]
    if missing:
        raise BenchError(f"{top}: no {', '.join(missing)} count")
    if found["checks"] == 0:
        raise BenchError(f"{top}: no check was made")
    if found["failures"] != len(failed):
        raise BenchError(f"{top}: {found['failures']} failures counted, {len(failed)} FAIL lines")
    if "unknown_outputs" in found and found["unknown_outputs"] != sum(bits for bits, _ in unknown):
        raise BenchError(f"{top}: {found['unknown_outputs']} unknown outputs counted, "
                         f"{sum(bits for bits, _ in unknown)} in the UNKNOWN lines")
    if unknown and "unknown_outputs" not in counts:
        raise BenchError(f"{top}: UNKNOWN lines in a testbench that counts none")
    return {"counts": found, "failed": failed, "unknown": [line for _, line in unknown], "notes": notes}


def simulate(folder, top, sources):
    binary = folder / f"{top}.vvp"
    try:
        result = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(binary),
                                 *map(str, sources)], capture_output=True, text=True)
        if result.returncode != 0:
            raise BenchError(f"iverilog failed on {top}: {result.stderr.strip()[:300]}")
        result = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise BenchError(f"{error.filename} not found") from error
    (folder / f"{top}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or result.stderr.strip():
        raise BenchError(f"{top} run failed, exit {result.returncode}: "
                         f"{(result.stdout + result.stderr).strip()[-300:]}")
    return result.stdout


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise BenchError("not run by signoff: SIGNOFF_DIR unset")
    folder = Path(os.environ["SIGNOFF_DIR"])
    failures, unknown_outputs = 0, None
    for top, (sources, counts) in TESTBENCHES.items():
        result = read_log(simulate(folder, top, sources), top, counts)
        for line in result["notes"]:
            print(f"{top}: {line}")
        for line in result["failed"] + result["unknown"]:
            print(f"{top}: {line}")
        print(f"{top}: {result['counts']['checks']} checks, {result['counts']['failures']} failed")
        failures += result["counts"]["failures"]
        if "unknown_outputs" in result["counts"]:
            unknown_outputs = result["counts"]["unknown_outputs"]
    if unknown_outputs is None:
        raise BenchError("no testbench counted unknown outputs")
    rig.figure("failures", failures)
    rig.figure("unknown_outputs", unknown_outputs)


if __name__ == "__main__":
    rig.bench_main("ctrl", main)
