import numpy as np
import pytest

from measure import MeasureError
from measure.loop import counts_exactly, cycles_per_period

FREQUENCY = 7.2e9


def edges_every(counts, start=3e-9):
    return start + np.concatenate([[0.0], np.cumsum(counts)]) / FREQUENCY


def test_counts_the_modulus():
    cycles = cycles_per_period(edges_every([31, 31, 31]), FREQUENCY)
    assert cycles == pytest.approx([31, 31, 31], abs=1e-6)
    assert counts_exactly(cycles, 31)
    assert not counts_exactly(cycles, 32)


def test_a_skipped_edge_is_a_miscount():
    cycles = cycles_per_period(edges_every([32, 64, 32]), FREQUENCY)
    assert cycles[1] == pytest.approx(64)
    assert not counts_exactly(cycles, 32)


def test_one_extra_cycle_anywhere_is_a_miscount():
    assert not counts_exactly([33, 32, 32], 32)
    assert not counts_exactly([32, 32, 31], 32)


def test_frequency_scales_the_count():
    edges = edges_every([31, 31])
    assert cycles_per_period(edges, FREQUENCY / 2) == pytest.approx([15.5, 15.5])


def test_too_few_edges_fail():
    with pytest.raises(MeasureError, match="need at least 2"):
        cycles_per_period([1e-9], FREQUENCY)


def test_edges_out_of_order_fail():
    with pytest.raises(MeasureError, match="increasing"):
        cycles_per_period([2e-9, 1e-9, 3e-9], FREQUENCY)


def test_bad_frequency_fails():
    with pytest.raises(MeasureError, match="positive"):
        cycles_per_period(edges_every([31]), 0.0)


def test_no_periods_fail():
    with pytest.raises(MeasureError, match="no counted"):
        counts_exactly([], 31)
