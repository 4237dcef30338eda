#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# trimming.py  Icp times R after production trim
# ------------------------------------------------------------------------------


import rig
from guntra import trim

AC_FREQUENCY = 1e6


def icp_r(code):
    """Icp (mean of static UP and DOWN at 0.8 V) and R at the run's conditions.

    REF rises alone for a static UP, FB then resets the PFD, and FB rises
    alone for a static DOWN. R is the real part of the filter's impedance at
    1 MHz, where C1 adds 0.014 %, with the pump steered to the replica.
    """
    header = rig.header_at()
    vdd = rig.header_vdd(header)
    ref = "pwl(0 0 10n 0 10.2n {vdd} 600n {vdd} 600.2n 0)"
    fb = "pwl(0 0 500n 0 500.2n {vdd} 700n {vdd} 700.2n 0 900n 0 900.2n {vdd})"
    presets = " ".join(f"v({node})={value}" for node, value in rig.pfd_idle(vdd).items())
    control = [
        "tran 0.1n 1.5u 0 2n",
        "meas tran current_up avg i(vtune) from=300n to=450n",
        "meas tran current_down avg i(vtune) from=1200n to=1400n",
        'echo "current up = $&current_up"',
        'echo "current down = $&current_down"',
        f"alter vtest dc = {vdd}",
        f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
        "let yreal = real(-i(vtune))",
        'echo "admittance real = $&yreal"',
    ]
    deck = rig.macro_deck(header, code, control, ref=ref, fb=fb, title=f"guntra Icp and R at code {code}")
    deck = deck.replace("\n.control", f"\n.ic {presets}\n.control", 1)
    log = rig.run(deck, f"icp_r_code{code}")
    current = rig.values(log, "current")
    admittance = rig.values(log, "admittance")
    if set(current) != {"up", "down"} or "real" not in admittance:
        raise rig.BenchError(f"code {code}: missing readings")
    up, down = current["up"], -current["down"]
    if min(up, down) < 1e-6:
        raise rig.BenchError(f"code {code}: pump current UP {up:.3g} A, DOWN {down:.3g} A")
    if admittance["real"] <= 0:
        raise rig.BenchError(f"code {code}: filter resistor reads no real admittance")
    return (up + down) / 2, 1 / admittance["real"]


def main():
    code, readings = rig.production_code()
    icp, resistance = icp_r(code)
    icp_pretrim, resistance_pretrim = icp_r(trim.NOMINAL_CODE)
    error = abs(trim.error_pct(icp * resistance))
    print(f"trim: ATEST " + " ".join(f"{readings[c]:.4f}" for c in trim.CODES))
    print(f"trim: Icp {icp * 1e6:.3f} uA, R {resistance / 1e3:.2f} kOhm")
    rig.figure("code", code)
    rig.figure("err_pct", error)
    rig.figure("drift_pct", error)
    rig.figure("pretrim_pct", trim.error_pct(icp_pretrim * resistance_pretrim))


if __name__ == "__main__":
    rig.bench_main("trim", main)
