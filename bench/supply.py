#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# supply.py  locked VTUNE disturbance under supply ripple
# ------------------------------------------------------------------------------

from pathlib import Path

import rig
from rig import F_REF, PERIOD, T_ALIGN
from guntra import loop, measure

QUIET_CYCLES = 10
KV = 100e6
RIPPLE_CYCLES = 25
RIPPLE_PP = 0.1

# The ripple period is 20.04 ns, not 20 ns, so its edges slide 1 ns later in
# every reference cycle and cross the whole pump pulse within 20 cycles. A
# ripple locked to REF could miss every pulse.
RIPPLE_PERIOD = (PERIOD + 1e-9) / 25
EDGE = 0.5e-9


def ripple_source(start, vdd):
    high = RIPPLE_PERIOD / 2 - EDGE
    square = (f"pulse(-1 1 {start - EDGE / 2:.12g} {EDGE:.12g} {EDGE:.12g} "
              f"{high:.12g} {RIPPLE_PERIOD:.12g})")
    gate = f"pwl(0 0 {start:.12g} 0 {start + EDGE / 2:.12g} 1)"
    return square, gate


def main():
    header = rig.header_at()
    vdd = rig.header_vdd(header)
    code, _ = rig.production_code()
    phi, state = rig.calibrate_phase(header, code, 858)

    quiet_start = T_ALIGN + 1.9 * PERIOD
    ripple_start = quiet_start + QUIET_CYCLES * PERIOD
    stop = ripple_start + RIPPLE_CYCLES * PERIOD
    square, gate = ripple_source(ripple_start, vdd)
    deck = rig.loop_deck(header, code, 858, stop, phi, rig.VTUNE_LOCK[858],
                         ripple="0", save=("v(vtune)", "v(vdd)", "v(fb)"), state=state,
                         title="guntra supply ripple")
    deck = deck.replace(
        "vsupply supply 0 0",
        "\n".join([
            f"vsquare square 0 {square}",
            f"vgate gate 0 {gate}",
            f"bsupply supply 0 V = {vdd} + {RIPPLE_PP / 2} * V(square) * V(gate)",
            "vsupply_meter supply_meter 0 0",
        ]))
    rig.run(deck, "supply")

    data = measure.read_wrdata(Path(rig.signoff_env()["SIGNOFF_DIR"]) / "loop.txt", 6)
    time, tune, supply = data[:, 0], data[:, 1], data[:, 3]

    # locked start: the last ten-cycle window of FB before the ripple
    locked_ppm = measure.locked_error_ppm(rig.fb_edges(data[:, 4:6], vdd), ripple_start)
    print(f"supply: FB {locked_ppm:.3f} ppm off 2 MHz over the ten cycles before the ripple")

    swing = measure.peak_to_peak(time, supply, ripple_start + PERIOD, stop)
    if not 0.8 * RIPPLE_PP < swing < 1.3 * RIPPLE_PP:
        raise rig.BenchError(f"supply ripple reads {swing * 1e3:.1f} mV peak to peak")
    quiet = measure.peak_to_peak(time, tune, quiet_start, ripple_start)
    rippled = measure.peak_to_peak(time, tune, ripple_start, stop)

    # spur over the ten quiet cycles, 50 ns before the third REF edge to the ripple's start
    amplitude, spur = loop.reference_spur(time, tune, quiet_start, QUIET_CYCLES, F_REF, KV)
    print(f"supply: quiet VTUNE {amplitude * 1e6:.3f} uV at 2 MHz after a linear detrend")

    rig.figure("code", code)
    rig.figure("vtune_quiet_mvpp", quiet * 1e3)
    rig.figure("vtune_ripple_mvpp", rippled * 1e3)
    rig.figure("spur_dbc", spur)


if __name__ == "__main__":
    rig.bench_main("supply", main)
