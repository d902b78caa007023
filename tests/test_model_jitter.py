import math

import numpy as np
import pytest

from model import jitter, loop, phase_noise

SCHEMATIC = """** sch_path: design/cpfilter.sch
.subckt cpfilter vb up vtune vdda vss
*.PININFO vb:I up:I vtune:O vdda:B vss:B
XMN2 ib vb vss vss sg13_lv_nmos w=0.15u l=2u ng=1 m=1
XR1 vtune x vss rppd w=0.5u l=20u m=1 b=0
.ends
"""


def write(path, text):
    path.write_text(text)
    return path


def test_schematic_cpfilter_is_recognised(tmp_path):
    schematic = write(tmp_path / "cpfilter.spice", SCHEMATIC)
    given = SCHEMATIC.replace("*.PININFO vb:I up:I vtune:O vdda:B vss:B\n", "").replace(".ends", ".ends cpfilter")
    given = given.replace("XMN2 ib vb", "XMN2  ib   vb")
    netlist = write(tmp_path / "cells.spice", ".subckt bias a b\nr1 a b 1k\n.ends bias\n" + given)
    assert jitter.schematic_cpfilter([netlist], schematic)


def test_extracted_cpfilter_is_not_the_schematic(tmp_path):
    schematic = write(tmp_path / "cpfilter.spice", SCHEMATIC)
    extracted = SCHEMATIC.replace(".ends", "C0 vtune vss 1.2f\n.ends")
    netlist = write(tmp_path / "cells.spice", extracted)
    assert not jitter.schematic_cpfilter([netlist], schematic)


def test_missing_or_doubled_cpfilter_fails(tmp_path):
    schematic = write(tmp_path / "cpfilter.spice", SCHEMATIC)
    with pytest.raises(jitter.JitterError):
        jitter.schematic_cpfilter([tmp_path / "none.spice"], schematic)
    with pytest.raises(jitter.JitterError):
        jitter.schematic_cpfilter([write(tmp_path / "empty.spice", "* nothing\n")], schematic)
    doubled = write(tmp_path / "doubled.spice", SCHEMATIC + SCHEMATIC)
    with pytest.raises(jitter.JitterError):
        jitter.schematic_cpfilter([doubled], schematic)
    with pytest.raises(jitter.JitterError):
        jitter.schematic_cpfilter([doubled], tmp_path / "absent.spice")


def test_kick_source_carries_the_kick_charge():
    line = jitter.kick_source([1e-9, 2e-9])
    values = [float(token) for token in line[line.index("(") + 1:-1].split()]
    times, currents = np.array(values[0::2]), np.array(values[1::2])
    assert np.trapezoid(currents, times) == pytest.approx(2 * jitter.KICK_CHARGE, rel=1e-3)
    assert line.startswith("ikick 0 tankp ")


def test_loop_shaping_of_each_source():
    model = loop.Loop(icp=200e-6, gm=20e-6, c1=4e-12, c2=0.3e-12, a=2.0, kvco=200e6, n=32, r2=5e3, c3=0.3e-12)
    grid = np.array([1e4, 1e9])
    # pump noise that is slow against the reference, and a broadband floor 100 times lower around its harmonics
    noise = {"frequency": np.array([1e3, 1e7, 1e8, 1e10]), "pump": np.array([1e-20, 1e-20, 1e-22, 1e-22]),
             "vtune": np.full(4, 1e-16), "width": 150e-12}
    sources = jitter.spectra(model, 200e6, 1e3 / grid**2, noise, grid)
    duty = 150e-12 * 200e6
    current = duty**2 * 1e-20 + (duty - duty**2) * 1e-22
    # inside the loop the pump and reference pass at N^2, outside the oscillator and vtune pass as they are
    assert sources["pump"][0] == pytest.approx(current * (2 * math.pi / 200e-6) ** 2 * 32**2, rel=1e-3)
    assert sources["reference"][0] == pytest.approx(2e-14 * 32**2, rel=1e-3)
    assert sources["vco"][1] == pytest.approx(1e3 / 1e18, rel=1e-3)
    assert sources["filter"][1] == pytest.approx(1e-16 * (200e6 / 1e9) ** 2, rel=1e-3)


class Env:
    def __init__(self, folder, corner, netlists):
        self.folder, self.corner, self.netlists = folder, corner, netlists


def test_model_bench_gives_no_jitter_on_the_schematic(tmp_path, capsys, monkeypatch):
    from model import pll_model

    monkeypatch.setattr(jitter, "SCHEMATIC_CPFILTER", write(tmp_path / "cpfilter.spice", SCHEMATIC))
    netlist = write(tmp_path / "cells.spice", SCHEMATIC.replace(".ends", ".ends cpfilter"))
    for corner in ("slow", "typical"):
        env = Env(tmp_path, corner, [netlist])
        noise, reason = pll_model.jitter_decks(env, None, None, allow_schematic=False)
        assert noise is None
        pll_model.jitter_report(env, None, None, None, noise, reason)
        if corner == "slow":
            out, err = capsys.readouterr()
            assert "jitter_ps" not in out
            assert "no jitter_ps" in err and "schematic" in err
    out, err = capsys.readouterr()
    assert out.startswith("note: no jitter estimate at the typical corner") and not err


def test_missing_or_garbled_simulation_files_fail(tmp_path):
    from model.spice import SimulationError

    with pytest.raises(SimulationError):
        jitter.isf_parse(Env(tmp_path, "slow", []), 6.4e9)
    path = write(tmp_path / "noise.txt", " frequency onoise_spectrum\n 1e3 2e-9\n 1e4 two\n 1e5 1e-9\n")
    with pytest.raises(SimulationError):
        jitter.read_density(path)
    path = write(tmp_path / "flat.txt", " frequency onoise_spectrum\n 1e3 2e-9\n 1e4 0\n 1e5 1e-9\n")
    with pytest.raises(SimulationError):
        jitter.read_density(path)


def test_shift_window_holds_three_crossings_of_a_slower_tank():
    # median period 156.60 ps, while before the first kick the tank still runs 0.08 % slower
    median, early = 156.60e-12, 156.73e-12
    reference = np.concatenate([10e-9 + early * np.arange(14), 10e-9 + early * 14 + median * np.arange(1, 400)])
    kicked = reference + 3e-15
    # the first kick 0.1 ps past three median periods after a crossing: three slower periods end after it
    first = reference[9] + 3 * median + 0.1e-12
    kicks = np.array([first, first + 10.382 * median])
    period = float(np.median(np.diff(reference)))
    assert period == pytest.approx(median)
    with pytest.raises(phase_noise.NoiseError):
        phase_noise.kick_shifts(kicks, jitter.WINDOW_PERIODS * period, kicked, reference)
    shifts, spread = phase_noise.kick_shifts(kicks, jitter.shift_window(period), kicked, reference)
    assert shifts == pytest.approx([0.0, 0.0], abs=1e-9) and spread == pytest.approx(0.0, abs=1e-18)
