#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# trimming.py  Icp times R after production trim
# ------------------------------------------------------------------------------

import sys

import rig
from guntra import trim

AC_FREQUENCY = 1e6


def icp_r(code):
    """Icp (mean of static UP and DOWN at 0.8 V) and R at the run's conditions."""
    drive = {
        "up":   {"vup": "{vdd}", "vupb": "0",     "vdn": "0",     "vdnb": "{vdd}"},
        "down": {"vup": "0",     "vupb": "{vdd}", "vdn": "{vdd}", "vdnb": "0"},
    }
    header = rig.header_at()
    vdd = rig.header_vdd(header)
    control = []
    for name, levels in drive.items():
        for source, level in levels.items():
            control.append(f"alter {source} dc = {level.replace('{vdd}', str(vdd))}")
        control += ["op", f'echo "current {name} = $&i(vout)"']
    deck = "\n".join([
        f"* guntra Icp and R at code {code}",
        header,
        rig.cells(),
        "xbias ibias vbn vbnc vbpc vdd 0 guntra_bias",
        "xtrim itrim vbn vbnc trim0 trim1 trim2 trim3 vdd 0 guntra_trim",
        "xcp itrim vbpc vbnc up upb dn dnb test out atest vdd 0 guntra_cp",
        "xlfpump vtune_pump atest 0 guntra_lf",
        "xlf lfin lfatest 0 guntra_lf",
        "vout out vtune_pump 0",
        "vhold vtune_pump 0 0.8",
        "vlf lfin 0 dc 0.8 ac 1",
        "vsupply vdd 0 {vdd}",
        "ibias vdd ibias 10u",
        "rbias vdd ibias 100meg",
        rig.trim_sources(code),
        "vtest test 0 0",
        "vup up 0 0",
        "vupb upb 0 {vdd}",
        "vdn dn 0 0",
        "vdnb dnb 0 {vdd}",
        ".control",
        *control,
        f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
        "let yreal = real(-i(vlf))",
        'echo "admittance real = $&yreal"',
        ".endc",
        ".end",
    ])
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
    icp = (up + down) / 2
    resistance = 1 / admittance["real"]
    return icp, resistance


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
    try:
        main()
    except (rig.BenchError, trim.TrimError, ValueError) as error:
        sys.exit(f"trim: {error}")
