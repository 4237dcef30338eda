#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model.py  block runs, loop model and noise estimate
# ------------------------------------------------------------------------------

import math
import os
import subprocess
from pathlib import Path

import numpy as np

import rig
from rig import PERIOD, T_ALIGN, F_REF, ROOT
from guntra import loop, measure, trim

STEP_AT = T_ALIGN + 12.5 * PERIOD
RUN_AFTER_STEP = 110e-6
N_RANGE = range(714, 859)
KV = 100e6
F_BAND = 1708e6
V_CENTER = 0.8
C_PORT = 0.5e-12
BOLTZMANN = 1.380649e-23


# ------------------------------------------------------------------------------
# Block runs at the corner
# ------------------------------------------------------------------------------
def currents_per_code(header):
    """Static UP and DOWN current at VTUNE 0.8 V for every code, in one run.

    REF rises alone for a static UP, FB then resets the PFD, and FB rises
    alone for a static DOWN, as in the trim bench.
    """
    vdd = rig.header_vdd(header)
    ref = "pwl(0 0 10n 0 10.2n {vdd} 600n {vdd} 600.2n 0)"
    fb = "pwl(0 0 500n 0 500.2n {vdd} 700n {vdd} 700.2n 0 900n 0 900.2n {vdd})"
    presets = " ".join(f"v({node})={value}" for node, value in rig.pfd_idle(vdd).items())
    control = []
    for code in trim.CODES:
        for bit in range(4):
            level = vdd if (code >> bit) & 1 else 0.0
            control.append(f"alter vtrim{bit} dc = {level}")
        control += [
            "tran 0.1n 1.5u 0 2n",
            "meas tran current_up avg i(vtune) from=300n to=450n",
            "meas tran current_down avg i(vtune) from=1200n to=1400n",
            f'echo "up {code} = $&current_up"',
            f'echo "down {code} = $&current_down"',
            "destroy all",
        ]
    deck = rig.macro_deck(header, 0, control, ref=ref, fb=fb, title="guntra pump current per code")
    deck = deck.replace("\n.control", f"\n.ic {presets}\n.control", 1)
    log = rig.run(deck, "currents")
    up = {int(code): value for code, value in rig.values(log, "up").items()}
    down = {int(code): -value for code, value in rig.values(log, "down").items()}
    if sorted(up) != list(trim.CODES) or sorted(down) != list(trim.CODES):
        raise rig.BenchError(f"currents read for {len(up)} and {len(down)} of 16 codes")
    for code in trim.CODES:
        if min(up[code], down[code]) < 1e-6:
            raise rig.BenchError(f"code {code}: UP {up[code]:.3g} A, DOWN {down[code]:.3g} A")
    return up, down


def reset_pulses(header, code, cycles=8):
    """UP minus DOWN charge of one reset pulse and the pulse width, with REF
    and FB rising together at the pins, VTUNE held at 0.8 V.

    The bias lines settle within about 4 us of the first pulse, so the
    figures come from the last of eight cycles.
    """
    vdd = rig.header_vdd(header)
    clock = f"pulse(0 {{vdd}} {T_ALIGN:.12g} 0.2n 0.2n {PERIOD / 2 - 0.2e-9:.12g} {PERIOD:.12g})"
    presets = " ".join(f"v({node})={value}" for node, value in rig.pfd_idle(vdd).items())
    start = T_ALIGN + (cycles - 1) * PERIOD - 20e-9
    stop = start + PERIOD
    level = vdd / 2
    control = [
        f"tran 0.01n {stop:.12g} 0 0.5n",
        f"meas tran charge integ i(vtune) from={start:.12g} to={stop:.12g}",
        f"meas tran up_rise when v(xdut.up)={level} rise={cycles}",
        f"meas tran up_fall when v(xdut.up)={level} fall={cycles}",
        f"meas tran dn_rise when v(xdut.dn)={level} rise={cycles}",
        f"meas tran dn_fall when v(xdut.dn)={level} fall={cycles}",
        "let up_width = up_fall - up_rise",
        "let dn_width = dn_fall - dn_rise",
        'echo "pulse charge = $&charge"',
        'echo "pulse up = $&up_width"',
        'echo "pulse dn = $&dn_width"',
    ]
    deck = rig.macro_deck(header, code, control, ref=clock, fb=clock, title="guntra reset pulses")
    deck = deck.replace("\n.control", f"\n.ic {presets}\n.control", 1)
    log = rig.run(deck, "reset_pulses")
    found = rig.values(log, "pulse")
    if set(found) != {"charge", "up", "dn"}:
        raise rig.BenchError(f"reset pulse run: read {sorted(found)}")
    width = (found["up"] + found["dn"]) / 2
    if not 0.5e-9 < width < 20e-9:
        raise rig.BenchError(f"reset pulse of {width:.3g} s is not the PFD's")
    return found["charge"], width


