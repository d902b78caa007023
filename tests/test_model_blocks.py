import math
import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import blocks, deck_cache, spice
from model.spice import SimulationError


def test_tank_frequency_of_known_sine(cases):
    assert blocks.tank_frequency(cases / "model_tank_good.txt") == pytest.approx(6.3e9, rel=1e-4)


@pytest.mark.parametrize("name", ["model_tank_garbled.txt", "model_tank_stopped.txt", "model_tank_missing.txt"])
def test_tank_frequency_fails_on_bad_file(cases, name):
    with pytest.raises(SimulationError):
        blocks.tank_frequency(cases / name)


def write_settle(folder, frequency, stop_ns=None):
    """Tank of the settle run with frequency(t) in hertz, integrated into its phase."""
    run = folder / "settle"
    run.mkdir()
    t = np.arange(10e-9, (stop_ns or blocks.SETTLE_STOP_NS) * 1e-9, 2e-12)
    phase = np.cumsum(frequency(t)) * 2e-12
    np.savetxt(run / blocks.tank_file(blocks.SETTLE_BAND, blocks.HOLD_V),
               np.column_stack([t, 0.6 * np.sin(2 * math.pi * phase)]))


def early_read(frequency):
    t = np.arange(10e-9, 14e-9, 1e-13)
    return float(np.mean(frequency(t)))


class Folder:
    def __init__(self, folder):
        self.folder = folder


@pytest.mark.parametrize("drift, tau", [(3000e-6, 300e-9), (-2000e-6, 130e-9)])
def test_settle_ratio_is_the_fitted_end_over_early(tmp_path, drift, tau):
    end = 6.4e9

    def frequency(t):
        return end * (1 - drift * np.exp(-t / tau))

    write_settle(tmp_path, frequency)
    ratio, fitted = blocks.settle_parse(Folder(tmp_path))
    assert ratio == pytest.approx(end / early_read(frequency), abs=20e-6)
    assert fitted == pytest.approx(tau, rel=0.1)


def test_settle_ratio_of_a_flat_tail_is_its_end(tmp_path):
    def frequency(t):
        return np.where(t < 50e-9, 6.38e9, 6.40e9)

    write_settle(tmp_path, frequency)
    ratio, fitted = blocks.settle_parse(Folder(tmp_path))
    assert ratio == pytest.approx(6.40 / 6.38, abs=5e-6)
    assert fitted == 0


def test_settle_ratio_fails_on_a_drift_with_no_end(tmp_path):
    def frequency(t):
        return 6.4e9 * (1 + 0.01 * t / 300e-9)

    write_settle(tmp_path, frequency)
    with pytest.raises(SimulationError, match="no settling in sight"):
        blocks.settle_parse(Folder(tmp_path))


def test_settle_ratio_fails_beyond_its_limit(tmp_path):
    def frequency(t):
        return 6.4e9 * (1 - 0.05 * np.exp(-t / 100e-9))

    write_settle(tmp_path, frequency)
    with pytest.raises(SimulationError, match="while settling"):
        blocks.settle_parse(Folder(tmp_path))


def test_settle_ratio_fails_without_its_file(tmp_path):
    with pytest.raises(SimulationError):
        blocks.settle_parse(Folder(tmp_path))


def test_settle_ratio_fails_on_a_short_run(tmp_path):
    write_settle(tmp_path, lambda t: np.full_like(t, 6.4e9), stop_ns=100)
    with pytest.raises(SimulationError, match="no samples"):
        blocks.settle_parse(Folder(tmp_path))


def test_figures_reads_every_expected_name(cases):
    found = spice.figures((cases / "model_log_good.txt").read_text(), ["vdda", "r2", "c_vtune"])
    assert found["r2"] == pytest.approx(4951.43)


def test_figures_fails_on_empty_value(cases):
    with pytest.raises(SimulationError, match="r2"):
        spice.figures((cases / "model_log_garbled.txt").read_text(), ["vdda", "r2", "c_vtune"])


