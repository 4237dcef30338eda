# ------------------------------------------------------------------------------
# test_loop.py  linear loop, filter fit and ripple tests
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from guntra.loop import (Filter, LoopError, crossover, filter_admittance, fit_filter,
                         fundamental, open_loop, open_loop_phase_deg, phase_noise_dbc,
                         reference_spur, resistor_noise)

PERIOD  = 500e-9
KV      = 100e6
NOMINAL = Filter(288e3, 47e-12, 3.0e-12)


# -- Crossover and phase margin --------------------------------------------------

def test_plan_loop_values():
    # loop design table: 50.0 kHz and 58 deg at N 858, 58.6 kHz and 57 deg at N 714
    f_858, pm_858 = crossover(10e-6, NOMINAL, KV, 858, PERIOD)
    f_714, pm_714 = crossover(10e-6, NOMINAL, KV, 714, PERIOD)
    assert f_858 == pytest.approx(50.0e3, rel=2e-3)
    assert pm_858 == pytest.approx(58.0, abs=0.5)
    assert f_714 == pytest.approx(58.6e3, rel=1e-2)
    assert pm_714 == pytest.approx(57.0, abs=0.5)


def test_gain_is_one_at_crossover():
    f_c, _ = crossover(10e-6, NOMINAL, KV, 858, PERIOD)
    assert abs(open_loop(2j * math.pi * f_c, 10e-6, NOMINAL, KV, 858, PERIOD)) == pytest.approx(1, rel=1e-9)


def test_crossover_follows_pump_current():
    low, _ = crossover(5e-6, NOMINAL, KV, 858, PERIOD)
    high, _ = crossover(20e-6, NOMINAL, KV, 858, PERIOD)
    assert low < 40e3 < 60e3 < high


def test_unwrapped_phase_matches_complex_gain():
    for f in (1e3, 30e3, 200e3, 3e6):
        gain = open_loop(2j * math.pi * f, 10e-6, NOMINAL, KV, 858, PERIOD)
        unwrapped = open_loop_phase_deg(f, NOMINAL, PERIOD)
        assert (unwrapped - math.degrees(np.angle(gain))) % 360 == pytest.approx(0, abs=1e-6) or \
            (unwrapped - math.degrees(np.angle(gain))) % 360 == pytest.approx(360, abs=1e-6)


def test_sampling_delay_costs_phase():
    f_c, with_delay = crossover(10e-6, NOMINAL, KV, 858, PERIOD)
    _, without = crossover(10e-6, NOMINAL, KV, 858, 1e-15)
    assert without - with_delay == pytest.approx(360 * f_c * PERIOD / 2, rel=0.05)


def test_no_crossing_fails():
    with pytest.raises(LoopError):
        crossover(1e-18, NOMINAL, KV, 858, PERIOD)


def test_bad_filter_fails():
    with pytest.raises(LoopError):
        crossover(10e-6, Filter(288e3, -47e-12, 3e-12), KV, 858, PERIOD)
    with pytest.raises(LoopError):
        crossover(10e-6, (288e3, 47e-12, 3e-12), KV, 858, PERIOD)


# -- Filter fit ------------------------------------------------------------------

FREQUENCY = np.logspace(2, 8, 61)


def test_fit_recovers_known_filter():
    for values in (Filter(310e3, 44e-12, 2.7e-12), Filter(260e3, 52e-12, 2.3e-12)):
        admittance = filter_admittance(2j * math.pi * FREQUENCY, values)
        assert fit_filter(FREQUENCY, admittance) == pytest.approx(tuple(values), rel=1e-6)


def test_fit_refuses_other_network():
    # a 10 MOhm leak to ground dominates the admittance below 1 kHz
    admittance = filter_admittance(2j * math.pi * FREQUENCY, NOMINAL) + 1e-7
    with pytest.raises(LoopError):
        fit_filter(FREQUENCY, admittance)


def test_fit_refuses_garbled_input():
    admittance = filter_admittance(2j * math.pi * FREQUENCY, NOMINAL)
    admittance[10] = np.nan
    with pytest.raises(LoopError):
        fit_filter(FREQUENCY, admittance)
    with pytest.raises(LoopError):
        fit_filter(FREQUENCY[:5], admittance[:5])
    with pytest.raises(LoopError):
        fit_filter(FREQUENCY, admittance[:-1])


# -- Noise -----------------------------------------------------------------------

def test_resistor_noise_limits():
    four_ktr = 4 * 1.380649e-23 * 300 * 288e3
    r, c1, c2 = NOMINAL
    # low offsets: C1 and C2 divide R's noise; high offsets: C2 and R low-pass it
    low = resistor_noise(2j * math.pi * 1.0, four_ktr, NOMINAL)
    assert low == pytest.approx(math.sqrt(four_ktr) * c1 / (c1 + c2), rel=1e-6)
    high = resistor_noise(2j * math.pi * 100e6, four_ktr, NOMINAL)
    assert high == pytest.approx(math.sqrt(four_ktr) / (2 * math.pi * 100e6 * r * c2), rel=1e-3)


