# ------------------------------------------------------------------------------
# test_measure.py  extractor tests on synthetic records
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from guntra.measure import (MeasureError, crossings, locked_error_ppm, peak_to_peak,
                            phase_errors, read_wrdata, settling_time, settling_time_interpolated,
                            window_frequencies)

CASES     = Path(__file__).parent / "cases"

REFERENCE = 2e6
PERIOD    = 1.0 / REFERENCE
WINDOW    = 10 * PERIOD
T0        = 20.1e-6
END       = T0 + 110e-6


# -- Synthetic FB edges ----------------------------------------------------------

def edges_of(phase, end=END):
    first = math.ceil(phase(np.array([0.0]))[0])
    last = math.floor(phase(np.array([end]))[0])
    targets = np.arange(first, last + 1, dtype=float)

    # phase is monotonic, so bisection finds every edge
    low, high = np.zeros(targets.size), np.full(targets.size, end)
    for _ in range(80):
        middle = 0.5 * (low + high)
        early = phase(middle) < targets
        low, high = np.where(early, middle, low), np.where(early, high, middle)
    return 0.5 * (low + high)


def step_phase(error_ppm, tau, offset_cycles=0.0, offset_tau=20e-6, constant_ppm=0.0):
    def phase(t):
        elapsed = np.maximum(t - T0, 0.0)
        return (REFERENCE * t * (1.0 + 1e-6 * constant_ppm) + 0.5
                + REFERENCE * 1e-6 * error_ppm * tau * (1.0 - np.exp(-elapsed / tau))
                + offset_cycles * np.exp(-t / offset_tau))
    return phase


def pulse_phase(pulses):
    def phase(t):
        total = REFERENCE * t + 0.5
        for start, duration, error_ppm in pulses:
            total = total + REFERENCE * 1e-6 * error_ppm * np.clip(t - start, 0.0, duration)
        return total
    return phase


def exponential_settle(error_ppm, tau, tol_ppm=10.0):
    # end of the ten-cycle window whose mean error is exactly tol_ppm
    growth = math.exp(WINDOW / tau) - 1.0
    return tau * math.log(abs(error_ppm) * tau * growth / (tol_ppm * WINDOW))


def assert_within_cycle(settle, expected):
    assert expected - PERIOD - 1e-9 < settle < expected + 1e-9


# -- read_wrdata -----------------------------------------------------------------

def test_wrdata_pairs():
    data = read_wrdata(CASES / "wrdata_two_vectors.txt", 4)
    assert data.shape == (5, 4)
    assert data[2].tolist() == [2e-10, 0.9, 2e-10, 0.9]
    assert data[4, 3] == 0.0


def test_wrdata_into_crossings():
    data = read_wrdata(CASES / "wrdata_two_vectors.txt", 4)
    rising = crossings(data[:, 0], data[:, 1], 0.6)
    falling = crossings(data[:, 2], data[:, 3], 0.6, rising=False)
    assert rising == pytest.approx([1.0e-10 + 1.0e-10 / 3.0], abs=1e-16)
    assert falling == pytest.approx([2.0e-10 + 2.0e-10 / 3.0], abs=1e-16)


@pytest.mark.parametrize("name", [
    "wrdata_empty.txt", "wrdata_header.txt", "wrdata_word.txt", "wrdata_nan.txt",
    "wrdata_inf.txt", "wrdata_short_row.txt", "wrdata_restart.txt",
    "wrdata_repeated_time.txt", "wrdata_one_row.txt", "no_such_file.txt"])
def test_wrdata_refuses(name):
    with pytest.raises(MeasureError):
        read_wrdata(CASES / name, 4)


def test_wrdata_column_count():
    with pytest.raises(MeasureError, match="columns"):
        read_wrdata(CASES / "wrdata_two_vectors.txt", 2)
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "wrdata_two_vectors.txt", "4")


# -- crossings -------------------------------------------------------------------

def test_crossings_piecewise():
    t = [0.0, 1.0, 2.0, 3.0, 4.0]
    v = [0.0, 2.0, 0.0, 2.0, 0.0]
    assert crossings(t, v, 0.5).tolist() == [0.25, 2.25]
    assert crossings(t, v, 0.5, rising=False).tolist() == [1.75, 3.75]


