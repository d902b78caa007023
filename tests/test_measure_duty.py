import numpy as np
import pytest

from measure import MeasureError
from measure.duty import duty_cycles, furthest_from_half, period, swing
from measure.waves import read_wrdata

OUTPUT = 3.2e9
START = 1e-9


def clock(duty_pct, periods=14, edge=30e-12, step=1e-12, delay=0.13e-9):
    """Differential clock of the given duty cycle, with linear edges of 20 % to 80 % time edge*0.6."""
    t = np.arange(0, periods / OUTPUT, step)
    phase = ((t - delay) * OUTPUT) % 1
    high = duty_pct / 100
    rise = np.clip(phase / (edge * OUTPUT) + 0.5, 0, 1)
    fall = np.clip((high - phase) / (edge * OUTPUT) + 0.5, 0, 1)
    wrap = np.clip((phase - 1) / (edge * OUTPUT) + 0.5, 0, 1)
    level = np.minimum(rise, fall) + wrap
    return t, 0.4 * (2 * level - 1)


def test_known_duty_from_both_edges():
    t, v = clock(47.0)
    from_rise, from_fall = duty_cycles(t, v, START, 8)
    assert from_rise == pytest.approx(47.0, abs=0.02)
    assert from_fall == pytest.approx(47.0, abs=0.02)


def test_swapped_outputs_are_caught():
    t, v = clock(47.0)
    assert duty_cycles(t, -v, START, 8)[0] == pytest.approx(53.0, abs=0.02)


def test_duty_above_half():
    t, v = clock(51.3)
    assert duty_cycles(t, v, START, 8)[1] == pytest.approx(51.3, abs=0.02)


def test_furthest_from_half_in_either_order():
    assert furthest_from_half([49.0, 52.0]) == 52.0
    assert furthest_from_half([52.0, 49.0]) == 52.0
    assert furthest_from_half([50.4, 48.9]) == 48.9
    assert furthest_from_half([48.9, 50.4]) == 48.9


def test_furthest_from_half_of_nothing_fails():
    with pytest.raises(MeasureError, match="no duty"):
        furthest_from_half([])


def test_too_few_periods_fail():
    t, v = clock(50.0, periods=6)
    with pytest.raises(MeasureError, match="need 10 of each"):
        duty_cycles(t, v, START, 8)


def test_period_of_the_clock():
    t, v = clock(50.0)
    assert period(t, v, START) == pytest.approx(1 / OUTPUT, rel=1e-4)


def test_garbled_waveform_file_fails(tmp_path):
    t, v = clock(50.0)
    rows = [f"{a:.12e} {b:.12e}" for a, b in zip(t, v)]
    rows[300] = "nan nan"
    (tmp_path / "duty.txt").write_text("time clock\n" + "\n".join(rows) + "\n")
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "duty.txt", ["clock"])


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_wrdata(tmp_path / "duty.txt", ["clock"])


def test_swing_after_start():
    t, v = clock(50.0)
    v = np.where(t < START, 3 * v, v)
    assert swing(t, v, START) == pytest.approx(0.8, abs=1e-6)
