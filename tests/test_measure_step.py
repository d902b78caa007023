import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, corners
from model import loop, pll_model, zero_target

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import deck  # noqa: E402

PERIOD = 5e-9
STEP_AT = 200e-9
# feedback shift at the moved edges as a fraction of the step: the step is reached halfway between the edges
# 20 and 25 ns after the first moved one, and the peak sits on the edge at 30 ns
SHIFT = [0.0, 0.25, 0.5, 0.75, 0.9, 1.1, 1.2, 1.1, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0]


def record(step, offset=-20e-12, cycles=40, shift=SHIFT, creep=0.0, step_at=STEP_AT):
    """Errors at the reference edges with the given shift after a step at step_at, on a lock at offset."""
    times = step_at + 2.5e-9 - PERIOD * np.arange(cycles, -len(shift), -1)
    errors = offset + creep * (times - times[0])
    moved = times >= step_at
    errors[moved] += np.sign(step) * (np.array(shift[:moved.sum()]) * abs(step) - abs(step))
    return times, errors


# crossing and first peak

@pytest.mark.parametrize("step", [10e-12, -10e-12, 75e-12, -75e-12])
def test_crossing_and_peak_of_a_known_response(step):
    times, errors = record(step)
    cross, peak = corners.step_crossing(times, errors, STEP_AT, step, 20)
    assert cross == pytest.approx(22.5e-9, abs=1e-12)
    assert peak == pytest.approx(30e-9, abs=1e-12)


def test_crossing_read_between_edges_by_interpolation():
    shift = [0.0, 0.3, 0.6, 0.9, 0.95, 1.15, 1.2, 1.1, 1.0, 1.0]
    times, errors = record(10e-12, shift=shift)
    cross, _ = corners.step_crossing(times, errors, STEP_AT, 10e-12, 20)
    # 0.95 at 20 ns and 1.15 at 25 ns reach 1.0 a quarter of the way
    assert cross == pytest.approx(21.25e-9, abs=1e-12)


def test_crossing_is_timed_from_the_first_moved_edge():
    times, errors = record(10e-12)
    cross, peak = corners.step_crossing(times, errors, STEP_AT - 2.4e-9, 10e-12, 20)
    assert cross == pytest.approx(22.5e-9, abs=1e-12)
    assert peak == pytest.approx(30e-9, abs=1e-12)


def test_crossing_on_a_creeping_lock_takes_the_trend_off():
    # 0.2 ps a cycle over 60 cycles before the step, carried on as a line
    times, errors = record(10e-12, cycles=80, creep=0.2e-12 / PERIOD, step_at=STEP_AT + 200e-9)
    cross, peak = corners.step_crossing(times, errors, STEP_AT + 200e-9, 10e-12, 20)
    assert cross == pytest.approx(22.5e-9, abs=1e-12)
    assert peak == pytest.approx(30e-9, abs=1e-12)


def test_a_later_step_is_left_out_with_until():
    # a response still rising when the 75 ps step comes would otherwise take that step's edge as its peak
    times, errors = record(10e-12, shift=[0.0, 0.4, 0.8, 1.05, 1.1, 1.15, 1.2, 1.22, 1.23, 1.24, 1.25, 1.25])
    later = STEP_AT + 8 * PERIOD
    spoilt = errors + np.where(times >= later, -75e-12, 0.0)
    assert corners.step_crossing(times, spoilt, STEP_AT, 10e-12, 20)[1] < 40e-9
    with pytest.raises(MeasureError, match="no peak"):
        corners.step_crossing(times, spoilt, STEP_AT, 10e-12, 20, until=later)
    times, errors = record(10e-12)
    spoilt = errors + np.where(times >= later, -75e-12, 0.0)
    assert corners.step_crossing(times, spoilt, STEP_AT, 10e-12, 20, until=later) == \
        pytest.approx((22.5e-9, 30e-9), abs=1e-12)
    with pytest.raises(MeasureError, match="not after its step"):
        corners.step_crossing(times, errors, STEP_AT, 10e-12, 20, until=STEP_AT)


def test_trend_fitted_before_an_earlier_time():
    times, errors = record(75e-12)
    # a disturbance between the trend's end and the step is not taken as the lock
    disturbed = errors + np.where((times > STEP_AT - 30e-9) & (times < STEP_AT), 5e-12, 0.0)
    assert corners.step_crossing(times, disturbed, STEP_AT, 75e-12, 20, trend_until=STEP_AT - 40e-9) == \
        pytest.approx((22.5e-9, 30e-9), abs=1e-12)
    assert corners.step_crossing(times, disturbed, STEP_AT, 75e-12, 20)[0] > 23e-9
    with pytest.raises(MeasureError, match="after the step"):
        corners.step_crossing(times, errors, STEP_AT, 75e-12, 20, trend_until=STEP_AT + PERIOD)


def test_too_few_edges_fail():
    times, errors = record(10e-12)
    with pytest.raises(MeasureError, match="after the step"):
        corners.step_crossing(times, errors, STEP_AT, 10e-12, 20, until=STEP_AT + 2 * PERIOD)
    keep = times > STEP_AT - 2 * PERIOD
    with pytest.raises(MeasureError, match="before the step"):
        corners.step_crossing(times[keep], errors[keep], STEP_AT, 10e-12, 20)


