from types import SimpleNamespace

import numpy as np
import pytest

from model import blocks
from model.spice import SimulationError

STEP_AT = blocks.VARACTOR_STEP_NS * 1e-9
STOP = blocks.VARACTOR_STOP_NS * 1e-9


def write_run(folder, name, current):
    t = np.linspace(0, STOP, 20001)
    (folder / name).mkdir()
    rows = "\n".join(f"{a:.9e} {b:.9e}" for a, b in zip(t, current(t)))
    (folder / name / blocks.VARACTOR_FILE).write_text("time source\n" + rows + "\n")


def ripple_and_drift(t):
    return 2e-6 * np.sin(2 * np.pi * 6.4e9 * t) + 1e-6 * np.exp(-t / 8e-9)


def charging(capacitance, tau=3e-9):
    charge = capacitance * blocks.VARACTOR_STEP_V

    def current(t):
        pulse = np.where(t > STEP_AT, charge / tau * np.exp(-(t - STEP_AT) / tau), 0.0)
        return ripple_and_drift(t) + pulse
    return current


@pytest.mark.parametrize("capacitance", [0.24e-12, 0.6e-12])
def test_known_load(tmp_path, capacitance):
    write_run(tmp_path, "varactor", charging(capacitance))
    write_run(tmp_path, "varactor_reference", ripple_and_drift)
    measured = blocks.varactor_parse(SimpleNamespace(folder=tmp_path))
    assert measured == pytest.approx(capacitance, rel=0.02)


def test_missing_reference_fails(tmp_path):
    write_run(tmp_path, "varactor", charging(0.24e-12))
    with pytest.raises(SimulationError):
        blocks.varactor_parse(SimpleNamespace(folder=tmp_path))


def test_garbled_run_fails(tmp_path):
    write_run(tmp_path, "varactor_reference", ripple_and_drift)
    (tmp_path / "varactor").mkdir()
    (tmp_path / "varactor" / blocks.VARACTOR_FILE).write_text("time source\n1e-9 nonsense\n")
    with pytest.raises(SimulationError):
        blocks.varactor_parse(SimpleNamespace(folder=tmp_path))