def test_crossings_sample_on_level():
    assert crossings([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 1.0, 2.0], 1.0).tolist() == [1.0]
    assert crossings([0.0, 1.0, 2.0], [0.0, 0.5, 0.9], 1.0).size == 0


def test_crossings_sine():
    t = np.linspace(0.0, 2e-6, 2001)
    v = np.sin(2 * np.pi * REFERENCE * t)
    cycles = np.arange(4)
    assert np.allclose(crossings(t, v, 0.5), (cycles + 1 / 12) * PERIOD, rtol=0, atol=5e-12)
    assert np.allclose(crossings(t, v, 0.5, rising=False), (cycles + 5 / 12) * PERIOD,
                       rtol=0, atol=5e-12)


@pytest.mark.parametrize("t, v", [
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0], [0.0]),
    ([], []),
    ([0.0, 1.0, 2.0], [0.0, math.nan, 1.0]),
    ([0.0, math.inf, 2.0], [0.0, 0.5, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 0.5, 1.0]),
    ([0.0, 1.0, 1.0], [0.0, 0.5, 1.0]),
    (["a", "b"], [0.0, 1.0]),
    (None, [0.0, 1.0]),
])
def test_crossings_refuses(t, v):
    with pytest.raises(MeasureError):
        crossings(t, v, 0.5)


# -- window_frequencies ----------------------------------------------------------

def test_windows_end_stamped():
    end_times, frequencies = window_frequencies([0.0, 1.0, 2.0, 4.0, 8.0], cycles=2)
    assert end_times.tolist() == [2.0, 4.0, 8.0]
    assert frequencies == pytest.approx([1.0, 2.0 / 3.0, 1.0 / 3.0], rel=1e-15)


def test_windows_ten_cycles():
    edges = np.arange(30) * PERIOD
    end_times, frequencies = window_frequencies(edges)
    assert end_times.size == 20
    assert end_times[0] == edges[10]
    assert frequencies == pytest.approx(np.full(20, REFERENCE), rel=1e-12)


@pytest.mark.parametrize("edges, cycles", [
    (np.arange(10) * PERIOD, 10),
    ([], 10),
    ([0.0, 2.0, 1.0, 3.0], 2),
    ([0.0, 1.0, 1.0, 3.0], 2),
    ([0.0, math.nan, 2.0, 3.0], 2),
    ([0.0, 1.0, 2.0, 3.0], 0),
    ("garbage", 2),
])
def test_windows_refuse(edges, cycles):
    with pytest.raises(MeasureError):
        window_frequencies(edges, cycles)


# -- settling_time ---------------------------------------------------------------

@pytest.mark.parametrize("error_ppm", [-9300.0, 9300.0])
@pytest.mark.parametrize("tau", [10e-6, 13e-6])
def test_settle_exponential(error_ppm, tau):
    settle = settling_time(edges_of(step_phase(error_ppm, tau)), T0)
    assert_within_cycle(settle, exponential_settle(error_ppm, tau))


def test_settle_tolerance_scales():
    edges = edges_of(step_phase(-9300.0, 10e-6))
    settle = settling_time(edges, T0, tol_ppm=20.0)
    assert_within_cycle(settle, exponential_settle(-9300.0, 10e-6, tol_ppm=20.0))


@pytest.mark.parametrize("pulses, expected", [
    # large step first, small late excursion: the late one sets the answer
    ([(T0, 10e-6, -5000.0), (T0 + 40e-6, 3e-6, 50.0)], 40e-6 + 3e-6 + WINDOW - 1e-6),
    # small excursion first, large late step
    ([(T0 + 2e-6, 3e-6, -50.0), (T0 + 30e-6, 10e-6, 5000.0)], 30e-6 + 10e-6 + WINDOW - 0.01e-6),
])
def test_settle_takes_last_excursion(pulses, expected):
    settle = settling_time(edges_of(pulse_phase(pulses)), T0)
    assert_within_cycle(settle, expected)


@pytest.mark.parametrize("phase", [
    step_phase(0.0, 10e-6),
    step_phase(500.0, 10e-6),
    step_phase(-500.0, 10e-6),
])
def test_settle_never_stepped(phase):
    with pytest.raises(MeasureError, match="never stepped"):
        settling_time(edges_of(phase), T0)