def test_figures_fails_on_repeated_name(cases):
    with pytest.raises(SimulationError, match="twice"):
        spice.figures((cases / "model_log_twice.txt").read_text(), ["vdda", "r2"])


def environment(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* empty\n.temp 27\n")
    return spice.Environment(header, [], tmp_path / "run", "typical", 1.2, 27)


def test_broken_deck_fails(cases, tmp_path):
    with pytest.raises(SimulationError):
        spice.run_deck(environment(tmp_path), "broken", (cases / "model_deck_broken.sp").read_text())


def test_missing_ngspice_fails(cases, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="not on PATH"):
        spice.run_deck(environment(tmp_path), "nothing", (cases / "model_deck_broken.sp").read_text())


def test_yielding_decks_run_below_the_bench_and_others_at_its_level(tmp_path, monkeypatch):
    commands = {}

    def fake_run(command, cwd, **kwargs):
        commands[Path(cwd).name] = command
        return subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(spice.subprocess, "run", fake_run)
    monkeypatch.setattr(deck_cache, "ngspice_version", lambda: "ngspice test")
    monkeypatch.setattr(deck_cache, "FOLDER", tmp_path / "cache")
    spice.run_decks(environment(tmp_path), {"settle": "* a\n"})
    spice.run_decks(environment(tmp_path), {"survey_a": "* b\n", "near_a": "* c\n"}, yielding=True)
    assert commands["settle"] == ["ngspice", "-b", "deck.sp"]
    assert commands["survey_a"] == ["nice", "-n", str(spice.YIELD_NICE), "ngspice", "-b", "deck.sp"]
    assert commands["near_a"] == commands["survey_a"]


def test_environment_lacking_a_variable_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SimulationError, match="SIGNOFF_HEADER"):
        spice.Environment.from_os()


@pytest.mark.parametrize("frequencies", [(5.0e9, 4.7e9, 4.4e9, 4.0e9), (4.0e9, 4.4e9, 4.7e9, 5.0e9)])
@pytest.mark.parametrize("delay", [150e-12, 398e-12, 1.1e-9])
def test_divider_delay_from_several_clocks(frequencies, delay):
    times = [(10 + 32 * 3) / f + delay for f in frequencies]
    found, spread = blocks.divider_delay(times, frequencies)
    assert found == pytest.approx(delay, abs=0.2e-12)
    assert spread < 0.2e-12


def test_divider_delay_fails_when_runs_disagree():
    frequencies = (5.0e9, 4.7e9, 4.4e9, 4.0e9)
    times = [(10 + 32 * 3) / f + delay for f, delay in zip(frequencies, (400e-12, 470e-12, 330e-12, 450e-12))]
    with pytest.raises(SimulationError):
        blocks.divider_delay(times, frequencies)


def test_divider_delay_fails_when_two_values_fit():
    frequencies = (5.0e9, 4.0e9)
    times = [(10 + 32 * 3) / f + 300e-12 for f in frequencies]
    with pytest.raises(SimulationError, match="ambiguous"):
        blocks.divider_delay(times, frequencies)


def test_code_bits_and_controls():
    assert blocks.bits(46, 6) == [0, 1, 1, 1, 0, 1]
    assert blocks.alter_code("vbcode", 5, 6, 1.2)[:3] == ["alter vc_vbcode0 dc = 1.2", "alter vc_vbcode1 dc = 0",
                                                          "alter vc_vbcode2 dc = 1.2"]


def test_tuning_cases_are_split_two_to_a_deck_and_each_run_once():
    survey = blocks.tuning_cases((0, 21, 42, 63), "survey", (0.65,))
    assert survey == {"survey_a": [(0, 0.65), (21, 0.65)], "survey_b": [(42, 0.65), (63, 0.65)]}
    near = blocks.tuning_cases((7, 8), "near")
    assert len(near) == 7 and all(len(part) == 2 for part in near.values())
    assert [case for part in near.values() for case in part] == [(band, tune) for band in (7, 8)
                                                                 for tune in blocks.VTUNE_POINTS]
    odd = blocks.tuning_cases((7,), "near")
    assert [len(part) for part in odd.values()] == [2, 2, 2, 1]
