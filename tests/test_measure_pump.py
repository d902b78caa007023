import numpy as np
import pytest

from measure import MeasureError
from measure.pump import (
    at_level, cycle_drift, edge_offset, first_pulse_sign, gain_error_pct, least_average, mean_current, swing_at_offset,
    time_average, worst_abs, zero_offset,
)
from measure.ripple import peak_to_peak, worst_peak_to_peak


def pulses(period=5e-9, width=200e-12, amplitude=1e-3, cycles=4):
    """Rectangular current pulses, one a period, with 1 ps edges."""
    t, i = [0.0], [0.0]
    for k in range(cycles):
        start = k * period + 1e-9
        t += [start, start + 1e-12, start + width, start + width + 1e-12]
        i += [0.0, amplitude, amplitude, 0.0]
    t.append(cycles * period)
    i.append(0.0)
    return np.array(t), np.array(i)


def test_mean_current_of_pulse_train():
    t, i = pulses()
    # 1 mA for 200 ps a 5 ns period, the 1 ps edges adding half a picosecond each and losing as much
    assert mean_current(t, i, 0.0, 20e-9) == pytest.approx(1e-3 * 200e-12 / 5e-9, rel=1e-9)


def test_mean_current_window_ends_interpolated():
    t = np.array([0.0, 1e-9])
    i = np.array([0.0, 2e-3])
    assert mean_current(t, i, 0.25e-9, 0.75e-9) == pytest.approx(1e-3, rel=1e-12)


def test_mean_current_rejects_window_outside():
    t, i = pulses()
    with pytest.raises(MeasureError):
        mean_current(t, i, 0.0, 30e-9)
    with pytest.raises(MeasureError):
        mean_current(t, i, 5e-9, 5e-9)


def test_mean_current_rejects_garbled_waveform():
    with pytest.raises(MeasureError):
        mean_current([0.0, 1e-9, 0.5e-9], [0.0, 1.0, 2.0], 0.0, 0.4e-9)
    with pytest.raises(MeasureError):
        mean_current([0.0, 1e-9], [0.0, float("nan")], 0.0, 0.5e-9)


def test_zero_offset_interpolates_with_either_sign_of_slope():
    # current of 0.1 uA per ps crossing at -38 ps
    offsets = np.array([-40e-12, 0.0])
    rising = 0.1e-6 / 1e-12 * (offsets + 38e-12)
    assert zero_offset(offsets, rising) == pytest.approx(-38e-12, rel=1e-9)
    assert zero_offset(offsets, -rising) == pytest.approx(-38e-12, rel=1e-9)


def test_zero_offset_extrapolates_and_ignores_order():
    offsets = [0.0, -20e-12]
    currents = [-10.8e-6, -17.2e-6]
    assert zero_offset(offsets, currents) == pytest.approx(33.75e-12, rel=1e-6)


def test_zero_offset_picks_the_bracketing_pair():
    offsets = [-40e-12, -20e-12, 0.0, 20e-12]
    currents = [-4e-6, -1e-6, 1e-6, 5e-6]
    assert zero_offset(offsets, currents) == pytest.approx(-10e-12, rel=1e-9)


def test_zero_offset_rejects_bad_input():
    with pytest.raises(MeasureError):
        zero_offset([0.0], [1e-6])
    with pytest.raises(MeasureError):
        zero_offset([0.0, 0.0], [1e-6, 2e-6])
    with pytest.raises(MeasureError):
        zero_offset([-20e-12, 0.0, 20e-12], [1e-6, 2e-6, 1e-6])
    with pytest.raises(MeasureError):
        zero_offset([-20e-12, 0.0], [1e-6, 1e-6])


def test_worst_abs_keeps_sign_in_both_orders():
    assert worst_abs([3.0, -7.0, 5.0]) == -7.0
    assert worst_abs([-7.0, 3.0, 8.0]) == 8.0
    assert worst_abs([8.0, -7.0]) == 8.0
    with pytest.raises(MeasureError):
        worst_abs([])


def test_peak_to_peak_of_sine():
    t = np.linspace(0.0, 1e-6, 20001)
    v = 1.0 + 2e-3 * np.sin(2 * np.pi * 20e6 * t)
    assert peak_to_peak(t, v, 0.5e-6, 1e-6) == pytest.approx(4e-3, rel=1e-3)
    assert peak_to_peak(t, v, 0.5e-6, 1e-6) < 5e-3


def test_peak_to_peak_rejects_bad_window():
    t = np.linspace(0.0, 1e-6, 11)
    with pytest.raises(MeasureError):
        peak_to_peak(t, np.ones(11), 0.0, 2e-6)