@pytest.mark.parametrize("phase", [
    step_phase(-9300.0, 40e-6),
    pulse_phase([(T0, 10e-6, -5000.0), (END - 3e-6, 10e-6, 50.0)]),
])
def test_settle_never_settled(phase):
    with pytest.raises(MeasureError, match="never settled"):
        settling_time(edges_of(phase), T0)


@pytest.mark.parametrize("offset_cycles", [0.45, -0.45])
def test_settle_unlocked_start(offset_cycles):
    with pytest.raises(MeasureError, match="not started locked"):
        settling_time(edges_of(step_phase(-9300.0, 10e-6, offset_cycles)), T0)


def test_settle_locked_limit():
    settle = settling_time(edges_of(step_phase(-9300.0, 10e-6, constant_ppm=0.5)), T0)
    assert_within_cycle(settle, exponential_settle(-9300.0, 10e-6, tol_ppm=10.5))
    with pytest.raises(MeasureError, match="not started locked"):
        settling_time(edges_of(step_phase(-9300.0, 10e-6, constant_ppm=2.0)), T0)


def test_settle_judges_last_window_before_step():
    early = [(1e-6, 3e-6, 50.0), (T0, 10e-6, -5000.0)]
    late = [(T0 - 4e-6, 4e-6, 5.0), (T0, 10e-6, -5000.0)]
    assert_within_cycle(settling_time(edges_of(pulse_phase(early)), T0), 10e-6 + WINDOW - 0.01e-6)
    with pytest.raises(MeasureError, match="not started locked"):
        settling_time(edges_of(pulse_phase(late)), T0)


def test_settle_no_window_before_step():
    edges = edges_of(step_phase(-9300.0, 10e-6))
    with pytest.raises(MeasureError, match="not started locked"):
        settling_time(edges, edges[9] + 0.1 * PERIOD)


def test_settle_truncated_record():
    expected = exponential_settle(-9300.0, 10e-6)
    phase = step_phase(-9300.0, 10e-6)
    with pytest.raises(MeasureError, match="too short"):
        settling_time(edges_of(phase, T0 + expected + 5e-6), T0)
    settle = settling_time(edges_of(phase, T0 + expected + 12e-6), T0)
    assert_within_cycle(settle, expected)


@pytest.mark.parametrize("edges, t0", [
    ([], T0),
    ("garbage", T0),
    (np.array([0.0, math.nan, 1.0]), T0),
    (None, T0),
    (edges_of(step_phase(-9300.0, 10e-6)), math.nan),
])
def test_settle_garbled(edges, t0):
    with pytest.raises(MeasureError):
        settling_time(edges, t0)


def test_settle_swapped_edges():
    edges = edges_of(step_phase(-9300.0, 10e-6))
    edges[100], edges[101] = edges[101], edges[100]
    with pytest.raises(MeasureError, match="not strictly increasing"):
        settling_time(edges, T0)


# -- settling_time_interpolated --------------------------------------------------

@pytest.mark.parametrize("error_ppm", [-9300.0, 9300.0])
@pytest.mark.parametrize("tau", [7e-6, 10e-6, 13e-6])
def test_settle_interpolated_exponential(error_ppm, tau):
    # linear between windows 0.5 us apart on an exponential: within 5 ns
    edges = edges_of(step_phase(error_ppm, tau))
    settle = settling_time_interpolated(edges, T0)
    assert settle == pytest.approx(exponential_settle(error_ppm, tau), abs=5e-9)
    on_grid = settling_time(edges, T0)
    assert on_grid < settle <= on_grid + PERIOD * (1 + 1e-2)


