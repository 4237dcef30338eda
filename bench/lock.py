#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# lock.py  closed-loop lock step, N 850 to 858
# ------------------------------------------------------------------------------

import resource
from pathlib import Path

import rig
from rig import PERIOD, T_ALIGN
from guntra import measure

STEP_AT = T_ALIGN + 12.5 * PERIOD
RUN_AFTER_STEP = 110e-6


def main():
    header = rig.header_at()
    vdd = rig.header_vdd(header)
    code, _ = rig.production_code()
    phi, state = rig.calibrate_phase(header, code, 850)

    deck = rig.loop_deck(header, code, 850, STEP_AT + RUN_AFTER_STEP, phi, rig.VTUNE_LOCK[850],
                         t_step=STEP_AT, step_to=858, state=state, title="guntra lock step")
    start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    log = rig.run(deck, "lock")
    elapsed = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start
    iterations, points = rig.transient_effort(log)

    folder = Path(rig.signoff_env()["SIGNOFF_DIR"])
    data = measure.read_wrdata(folder / "loop.txt", 4)
    edges = rig.fb_edges(data, vdd)
    settle = measure.settling_time(edges, STEP_AT)
    settle_interpolated = measure.settling_time_interpolated(edges, STEP_AT)
    (folder / "lock_edges.txt").write_text(
        "# FB rising edges at the macro pin, s; step at {:.9g} s\n".format(STEP_AT)
        + "\n".join(f"{edge:.15e}" for edge in edges) + "\n")
    # CPU time moves with the machine's load, the counts do not
    print(f"lock transient: {elapsed:.0f} s of CPU on one thread, {iterations} Newton iterations "
          f"at {points} time points, code {code}, preset {phi * 1e3:.1f} ps")
    rig.figure("code", code)
    rig.figure("settle_us", settle * 1e6)
    rig.figure("settle_interp_us", settle_interpolated * 1e6)


if __name__ == "__main__":
    rig.bench_main("lock", main)
