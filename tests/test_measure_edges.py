import numpy as np
import pytest

from measure import MeasureError
from measure.edges import crossings, period_frequency


def trapezoid_clock(period, high, rise, fall, cycles, vdd=1.2):
    """Piecewise-linear clock sampled only at its corners, so interpolation is exact."""
    corners_t, corners_v = [], []
    for cycle in range(cycles):
        start = cycle * period
        corners_t += [start, start + rise, start + rise + high, start + rise + high + fall]
        corners_v += [0.0, vdd, vdd, 0.0]
    return np.array(corners_t), np.array(corners_v)


def test_sine_sampled_non_uniformly():
    frequency = 1.3e9
    period = 1 / frequency
    rng = np.random.default_rng(7)
    steps = rng.uniform(0.2, 1.8, 2000) * period / 200
    t = np.cumsum(steps)
    v = np.sin(2 * np.pi * frequency * t)

    rising = crossings(t, v, 0.5)
    falling = crossings(t, v, 0.5, rising=False)

    phase = np.arcsin(0.5) / (2 * np.pi) * period
    first_rise = np.ceil((t[0] - phase) / period) * period + phase
    np.testing.assert_allclose(rising, first_rise + period * np.arange(rising.size), rtol=0, atol=0.05e-12)
    np.testing.assert_allclose(falling - rising[: falling.size], period / 2 - 2 * phase, rtol=0, atol=0.1e-12)
    assert period_frequency(t, v, 0.5) == pytest.approx(frequency, rel=1e-6)


def test_square_wave_rising_and_falling_differ():
    t, v = trapezoid_clock(period=1e-9, high=0.3e-9, rise=40e-12, fall=80e-12, cycles=4)

    rising = crossings(t, v, 0.6)
    falling = crossings(t, v, 0.6, rising=False)

    np.testing.assert_allclose(rising, np.arange(4) * 1e-9 + 20e-12, rtol=0, atol=1e-18)
    np.testing.assert_allclose(falling, np.arange(4) * 1e-9 + 380e-12, rtol=0, atol=1e-18)


def test_level_sets_the_crossing_time():
    t = np.array([0.0, 100e-12])
    v = np.array([0.0, 1.2])

    np.testing.assert_allclose(crossings(t, v, 0.3), [25e-12], rtol=1e-12)


def test_sample_on_the_level_gives_one_edge():
    t = np.arange(5) * 1e-12
    v = np.array([0.0, 0.6, 1.2, 0.6, 0.0])

    np.testing.assert_array_equal(crossings(t, v, 0.6), [1e-12])
    np.testing.assert_array_equal(crossings(t, v, 0.6, rising=False), [3e-12])


def test_period_frequency_skips_start_up_edges():
    slow_t, slow_v = trapezoid_clock(period=2e-9, high=0.5e-9, rise=40e-12, fall=40e-12, cycles=2)
    fast_t, fast_v = trapezoid_clock(period=1e-9, high=0.5e-9, rise=40e-12, fall=40e-12, cycles=5)
    t = np.concatenate((slow_t, fast_t + 4e-9))
    v = np.concatenate((slow_v, fast_v))

    assert period_frequency(t, v, 0.6, skip=2) == pytest.approx(1e9, rel=1e-12)
    assert period_frequency(t, v, 0.6) == pytest.approx(6 / 8e-9, rel=1e-12)


def test_period_frequency_needs_three_edges():
    t, v = trapezoid_clock(period=1e-9, high=0.5e-9, rise=40e-12, fall=40e-12, cycles=4)

    with pytest.raises(MeasureError, match="2 rising crossings .* after skipping 2, need at least 3"):
        period_frequency(t, v, 0.6, skip=2)


def test_time_going_backwards():
    with pytest.raises(MeasureError, match="not strictly increasing"):
        crossings([0.0, 2e-12, 1e-12], [0.0, 1.2, 0.0], 0.6)


def test_unequal_lengths():
    with pytest.raises(MeasureError, match="shape"):
        crossings([0.0, 1e-12, 2e-12], [0.0, 1.2], 0.6)