def test_worst_peak_to_peak_in_both_orders():
    t = np.linspace(0.0, 1e-6, 20001)
    small = 1.0 + 1e-3 * np.sin(2 * np.pi * 20e6 * t)
    large = 1.0 + 3e-3 * np.sin(2 * np.pi * 20e6 * t)
    assert worst_peak_to_peak([(t, small), (t, large)], 0.5e-6, 1e-6) == pytest.approx(6e-3, rel=1e-3)
    assert worst_peak_to_peak([(t, large), (t, small)], 0.5e-6, 1e-6) == pytest.approx(6e-3, rel=1e-3)


def test_worst_peak_to_peak_rejects_missing_or_garbled_input():
    t = np.linspace(0.0, 1e-6, 11)
    with pytest.raises(MeasureError):
        worst_peak_to_peak([], 0.0, 1e-6)
    with pytest.raises(MeasureError):
        worst_peak_to_peak([(t, np.full(11, np.nan))], 0.0, 1e-6)


def bump(amplitude, t0=1e-9, period=5e-9):
    """One reference cycle with a triangular vctl bump of the given height on 0.65 V."""
    t = np.linspace(t0, t0 + period, 5001)
    v = 0.65 + amplitude * np.clip(1.0 - np.abs(t - t0 - 0.5e-9) / 0.2e-9, 0.0, None)
    return t, v


def test_swing_at_offset_interpolates_in_either_order():
    # 40 mV at -30 ps and 100 mV at 0 ps give 80 mV at -10 ps
    waves = [bump(0.100), bump(0.040)]
    offsets = [0.0, -30e-12]
    assert swing_at_offset(offsets, waves, -10e-12, 1e-9, 6e-9) == pytest.approx(0.080, rel=1e-3)
    assert swing_at_offset(offsets[::-1], waves[::-1], -10e-12, 1e-9, 6e-9) == pytest.approx(0.080, rel=1e-3)


def test_swing_at_offset_extrapolates_from_the_nearest_pair():
    waves = [bump(0.040), bump(0.100), bump(0.010)]
    offsets = [-30e-12, 0.0, -60e-12]
    assert swing_at_offset(offsets, waves, 15e-12, 1e-9, 6e-9) == pytest.approx(0.130, rel=1e-3)
    assert swing_at_offset(offsets, waves, -45e-12, 1e-9, 6e-9) == pytest.approx(0.025, rel=1e-3)


def test_swing_at_offset_rejects_missing_or_garbled_input():
    with pytest.raises(MeasureError):
        swing_at_offset([0.0], [bump(0.1)], 0.0, 1e-9, 6e-9)
    with pytest.raises(MeasureError):
        swing_at_offset([0.0, -30e-12], [bump(0.1)], 0.0, 1e-9, 6e-9)
    with pytest.raises(MeasureError):
        swing_at_offset([0.0, 0.0], [bump(0.1), bump(0.2)], 0.0, 1e-9, 6e-9)
    with pytest.raises(MeasureError):
        swing_at_offset([0.0, -30e-12], [bump(0.1), bump(0.2)], float("nan"), 1e-9, 6e-9)
    with pytest.raises(MeasureError):
        swing_at_offset([0.0, -30e-12], [bump(0.1), bump(0.2)], 0.0, 1e-9, 8e-9)
    t, v = bump(0.1)
    v[100] = np.nan
    with pytest.raises(MeasureError):
        swing_at_offset([0.0, -30e-12], [(t, v), bump(0.2)], 0.0, 1e-9, 6e-9)


def test_time_average_of_ramp():
    t = np.array([0.0, 1e-9])
    v = np.array([0.0, 0.2])
    assert time_average(t, v, 0.0, 1e-9) == pytest.approx(0.1, rel=1e-12)
    assert time_average(t, v, 0.5e-9, 1e-9) == pytest.approx(0.15, rel=1e-12)


def test_least_average_in_both_orders():
    # headroom of 20 mV against 50 mV, each with a 30 mV dip for a fifth of the window
    t = np.linspace(0.0, 5e-9, 5001)
    dip = np.where((t > 1e-9) & (t < 2e-9), -0.030, 0.0)
    low, high = 0.026 + dip, 0.056 + dip
    assert least_average([(t, low), (t, high)], 0.0, 5e-9) == pytest.approx(0.020, abs=1e-5)
    assert least_average([(t, high), (t, low)], 0.0, 5e-9) == pytest.approx(0.020, abs=1e-5)
    assert least_average([(t, -low), (t, high)], 0.0, 5e-9) == pytest.approx(-0.020, abs=1e-5)


