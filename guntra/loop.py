# ------------------------------------------------------------------------------
# loop.py  linear loop, filter fit and ripple spectrum
# ------------------------------------------------------------------------------

import math
from collections import namedtuple

import numpy as np

# c2 is everything at VTUNE: the filter's shunt capacitor, the pump's output,
# the wiring and the VCO port
Filter = namedtuple("Filter", "r c1 c2")


class LoopError(ValueError):
    pass


def _filter(values):
    if not isinstance(values, Filter):
        raise LoopError(f"not a Filter: {values!r}")
    for name, value in zip(values._fields, values):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise LoopError(f"filter {name} must be a positive number, got {value!r}")
    return values


# -- Transfer functions ----------------------------------------------------------

def impedance(s, values):
    """Filter impedance at VTUNE: R in series with C1, C2 across."""
    r, c1, c2 = _filter(values)
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


def open_loop(s, icp, values, kv, modulus, period):
    """Phase-domain open-loop gain with the PFD's half-period sampling delay.

    Icp/2pi from the pump, Z from the filter, 2pi Kv/s from the VCO and 1/N
    from the divider.
    """
    return icp * impedance(s, values) * kv / (s * modulus) * np.exp(-s * period / 2)


def open_loop_phase_deg(frequency, values, period):
    """Phase of open_loop in degrees, unwrapped: two integrators, the zero,
    the pole and the sampling delay."""
    r, c1, c2 = _filter(values)
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    radians = (-math.pi + np.arctan(omega * r * c1) - np.arctan(omega * r * c1 * c2 / (c1 + c2))
               - omega * period / 2)
    return np.degrees(radians)


def crossover(icp, values, kv, modulus, period, low=1e2, high=1e8):
    """Unity-gain frequency and phase margin in degrees. The gain falls
    monotonically with frequency, so bisection finds the one crossing."""
    def gain(f):
        return abs(open_loop(2j * math.pi * f, icp, values, kv, modulus, period))

    if not gain(low) > 1 > gain(high):
        raise LoopError(f"no unity-gain crossing between {low:g} and {high:g} Hz")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if gain(middle) > 1:
            low = middle
        else:
            high = middle
        if high / low < 1 + 1e-12:
            break
    f_c = math.sqrt(low * high)
    return f_c, 180 + float(open_loop_phase_deg(f_c, values, period))


# -- Filter from its admittance --------------------------------------------------

def filter_admittance(s, values):
    return 1 / impedance(s, values)


