# ------------------------------------------------------------------------------
# measure.py  settling, phase-error and peak-to-peak extractors
# ------------------------------------------------------------------------------

import math
import os

import numpy as np


class MeasureError(ValueError):
    pass


# -- Input checks ----------------------------------------------------------------

def _vector(name, values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds NaN or inf")
    return array


def _increasing(name, array):
    if np.any(np.diff(array) <= 0.0):
        index = int(np.argmax(np.diff(array) <= 0.0))
        raise MeasureError(
            f"{name} is not strictly increasing at index {index + 1} "
            f"({array[index]!r} then {array[index + 1]!r})")


def _scalar(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name} is not finite: {value!r}")
    return number


def _count(name, value, minimum):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < minimum:
        raise MeasureError(f"{name} must be an integer of at least {minimum}, got {value!r}")
    return int(value)


def _waveform(t, v):
    t = _vector("time", t)
    v = _vector("signal", v)
    if t.size != v.size:
        raise MeasureError(f"time has {t.size} points but signal has {v.size}")
    if t.size < 2:
        raise MeasureError(f"waveform has {t.size} points, at least 2 are needed")
    _increasing("time", t)
    return t, v


# -- ngspice wrdata --------------------------------------------------------------

def read_wrdata(path, columns):
    columns = _count("columns", columns, 2)
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: not a file")

    rows = []
    with open(path, encoding="ascii", errors="replace") as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise MeasureError(
                    f"{path}:{number}: {len(fields)} columns, expected {columns}")
            try:
                row = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(
                    f"{path}:{number}: not a row of numbers: {line.strip()!r}") from None
            if not all(math.isfinite(value) for value in row):
                raise MeasureError(f"{path}:{number}: NaN or inf: {line.strip()!r}")
            rows.append(row)

    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least 2 are needed")

    data = np.array(rows)

    # A second run appended to the file restarts time and fails here. Time points
    # closer than ngspice's default nine digits print alike, so benches that keep
    # edges write with numdgt set to 12.
    try:
        _increasing("time", data[:, 0])
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    return data


# -- Edges and windows -----------------------------------------------------------

def crossings(t, v, level, rising=True):
    t, v = _waveform(t, v)
    level = _scalar("level", level)

    if rising:
        leaving, reaching = v[:-1] < level, v[1:] >= level
    else:
        leaving, reaching = v[:-1] > level, v[1:] <= level
    index = np.nonzero(leaving & reaching)[0]

    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def _edges(name, edges):
    edges = _vector(name, edges)
    _increasing(name, edges)
    return edges


def window_frequencies(edges, cycles=10):
    cycles = _count("cycles", cycles, 1)
    edges = _edges("edges", edges)
    if edges.size < cycles + 1:
        raise MeasureError(f"{edges.size} edges, a {cycles}-cycle window needs {cycles + 1}")

    end_times = edges[cycles:]
    return end_times, cycles / (end_times - edges[:-cycles])


# -- Locked start ----------------------------------------------------------------

def locked_error_ppm(edges, until, target_hz=2e6, cycles=10, locked_ppm=1.0):
    """Error of the last window of cycles edges that ends by until, in ppm of
    target_hz; raises when there is none or it is more than locked_ppm off."""
    until = _scalar("until", until)
    target_hz = _scalar("target_hz", target_hz)
    locked_ppm = _scalar("locked_ppm", locked_ppm)
    if target_hz <= 0.0 or locked_ppm < 0.0:
        raise MeasureError(f"limits out of order: target_hz {target_hz}, locked_ppm {locked_ppm}")

    end_times, frequencies = window_frequencies(edges, cycles)
    before = np.nonzero(end_times <= until)[0]
    if before.size == 0:
        raise MeasureError(f"not started locked: no {cycles}-cycle window ends by {until:g} s")
    error_ppm = abs(frequencies[before[-1]] / target_hz - 1.0) * 1e6
    if error_ppm > locked_ppm:
        raise MeasureError(
            f"not started locked: the window ending at {end_times[before[-1]]:g} s "
            f"is {error_ppm:.3g} ppm off, limit {locked_ppm:g} ppm")
    return float(error_ppm)


# -- Settling time ---------------------------------------------------------------

def _last_outside(edges, t0, target_hz, tol_ppm, cycles, step_ppm, locked_ppm, hold_cycles):
    """Window end times, signed errors in ppm, and the index of the last window
    after t0 outside tol_ppm, once the record has been checked: locked before
    t0, stepped after it, settled before its end, and held long enough."""
    t0 = _scalar("t0", t0)
    target_hz = _scalar("target_hz", target_hz)
    tol_ppm = _scalar("tol_ppm", tol_ppm)
    step_ppm = _scalar("step_ppm", step_ppm)
    locked_ppm = _scalar("locked_ppm", locked_ppm)
    hold_cycles = _count("hold_cycles", hold_cycles, 0)
    if target_hz <= 0.0 or tol_ppm <= 0.0 or locked_ppm < 0.0 or step_ppm <= tol_ppm:
        raise MeasureError(
            f"limits out of order: target_hz {target_hz}, tol_ppm {tol_ppm}, "
            f"step_ppm {step_ppm}, locked_ppm {locked_ppm}")

    edges = _edges("edges", edges)
    locked_error_ppm(edges, t0, target_hz, cycles, locked_ppm)
    end_times, frequencies = window_frequencies(edges, cycles)
    signed_ppm = (frequencies / target_hz - 1.0) * 1e6
    error_ppm = np.abs(signed_ppm)

    # step seen
    after = np.nonzero(end_times > t0)[0]
    if after.size == 0 or np.max(error_ppm[after]) <= step_ppm:
        worst = np.max(error_ppm[after]) if after.size else 0.0
        raise MeasureError(
            f"never stepped: no window after t0 is more than {step_ppm:g} ppm off "
            f"(largest {worst:.3g} ppm)")

    # last window outside tolerance
    outside = after[error_ppm[after] > tol_ppm]
    last = outside[-1]
    if last == end_times.size - 1:
        raise MeasureError(
            f"never settled: the last window, ending at {end_times[-1]:g} s, "
            f"is {error_ppm[-1]:.3g} ppm off, limit {tol_ppm:g} ppm")

    settled_at = end_times[last]
    held = int(np.count_nonzero(edges > settled_at))
    if held < hold_cycles:
        raise MeasureError(
            f"record too short: {held} edges after settling at {settled_at:g} s, "
            f"{hold_cycles} needed")
    return t0, tol_ppm, end_times, signed_ppm, int(last)


def settling_time(edges, t0, target_hz=2e6, tol_ppm=10.0, cycles=10,
                  step_ppm=1000.0, locked_ppm=1.0, hold_cycles=20):
    """End of the last ten-cycle window after t0 outside tol_ppm, from t0.

    The answer falls on the window grid: it is the end time of a window."""
    t0, _, end_times, _, last = _last_outside(edges, t0, target_hz, tol_ppm, cycles,
                                              step_ppm, locked_ppm, hold_cycles)
    return end_times[last] - t0


def settling_time_interpolated(edges, t0, target_hz=2e6, tol_ppm=10.0, cycles=10,
                               step_ppm=1000.0, locked_ppm=1.0, hold_cycles=20):
    """Time from t0 of the last tol_ppm crossing of the ten-cycle frequency.

    The record is checked as settling_time checks it. The signed error is
    taken as linear in the windows' end times between the last window outside
    tol_ppm and the first one inside, and the answer is where it crosses the
    tolerance on the side of the one outside. It lies within one window step
    after settling_time's answer, the end of the last window outside."""
    t0, tol_ppm, end_times, signed_ppm, last = _last_outside(
        edges, t0, target_hz, tol_ppm, cycles, step_ppm, locked_ppm, hold_cycles)
    outside, inside = signed_ppm[last], signed_ppm[last + 1]
    level = math.copysign(tol_ppm, outside)
    # |outside| > tol_ppm >= |inside|, so the fraction lies in (0, 1]
    fraction = (outside - level) / (outside - inside)
    return end_times[last] + fraction * (end_times[last + 1] - end_times[last]) - t0


# -- Phase error -----------------------------------------------------------------

def phase_errors(ref_edges, fb_edges):
    reference = _edges("REF edges", ref_edges)
    feedback = _edges("FB edges", fb_edges)
    if reference.size < 2 or feedback.size < 1:
        raise MeasureError(
            f"{reference.size} REF and {feedback.size} FB edges, "
            "at least 2 REF and 1 FB are needed")

    # nearest REF edge and the REF period on that side of it
    right = np.clip(np.searchsorted(reference, feedback), 1, reference.size - 1)
    left = right - 1
    nearest = np.where(feedback - reference[left] <= reference[right] - feedback, left, right)
    errors = feedback - reference[nearest]
    side = np.where(errors >= 0.0, np.minimum(nearest, reference.size - 2),
                    np.maximum(nearest - 1, 0))
    periods = reference[side + 1] - reference[side]

    # an edge within rounding of half a period is as near to one REF edge as the other
    ambiguous = np.abs(errors) >= 0.5 * periods * (1.0 - 1e-9)
    if np.any(ambiguous):
        index = int(np.argmax(ambiguous))
        raise MeasureError(
            f"FB edge at {feedback[index]:g} s is half a REF period or more "
            "from every REF edge")

    # a cycle slip leaves one REF edge with two FB edges, or none
    steps = np.diff(nearest)
    if np.any(steps != 1):
        index = int(np.argmax(steps != 1))
        raise MeasureError(
            f"FB edges at {feedback[index]:g} and {feedback[index + 1]:g} s "
            f"pair with REF edges {nearest[index]} and {nearest[index + 1]}, not consecutive")
    return errors


# -- Peak to peak ----------------------------------------------------------------

def peak_to_peak(t, v, start, stop):
    t, v = _waveform(t, v)
    start = _scalar("start", start)
    stop = _scalar("stop", stop)
    if start >= stop:
        raise MeasureError(f"window start {start:g} s is not before stop {stop:g} s")
    if start < t[0] or stop > t[-1]:
        raise MeasureError(
            f"window {start:g} to {stop:g} s lies outside the data, {t[0]:g} to {t[-1]:g} s")

    inside = v[(t >= start) & (t <= stop)]
    if inside.size < 3:
        raise MeasureError(f"window {start:g} to {stop:g} s holds {inside.size} samples, 3 needed")
    return float(np.max(inside) - np.min(inside))
