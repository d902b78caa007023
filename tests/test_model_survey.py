import math

import pytest

from model import blocks, pll_model


def survey(c_fixed=0.60e-12, c_unit=-3.5e-15, bands=pll_model.SURVEY_BANDS, inductance=0.9e-9):
    return {(band, 0.65): 1 / (2 * math.pi * math.sqrt(inductance * (c_fixed + band * c_unit))) for band in bands}


def test_survey_band_of_a_known_bank():
    measured = survey()
    target = 1 / (2 * math.pi * math.sqrt(0.9e-9 * (0.60e-12 - 30.3 * 3.5e-15)))
    assert pll_model.survey_band(measured, target) == 30


def test_survey_band_follows_a_bank_that_falls_with_the_code():
    measured = survey(c_fixed=0.45e-12, c_unit=3.5e-15)
    target = 1 / (2 * math.pi * math.sqrt(0.9e-9 * (0.45e-12 + 12.6 * 3.5e-15)))
    assert pll_model.survey_band(measured, target) == 13


def test_survey_band_is_held_inside_the_bank():
    measured = survey()
    assert pll_model.survey_band(measured, 1e9) == 0
    assert pll_model.survey_band(measured, 20e9) == pll_model.BANDS - 1


def test_survey_of_one_band_fails():
    with pytest.raises(pll_model.ModelError):
        pll_model.survey_band(survey(bands=(21,)), 6.4e9)


def test_tuning_cases_take_the_given_points():
    cases = blocks.tuning_cases((0, 21), "survey", (0.65,))
    assert sorted(case for part in cases.values() for case in part) == [(0, 0.65), (21, 0.65)]
    full = blocks.tuning_cases((9,), "near")
    assert sorted(tune for part in full.values() for _, tune in part) == list(blocks.VTUNE_POINTS)
