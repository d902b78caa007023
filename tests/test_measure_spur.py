import math

import numpy as np
import pytest

from measure import MeasureError
from measure.spur import component, search_band, sideband_dbc, whole_periods
from measure.waves import read_wrdata

REF = 200e6
PAIR = 10e-9


def ripple(stop=80e-9, ramp=0.2e6, seed=1):
    """vtune of 0.65 V with 1.5 mV at 200 MHz, 0.7 mV at 100 MHz and a ramp, on uneven time points."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(1e-12, 7e-12, int(stop / 3e-12))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < stop]
    v = 0.65 + 1.5e-3 * np.sin(2 * np.pi * REF * t + 0.4) + 0.7e-3 * np.cos(np.pi * REF * t - 1.1) + ramp * t
    return t, v


def test_component_of_a_known_sine():
    t, v = ripple()
    assert component(t, v, REF, 20e-9, 70e-9, PAIR) == pytest.approx(1.5e-3, rel=2e-3)
    assert component(t, v, REF / 2, 20e-9, 70e-9, PAIR) == pytest.approx(0.7e-3, rel=2e-3)


def test_component_is_the_amplitude_not_the_swing_or_rms():
    t = np.linspace(0, 40e-9, 40001)
    v = 2e-3 * np.sin(2 * np.pi * REF * t)
    found = component(t, v, REF, 10e-9, 30e-9)
    assert found == pytest.approx(2e-3, rel=1e-4)
    assert abs(found - 4e-3) > 1e-3 and abs(found - 2e-3 / math.sqrt(2)) > 0.4e-3


def test_component_takes_the_ramp_off():
    # a ramp of 5 mV a nanosecond alone would read 2 * slope / omega, about 8 mV, at 200 MHz
    t, v = ripple(ramp=5e6)
    assert component(t, v, REF, 20e-9, 70e-9, PAIR) == pytest.approx(1.5e-3, rel=2e-3)
    flat = 0.65 + 5e6 * t
    assert component(t, flat, REF, 20e-9, 70e-9, PAIR) < 1e-6


def test_component_of_a_pulse_train():
    # 1 V pulses of 500 ps every 5 ns: the first harmonic is 2 / pi * sin(pi * 0.1)
    t = np.linspace(0, 50e-9, 50001)
    v = ((t % 5e-9) < 0.5e-9).astype(float)
    assert component(t, v, REF, 10e-9, 40e-9) == pytest.approx(2 / math.pi * math.sin(math.pi * 0.1), rel=2e-3)


def test_component_needs_whole_periods():
    t, v = ripple()
    with pytest.raises(MeasureError, match="whole"):
        component(t, v, REF, 20e-9, 67e-9, PAIR)
    with pytest.raises(MeasureError, match="whole"):
        component(t, v, REF, 20e-9, 69.9e-9)
    with pytest.raises(MeasureError, match="whole"):
        component(t, v, REF, 20e-9, 62e-9, 7e-9)


def test_component_needs_two_periods_inside_the_waveform():
    t, v = ripple()
    with pytest.raises(MeasureError, match="at least 2"):
        component(t, v, REF, 20e-9, 30e-9, PAIR)
    with pytest.raises(MeasureError, match="not inside"):
        component(t, v, REF, 40e-9, 90e-9, PAIR)


def test_component_rejects_garbled_waveforms():
    t, v = ripple()
    bad = v.copy()
    bad[500] = np.nan
    with pytest.raises(MeasureError):
        component(t, bad, REF, 20e-9, 70e-9, PAIR)
    with pytest.raises(MeasureError):
        component(t[::-1], v, REF, 20e-9, 70e-9, PAIR)
    with pytest.raises(MeasureError):
        component(t, v[:-1], REF, 20e-9, 70e-9, PAIR)
    with pytest.raises(MeasureError):
        component(t, v, 0.0, 20e-9, 70e-9, PAIR)


def test_component_from_a_wrdata_file(tmp_path):
    t, v = ripple()
    path = tmp_path / "lock.txt"
    rows = "\n".join(f" {a:.12e}  {b:.12e} " for a, b in zip(t, v))
    path.write_text(" time  tune \n" + rows + "\n")
    data = read_wrdata(path, ["tune"])
    assert component(data["time"], data["tune"], REF, 20e-9, 70e-9, PAIR) == pytest.approx(1.5e-3, rel=2e-3)


def test_missing_or_garbled_file_fails(cases, tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(cases / "spur_tune_garbled.txt", ["tune"])
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.txt", ["tune"])


def test_whole_periods():
    assert whole_periods(20e-9, 70e-9, PAIR) == 5
    with pytest.raises(MeasureError):
        whole_periods(20e-9, 70e-9, 0.0)
    with pytest.raises(MeasureError):
        whole_periods(20e-9, 20e-9, PAIR)


def test_sideband_of_a_known_ripple():
    # 200 MHz/V and 1 mV at 200 MHz: beta 1e-3, -66.02 dBc at the oscillator and 6.02 dB less after the divider
    assert sideband_dbc(200e6, 1e-3, REF) == pytest.approx(-72.0412, abs=1e-3)
    assert sideband_dbc(200e6, 1e-3, REF, divide=1) == pytest.approx(-66.0206, abs=1e-3)


def test_sideband_scales_with_gain_and_ripple():
    base = sideband_dbc(200e6, 1e-3, REF)
    assert sideband_dbc(400e6, 1e-3, REF) - base == pytest.approx(6.0206, abs=1e-3)
    assert sideband_dbc(200e6, 0.5e-3, REF) - base == pytest.approx(-6.0206, abs=1e-3)
    assert sideband_dbc(200e6, 1e-3, REF / 2) - base == pytest.approx(6.0206, abs=1e-3)
    assert sideband_dbc(-200e6, 1e-3, REF) == base


def test_sideband_rejects_what_gives_none():
    for args in ((0.0, 1e-3, REF), (200e6, 0.0, REF), (200e6, -1e-3, REF), (200e6, 1e-3, 0.0), (math.nan, 1e-3, REF)):
        with pytest.raises(MeasureError):
            sideband_dbc(*args)
    with pytest.raises(MeasureError, match="narrowband"):
        sideband_dbc(200e6, 0.3, REF)


def tank(code):
    return 7.0e9 - 20e6 * code


def counted(table):
    calls = []

    def probe(code):
        calls.append(code)
        return table(code)
    return probe, calls


@pytest.mark.parametrize("target, band", [(6.405e9, 30), (6.415e9, 29), (6.381e9, 31), (6.399e9, 30)])
def test_search_picks_the_nearer_band(target, band):
    probe, calls = counted(tank)
    found, probed = search_band(probe, target)
    assert found == band
    assert len(calls) <= 7 and len(set(calls)) == len(calls)
    assert all(probed[code] == tank(code) for code in calls)


def test_search_fails_without_a_bracket():
    with pytest.raises(MeasureError, match="no band runs above"):
        search_band(tank, 7.5e9)
    with pytest.raises(MeasureError, match="every band runs above"):
        search_band(tank, 5.0e9)


def test_search_fails_on_a_dead_band():
    with pytest.raises(MeasureError, match="band 32"):
        search_band(lambda code: None if code == 32 else tank(code), 6.4e9)
    with pytest.raises(MeasureError):
        search_band(tank, 6.4e9, codes=48)
