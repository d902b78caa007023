import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("feedback_bench", ROOT / "benches/feedback.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

VDD = 1.2
DRIVE = (0.40, 0.57)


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