def filter_and_leakage(header, code):
    """OUT leakage and the admittance at VTUNE from 100 Hz to 100 MHz.

    TEST steers UP into the replica and holds DOWN off, so the operating
    point is defined and OUT sees only the off output cascodes, as between
    pulses. The admittance is the filter's with the pump's output and the
    wiring at VTUNE.
    """
    control = [
        "op",
        'echo "leak out = $&i(vtune)"',
        "ac dec 10 100 100meg",
        "let admittance = -i(vtune)",
        "wrdata admittance.txt real(admittance) imag(admittance)",
    ]
    deck = rig.macro_deck(header, code, control, test="{vdd}", title="guntra filter admittance")
    log = rig.run(deck, "filter")
    leak = rig.values(log, "leak")
    if "out" not in leak:
        raise rig.BenchError("leakage not read")
    data = measure.read_wrdata(Path(rig.signoff_env()["SIGNOFF_DIR"]) / "admittance.txt", 4)
    frequency, admittance = data[:, 0], data[:, 1] + 1j * data[:, 3]
    return leak["out"], frequency, admittance


def noise_run(header, code, sources_on):
    """Output noise at VTUNE with the pump's sources both on OUT or both
    steered to their dumps, pump inputs driven statically.

    An inductor holds VTUNE's operating point at 0.8 V against the UP minus
    DOWN current and is open at the offsets of interest. It is noiseless.
    """
    on = "{vdd}" if sources_on else "0"
    off = "0" if sources_on else "{vdd}"
    lines = [
        f"* guntra noise, sources {'on' if sources_on else 'off'}",
        header,
        rig.cells(),
        "vsupply vdd 0 {vdd}",
        "ibias vdd ibias 10u",
        "rbias vdd ibias 100meg",
        rig.trim_sources(code),
        f"vup upd 0 {on}",
        f"vupb upbd 0 {off}",
        f"vdn dnd 0 {on}",
        f"vdnb dnbd 0 {off}",
        "rup upd up 200",
        "rupb upbd upb 200",
        "rdn dnd dn 200",
        "rdnb dnbd dnb 200",
        "xbias ibias vbn vbnc vbpc vdd 0 guntra_bias",
        "xtrim itrim vbn vbnc trim0 trim1 trim2 trim3 vdd 0 guntra_trim",
        "xcp itrim vbpc vbnc up upb dn dnb 0 vtune atest vdd 0 guntra_cp",
        "xlf vtune atest 0 guntra_lf",
        f"cport vtune 0 {C_PORT:g}",
        "lhold vtune hold 1k",
        "vhold hold 0 dc 0.8 ac 1",
        ".control",
        "noise v(vtune) vhold dec 20 10k 10meg",
        "setplot noise1",
        "wrdata noise.txt onoise_spectrum",
        ".endc",
        ".end",
    ]
    name = "noise_on" if sources_on else "noise_off"
    rig.run("\n".join(lines), name)
    folder = Path(rig.signoff_env()["SIGNOFF_DIR"])
    data = measure.read_wrdata(folder / "noise.txt", 2)
    (folder / "noise.txt").rename(folder / f"{name}.txt")
    return data[:, 0], data[:, 1]


# ------------------------------------------------------------------------------
# Icarus runs of the real-number model
# ------------------------------------------------------------------------------
def write_parameters(path, values):
    path.write_text("".join(f"{name} {value:.12e}\n" for name, value in values.items()))


