import numpy as np
import pytest

from measure import MeasureError
from measure.loop import frequency_error_ppm, phase_errors, worst_abs

REF_PERIOD = 20e-9


def reference(count=10):
    return np.arange(count) * REF_PERIOD + 1e-9


def test_late_feedback_is_positive():
    ref = reference()

    times, errors = phase_errors(ref, ref + 37e-12)

    np.testing.assert_array_equal(times, ref)
    np.testing.assert_allclose(errors, 37e-12, rtol=0, atol=1e-18)


def test_early_feedback_is_negative():
    ref = reference()

    _, errors = phase_errors(ref, ref - 37e-12)

    np.testing.assert_allclose(errors, -37e-12, rtol=0, atol=1e-18)


def test_each_reference_edge_takes_the_nearest_feedback_edge():
    ref = reference(4)
    fb = np.array([ref[0] + 6e-9, ref[1] + 4e-9, ref[3] - 3e-9])

    _, errors = phase_errors(ref, fb)

    np.testing.assert_allclose(errors, [6e-9, 4e-9, -16e-9, -3e-9], rtol=0, atol=1e-18)


def test_reference_edges_beyond_the_feedback_edges():
    ref = reference(4)

    _, errors = phase_errors(ref, [ref[1] + 1e-9])

    np.testing.assert_allclose(errors, [21e-9, 1e-9, -19e-9, -39e-9], rtol=0, atol=1e-18)


@pytest.mark.parametrize("values", [[5.0, -9.0], [-9.0, 5.0]])
def test_worst_abs_either_order(values):
    assert worst_abs(values, 2) == 9.0


def test_worst_abs_takes_the_last_entries():
    assert worst_abs([-9.0, 5.0], 1) == 5.0
    assert worst_abs([5.0, -9.0], 1) == 9.0
    assert worst_abs([100e-12, -2e-12, 3e-12, -1e-12], 3) == 3e-12


def test_worst_abs_too_few_values():
    with pytest.raises(MeasureError, match="need the last 3 values, have 2"):
        worst_abs([5.0, -9.0], 3)


def test_slow_feedback_gives_positive_ppm():
    ref = reference(12)
    fb = np.arange(10) * REF_PERIOD * (1 + 50e-6) + 1.5e-9

    assert frequency_error_ppm(ref, fb, 8) == pytest.approx(50.0, abs=1e-6)


def test_fast_feedback_gives_negative_ppm():
    ref = reference(12)
    fb = np.arange(10) * REF_PERIOD * (1 - 120e-6) + 1.5e-9

    assert frequency_error_ppm(ref, fb, 8) == pytest.approx(-120.0, abs=1e-6)


def test_ppm_uses_only_the_last_feedback_periods():
    ref = reference(30)
    acquiring = np.arange(5) * REF_PERIOD * 1.1 + 1.5e-9
    locked = acquiring[-1] + np.arange(1, 16) * REF_PERIOD * (1 + 10e-6)
    fb = np.concatenate((acquiring, locked))

    assert frequency_error_ppm(ref, fb, 14) == pytest.approx(10.0, abs=1e-6)
    assert frequency_error_ppm(ref, fb, 19) > 1000.0


def test_ppm_needs_enough_edges():
    ref = reference(12)

    with pytest.raises(MeasureError, match="need 9 feedback edges for 8 periods, have 5"):
        frequency_error_ppm(ref, ref[:5], 8)
    with pytest.raises(MeasureError, match="1 reference edges within the last 2 feedback periods"):
        frequency_error_ppm(ref[:2], ref[:3] + 1e-9, 2)


@pytest.mark.parametrize(
    "ref, fb, message",
    [
        ([], [1e-9], "no reference edges"),
        ([1e-9], [], "no feedback edges"),
        ([2e-9, 1e-9], [1e-9], "reference edges are not in increasing time order"),
        ([1e-9], [1e-9, float("nan")], "feedback edges contain values that are not finite"),
    ],
)
def test_bad_edges(ref, fb, message):
    with pytest.raises(MeasureError, match=message):
        phase_errors(ref, fb)
