import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


sys.path.insert(0, str(ROOT / "tb"))
logic = load("logic_bench", ROOT / "benches" / "logic.py")
calibrate = load("calibrate_harness", ROOT / "tb" / "calibrate.py")


def text(name):
    return (CASES / name).read_text()


def test_case_counts_and_failed_names():
    checks, failures, failed = logic.parse_case("cold_n32_6mhz", text("logic_run_good.log"))
    assert (checks, failures) == (3, 1)
    assert failed == ["cold_n32_6mhz.band_nearest"]


@pytest.mark.parametrize("name", ["logic_run_garbled.log", "logic_run_missing.log", "logic_run_miscounted.log"])
def test_bad_case_output_fails(name):
    with pytest.raises(logic.BenchError):
        logic.parse_case("cold_n32_6mhz", text(name))


def test_case_output_of_another_case_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_case("cold_n31_6mhz", text("logic_run_good.log"))


def test_empty_case_output_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_case("registers", "")


def test_reset_count():
    assert logic.parse_reset(text("logic_reset_good.log")) == 0
    assert logic.parse_reset(text("logic_reset_unknown.log")) == 3


@pytest.mark.parametrize("body", ["logic_reset_garbled.log", None])
def test_bad_reset_output_fails(body):
    with pytest.raises(logic.BenchError):
        logic.parse_reset(text(body) if body else "outputs = 0\n")


def test_icarus_table_keeps_order():
    table = logic.icarus_table(text("logic_gain_table_good.svh"))
    assert "GAIN_MV[0][0] = 1500;" in table
    assert "GAIN_MV[0][63] = 2130;" in table
    assert "GAIN_MV[1][0] = 750;" in table
    assert "GAIN_MV[1][63] = 1065;" in table
    assert table.count("] = ") == 128


def test_short_table_fails():
    with pytest.raises(logic.BenchError):
        logic.icarus_table(text("logic_gain_table_short.svh"))


def test_harness_fields():
    values = calibrate.parse(text("logic_harness_good.log"))
    assert values == {"band": 22, "vbcode": 37, "wcode": 5, "range": 0, "kvco_mhz_per_v": 238.75,
                      "status": 0, "lock": 1}


def test_unfinished_or_garbled_harness_fails():
    with pytest.raises(calibrate.HarnessError):
        calibrate.parse(text("logic_harness_unfinished.log"))
    with pytest.raises(calibrate.HarnessError):
        calibrate.parse(text("logic_harness_good.log").replace("vbcode = 37", "vbcode = 3 7"))
    with pytest.raises(calibrate.HarnessError):
        calibrate.parse(text("logic_harness_good.log").replace("lock = 1\n", ""))


def test_bench_needs_its_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(logic.BenchError):
        logic.main()


def test_latch_cells_and_loops_found():
    lint = load("lint_checks", ROOT / "tb" / "lint.py")
    problems = lint.latch_problems(text("logic_synth_latch.log"))
    assert problems[0] == "latch cell $_DLATCH_P_"
    assert len(problems) == 2
    assert lint.latch_problems(text("logic_synth_clean.log")) == []
