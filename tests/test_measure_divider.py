import numpy as np
import pytest

from measure import MeasureError
from measure.divider import recovery_periods, tank_drive

FREQUENCY = 6.2e9
TANK = 6.9e9


def tank(amplitude_p=0.38, amplitude_n=0.38, common=0.57, cycles=12.3, sign=-1):
    t = np.linspace(0, cycles / TANK, 4000)
    phase = 2 * np.pi * TANK * t + 0.4
    return t, common + amplitude_p * np.sin(phase), common + sign * amplitude_n * np.sin(phase)


def edges_after(counts, release=0.0, first=7):
    cycles = np.concatenate([[first], first + np.cumsum(counts)])
    return release + cycles / FREQUENCY


def test_tank_amplitude_is_half_the_swing_of_a_side():
    amplitude, common = tank_drive(*tank())
    assert amplitude == pytest.approx(0.38, abs=0.002)
    assert common == pytest.approx(0.57, abs=0.002)


def test_tank_amplitude_averages_unequal_sides():
    assert tank_drive(*tank(0.30, 0.50))[0] == pytest.approx(0.40, abs=0.002)
    assert tank_drive(*tank(0.50, 0.30))[0] == pytest.approx(0.40, abs=0.002)


def test_tank_common_mode_follows_the_offset():
    assert tank_drive(*tank(common=0.45))[1] == pytest.approx(0.45, abs=0.002)


def test_tank_sides_in_phase_fail():
    with pytest.raises(MeasureError, match="antiphase"):
        tank_drive(*tank(0.38, 0.30, sign=1))


def test_tank_too_short_fails():
    with pytest.raises(MeasureError, match="need at least 3"):
        tank_drive(*tank(cycles=1.5))


def test_tank_garbled_fails():
    t, p, n = tank()
    p[100] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        tank_drive(t, p, n)


def test_recovery_counts_to_the_first_edge_of_the_right_run():
    edges = edges_after([45, 12, 31, 31, 31, 31])
    periods = recovery_periods(edges, FREQUENCY, 31, 0.0)
    assert periods == pytest.approx((7 + 45 + 12) / 31)


def test_recovery_of_a_divider_that_counts_at_once():
    assert recovery_periods(edges_after([31, 31, 31]), FREQUENCY, 31, 0.0) == pytest.approx(7 / 31)


def test_a_late_miscount_restarts_the_run():
    early = recovery_periods(edges_after([31, 40, 31, 31, 31]), FREQUENCY, 31, 0.0)
    late = recovery_periods(edges_after([40, 31, 31, 31, 31]), FREQUENCY, 31, 0.0)
    assert early == pytest.approx((7 + 31 + 40) / 31)
    assert late == pytest.approx((7 + 40) / 31)


def test_recovery_is_measured_from_release():
    edges = edges_after([45, 31, 31, 31], release=2e-9)
    assert recovery_periods(edges, FREQUENCY, 31, 2e-9) == pytest.approx((7 + 45) / 31)


def test_the_modulus_sets_the_period():
    edges = edges_after([32, 32, 32], first=16)
    assert recovery_periods(edges, FREQUENCY, 32, 0.0) == pytest.approx(0.5)
    assert recovery_periods(edges, FREQUENCY, 31, 0.0) is None


def test_no_recovery_gives_none():
    assert recovery_periods(edges_after([33, 33, 33, 33]), FREQUENCY, 31, 0.0) is None


def test_too_few_confirming_periods_fail():
    with pytest.raises(MeasureError, match="need at least 4"):
        recovery_periods(edges_after([31, 31]), FREQUENCY, 31, 0.0)


def test_edges_out_of_order_fail():
    with pytest.raises(MeasureError, match="increasing"):
        recovery_periods([3e-9, 1e-9, 5e-9, 9e-9], FREQUENCY, 31, 0.0)
