import math

import numpy as np
import pytest

from measure import MeasureError
from measure.supply import nearest_code, rejection_db, sine_amplitude
from measure.waves import read_wrdata

RIPPLE = 1e6
TANK = 6.4e9
START = 0.1e-6


def times(stop=START + 1 / RIPPLE, seed=3):
    # a variable step, finer near the start as an ngspice run gives it
    steps = np.random.default_rng(seed).uniform(4e-12, 16e-12, int(stop / 8e-12) + 2000)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t[t <= stop + 20e-12]


def rail(t, amplitude, phase=0.7, tank=3e-3, drift=2e-3):
    # the tail of a slow settling, close to a straight line over one period
    settling = drift * np.exp(-t / 10e-6)
    return 1.0 + amplitude * np.sin(2 * np.pi * RIPPLE * t + phase) + tank * np.sin(2 * np.pi * TANK * t) + settling


def test_sine_amplitude_of_a_known_ripple():
    t = times()
    assert sine_amplitude(t, rail(t, 10e-3, tank=0, drift=0), RIPPLE, START, 1) == pytest.approx(10e-3, rel=1e-3)


def test_tank_ripple_and_settling_do_not_leak_into_the_fit():
    t = times()
    assert sine_amplitude(t, rail(t, 200e-6), RIPPLE, START, 1) == pytest.approx(200e-6, rel=0.02)


def test_rejection_of_a_known_ratio():
    t = times()
    supply = sine_amplitude(t, rail(t, 10e-3, phase=0.0, tank=0), RIPPLE, START, 1)
    regulated = sine_amplitude(t, rail(t, 200e-6, phase=1.9), RIPPLE, START, 1)
    assert rejection_db(supply, regulated) == pytest.approx(20 * math.log10(50), abs=0.1)


def test_rail_ripple_twice_as_large_is_caught():
    t = times()
    supply = sine_amplitude(t, rail(t, 10e-3, tank=0), RIPPLE, START, 1)
    single = rejection_db(supply, sine_amplitude(t, rail(t, 200e-6), RIPPLE, START, 1))
    double = rejection_db(supply, sine_amplitude(t, rail(t, 400e-6), RIPPLE, START, 1))
    assert single - double == pytest.approx(6.02, abs=0.15)


def test_fit_beyond_the_waveform_fails():
    t = times(stop=START + 0.6 / RIPPLE)
    with pytest.raises(MeasureError, match="not inside"):
        sine_amplitude(t, rail(t, 10e-3), RIPPLE, START, 1)


def test_part_period_fails():
    t = times()
    with pytest.raises(MeasureError, match="whole number"):
        sine_amplitude(t, rail(t, 10e-3), RIPPLE, START, 0.5)


def test_waveform_with_a_gap_fails():
    t = times()
    keep = (t < 0.5e-6) | (t > 0.6e-6)
    with pytest.raises(MeasureError, match="gap"):
        sine_amplitude(t[keep], rail(t[keep], 10e-3), RIPPLE, START, 1)


def test_flat_rail_cannot_be_put_in_db():
    with pytest.raises(MeasureError, match="cannot be put in dB"):
        rejection_db(10e-3, 0.0)
    with pytest.raises(MeasureError, match="nothing to reject"):
        rejection_db(0.0, 1e-4)


def write_waves(path, t, supply, regulated):
    rows = "\n".join(f"{a:.12e} {b:.12e} {c:.12e}" for a, b, c in zip(t, supply, regulated))
    path.write_text("time v(vdd) v(vdda)\n" + rows + "\n")


def test_rejection_from_a_waveform_file(tmp_path):
    t = times()
    write_waves(tmp_path / "ldo.txt", t, rail(t, 10e-3, tank=0) + 0.14, rail(t, 250e-6))
    wave = read_wrdata(tmp_path / "ldo.txt", ["v(vdd)", "v(vdda)"])
    supply = sine_amplitude(wave["time"], wave["v(vdd)"], RIPPLE, START, 1)
    regulated = sine_amplitude(wave["time"], wave["v(vdda)"], RIPPLE, START, 1)
    assert rejection_db(supply, regulated) == pytest.approx(32.04, abs=0.1)


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_wrdata(tmp_path / "ldo.txt", ["v(vdd)", "v(vdda)"])


def test_garbled_waveform_file_fails(tmp_path):
    t = times()
    write_waves(tmp_path / "ldo.txt", t, rail(t, 10e-3), rail(t, 250e-6))
    text = (tmp_path / "ldo.txt").read_text().splitlines()
    text[500] = text[500].replace("e-", "x-", 1)
    (tmp_path / "ldo.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(MeasureError, match="is not a number"):
        read_wrdata(tmp_path / "ldo.txt", ["v(vdd)", "v(vdda)"])


def test_nearest_code_in_either_order():
    levels = {0: 1.062, 1: 1.031, 2: 0.996, 3: 0.972}
    assert nearest_code(levels, 1.0) == 2
    assert nearest_code(dict(reversed(list(levels.items()))), 1.0) == 2
    assert nearest_code({5: 1.004, 6: 0.992}, 1.0) == 5
    assert nearest_code({6: 0.992, 5: 1.004}, 1.0) == 5


def test_nearest_code_tie_goes_to_the_higher_code():
    assert nearest_code({3: 1.01, 4: 0.99}, 1.0) == 4
    assert nearest_code({4: 0.99, 3: 1.01}, 1.0) == 4


def test_nearest_code_of_an_unfinished_search_fails():
    with pytest.raises(MeasureError, match="no trim levels"):
        nearest_code({}, 1.0)
    with pytest.raises(MeasureError, match="not a finite"):
        nearest_code({0: 1.0, 1: float("nan")}, 1.0)