def test_garbled_input_fails():
    times, errors = record(10e-12)
    bad = errors.copy()
    bad[45] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        corners.step_crossing(times, bad, STEP_AT, 10e-12, 20)
    with pytest.raises(MeasureError, match="error times"):
        corners.step_crossing(times, errors[:-1], STEP_AT, 10e-12, 20)
    with pytest.raises(MeasureError, match="increasing"):
        corners.step_crossing(times[::-1], errors, STEP_AT, 10e-12, 20)
    with pytest.raises(MeasureError, match="zero step"):
        corners.step_crossing(times, errors, STEP_AT, 0.0, 20)


def test_a_step_never_reached_or_without_a_peak_fails():
    times, errors = record(10e-12, shift=[0.0, 0.3, 0.6, 0.8, 0.9, 0.95, 0.97, 0.98, 0.99, 0.99])
    with pytest.raises(MeasureError, match="never reaches"):
        corners.step_crossing(times, errors, STEP_AT, 10e-12, 20)
    times, errors = record(10e-12, shift=[0.0, 0.4, 0.8, 1.05, 1.1, 1.15, 1.2])
    with pytest.raises(MeasureError, match="no peak"):
        corners.step_crossing(times, errors, STEP_AT, 10e-12, 20)
    # a wrong sign reads the response as moving away from the step
    times, errors = record(10e-12)
    with pytest.raises(MeasureError, match="starts at or above"):
        corners.step_crossing(times, errors, STEP_AT, -10e-12, 20)


@pytest.mark.parametrize("values, level, answer", [
    ([0.0, 1.0, 2.0], 0.5, 0.5e-9),
    ([0.0, 0.5, 1.5, 1.0], 1.0, 1.5e-9),
    ([0.0, 2.0, 0.0, 3.0], 1.0, 0.5e-9),
])
def test_reach_time_known_answers(values, level, answer):
    times = 1e-9 * np.arange(len(values))
    assert corners.reach_time(times, values, level) == pytest.approx(answer)


@pytest.mark.parametrize("values, message", [([1.0, 2.0], "starts"), ([0.0, 0.5], "never"), ([0.0, np.inf], "finite"),
                                             ([0.0], "at least 2")])
def test_reach_time_failures(values, message):
    with pytest.raises(MeasureError, match=message):
        corners.reach_time(1e-9 * np.arange(len(values)), values, 1.0)


# gain ratio fit

def test_bisection_finds_a_known_ratio():
    ratio = corners.fitted_gain(lambda k: 50e-9 / k ** 0.8, 50e-9 / 2.95 ** 0.8)
    assert ratio == pytest.approx(2.95, rel=1e-6)


@pytest.mark.parametrize("target", [0.5e-9, 900e-9, 0.0, np.nan])
def test_bisection_outside_the_range_fails(target):
    with pytest.raises(MeasureError):
        corners.fitted_gain(lambda k: 50e-9 / k ** 0.8, target)


def typical_loop():
    return zero_target.loop_of(zero_target.read_csv(ROOT / "model/zero_typical.csv")[9])


@pytest.mark.parametrize("step, ratio", [(10e-12, 2.95), (75e-12, 0.9), (10e-12, 0.35)])
def test_the_model_fitted_back_to_its_own_gain(monkeypatch, step, ratio):
    model = typical_loop()
    monkeypatch.setattr(pll_model, "loop_at", lambda measured, codes: (model, 0.65))
    measured = {"parameters": {"ref_hz": 200e6}}
    scaled = loop.with_codes(model, icp=model.icp * ratio)
    crossing = deck.model_crossing(scaled, step, 200e6, 40 / loop.unity_gain_hz(scaled))
    static, fitted = deck.step_gain(measured, {}, step, crossing)
    assert fitted == pytest.approx(ratio, rel=2e-3)
    assert static == pytest.approx(deck.model_crossing(model, step, 200e6, 40 / loop.unity_gain_hz(model)))
    # a higher pump gain crosses sooner
    assert (crossing < static) == (ratio > 1)


def test_model_crossing_of_the_typical_loop():
    # the linear loop at the typical 9 MHz code crosses about 31 ns after a step at its static current
    crossing = deck.model_crossing(typical_loop(), 10e-12, 200e6, 400e-9)
    assert 25e-9 < crossing < 40e-9
    # the response is linear, so the step's size does not move it
    assert deck.model_crossing(typical_loop(), -75e-12, 200e6, 400e-9) == pytest.approx(crossing, rel=1e-6)


def test_step_gain_reasons(monkeypatch):
    model = typical_loop()
    monkeypatch.setattr(pll_model, "loop_at", lambda measured, codes: (model, 0.65))
    measured = {"parameters": {"ref_hz": 200e6}}
    static, fitted = deck.step_gain(measured, {}, 10e-12, "the feedback phase has no peak")
    assert static > 0 and "no peak" in fitted
    static, fitted = deck.step_gain(measured, {}, 10e-12, 0.2e-9)
    assert static > 0 and "even at gain ratio 8" in fitted

    def failing(measured, codes):
        raise pll_model.ModelError("band 23 goes against the tuning curve")

    monkeypatch.setattr(pll_model, "loop_at", failing)
    static, fitted = deck.step_gain(measured, {}, 10e-12, 22e-9)
    assert "band 23" in static and "band 23" in fitted
