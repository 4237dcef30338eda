#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# power.py  locked power from VDD, IBIAS included
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np

import rig
from rig import PERIOD, T_ALIGN
from guntra import measure

CYCLES = 10


def main():
    header = rig.header_at()
    vdd = rig.header_vdd(header)
    code, _ = rig.production_code()

    # the preset search also proves the pump delivers Icp per unit of phase
    phi, state = rig.calibrate_phase(header, code, 858)
    start = T_ALIGN + 2 * PERIOD - 0.1 * PERIOD
    stop = start + CYCLES * PERIOD
    deck = rig.loop_deck(header, code, 858, stop + 10e-9, phi, rig.VTUNE_LOCK[858],
                         save=("i(vsupply)", "v(ref)", "v(fb)"), state=state,
                         title="guntra locked power")
    rig.run(deck, "power")
    data = measure.read_wrdata(Path(rig.signoff_env()["SIGNOFF_DIR"]) / "loop.txt", 6)
    time, current = data[:, 0], -data[:, 1]

    # locked: every FB edge within 1 ns of its REF edge
    ref = measure.crossings(time, data[:, 3], vdd / 2)
    fb = measure.crossings(time, data[:, 5], vdd / 2)
    offsets = measure.phase_errors(ref, fb)
    if len(offsets) < CYCLES or max(abs(offsets)) > 1e-9:
        raise rig.BenchError(f"not locked: FB off REF by up to {max(abs(offsets)) * 1e9:.3g} ns")

    inside = (time >= start) & (time <= stop)
    if inside.sum() < 100:
        raise rig.BenchError("too few samples in the power window")

    # IBIAS is fed from the VDD node, so it is in I(VDD)
    charge = np.trapezoid(current[inside], time[inside])
    power = vdd * charge / (time[inside][-1] - time[inside][0])
    if not 1e-6 < power < 1e-2:
        raise rig.BenchError(f"power {power} W is not a working macro")
    rig.figure("code", code)
    rig.figure("power_uw", power * 1e6)

if __name__ == "__main__":
    rig.bench_main("power", main)