def test_least_average_rejects_missing_or_garbled_input():
    t = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(MeasureError):
        least_average([], 0.0, 1e-9)
    with pytest.raises(MeasureError):
        least_average([(t, np.full(11, np.nan))], 0.0, 1e-9)
    with pytest.raises(MeasureError):
        least_average([(t, np.zeros(10))], 0.0, 1e-9)
    with pytest.raises(MeasureError):
        least_average([(t, np.zeros(11))], 0.0, 2e-9)


def ramp_with_ripple(slope_per_cycle, cycles=6, period=5e-9):
    """A ramp of the given volts per cycle with a 50 mV pulse at the start of every cycle."""
    t = np.linspace(0.0, cycles * period, cycles * 2000 + 1)
    phase = np.mod(t, period)
    ripple = 0.05 * np.clip(1.0 - np.abs(phase - 0.4e-9) / 0.2e-9, 0.0, None)
    return t, 0.65 + slope_per_cycle * t / period + ripple


def test_cycle_drift_reads_the_ramp_under_the_ripple():
    edges = 5e-9 * np.arange(7)
    for slope in (1.5e-3, -0.75e-3, 3e-3):
        t, v = ramp_with_ripple(slope)
        assert cycle_drift(t, v, edges) == pytest.approx(slope, rel=1e-6)


def test_cycle_drift_rejects_missing_or_garbled_input():
    t, v = ramp_with_ripple(1e-3)
    with pytest.raises(MeasureError):
        cycle_drift(t, v, [0.0, 5e-9])
    with pytest.raises(MeasureError):
        cycle_drift(t, v, [0.0, 10e-9, 5e-9])
    with pytest.raises(MeasureError):
        cycle_drift(t, v, 5e-9 * np.arange(9))
    v[50] = np.nan
    with pytest.raises(MeasureError):
        cycle_drift(t, v, 5e-9 * np.arange(7))


def square(first, period=5e-9, stop=30e-9, edge=50e-12, high=2.45e-9):
    """Rectangular clock from 0 to 1.2 V with linear edges, first rising edge starting at first."""
    t, v = [0.0], [0.0]
    start = first
    while start + period <= stop:
        t += [start, start + edge, start + edge + high, start + 2 * edge + high]
        v += [0.0, 1.2, 1.2, 0.0]
        start += period
    t.append(stop)
    v.append(0.0)
    return np.array(t), np.array(v)


def on_grid(*waves, step=1e-12, stop=30e-9):
    grid = np.arange(0.0, stop, step)
    return (grid, *[np.interp(grid, t, v) for t, v in waves])


def test_edge_offset_sign_and_size():
    # fb 20 ps late, then 40 ps early
    t, ref, fb = on_grid(square(2e-9), square(2.02e-9))
    assert edge_offset(t, ref, fb, 0.6, 6e-9, 28e-9) == pytest.approx(20e-12, abs=0.05e-12)
    t, ref, fb = on_grid(square(2e-9), square(1.96e-9))
    assert edge_offset(t, ref, fb, 0.6, 6e-9, 28e-9) == pytest.approx(-40e-12, abs=0.05e-12)
    t, ref, fb = on_grid(square(1.96e-9), square(2e-9))
    assert edge_offset(t, ref, fb, 0.6, 6e-9, 28e-9) == pytest.approx(40e-12, abs=0.05e-12)


def test_edge_offset_rejects_missing_edges():
    t, ref, fb = on_grid(square(2e-9), square(2.02e-9))
    with pytest.raises(MeasureError):
        edge_offset(t, ref, np.zeros_like(t), 0.6, 6e-9, 28e-9)
    with pytest.raises(MeasureError):
        edge_offset(t, ref, fb[:-1], 0.6, 6e-9, 28e-9)


def pulse_pair(up_start, up_width, dn_start, dn_width, stop=20e-9):
    t = np.arange(0.0, stop, 1e-12)
    up = np.where((t >= up_start) & (t < up_start + up_width), 1.2, 0.0)
    dn = np.where((t >= dn_start) & (t < dn_start + dn_width), 1.2, 0.0)
    return t, up, dn


def test_first_pulse_sign_both_ways():
    # fb 2 ns ahead: dn from 15 ns, up from 17 ns, both reset at 17.15 ns
    t, up, dn = pulse_pair(17e-9, 0.15e-9, 15e-9, 2.15e-9)
    assert first_pulse_sign(t, up, dn, 0.6, 10e-9) == -1
    assert first_pulse_sign(t, dn, up, 0.6, 10e-9) == 1
    t, up, dn = pulse_pair(12e-9, 3.15e-9, 15e-9, 0.15e-9)
    assert first_pulse_sign(t, up, dn, 0.6, 10e-9) == 1


def test_first_pulse_sign_ignores_pulses_before_release():
    t, up, dn = pulse_pair(5e-9, 3e-9, 15e-9, 2.15e-9)
    up = up + np.where((t >= 17e-9) & (t < 17.15e-9), 1.2, 0.0)
    assert first_pulse_sign(t, up, dn, 0.6, 10e-9) == -1


