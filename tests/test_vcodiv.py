# ------------------------------------------------------------------------------
# test_vcodiv.py  bench VCO edge times against the exact solution
# ------------------------------------------------------------------------------

import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from guntra import measure

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import lock  # noqa: E402
import rig  # noqa: E402

VTUNE     = 0.72
VDRV      = 1.8
PHI_START = 0.05
LIMIT_PS  = 1.0

# vcodiv.spice defaults and elements
KV, VCENTER, SHARP = 100e6, 0.8, 875
BAND_HZ            = 1.708e9
RFB, CFB           = 50, 1e-12
CPHI, RPHI         = 1e-9, 1e15
RAMP               = 1e-9


# -- Exact solution --------------------------------------------------------------

def rc_delay(rate, step=5e-14, span=1.5e-9):
    """50%-crossing delay of the divided clock through rfb and cfb.

    The source is exactly linear between the grid points, so each step of
    the recurrence is the exact RC response.
    """
    tau = RFB * CFB
    times = np.arange(-span, span, step)
    source = VDRV / 2 * (1 + np.tanh(SHARP * np.sin(2 * math.pi * rate * times)))
    decay = math.exp(-step / tau)
    lag = tau / step * (1 - decay)
    output = np.empty_like(source)
    output[0] = source[0]
    for n in range(times.size - 1):
        rise = source[n + 1] - source[n]
        output[n + 1] = source[n + 1] + (output[n] - source[n]) * decay - rise * lag
    index = int(np.nonzero((output[:-1] < VDRV / 2) & (output[1:] >= VDRV / 2))[0][0])
    fraction = (VDRV / 2 - output[index]) / (output[index + 1] - output[index])
    return times[index] + fraction * step


def exact_edges(t_step, t_stop, n_before=850, n_after=858):
    """Rising FB edges of vcodiv with VTUNE fixed and N stepped over RAMP at t_step.

    phi (in ns, on cphi with its leak rphi) is integrated in closed form: over
    a constant N it relaxes towards I R, over the linear N ramp the current
    integrates to a logarithm. An edge is where the divided phase is whole.
    """
    vco = BAND_HZ + KV * (VTUNE - VCENTER)
    tau = RPHI * CPHI

    def relax(phi, current, elapsed):
        return phi + (current * RPHI - phi) * -math.expm1(-elapsed / tau)

    phi_step = relax(PHI_START, vco / (n_before * rig.F_REF) - 1, t_step)
    slope = (n_after - n_before) / RAMP
    phi_ramp = phi_step + (vco / rig.F_REF * math.log(n_after / n_before) / slope - RAMP) / CPHI

    def phase_before(t):
        return rig.F_REF * (t - rig.T_ALIGN) + relax(PHI_START, vco / (n_before * rig.F_REF) - 1, t) * 1e-9 * rig.F_REF

    def phase_after(t):
        phi = relax(phi_ramp, vco / (n_after * rig.F_REF) - 1, t - t_step - RAMP)
        return rig.F_REF * (t - rig.T_ALIGN) + phi * 1e-9 * rig.F_REF

    edges = []
    for phase, start, stop, modulus in ((phase_before, 0.0, t_step, n_before),
                                        (phase_after, t_step + RAMP, t_stop, n_after)):
        delay = rc_delay(vco / modulus)
        cycle = math.ceil(phase(start))
        while phase(stop) >= cycle:
            low, high = start, stop
            for _ in range(200):
                middle = 0.5 * (low + high)
                low, high = (middle, high) if phase(middle) < cycle else (low, middle)
            edges.append(0.5 * (low + high) + delay)
            cycle += 1
    return np.array(edges)


# -- Simulation under the lock run's options -------------------------------------

def header_options():
    config = tomllib.loads((ROOT / "signoff/guntra.toml").read_text())
    return f".options {config['spice']['options']}"


def simulate(folder, t_step, t_stop):
    deck = "\n".join([
        "* vcodiv edge times",
        header_options(),
        f".include {ROOT / 'bench/vcodiv.spice'}",
        f"vtune vtune 0 {VTUNE}",
        f"vdrv vdrv 0 {VDRV}",
        *rig.vco_lines(850, t_step, 858),
        f".ic v(xvco.phi)={PHI_START}",
        *rig.loop_transient(t_stop, ("v(fbsrc)",)),
    ])
    (folder / ".spiceinit").write_text(rig.SPICEINIT)
    (folder / "vcodiv.spice").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "vcodiv.spice"], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    bad = [line for line in log.splitlines() if re.search(r"\berror\b|timestep too small", line, re.I)]
    assert result.returncode == 0 and not bad, f"ngspice failed: {bad[:3]}"
    data = measure.read_wrdata(folder / "loop.txt", 2)
    return measure.crossings(data[:, 0], data[:, 1], VDRV / 2)


def test_fb_edges_within_1ps_of_exact(tmp_path):
    t_step = lock.STEP_AT
    t_stop = lock.STEP_AT + lock.RUN_AFTER_STEP
    simulated = simulate(tmp_path, t_step, t_stop)
    exact = exact_edges(t_step, t_stop)
    assert simulated.size == exact.size, f"{simulated.size} FB edges, {exact.size} expected"
    error_ps = (simulated - exact) * 1e12
    worst = int(np.argmax(np.abs(error_ps)))
    print(f"FB edge error: {np.abs(error_ps).max():.3f} ps at most, over {exact.size} edges")
    assert abs(error_ps[worst]) < LIMIT_PS, (
        f"FB edge {worst} at {simulated[worst]:.9e} s is {error_ps[worst]:.3f} ps off the exact time")
