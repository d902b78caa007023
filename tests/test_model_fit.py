import math

import pytest

from model import fit

L_COIL = 0.9e-9
TRUE = {"l": L_COIL, "c_fixed": 0.52e-12, "c_unit": 2.3e-15,
        "c_var": [0.080e-12, 0.055e-12, 0.036e-12, 0.022e-12, 0.012e-12, 0.005e-12, 0.0]}


def synthetic(bands=(0, 21, 42, 63), model=TRUE):
    return {(band, tune): fit.frequency_at(model, band, tune) for band in bands for tune in fit.VTUNE_POINTS}


def test_fit_recovers_synthetic_tank():
    model, error = fit.fit_oscillator(synthetic(), L_COIL)
    assert error < 1e-9
    assert model["c_fixed"] == pytest.approx(TRUE["c_fixed"], rel=1e-6)
    assert model["c_unit"] == pytest.approx(TRUE["c_unit"], rel=1e-6)
    for got, want in zip(model["c_var"], TRUE["c_var"]):
        assert got == pytest.approx(want, abs=1e-19)


def test_negative_unit_capacitance_is_kept():
    flipped = dict(TRUE, c_fixed=0.70e-12, c_unit=-2.0e-15)
    model, _ = fit.fit_oscillator(synthetic(model=flipped), L_COIL)
    assert model["c_unit"] == pytest.approx(-2.0e-15, rel=1e-6)


def test_fit_error_reports_a_bad_point():
    data = synthetic()
    data[21, 0.65] *= 1.01
    _, error = fit.fit_oscillator(data, L_COIL)
    assert 0.002 < error < 0.01


def test_fit_needs_two_bands_and_every_point():
    with pytest.raises(fit.FitError):
        fit.fit_oscillator(synthetic(bands=(21,)), L_COIL)
    data = synthetic()
    for band in (0, 21, 42, 63):
        del data[band, 0.80]
    with pytest.raises(fit.FitError):
        fit.fit_oscillator(data, L_COIL)


def test_fit_rejects_garbled_frequency_and_off_grid_point():
    data = synthetic()
    data[42, 0.60] = float("nan")
    with pytest.raises(fit.FitError):
        fit.fit_oscillator(data, L_COIL)
    data = synthetic()
    data[42, 0.62] = 6.3e9
    with pytest.raises(fit.FitError):
        fit.fit_oscillator(data, L_COIL)


def test_lock_vtune_and_local_kvco():
    target = fit.frequency_at(TRUE, 30, 0.62)
    tune = fit.lock_vtune(TRUE, 30, target)
    assert fit.frequency_at(TRUE, 30, tune) == pytest.approx(target, rel=1e-9)
    # frequency rises with vtune here, so Kvco is positive and falls toward the top of the window
    low = fit.local_kvco(TRUE, 30, 0.52)
    high = fit.local_kvco(TRUE, 30, 0.78)
    assert low > high > 0
    step = 1e-4
    numeric = (fit.frequency_at(TRUE, 30, 0.60 + step) - fit.frequency_at(TRUE, 30, 0.60 - step)) / (2 * step)
    assert fit.local_kvco(TRUE, 30, 0.60) == pytest.approx(numeric, rel=0.25)


def test_lock_outside_the_band_fails():
    with pytest.raises(fit.FitError):
        fit.lock_vtune(TRUE, 30, 8e9)


def test_frequency_formula():
    total = TRUE["c_fixed"] + 10 * TRUE["c_unit"] + TRUE["c_var"][3]
    assert fit.frequency_at(TRUE, 10, 0.65) == pytest.approx(1 / (2 * math.pi * math.sqrt(L_COIL * total)))