@pytest.mark.parametrize("pulses, expected", [
    # the window mean is linear in its end time at these crossings, so the answers are exact
    ([(T0, 10e-6, -5000.0), (T0 + 40e-6, 3e-6, 50.0)], 40e-6 + 3e-6 + WINDOW - 1e-6),
    ([(T0, 10e-6, 5000.0), (T0 + 40e-6, 3e-6, -50.0)], 40e-6 + 3e-6 + WINDOW - 1e-6),
    # small excursion first, large late step with a 40 ppm tail
    ([(T0 + 2e-6, 3e-6, -50.0), (T0 + 30e-6, 10e-6, 5000.0), (T0 + 40e-6, 2e-6, 40.0)],
     40e-6 + 2e-6 + WINDOW - 1.25e-6),
    ([(T0 + 2e-6, 3e-6, 50.0), (T0 + 30e-6, 10e-6, -5000.0), (T0 + 40e-6, 2e-6, -40.0)],
     40e-6 + 2e-6 + WINDOW - 1.25e-6),
])
def test_settle_interpolated_takes_last_crossing(pulses, expected):
    settle = settling_time_interpolated(edges_of(pulse_phase(pulses)), T0)
    assert settle == pytest.approx(expected, abs=1e-9)


def test_settle_interpolated_tolerance_scales():
    edges = edges_of(step_phase(-9300.0, 10e-6))
    settle = settling_time_interpolated(edges, T0, tol_ppm=20.0)
    assert settle == pytest.approx(exponential_settle(-9300.0, 10e-6, tol_ppm=20.0), abs=5e-9)


@pytest.mark.parametrize("edges, t0, match", [
    ([], T0, None),
    ("garbage", T0, None),
    (None, T0, None),
    (np.array([0.0, math.nan, 1.0]), T0, None),
    (edges_of(step_phase(-9300.0, 10e-6)), math.nan, None),
    (edges_of(step_phase(-9300.0, 10e-6))[:60], T0, "never settled"),
    (edges_of(step_phase(0.0, 10e-6)), T0, "never stepped"),
    (edges_of(step_phase(-9300.0, 10e-6, 0.45)), T0, "not started locked"),
    (edges_of(step_phase(-9300.0, 10e-6))[::-1], T0, "not strictly increasing"),
])
def test_settle_interpolated_refuses(edges, t0, match):
    with pytest.raises(MeasureError, match=match):
        settling_time_interpolated(edges, t0)


# -- phase_errors ----------------------------------------------------------------

REF_EDGES = np.arange(10) * PERIOD


def test_phase_errors_known():
    offsets = np.array([3e-9, -2e-9, 25e-9, -25e-9, 0.0, 1e-9, 40e-9, -7e-9, 5e-12, -90e-9])
    errors = phase_errors(REF_EDGES, REF_EDGES + offsets)
    assert np.allclose(errors, offsets, rtol=0, atol=1e-18)


def test_phase_errors_sign():
    late = phase_errors(REF_EDGES, REF_EDGES + 4e-9)
    early = phase_errors(REF_EDGES + 4e-9, REF_EDGES)
    assert late == pytest.approx(np.full(10, 4e-9), abs=1e-18)
    assert early == pytest.approx(np.full(10, -4e-9), abs=1e-18)


def test_phase_errors_nearest():
    early = phase_errors(REF_EDGES, REF_EDGES[:-1] + 0.4 * PERIOD)
    late = phase_errors(REF_EDGES, REF_EDGES[:-1] + 0.6 * PERIOD)
    assert early == pytest.approx(np.full(9, 0.4 * PERIOD), abs=1e-18)
    assert late == pytest.approx(np.full(9, -0.4 * PERIOD), abs=1e-18)


def test_phase_errors_uneven_periods():
    reference = [0.0, 500e-9, 1100e-9]
    assert phase_errors(reference, [240e-9]) == pytest.approx([240e-9], abs=1e-18)
    assert phase_errors(reference, [780e-9]) == pytest.approx([280e-9], abs=1e-18)
    assert phase_errors(reference, [820e-9]) == pytest.approx([-280e-9], abs=1e-18)


@pytest.mark.parametrize("reference, feedback", [
    (REF_EDGES, []),
    ([], REF_EDGES),
    ([0.0], [1e-9]),
    (REF_EDGES, [REF_EDGES[3] + 0.5 * PERIOD]),
    (REF_EDGES, [REF_EDGES[-1] + 0.7 * PERIOD]),
    (REF_EDGES, [REF_EDGES[0] - 0.7 * PERIOD]),
    (REF_EDGES, [REF_EDGES[2] + 1e-9, REF_EDGES[2] + 5e-9]),
    (REF_EDGES, REF_EDGES[[1, 2, 4]] + 1e-9),
    (REF_EDGES, [REF_EDGES[2], math.nan]),
    (REF_EDGES[::-1], REF_EDGES),
    ("garbage", REF_EDGES),
])
def test_phase_errors_refuses(reference, feedback):
    with pytest.raises(MeasureError):
        phase_errors(reference, feedback)


