import math

import numpy as np
import pytest

from model import phase_noise
from model.phase_noise import NoiseError

CARRIER = 3.2e9


def sinusoidal_isf(x):
    return 0.3 + np.cos(x + 0.5) + 0.5 * np.sin(2 * x)


def test_isf_of_known_sinusoid():
    phases = np.mod(np.arange(30) * 2 * math.pi * 0.382, 2 * math.pi)
    coefficients = phase_noise.fourier_fit(phases, sinusoidal_isf(phases))
    rms, mean = phase_noise.isf_terms(coefficients)
    assert rms == pytest.approx(math.sqrt(0.09 + 0.5 + 0.125), rel=1e-9)
    assert mean == pytest.approx(0.3, rel=1e-9)
    assert phase_noise.fourier_value(coefficients, [1.0])[0] == pytest.approx(sinusoidal_isf(1.0), rel=1e-9)


def test_isf_from_kicked_crossings():
    period = 156e-12
    reference = np.arange(400) * period
    kicks = 2e-9 + np.arange(12) * 6.382 * period
    shifts = 0.01 * sinusoidal_isf(phase_noise.kick_phases(kicks, reference))
    # an advancing kick brings every later crossing earlier
    delay = np.zeros_like(reference)
    for time, shift in zip(kicks, shifts):
        delay[reference > time] -= shift / (2 * math.pi) * period
    found, spread = phase_noise.kick_shifts(kicks, 3 * period, reference + delay, reference)
    assert found == pytest.approx(shifts, abs=1e-12)
    assert spread == pytest.approx(0, abs=1e-18)


def test_kick_phase_is_measured_from_the_rising_crossing():
    t = np.linspace(0, 4e-9, 40001)
    tank = np.sin(2 * math.pi * 1e9 * t)
    crossings = phase_noise.rising_crossings(t, tank)
    assert crossings[:3] == pytest.approx([1e-9, 2e-9, 3e-9], abs=1e-15)
    assert phase_noise.kick_phases([1.25e-9], crossings)[0] == pytest.approx(math.pi / 2, rel=1e-6)


def test_isf_fit_needs_phases_over_the_cycle():
    with pytest.raises(NoiseError):
        phase_noise.fourier_fit(np.full(20, 1.0), np.ones(20))
    with pytest.raises(NoiseError):
        phase_noise.fourier_fit([0.1, 0.2], [1.0, 2.0])


def test_flat_spectrum_integrates_to_its_level_times_the_band():
    grid = np.geomspace(1e4, 1e8, 9)
    density = phase_noise.dbc_to_rad2(np.full(grid.size, -150.0))
    assert density[0] == pytest.approx(2e-15)
    variance = 2e-15 * (1e8 - 1e4)
    assert phase_noise.integrate(grid, density) == pytest.approx(variance, rel=1e-12)
    expected = math.sqrt(variance) / (2 * math.pi * CARRIER)
    assert phase_noise.jitter_seconds(grid, density, CARRIER) == pytest.approx(expected, rel=1e-12)


def test_falling_spectrum_integrates_exactly():
    grid = np.geomspace(1e3, 1e9, 7)
    level = 1e-2
    assert phase_noise.integrate(grid, level / grid**2) == pytest.approx(level * (1e-4 - 1e-8), rel=1e-12)
    assert phase_noise.integrate(grid, level / grid) == pytest.approx(level * math.log(1e4), rel=1e-12)


def test_integration_needs_the_whole_band():
    grid = np.geomspace(1e5, 1e8, 5)
    with pytest.raises(NoiseError):
        phase_noise.integrate(grid, np.ones(5))
    with pytest.raises(NoiseError):
        phase_noise.integrate(grid[::-1], np.ones(5))


def test_reference_profile():
    level = phase_noise.reference_dbc([1e3, 1e4, 1e5, 1e6, 1e8])
    assert level == pytest.approx([-140, -140, -147.5, -155, -155])
    assert phase_noise.rad2_to_dbc(phase_noise.dbc_to_rad2(-147.5)) == pytest.approx(-147.5)


def test_oscillator_noise_of_known_isf():
    x = 2 * math.pi * np.arange(12) / 12
    h = 1e12 * (0.2 + np.cos(x))
    f = np.array([1e4, 1e6])
    white = np.full(12, 1e-22)
    # flat noise: the mean's share four times over for the shared bias and supply, the rest twice
    flat = phase_noise.oscillator_noise(h, np.full((12, 2), 1e-22), white, x, f)
    expected = (4 * 0.04 + 2 * 0.5) * 1e24 * 1e-22 / (2 * math.pi * f) ** 2
    assert flat == pytest.approx(expected, rel=1e-9)
    # flicker only below the carrier comes up through the mean alone
    flicker = np.outer(np.ones(12), 4e-18 / f)
    low = phase_noise.oscillator_noise(h, flicker, np.zeros(12), x, f)
    assert low == pytest.approx(4 * (0.2e12) ** 2 * 4e-18 / f / (2 * math.pi * f) ** 2, rel=1e-9)
    with pytest.raises(NoiseError):
        phase_noise.oscillator_noise(h, -flicker, white, x, f)
    with pytest.raises(NoiseError):
        phase_noise.oscillator_noise(h[:6], flicker[:6], white[:6], x[:6] / 2, f)


def test_loop_shaping_limits():
    low, high = phase_noise.shaped([1.0, 2.0], np.array([1e6, 1e-6]))
    assert low == pytest.approx([1, 1e-12], rel=1e-5)
    assert high == pytest.approx([1e-12, 1], rel=1e-5)


def test_spectra_file_round_trip(tmp_path):
    path = tmp_path / "spectra.txt"
    grid = np.geomspace(1e4, 1e8, 5)
    phase_noise.write_spectra(path, grid, {"vco": grid * 1e-20, "reference": grid * 2e-20}, ["estimate"])
    frequency, spectra, comments = phase_noise.read_spectra(path)
    assert frequency == pytest.approx(grid)
    assert spectra["reference"] == pytest.approx(grid * 2e-20)
    assert comments == ["estimate"]


def test_missing_or_garbled_spectra_fail(tmp_path):
    with pytest.raises(NoiseError):
        phase_noise.read_spectra(tmp_path / "none.txt")
    path = tmp_path / "garbled.txt"
    path.write_text("frequency_hz vco\n1e4 1e-20\n1e5 x\n1e6 1e-22\n")
    with pytest.raises(NoiseError):
        phase_noise.read_spectra(path)
