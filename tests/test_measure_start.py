import numpy as np
import pytest

from measure import MeasureError
from measure.start import least, resonance, start_ratio

L = 0.9e-9
C = 0.7e-12
COIL_LOSS = 3.0e-3


def admittances(cell_conductance, capacitance=C, frequency=None):
    frequency = np.linspace(5.0e9, 7.5e9, 251) if frequency is None else frequency
    omega = 2 * np.pi * frequency
    coil = COIL_LOSS + 1 / (1j * omega * L)
    tank = coil + cell_conductance + 1j * omega * capacitance
    return frequency, tank, coil


def test_known_resonance():
    frequency, tank, _ = admittances(-6e-3)

    assert resonance(frequency, tank) == pytest.approx(1 / (2 * np.pi * np.sqrt(L * C)), rel=1e-3)


def test_known_ratio_and_sign():
    frequency, tank, coil = admittances(-7.5e-3)

    ratio, where = start_ratio(frequency, tank, coil)

    assert ratio == pytest.approx(2.5, rel=1e-6)
    assert where == pytest.approx(6.3406e9, rel=1e-3)


def test_lossy_cell_gives_a_negative_ratio():
    frequency, tank, coil = admittances(1.5e-3)

    assert start_ratio(frequency, tank, coil)[0] == pytest.approx(-0.5, rel=1e-6)


def test_ratio_is_read_at_the_resonance():
    frequency, tank, coil = admittances(-6e-3, capacitance=1.5 * C)
    # a coil loss that rises with frequency, so the ratio depends on where it is read
    coil = coil + 1e-3 * (frequency / 5e9 - 1)
    tank = tank + 1e-3 * (frequency / 5e9 - 1)

    ratio, where = start_ratio(frequency, tank, coil)

    expected = 6e-3 / (COIL_LOSS + 1e-3 * (where / 5e9 - 1))
    assert where == pytest.approx(1 / (2 * np.pi * np.sqrt(L * 1.5 * C)), rel=1e-3)
    assert ratio == pytest.approx(expected, rel=1e-4)


def test_no_resonance_in_the_sweep_fails():
    frequency, tank, coil = admittances(-6e-3, frequency=np.linspace(7.0e9, 7.5e9, 51))

    with pytest.raises(MeasureError, match="no resonance"):
        start_ratio(frequency, tank, coil)


def test_garbled_inputs_fail():
    frequency, tank, coil = admittances(-6e-3)
    with pytest.raises(MeasureError, match="not finite"):
        start_ratio(frequency, np.where(frequency > 6e9, np.nan, tank), coil)
    with pytest.raises(MeasureError, match="frequencies"):
        start_ratio(frequency[:-1], tank, coil)
    with pytest.raises(MeasureError, match="do not rise"):
        start_ratio(frequency[::-1], tank[::-1], coil[::-1])
    with pytest.raises(MeasureError, match="not positive"):
        start_ratio(frequency, tank, coil - 2 * COIL_LOSS)


def test_least_in_both_orders():
    assert least({"band 3": 2.1, "band 40": 3.4}) == ("band 3", 2.1)
    assert least({"band 40": 3.4, "band 3": 2.1}) == ("band 3", 2.1)
    with pytest.raises(MeasureError):
        least({})
    with pytest.raises(MeasureError):
        least({"band 3": float("nan")})