def test_phase_noise_open_loop_value():
    # 10 nV/rtHz on 100 MHz/V at 1 MHz: (1e-6)^2 / 2 is -123.0 dBc/Hz
    value = phase_noise_dbc([1e6], [10e-9], 1e-15, NOMINAL, KV, 858, PERIOD)
    assert value[0] == pytest.approx(-123.01, abs=0.01)


def test_phase_noise_loop_suppresses_inside_bandwidth():
    frequency = np.array([5e3, 1e6])
    open_ = phase_noise_dbc(frequency, [10e-9, 10e-9], 1e-15, NOMINAL, KV, 858, PERIOD)
    closed = phase_noise_dbc(frequency, [10e-9, 10e-9], 10e-6, NOMINAL, KV, 858, PERIOD)
    assert closed[0] < open_[0] - 20
    assert closed[1] == pytest.approx(open_[1], abs=0.1)


def test_phase_noise_refuses_mismatched_input():
    with pytest.raises(LoopError):
        phase_noise_dbc([1e6, 2e6], [10e-9], 10e-6, NOMINAL, KV, 858, PERIOD)


# -- Ripple ----------------------------------------------------------------------

def samples(cycles, per_cycle=200, frequency=2e6):
    return np.arange(cycles * per_cycle) / (per_cycle * frequency)


def test_fundamental_of_known_sine():
    time = samples(3)
    ripple = 0.8 + 1e-3 * np.sin(2 * math.pi * 2e6 * time + 0.3) + 5e-4 * np.cos(2 * math.pi * 4e6 * time)
    assert fundamental(time, ripple, 2e6) == pytest.approx(1e-3, rel=1e-9)


def test_fundamental_of_dc_is_zero():
    time = samples(2)
    assert fundamental(time, np.full(time.size, 0.8), 2e6) == pytest.approx(0, abs=1e-12)


def test_fundamental_refuses_part_cycles_and_gaps():
    time = samples(3)[:-50]
    with pytest.raises(LoopError):
        fundamental(time, np.zeros(time.size), 2e6)
    time = samples(3)
    time[100] += 1e-10
    with pytest.raises(LoopError):
        fundamental(time, np.zeros(time.size), 2e6)
    with pytest.raises(LoopError):
        fundamental(samples(2), np.full(400, np.nan), 2e6)


# -- Reference spur --------------------------------------------------------------

def simulator_time(end, seed=3):
    """Uneven time points, as a transient gives them."""
    steps = np.random.default_rng(seed).uniform(0.2e-9, 2e-9, int(end / 0.5e-9))
    return np.concatenate([[0.0], np.cumsum(steps)])


def test_spur_of_known_ripple():
    # 10 uV at 2 MHz: Kv A / 2f = 2.5e-4, -72.04 dBc
    time = simulator_time(6e-6)
    tune = 0.88 + 10e-6 * np.cos(2 * math.pi * 2e6 * (time - 1e-6)) + 30e-6 * np.cos(2 * math.pi * 4e6 * time)
    amplitude, spur = reference_spur(time, tune, 1e-6, 8, 2e6, KV)
    assert amplitude == pytest.approx(10e-6, rel=2e-3)
    assert spur == pytest.approx(20 * math.log10(2.5e-4), abs=0.02)


def test_spur_ripple_on_a_ramp():
    time = simulator_time(6e-6)
    ripple = 10e-6 * np.sin(2 * math.pi * 2e6 * time + 0.4)
    _, alone = reference_spur(time, 0.88 + ripple, 1e-6, 8, 2e6, KV)
    _, drifting = reference_spur(time, 0.88 + 2e3 * time + ripple, 1e-6, 8, 2e6, KV)
    # a line fitted to a sine over eight whole cycles takes at most 1 % of it
    assert drifting == pytest.approx(alone, abs=0.1)
    assert alone == pytest.approx(-72.04, abs=0.1)


def test_spur_of_a_ramp_is_nothing():
    time = simulator_time(6e-6)
    amplitude, spur = reference_spur(time, 0.8 + 2e3 * time, 1e-6, 8, 2e6, KV)
    assert amplitude < 1e-12
    assert spur < -190


@pytest.mark.parametrize("time, tune, start, cycles", [
    (samples(4), np.zeros(800), 0.0, 5),
    (samples(4), np.zeros(800), -1e-9, 2),
    (samples(4), np.zeros(799), 0.0, 2),
    (samples(4), np.full(800, np.nan), 0.0, 2),
    (samples(4)[::-1], np.zeros(800), 0.0, 2),
    (samples(4), np.zeros(800), 0.0, 0),
    (samples(4), np.zeros(800), 0.0, 2.0),
    (samples(4), np.zeros(800), None, 2),
    ([], [], 0.0, 2),
])
def test_spur_refuses_garbled_input(time, tune, start, cycles):
    with pytest.raises(LoopError):
        reference_spur(time, tune, start, cycles, 2e6, KV)
