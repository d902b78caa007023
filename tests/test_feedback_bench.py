import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("feedback_bench", ROOT / "benches/feedback.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

VDD = 1.2
DRIVE = (0.40, 0.57)
INPUT = 6.2e9
RC = """* rc low pass for the paused runs
vin in 0 sin(0 1 1e9)
rin in out 1k
cout out 0 0.1p
.control
set wr_singlescale
set wr_vecnames
.endc
.end
"""


@pytest.fixture
def signoff(monkeypatch, tmp_path):
    for name, value in {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "netlist.spice",
                        "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": str(VDD), "SIGNOFF_CORNER": "slow"}.items():
        monkeypatch.setenv(name, value)
    return tmp_path


def elements(deck):
    return [line.split() for line in deck.splitlines() if line and line[0] not in "*.+"]


def count(upset=None):
    return bench.count_deck(6.4e9, 1, VDD, DRIVE, "wave.txt", 10e-9, upset)


def probe(folder):
    captured = {}

    def keep(_, name, deck):
        captured[name] = deck
        raise bench.BenchError("stop")

    bench.run, original = keep, bench.run
    try:
        with pytest.raises(bench.BenchError):
            bench.top_frequency(folder, VDD)
    finally:
        bench.run = original
    return captured["osc"]


def instance(deck, name):
    found = [fields for fields in elements(deck) if fields[0] == name]
    assert len(found) == 1, name
    return found[0]


def test_no_current_source_in_any_deck(signoff):
    for deck in (count(), count("0011"), probe(signoff)):
        assert not [fields for fields in elements(deck) if fields[0][0] in "ibegfh"]


def test_every_voltage_source_sits_behind_a_resistor(signoff):
    for deck in (count(), probe(signoff)):
        parts = elements(deck)
        for fields in parts:
            if fields[0][0] != "v":
                continue
            node = fields[1]
            users = [other for other in parts if node in other[1:3] and other is not fields]
            assert len(users) == 1 and users[0][0][0] == "r", fields[0]


def test_prescaler_fed_from_the_bias_cell(signoff):
    for deck in (count(), probe(signoff)):
        bias = instance(deck, "xbias")
        prescaler = instance(deck, "xpre")
        assert prescaler[6] == bias[-6] == "ib2"
    assert instance(probe(signoff), "xldo")[3] == "ib0"


def test_every_bias_line_loaded_once(signoff):
    for deck in (count(), probe(signoff)):
        for line in ("ib0", "ib1", "ib2", "ib3", "ib4"):
            assert len([fields for fields in elements(deck) if fields[0] != "xbias" and line in fields[1:]]) == 1


def test_oscillator_on_the_regulator_and_its_bias_line(signoff):
    oscillator = instance(probe(signoff), "xvco")
    assert oscillator[-4:-2] == ["ib1", "vdda"]
    assert instance(probe(signoff), "xldo")[-4] == "vdda"


def test_fb_loaded_by_detector_and_fbdiv4(signoff):
    for deck in (count(), probe(signoff)):
        assert instance(deck, "xpfd")[2] == "fb"
        assert instance(deck, "xpfd")[-1] == "pfd"
        assert instance(deck, "xfbdiv4")[1] == "fb"
        assert not re.search(r"sg13_lv_[np]mos", " ".join(line for line in deck.splitlines() if " fb " in line))


def test_trim_follows_the_corner(signoff, monkeypatch):
    assert instance(probe(signoff), "xldo")[4:7] == ["vdd", "vdd", "vdd"]
    monkeypatch.setenv("SIGNOFF_CORNER", "fast")
    assert instance(probe(signoff), "xldo")[4:7] == ["0", "0", "0"]


def test_missing_corner_fails(signoff, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER")
    with pytest.raises(bench.BenchError, match="SIGNOFF_CORNER"):
        bench.environment()


def fb_edges(counts, first=7):
    return np.concatenate([[first], first + np.cumsum(counts)]) / INPUT


def test_upset_deck_leaves_its_transient_to_the_pipe(signoff):
    assert not re.search(r"^(tran|wrdata) ", count("0011"), re.M)
    assert re.search(r"^tran ", count(), re.M)
    assert re.search(r"^wrdata ", count(), re.M)


def test_upset_pauses_start_once_the_confirming_periods_can_have_passed():
    pauses = bench.upset_pauses(5e-9)
    assert len(pauses) == 12
    assert pauses[0] == pytest.approx(15e-9)
    assert pauses[-1] == pytest.approx(28.75e-9)
    assert np.diff(pauses) == pytest.approx(np.full(11, 1.25e-9))


def test_recovery_waits_for_the_confirming_periods():
    assert bench.recovery(fb_edges([45, 31, 31]), INPUT, 31) is None
    assert bench.recovery(fb_edges([45, 31, 31, 31]), INPUT, 31) == pytest.approx((7 + 45) / 31)


def test_recovery_of_a_count_at_half_the_modulus_is_none():
    assert bench.recovery(fb_edges([16, 16, 16, 16, 16]), INPUT, 31) is None


def test_recovery_of_edges_out_of_order_fails():
    with pytest.raises(bench.MeasureError, match="increasing"):
        bench.recovery(np.array([3e-9, 1e-9, 5e-9, 9e-9, 12e-9]), INPUT, 31)


def test_a_paused_run_ends_at_the_first_pause_that_holds(tmp_path):
    data = bench.run_paused(tmp_path, "rc", RC, tmp_path / "rc.txt", ["v(out)"], 10e-9, 10e-12,
                            [2e-9, 4e-9, 6e-9], lambda data: data["time"][-1] > 3e-9)
    assert 4e-9 < data["time"][-1] < 4.05e-9
    assert "stop when time > 4e-09" in (tmp_path / "rc.log").read_text()


def test_a_paused_run_that_never_holds_runs_to_its_stop(tmp_path):
    data = bench.run_paused(tmp_path, "rc", RC, tmp_path / "rc.txt", ["v(out)"], 10e-9, 10e-12,
                            [2e-9, 4e-9], lambda data: False)
    assert data["time"][-1] == pytest.approx(10e-9)

    # first order low pass at 1 GHz with a 100 ps time constant
    late = data["time"] > 5e-9
    swing = data["v(out)"][late].max() - data["v(out)"][late].min()
    assert swing / 2 == pytest.approx(1 / np.hypot(1, 2 * np.pi * 1e9 * 1e-10), abs=0.01)


def test_ngspice_that_ends_in_a_paused_run_fails(tmp_path):
    deck = RC.replace(".endc", "quit\n.endc")
    with pytest.raises(bench.BenchError, match="ended in the middle"):
        bench.run_paused(tmp_path, "rc", deck, tmp_path / "rc.txt", ["v(out)"], 10e-9, 10e-12, [2e-9],
                         lambda data: True)


def test_an_aborted_run_fails():
    with pytest.raises(bench.BenchError, match="Timestep too small"):
        bench.failure("doAnalyses: TRAN:  Timestep too small; time = 1e-09", "upset.log")
