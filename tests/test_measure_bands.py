import pytest

from measure import MeasureError
from measure.bands import coverage, overlap_pct

WIDE = (0.0, 1e12)


def test_worst_pair_last():
    bands = [(100e6, 200e6), (180e6, 300e6), (290e6, 400e6)]

    assert overlap_pct(bands, *WIDE) == pytest.approx(10 / 110 * 100, rel=1e-12)


def test_worst_pair_first():
    bands = [(100e6, 210e6), (200e6, 300e6), (280e6, 400e6)]

    assert overlap_pct(bands, *WIDE) == pytest.approx(10.0, rel=1e-12)


def test_bands_sorted_by_centre_not_by_code():
    bands = [(290e6, 400e6), (100e6, 200e6), (180e6, 300e6)]

    assert overlap_pct(bands, *WIDE) == pytest.approx(10 / 110 * 100, rel=1e-12)


def test_gap_is_negative():
    bands = [(100e6, 200e6), (210e6, 300e6)]

    assert overlap_pct(bands, *WIDE) == pytest.approx(-10 / 90 * 100, rel=1e-12)


def test_pairs_outside_the_window_are_ignored():
    bands = [(100e6, 200e6), (150e6, 300e6), (295e6, 400e6), (399e6, 500e6)]

    assert overlap_pct(bands, 100e6, 250e6) == pytest.approx(5 / 105 * 100, rel=1e-12)
    assert overlap_pct(bands, 100e6, 500e6) == pytest.approx(1 / 101 * 100, rel=1e-12)


def test_coverage():
    bands = [(290e6, 400e6), (100e6, 200e6), (180e6, 300e6)]

    assert coverage(bands) == (100e6, 400e6)


@pytest.mark.parametrize(
    "bands, message",
    [
        ([], "no bands"),
        ([(100e6, 200e6), (300e6, 300e6)], "band code 1: fmax 3e\\+08 is not above fmin 3e\\+08"),
        ([(100e6, 200e6), (300e6, 250e6)], "band code 1"),
        ([(100e6, 200e6), (300e6,)], "pair"),
        ([(100e6, float("nan"))], "not finite"),
    ],
)
def test_bad_bands(bands, message):
    with pytest.raises(MeasureError, match=message):
        overlap_pct(bands, *WIDE)
    with pytest.raises(MeasureError, match=message):
        coverage(bands)


def test_no_pair_in_the_window():
    with pytest.raises(MeasureError, match="no pair of neighbouring bands"):
        overlap_pct([(100e6, 200e6), (180e6, 300e6)], 400e6, 500e6)
    with pytest.raises(MeasureError, match="no pair of neighbouring bands"):
        overlap_pct([(100e6, 200e6)], *WIDE)
