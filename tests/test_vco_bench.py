import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("vco_bench", ROOT / "benches/vco.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

# a bank whose 1/f^2 rises 1 % a code from 7.2 GHz, falling 200 MHz/V with vtune
TOP_GHZ, STEP, KVCO_GHZ = 7.2, 0.01, 0.2


def frequency(code, tune):
    return TOP_GHZ / (1 + STEP * code) ** 0.5 - KVCO_GHZ * (tune - bench.WINDOW_LOW)


@pytest.fixture
def stubbed(tmp_path, monkeypatch):
    calls = []
    for name, value in (("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"), ("SIGNOFF_DIR", str(tmp_path)),
                        ("SIGNOFF_CORNER", "typical"), ("SIGNOFF_VDD", "1.2"), ("PDK_ROOT", str(tmp_path))):
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(bench.shutil, "copy", lambda *args: None)
    stopped = set()

    def simulate(env, cases, stem):
        calls.append(stem)
        return {case: None if case in stopped else frequency(*case) for case in cases}

    monkeypatch.setattr(bench, "simulate", simulate)
    return calls, stopped


def printed(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


def test_range_bench_runs_no_tuning_points(stubbed, capsys):
    calls, _ = stubbed
    bench.main()
    figures = printed(capsys.readouterr().out)
    assert "tuning" not in calls
    assert set(figures) == {"fmin_ghz", "fmax_ghz", "overlap_min_pct", "bands_dead"}
    assert float(figures["fmin_ghz"]) < 6.15 and float(figures["fmax_ghz"]) > 6.45
    assert float(figures["bands_dead"]) == 0


def test_tuning_bench_gives_the_bank_gain(stubbed, capsys):
    calls, _ = stubbed
    bench.main(tuning=True)
    figures = printed(capsys.readouterr().out)
    assert calls[-1] == "tuning"
    assert "fmin_ghz" not in figures
    assert float(figures["kvco_mhz_per_v"]) == pytest.approx(200.0, rel=1e-6)
    assert float(figures["kvco_ratio"]) == pytest.approx(1.0, rel=1e-6)
    assert float(figures["bands_stopped"]) == 0


def test_band_that_stops_inside_the_window_is_counted(stubbed, capsys):
    _, stopped = stubbed
    # the code whose window reaches 6.3 GHz, stopped at an inner tuning point only
    code = min(range(64), key=lambda c: abs(frequency(c, 0.65) - 6.3))
    stopped.add((code, bench.TUNES[3]))
    bench.main(tuning=True)
    figures = printed(capsys.readouterr().out)
    assert float(figures["bands_stopped"]) == 1


def test_bench_without_its_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(bench.BenchError, match="SIGNOFF_DIR"):
        bench.main()