# -- peak_to_peak ----------------------------------------------------------------

TIMES = np.arange(11.0)


def test_peak_to_peak_sine():
    t = np.linspace(0.0, 1e-6, 401)
    v = 0.8 + 0.25e-3 * np.sin(2 * np.pi * 4e6 * t)
    assert peak_to_peak(t, v, 0.0, 1e-6) == pytest.approx(0.5e-3, rel=1e-9)


@pytest.mark.parametrize("signal, tail", [
    ([0, 0, 3, 0, -1, 0, 0, 0, 0, 0, 0], 1.0),
    ([0, 0, -1, 0, 3, 0, 0, 0, 0, 0, 0], 3.0),
])
def test_peak_to_peak_window(signal, tail):
    assert peak_to_peak(TIMES, signal, 1.0, 5.0) == 4.0
    assert peak_to_peak(TIMES, signal, 2.0, 4.0) == 4.0
    assert peak_to_peak(TIMES, signal, 3.0, 10.0) == tail
    assert peak_to_peak(TIMES, signal, 5.0, 10.0) == 0.0


@pytest.mark.parametrize("t, v, start, stop", [
    (TIMES, np.zeros(11), 1.5, 3.5),
    (TIMES, np.zeros(11), 5.0, 5.0),
    (TIMES, np.zeros(11), 6.0, 2.0),
    (TIMES, np.zeros(11), -1.0, 4.0),
    (TIMES, np.zeros(11), 4.0, 11.0),
    (TIMES, np.zeros(10), 1.0, 5.0),
    (TIMES, [0, 0, math.nan, 0, 0, 0, 0, 0, 0, 0, 0], 1.0, 5.0),
    (TIMES, np.zeros(11), math.nan, 5.0),
    (TIMES[::-1], np.zeros(11), 1.0, 5.0),
    ([], [], 1.0, 5.0),
])
def test_peak_to_peak_refuses(t, v, start, stop):
    with pytest.raises(MeasureError):
        peak_to_peak(t, v, start, stop)


# -- locked_error_ppm ------------------------------------------------------------

def test_locked_error_of_known_offset():
    edges = np.arange(12) * PERIOD * (1 - 0.6e-6)
    assert locked_error_ppm(edges, edges[-1]) == pytest.approx(0.6, rel=1e-6)
    slow = np.arange(12) * PERIOD * (1 + 0.3e-6)
    assert locked_error_ppm(slow, slow[-1]) == pytest.approx(0.3, rel=1e-4)


def test_locked_error_judges_last_window_by_until():
    # one slow cycle: the windows holding it read 0.8 ppm low in frequency
    edges = np.concatenate([np.arange(12) * PERIOD, 11 * PERIOD + (1 + 8e-6) * PERIOD
                            + np.arange(10) * PERIOD])
    assert locked_error_ppm(edges, edges[10]) == pytest.approx(0.0, abs=1e-6)
    assert locked_error_ppm(edges, edges[12]) == pytest.approx(0.8, rel=1e-3)


@pytest.mark.parametrize("ppm", [1.5, -1.5])
def test_locked_error_refuses_unlocked(ppm):
    edges = np.arange(12) * PERIOD * (1 + 1e-6 * ppm)
    with pytest.raises(MeasureError, match="not started locked"):
        locked_error_ppm(edges, edges[-1])


@pytest.mark.parametrize("edges, until", [
    (np.arange(10) * PERIOD, 1.0),
    (np.arange(12) * PERIOD, 5 * PERIOD),
    ([], 1.0),
    ([0.0, math.nan] + [PERIOD * k for k in range(2, 12)], 1.0),
    (np.arange(12)[::-1] * PERIOD, 1.0),
    (np.arange(12) * PERIOD, None),
])
def test_locked_error_refuses_garbled(edges, until):
    with pytest.raises(MeasureError):
        locked_error_ppm(edges, until)