def icarus(folder, plusargs):
    binary = (folder / "model.vvp").resolve()
    if not binary.exists():
        result = subprocess.run(["iverilog", "-g2012", "-o", str(binary),
                                 str(ROOT / "model/guntra_loop.sv"), str(ROOT / "bench/model_tb.sv")],
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise rig.BenchError(f"iverilog failed: {result.stderr.strip()[:300]}")
    result = subprocess.run(["vvp", "-n", str(binary), *plusargs], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in log.upper() or "$finish called" not in log:
        raise rig.BenchError(f"model run failed: {log.strip()[-300:]}")
    return log


def model_lock(folder, code, parameters="model_params.txt", start=850, target=858, edges="model_edges.txt"):
    """Settling time of the model's step from N = start to target, started locked."""
    icarus(folder, [f"+guntra_params={folder / parameters}", f"+code={code}",
                    f"+n_start={start}", f"+n_step={target}", f"+step_ns={STEP_AT * 1e9:.6f}",
                    f"+stop_ns={(STEP_AT + RUN_AFTER_STEP) * 1e9:.6f}", f"+edges={edges}"])
    return measure.settling_time(np.loadtxt(folder / edges, ndmin=1), STEP_AT)


def model_ripple(folder, code, first=20, cycles=40, per_cycle=1000):
    """Locked VTUNE of the model at N = 858 over whole reference cycles."""
    start = T_ALIGN + first * PERIOD - 20e-9
    step = PERIOD / per_cycle
    icarus(folder, [f"+guntra_params={folder / 'model_params.txt'}", f"+code={code}",
                    "+n_start=858", f"+stop_ns={(start + cycles * PERIOD) * 1e9:.6f}",
                    "+edges=ripple_edges.txt", "+vtune=model_vtune.txt",
                    f"+sample_from_ns={start * 1e9:.6f}", f"+sample_ns={step * 1e9:.9f}"])
    data = np.loadtxt(folder / "model_vtune.txt", ndmin=2)
    if data.shape != (cycles * per_cycle, 2):
        raise rig.BenchError(f"model VTUNE: {data.shape[0]} samples, {cycles * per_cycle} expected")
    return data[:, 0], data[:, 1]


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def main():
    env = rig.signoff_env()
    folder = Path(env["SIGNOFF_DIR"])
    header = rig.header_at()
    temp = float(env["SIGNOFF_TEMP"])
    code, _ = rig.production_code()

    # block runs
    up, down = currents_per_code(header)
    q_pulse, t_reset = reset_pulses(header, code)
    i_leak, frequency, admittance = filter_and_leakage(header, code)
    r_filter, c1, c2 = loop.fit_filter(frequency, admittance)
    icp = (up[code] + down[code]) / 2
    print(f"model: code {code}, Icp {icp * 1e6:.4f} uA, UP-DOWN {(up[code] - down[code]) / icp * 100:+.3f} %, "
          f"pulse {q_pulse * 1e15:+.3f} fC over {t_reset * 1e9:.3f} ns, leak {i_leak * 1e12:+.2f} pA")
    print(f"model: R {r_filter / 1e3:.2f} kOhm, C1 {c1 * 1e12:.3f} pF, C2 {c2 * 1e12:.3f} pF at VTUNE")

    parameters = {f"i_up_{c}": up[c] for c in trim.CODES}
    parameters.update({f"i_dn_{c}": down[c] for c in trim.CODES})
    parameters.update({"q_pulse": q_pulse, "i_leak": i_leak, "t_reset": t_reset,
                       "r_filter": r_filter, "c1": c1, "c2": c2, "c_port": C_PORT,
                       "kv": KV, "f_band": F_BAND, "v_center": V_CENTER, "f_ref": F_REF,
                       "t_align": T_ALIGN})
    write_parameters(folder / "model_params.txt", parameters)

    # linear loop
    filter_values = loop.Filter(r_filter, c1, c2 + C_PORT)
    margins = {n: loop.crossover(icp, filter_values, KV, n, PERIOD) for n in N_RANGE}
    worst = min(margins, key=lambda n: margins[n][1])
    with open(folder / "open_loop.txt", "w") as handle:
        handle.write("# frequency_hz gain_db_714 phase_deg_714 gain_db_858 phase_deg_858\n")
        for f in np.logspace(3, 7, 161):
            row = [f]
            for n in (714, 858):
                gain = loop.open_loop(2j * math.pi * f, icp, filter_values, KV, n, PERIOD)
                row += [20 * math.log10(abs(gain)), loop.open_loop_phase_deg(f, filter_values, PERIOD)]
            handle.write(" ".join(f"{value:.9g}" for value in row) + "\n")
    for n in (714, 858):
        print(f"model: N {n}, crossover {margins[n][0] / 1e3:.2f} kHz, phase margin {margins[n][1]:.2f} deg")

    # noise, weighted by the reset-pulse duty
    f_off, noise_off = noise_run(header, code, sources_on=False)
    f_on, noise_on = noise_run(header, code, sources_on=True)
    if not np.array_equal(f_off, f_on):
        raise rig.BenchError("noise runs on different frequencies")
    duty = t_reset / PERIOD
    at = int(np.argmin(abs(f_off - 1e6)))
    if abs(f_off[at] / 1e6 - 1) > 1e-6:
        raise rig.BenchError("noise run holds no point at 1 MHz")
    expected = loop.resistor_noise(2j * math.pi * f_off[at], 4 * BOLTZMANN * (temp + 273.15) * r_filter,
                                   filter_values)
    ratio = noise_off[at] / expected
    print(f"model: noise at 1 MHz: filter {noise_off[at] * 1e9:.3f} nV/rtHz "
          f"(R's thermal noise through the filter: {expected * 1e9:.3f}), "
          f"sources on {noise_on[at] * 1e9:.3f} nV/rtHz, duty {duty * 100:.3f} %")
    if not 0.9 < ratio < 1.1:
        raise rig.BenchError(f"filter noise is {ratio:.3f} of R's thermal noise: the resistors do not "
                             "make their noise in .noise")
    density = np.sqrt(noise_off ** 2 + duty * (noise_on ** 2 - noise_off ** 2))
    phase_noise = loop.phase_noise_dbc(f_off, density, icp, filter_values, KV, 858, PERIOD)
    np.savetxt(folder / "phase_noise.txt", np.column_stack([f_off, noise_off, noise_on, density, phase_noise]),
               header="frequency_hz filter_v_rthz sources_on_v_rthz weighted_v_rthz phase_noise_dbc_hz",
               fmt="%.9g")

    # real-number model
    settle = model_lock(folder, code)
    fb_edges = np.loadtxt(folder / "model_edges.txt", ndmin=1)
    settle_interpolated = measure.settling_time_interpolated(fb_edges, STEP_AT)
    # same form as the lock bench's, for tools/agreement.py
    (folder / "lock_edges.txt").write_text(
        "# FB rising edges of the loop model, s; step at {:.9g} s\n".format(STEP_AT)
        + "\n".join(f"{edge:.15e}" for edge in fb_edges) + "\n")
    time, vtune = model_ripple(folder, code)
    amplitude = loop.fundamental(time, vtune, F_REF)
    if not amplitude > 0:
        raise rig.BenchError("locked VTUNE of the model has no component at 2 MHz")
    spur = 20 * math.log10(KV * amplitude / (2 * F_REF))
    print(f"model: locked VTUNE at N 858, {amplitude * 1e6:.4f} uV at 2 MHz")

    rig.figure("code", code)
    rig.figure("pm_min_deg", margins[worst][1])
    rig.figure("pm_worst_n", worst)
    rig.figure("lock_us", settle * 1e6)
    rig.figure("lock_interp_us", settle_interpolated * 1e6)
    print("model: pn_1mhz_dbc is an estimate from .noise: the pump's noise with both sources on, "
          "weighted by the reset-pulse duty, with the filter's")
    rig.figure("pn_1mhz_dbc", phase_noise[at])
    rig.figure("spur_dbc", spur)


if __name__ == "__main__":
    rig.bench_main("model", main)
