import math

import numpy as np
import pytest

from model import blocks
from model.spice import SimulationError

SKEWS = [skew * 1e-12 for skew in (-15, -10, -5, 0, 5, 10, 15)]


def charges(slope, offset, bend=0.0):
    """A straight line through zero at offset, steepened beyond 10 ps from it by bend per ps."""
    result = []
    for skew in SKEWS:
        far = max(abs(skew - offset) - 10.5e-12, 0.0) * 1e12
        result.append(slope * (skew - offset) * (1 + bend * far))
    return result


def test_known_line_gives_offset_and_slope():
    offset, slope = blocks.near_lock_gain(SKEWS, charges(-2.05e-3, 2e-12))
    assert offset == pytest.approx(2e-12, abs=1e-16)
    assert slope == pytest.approx(-2.05e-3, rel=1e-9)


def test_points_beyond_the_span_stay_out_of_the_fit():
    offset, slope = blocks.near_lock_gain(SKEWS, charges(-2.05e-3, 3e-12, bend=0.5))
    assert offset == pytest.approx(3e-12, abs=1e-16)
    assert slope == pytest.approx(-2.05e-3, rel=1e-9)


def test_rising_charge_keeps_its_sign():
    _, slope = blocks.near_lock_gain(SKEWS, charges(0.566e-3, -4e-12))
    assert slope == pytest.approx(0.566e-3, rel=1e-9)


def test_order_of_the_points_does_not_matter():
    values = charges(-1.2e-3, 1e-12)
    offset, slope = blocks.near_lock_gain(SKEWS[::-1], values[::-1])
    assert (offset, slope) == pytest.approx((1e-12, -1.2e-3), rel=1e-9)


def test_measured_shape_reads_the_near_lock_slope():
    # charges of a typical run on the extraction, in fC at -15 to +15 ps
    measured = np.array([31.36, 22.43, 14.10, 4.54, -6.25, -18.19, -31.01]) * 1e-15
    offset, slope = blocks.near_lock_gain(SKEWS, measured)
    assert offset == pytest.approx(2.10e-12, abs=0.02e-12)
    assert slope == pytest.approx(-2.15e-3, rel=0.01)


@pytest.mark.parametrize("skews, values", [
    (SKEWS[:2], charges(-2e-3, 0)[:2]),
    (SKEWS, charges(-2e-3, 0)[:-1]),
    (SKEWS, [math.nan] + charges(-2e-3, 0)[1:]),
    (SKEWS, [math.inf] + charges(-2e-3, 0)[1:]),
    (SKEWS, ["x"] + charges(-2e-3, 0)[1:]),
    (SKEWS, None),
    ([0.0] * 7, charges(-2e-3, 0)),
])
def test_missing_or_garbled_input_fails(skews, values):
    with pytest.raises(SimulationError):
        blocks.near_lock_gain(skews, values)


def test_no_zero_crossing_fails():
    with pytest.raises(SimulationError, match="one sign"):
        blocks.near_lock_gain(SKEWS, charges(-2e-3, 30e-12))


def test_several_crossings_fail():
    with pytest.raises(SimulationError, match="more than once"):
        blocks.near_lock_gain(SKEWS, [3e-15, -1e-15, 2e-15, -4e-15, -6e-15, -8e-15, -9e-15])


def test_too_few_points_near_the_offset_fail():
    with pytest.raises(SimulationError, match="within"):
        blocks.near_lock_gain(SKEWS, charges(-2e-3, 14e-12), span=4e-12)


def test_log_without_every_charge_fails():
    log = "charge_0 = 1e-15\ncharge_1 = -1e-15\n"
    with pytest.raises(SimulationError, match="no figure"):
        blocks.gain_parse(log, (-5, 0, 5))


def test_log_charges_come_back_in_skew_order():
    log = "charge_1 = -2e-15\ncharge_0 = 3e-15\ncharge_2 = -7e-15\n"
    assert blocks.gain_parse(log, (-5, 0, 5)) == [3e-15, -2e-15, -7e-15]


def test_schedule_averages_whole_cycles_after_the_settling():
    schedule, windows = blocks.gain_schedule((-5, 0, 5), settle=4, cycles=2)
    assert schedule == [-5] * 6 + [0, 0, 5, 5]
    start = blocks.GAIN_FIRST_EDGE + 3.75 * blocks.GAIN_PERIOD
    assert windows[0] == pytest.approx((start, start + 2 * blocks.GAIN_PERIOD))
    assert windows[2][1] == pytest.approx(blocks.GAIN_FIRST_EDGE + 9.75 * blocks.GAIN_PERIOD)
