import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("pump_bench", ROOT / "benches/pump.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def test_fine_spans_merge_release_with_first_edge():
    spans = bench.fine_spans([12e-9, 2e-9, 3e-9], 20e-9)
    assert np.allclose(spans, [[1.7e-9, 3.7e-9], [11.7e-9, 12.7e-9]], rtol=0, atol=1e-15)


def test_fine_spans_clipped_to_run():
    spans = bench.fine_spans([0.1e-9, 17.9e-9, 25e-9], 18e-9)
    assert np.allclose(spans, [[0.0, 0.8e-9], [17.6e-9, 18e-9]], rtol=0, atol=1e-15)


def test_fine_spans_refuse_empty_run():
    with pytest.raises(bench.BenchError):
        bench.fine_spans([2e-9], 0.0)


def test_transient_switches_limit_at_each_span():
    lines = bench.transient([2e-9, 7e-9], 10e-9)
    assert lines == [
        "set nostepsizelimit",
        "stop when time > 1.70000e-09", "tran 4.000e-12 1.00000e-08", "delete all",
        "unset nostepsizelimit",
        "stop when time > 2.70000e-09", "resume", "delete all", "set nostepsizelimit",
        "stop when time > 6.70000e-09", "resume", "delete all",
        "unset nostepsizelimit",
        "stop when time > 7.70000e-09", "resume", "delete all", "set nostepsizelimit",
        "resume",
    ]


def test_transient_fine_from_start_to_stop():
    lines = bench.transient([0.0], 0.5e-9)
    assert lines == ["set nostepsizelimit", "unset nostepsizelimit", "tran 4.000e-12 5.00000e-10"]



def test_deck_holds_step_throughout_unless_spans():
    env = {"SIGNOFF_VDD": "1.2", "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
    source = bench.feedback_source(1.2, bench.FIRST_EDGE, bench.REF_PERIOD)
    even = bench.deck(env, 0.65, source, bench.RELEASE, bench.STOP).splitlines()
    assert "tran 4p 5.80000e-08 0 4p" in even
    assert not any(line.startswith("stop when") for line in even)

    # one span from the first edge through the release, then one at each later ref edge
    spans = bench.deck(env, 0.65, source, bench.RELEASE, bench.STOP, spans=True).splitlines()
    assert sum(line.startswith("stop when") for line in spans) == 24
    assert "stop when time > 3.70000e-09" in spans

def fake_ngspice(log, end):
    """Stand-in for ngspice that writes the log given and a record of the outer vectors ending at end."""
    def run(command, cwd, stdout, **kwargs):
        stdout.write(log)
        rows = [f"{t:.6e} " + " ".join(["0.6"] * len(bench.OUTER_COLUMNS)) for t in np.linspace(0.0, end, 11)]
        (Path(cwd) / "pump.txt").write_text("time " + " ".join(bench.OUTER_COLUMNS) + "\n" + "\n".join(rows) + "\n")
        return type("Completed", (), {"returncode": 0})()
    return run


@pytest.fixture
def spiceinit(tmp_path, monkeypatch):
    folder = tmp_path / "pdk/ihp-sg13g2/libs.tech/ngspice"
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))


DECK = "title\n.control\n" + "\n".join(bench.transient([2e-9, 7e-9], 10e-9)) + "\n.endc\n.end\n"


def test_run_reads_record_after_every_stop(tmp_path, spiceinit, monkeypatch):
    monkeypatch.setattr(bench.subprocess, "run", fake_ngspice("simulation interrupted\n" * 4, 10e-9))
    data = bench.run(tmp_path / "case", DECK, bench.OUTER_COLUMNS)
    assert data["time"][-1] == pytest.approx(10e-9)


def test_run_fails_on_an_unplanned_interruption(tmp_path, spiceinit, monkeypatch):
    monkeypatch.setattr(bench.subprocess, "run", fake_ngspice("simulation interrupted\n" * 5, 10e-9))
    with pytest.raises(bench.BenchError):
        bench.run(tmp_path / "case", DECK, bench.OUTER_COLUMNS)


def test_run_fails_on_a_short_record(tmp_path, spiceinit, monkeypatch):
    monkeypatch.setattr(bench.subprocess, "run", fake_ngspice("simulation interrupted\n" * 4, 8e-9))
    with pytest.raises(bench.BenchError):
        bench.run(tmp_path / "case", DECK, bench.OUTER_COLUMNS)