def test_first_pulse_sign_rejects_missing_pulses():
    t, up, dn = pulse_pair(17e-9, 0.15e-9, 15e-9, 2.15e-9)
    with pytest.raises(MeasureError):
        first_pulse_sign(t, np.zeros_like(t), dn, 0.6, 10e-9)
    with pytest.raises(MeasureError):
        first_pulse_sign(t, up, dn, 0.6, 18e-9)
    open_ended = np.where(t >= 15e-9, 1.2, 0.0)
    with pytest.raises(MeasureError):
        first_pulse_sign(t, up, open_ended, 0.6, 10e-9)


def test_gain_error_of_a_line_is_zero_in_either_order_and_sign():
    offsets = np.array([-30e-12, -15e-12, 0.0, 15e-12, 30e-12])
    assert gain_error_pct(offsets, -2.0 * offsets + 1e-13) == pytest.approx(0.0, abs=1e-9)
    assert gain_error_pct(offsets[::-1], 3.0 * offsets[::-1]) == pytest.approx(0.0, abs=1e-9)


def test_gain_error_finds_a_dead_zone_and_a_doubled_segment():
    offsets = np.array([-30e-12, -15e-12, 0.0, 15e-12, 30e-12])
    # the slope halves between 0 and 15 ps: segment slopes 1, 1, 0.5, 1 against a fit of 1912.5 / 2250 = 0.85
    charges = np.array([-30.0, -15.0, 0.0, 7.5, 22.5]) * 1e-12
    assert gain_error_pct(offsets, charges) == pytest.approx((1 - 0.5 / 0.85) * 100, rel=1e-9)
    assert gain_error_pct(offsets[::-1], charges[::-1]) == pytest.approx((1 - 0.5 / 0.85) * 100, rel=1e-9)
    # one segment twice as steep: slopes 1, 1, 2, 1 against a fit of 2925 / 2250 = 1.3
    charges = np.array([-30.0, -15.0, 0.0, 30.0, 45.0]) * 1e-12
    assert gain_error_pct(offsets, charges) == pytest.approx((2 / 1.3 - 1) * 100, rel=1e-9)


def test_gain_error_rejects_bad_input():
    with pytest.raises(MeasureError):
        gain_error_pct([0.0, 1e-12], [0.0, 1.0])
    with pytest.raises(MeasureError):
        gain_error_pct([0.0, 0.0, 1e-12], [0.0, 1.0, 2.0])
    with pytest.raises(MeasureError):
        gain_error_pct([0.0, 1e-12, 2e-12], [0.0, np.nan, 2.0])
    with pytest.raises(MeasureError):
        gain_error_pct([0.0, 1e-12, 2e-12], [1.0, 1.0, 1.0])
    with pytest.raises(MeasureError):
        gain_error_pct([0.0, 1e-12, 2e-12], [1.0, 1.0])


def test_at_level_interpolates_in_either_order():
    # 84 uV a cycle at 0.55 V and 48 at 0.75 V give 66 at 0.65 V
    assert at_level([0.55, 0.75], [84e-6, 48e-6], 0.65) == pytest.approx(66e-6, rel=1e-12)
    assert at_level([0.75, 0.55], [48e-6, 84e-6], 0.65) == pytest.approx(66e-6, rel=1e-12)
    assert at_level([0.60, 0.70], [-1e-3, 3e-3], 0.625) == pytest.approx(0.0, abs=1e-15)


def test_at_level_extrapolates_only_within_reach():
    assert at_level([0.60, 0.70], [1.0, 2.0], 0.74) == pytest.approx(2.4, rel=1e-12)
    assert at_level([0.70, 0.60], [2.0, 1.0], 0.56) == pytest.approx(0.6, rel=1e-12)
    with pytest.raises(MeasureError):
        at_level([0.60, 0.70], [1.0, 2.0], 0.76)
    with pytest.raises(MeasureError):
        at_level([0.70, 0.60], [2.0, 1.0], 0.54)


def test_at_level_rejects_bad_input():
    with pytest.raises(MeasureError):
        at_level([0.6, 0.6], [1.0, 2.0], 0.6)
    with pytest.raises(MeasureError):
        at_level([0.6], [1.0], 0.6)
    with pytest.raises(MeasureError):
        at_level([0.6, 0.7, 0.8], [1.0, 2.0, 3.0], 0.65)
    with pytest.raises(MeasureError):
        at_level([0.6, float("nan")], [1.0, 2.0], 0.65)
    with pytest.raises(MeasureError):
        at_level([0.6, 0.7], [1.0, 2.0], float("inf"))