def fit_filter(frequency, admittance, guess=(288e3, 47e-12, 2.5e-12), low=1e3, high=1e7,
               tolerance=0.02):
    """R, C1 and C2 that best give the admittance between low and high.

    Gauss-Newton on the logarithms of the three values, weighted so that
    every frequency counts alike. A fit worse than tolerance (relative rms)
    is refused, because then the network at VTUNE is not this filter.
    """
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != admittance.shape:
        raise LoopError("frequency and admittance must be vectors of one length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(admittance))):
        raise LoopError("admittance holds NaN or inf")
    inside = (frequency >= low) & (frequency <= high)
    if inside.sum() < 6:
        raise LoopError(f"{inside.sum()} admittance points between {low:g} and {high:g} Hz, 6 needed")
    s = 2j * math.pi * frequency[inside]
    measured = admittance[inside]

    def residual(logs):
        model = filter_admittance(s, Filter(*np.exp(logs)))
        ratio = model / measured - 1
        return np.concatenate([ratio.real, ratio.imag])

    logs = np.log(np.asarray(guess, dtype=float))
    for _ in range(100):
        base = residual(logs)
        jacobian = np.empty((base.size, 3))
        for k in range(3):
            shifted = logs.copy()
            shifted[k] += 1e-6
            jacobian[:, k] = (residual(shifted) - base) / 1e-6
        step, *_ = np.linalg.lstsq(jacobian, -base, rcond=None)
        logs = logs + np.clip(step, -0.5, 0.5)
        if np.max(np.abs(step)) < 1e-10:
            break
    error = math.sqrt(np.mean(residual(logs) ** 2))
    if not error < tolerance:
        raise LoopError(f"filter fit leaves {error * 100:.2g} % rms of the admittance")
    return tuple(float(value) for value in np.exp(logs))


# -- Noise -----------------------------------------------------------------------

def resistor_noise(s, four_ktr, values):
    """VTUNE noise density of R's thermal noise, in V/rtHz."""
    r, c1, c2 = _filter(values)
    shunt = 1 / (s * c2)
    return math.sqrt(four_ktr) * abs(shunt / (shunt + r + 1 / (s * c1)))


def phase_noise_dbc(frequency, density, icp, values, kv, modulus, period):
    """Single-sideband phase noise of the VCO from a VTUNE noise density
    inside the loop: Kv vn / f, divided by 1 + G, halved."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or np.any(frequency <= 0) or np.any(density < 0):
        raise LoopError("noise density and frequency do not match or are not positive")
    gain = open_loop(2j * math.pi * frequency, icp, values, kv, modulus, period)
    phase = (kv * density / frequency) ** 2 / np.abs(1 + gain) ** 2
    return 10 * np.log10(phase / 2)


# -- Ripple ----------------------------------------------------------------------

def fundamental(time, signal, frequency):
    """Peak amplitude of the component at frequency, from uniform samples
    that span whole cycles of it."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 8:
        raise LoopError("time and signal must be vectors of one length, 8 samples or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise LoopError("ripple samples hold NaN or inf")
    steps = np.diff(time)
    if np.any(steps <= 0) or np.max(np.abs(steps / steps.mean() - 1)) > 1e-6:
        raise LoopError("ripple samples are not uniform in time")
    cycles = time.size * steps.mean() * frequency
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise LoopError(f"ripple samples span {cycles:.6g} cycles, not a whole number")
    phasor = np.sum(signal * np.exp(-2j * math.pi * frequency * time)) * 2 / time.size
    return float(abs(phasor))


def reference_spur(time, signal, start, cycles, frequency, kv, per_cycle=4000):
    """Reference spur in dBc of a VCO tuned by signal, and the amplitude of
    signal's component at frequency, both over whole cycles from start.

    The record is resampled uniformly and a least-squares line is taken out
    first, so that a slow drift of VTUNE does not read as a spur. The
    sideband of the narrowband FM is Kv A / 2f.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise LoopError("time and signal must be vectors of one length, 2 samples or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise LoopError("VTUNE record holds NaN or inf")
    if np.any(np.diff(time) <= 0):
        raise LoopError("VTUNE record's time is not strictly increasing")
    for name, value in (("start", start), ("frequency", frequency), ("kv", kv)):
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise LoopError(f"{name} must be a finite number, got {value!r}")
    if frequency <= 0 or kv <= 0:
        raise LoopError(f"frequency and kv must be positive, got {frequency!r} and {kv!r}")
    for name, value in (("cycles", cycles), ("per_cycle", per_cycle)):
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise LoopError(f"{name} must be a positive integer, got {value!r}")
    if per_cycle < 8:
        raise LoopError(f"per_cycle must be at least 8, got {per_cycle}")

    period = 1 / frequency
    stop = start + cycles * period
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise LoopError(f"window {start:g} to {stop:g} s lies outside the record, "
                        f"{time[0]:g} to {time[-1]:g} s")
    uniform = start + np.arange(cycles * per_cycle) * (period / per_cycle)
    samples = np.interp(uniform, time, signal)

    # linear detrend over the window
    slope, intercept = np.polyfit(uniform - start, samples, 1)
    samples = samples - (intercept + slope * (uniform - start))

    amplitude = fundamental(uniform, samples, frequency)
    if not amplitude > 0:
        raise LoopError(f"VTUNE record has no component at {frequency:g} Hz")
    return amplitude, 20 * math.log10(kv * amplitude / (2 * frequency))
