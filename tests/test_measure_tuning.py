import numpy as np
import pytest

from measure import MeasureError
from measure.tuning import gain_range, gain_ratio, local_gain, tank_frequency

STEP = 3e-12


def tank(frequency, amplitude, stop=2.2e-9, decay=None, offset=0.0):
    t = np.arange(0.0, stop, STEP)
    envelope = amplitude if decay is None else amplitude * np.exp(-t / decay)
    return t, offset + envelope * np.sin(2 * np.pi * frequency * t + 0.3)


def test_known_frequency():
    t, v = tank(6.3e9, 0.7)

    assert tank_frequency(t, v, 1.2e-9, 0.1) == pytest.approx(6.3e9, rel=1e-4)


def test_frequency_is_not_halved_or_doubled():
    t, v = tank(3.15e9, 0.7)

    assert tank_frequency(t, v, 1.2e-9, 0.1) == pytest.approx(3.15e9, rel=1e-4)


def test_start_before_the_file_takes_it_whole():
    t, v = tank(6.3e9, 0.7)
    late = t >= 1.2e-9

    assert tank_frequency(t[late], v[late], 1.2e-9, 0.1) == pytest.approx(6.3e9, rel=1e-4)


def test_decaying_kick_is_not_oscillation():
    t, v = tank(6.3e9, 0.2, decay=0.5e-9)

    assert tank_frequency(t, v, 1.2e-9, 0.1) is None


def test_small_swing_is_not_oscillation():
    t, v = tank(6.3e9, 0.09)

    assert tank_frequency(t, v, 1.2e-9, 0.1) is None


def test_offset_ripple_is_not_oscillation():
    t, v = tank(6.3e9, 0.3, offset=0.5)

    assert tank_frequency(t, v, 1.2e-9, 0.1) is None


@pytest.mark.parametrize(
    "t, v, start, message",
    [
        (np.arange(5) * STEP, np.zeros(4), 0.0, "shape"),
        (np.arange(5) * STEP, np.array([0, 1, np.nan, 1, 0]), 0.0, "not finite"),
        (np.array([0, 2, 1, 3, 4]) * STEP, np.zeros(5), 0.0, "not strictly increasing"),
        (np.arange(5) * STEP, np.zeros(5), 1e-9, "not before the end"),
    ],
)
def test_garbled_waveform(t, v, start, message):
    with pytest.raises(MeasureError, match=message):
        tank_frequency(t, v, start, 0.1)


def test_local_gain_known_slopes():
    gains = local_gain([0.5, 0.55, 0.6], [6000.0, 6030.0, 6035.0])

    assert gains == pytest.approx([600.0, 100.0], rel=1e-12)


def test_local_gain_keeps_its_sign():
    assert local_gain([0.5, 0.6], [6100.0, 6080.0]) == pytest.approx([-200.0], rel=1e-12)


@pytest.mark.parametrize(
    "tunes, frequencies, message",
    [
        ([0.5], [6000.0], "at least 2"),
        ([0.5, 0.6], [6000.0], "tuning voltages against"),
        ([0.6, 0.5], [6000.0, 6010.0], "not strictly increasing"),
        ([0.5, 0.5], [6000.0, 6010.0], "not strictly increasing"),
        ([0.5, 0.6], [6000.0, float("inf")], "not finite"),
    ],
)
def test_bad_tuning_curve(tunes, frequencies, message):
    with pytest.raises(MeasureError, match=message):
        local_gain(tunes, frequencies)


STEEP = ([0.5, 0.55, 0.6], [6000.0, 6040.0, 6050.0])
FLAT = ([0.5, 0.55, 0.6], [6200.0, 6210.0, 6211.0])


def test_gain_range_steep_band_first():
    assert gain_range({12: STEEP, 13: FLAT}) == pytest.approx((20.0, 13, 800.0, 12))


def test_gain_range_steep_band_last():
    assert gain_range({12: FLAT, 13: STEEP}) == pytest.approx((20.0, 12, 800.0, 13))


def test_gain_range_empty():
    with pytest.raises(MeasureError, match="no tuning curves"):
        gain_range({})


def test_gain_ratio():
    assert gain_ratio(160.0, 240.0) == pytest.approx(1.5, rel=1e-12)


@pytest.mark.parametrize(
    "least, greatest, message",
    [
        (0.0, 200.0, "not positive"),
        (-50.0, 200.0, "not positive"),
        (240.0, 160.0, "below least"),
        (160.0, float("nan"), "not finite"),
    ],
)
def test_bad_gain_ratio(least, greatest, message):
    with pytest.raises(MeasureError, match=message):
        gain_ratio(least, greatest)
