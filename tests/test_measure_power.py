import numpy as np
import pytest

from measure import MeasureError
from measure.power import average_power

PERIOD = 10e-9


def ramp():
    """1.2 V and a current ramp from 0 to 1 mA, sampled densely near its end."""
    t = PERIOD * np.array([0.0, 0.5, 0.8, 0.9, 0.95, 0.97, 0.99, 1.0])
    v = np.full(t.size, 1.2)
    i = 1e-3 * t / PERIOD
    return t, v, i


def test_time_weighted_mean_on_a_non_uniform_grid():
    t, v, i = ramp()

    power = average_power(t, v, i, 0.0, PERIOD)

    assert power == pytest.approx(0.6e-3, rel=1e-12)
    assert np.mean(v * i) > 1.2 * power


def test_window_ends_between_samples():
    t, v, i = ramp()

    assert average_power(t, v, i, 0.2 * PERIOD, 0.6 * PERIOD) == pytest.approx(0.48e-3, rel=1e-12)


def test_voltage_and_current_both_vary():
    t = np.linspace(0.0, PERIOD, 2001) ** 2 / PERIOD
    v = 1.0 + 0.2 * t / PERIOD
    i = 2e-3 * t / PERIOD

    # mean of 2e-3 x (1 + 0.2 x) x over x in [0, 1]
    assert average_power(t, v, i, 0.0, PERIOD) == pytest.approx(2e-3 * (1 / 2 + 0.2 / 3), rel=1e-6)


def test_power_returned_to_the_supply_is_negative():
    t, v, i = ramp()

    assert average_power(t, v, -i, 0.0, PERIOD) == pytest.approx(-0.6e-3, rel=1e-12)


@pytest.mark.parametrize(
    "t0, t1, message",
    [
        (5e-9, 5e-9, "is empty"),
        (6e-9, 5e-9, "is empty"),
        (-1e-9, 5e-9, "not inside the waveform"),
        (0.0, 11e-9, "not inside the waveform"),
    ],
)
def test_bad_window(t0, t1, message):
    t, v, i = ramp()

    with pytest.raises(MeasureError, match=message):
        average_power(t, v, i, t0, t1)


def test_bad_waveforms():
    t, v, i = ramp()

    with pytest.raises(MeasureError, match="current has shape"):
        average_power(t, v, i[:-1], 0.0, PERIOD)
    with pytest.raises(MeasureError, match="not strictly increasing"):
        average_power(t[::-1], v, i, 0.0, PERIOD)
    with pytest.raises(MeasureError, match="not finite"):
        average_power(t, v, np.where(t > 0.5 * PERIOD, np.nan, i), 0.0, PERIOD)
