import pytest

from measure import MeasureError
from measure.bands import DEAD_PAIR_PCT, bank_overlap_pct, coverage, overlap_pct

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


BANK = {
    10: (6.50e9, 6.90e9),
    11: (6.30e9, 6.70e9),
    12: (6.10e9, 6.50e9),
    13: (5.90e9, 6.30e9),
    14: (5.70e9, 6.10e9),
}
TARGET = (6.15e9, 6.45e9)


def test_bank_without_dead_bands_matches_overlap():
    assert bank_overlap_pct(BANK, *TARGET) == pytest.approx(50.0, rel=1e-12)


def test_bank_with_a_worse_pair_in_either_place():
    early = {**BANK, 11: (6.35e9, 6.70e9)}
    late = {**BANK, 13: (5.90e9, 6.25e9)}

    assert bank_overlap_pct(early, *TARGET) == pytest.approx(15 / 35 * 100, rel=1e-12)
    assert bank_overlap_pct(late, *TARGET) == pytest.approx(15 / 35 * 100, rel=1e-12)


@pytest.mark.parametrize("code", [11, 12, 13])
def test_dead_band_inside_the_window(code):
    assert bank_overlap_pct({**BANK, code: None}, *TARGET) == DEAD_PAIR_PCT


@pytest.mark.parametrize("extra", [{15: None}, {16: None, 17: None}, {9: None}])
def test_dead_band_outside_the_window(extra):
    bank = {**BANK, **extra}

    assert bank_overlap_pct(bank, *TARGET) == pytest.approx(50.0, rel=1e-12)


def test_dead_band_next_to_a_band_that_reaches_the_window():
    bank = {11: (6.30e9, 6.70e9), 12: (6.10e9, 6.50e9), 13: None}

    assert bank_overlap_pct(bank, *TARGET) == DEAD_PAIR_PCT


def test_dead_band_at_the_end_of_the_list():
    bank = {**BANK, 15: (5.80e9, 6.00e9), 16: None}

    assert bank_overlap_pct(bank, *TARGET) == pytest.approx(50.0, rel=1e-12)


def test_gap_in_the_bank():
    bank = {11: (6.30e9, 6.70e9), 12: (5.70e9, 6.20e9), 13: (5.50e9, 6.00e9)}

    assert bank_overlap_pct(bank, *TARGET) == pytest.approx(-10 / 40 * 100, rel=1e-12)


def test_bank_with_nothing_in_the_window():
    with pytest.raises(MeasureError, match="no band reaches"):
        bank_overlap_pct({20: (5.0e9, 5.5e9), 21: (4.8e9, 5.3e9), 22: None}, *TARGET)
    with pytest.raises(MeasureError, match="no bands"):
        bank_overlap_pct({}, *TARGET)


def test_bank_with_a_garbled_band():
    with pytest.raises(MeasureError, match="pair"):
        bank_overlap_pct({11: (6.3e9,), 12: (6.1e9, 6.5e9)}, *TARGET)
    with pytest.raises(MeasureError, match="not above"):
        bank_overlap_pct({11: (6.7e9, 6.3e9), 12: (6.1e9, 6.5e9)}, *TARGET)
