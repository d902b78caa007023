import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet_table  # noqa: E402

CASES = ROOT / "tests" / "cases"


def lines_of(tmp_path):
    out = tmp_path / "table.rst"
    datasheet_table.main(["x", "run-a", str(CASES / "datasheet_spec"), str(out), str(CASES / "datasheet_limits.toml")])
    return {line.split(",")[0].strip().strip('"'): line for line in out.read_text().splitlines()
            if line.startswith('   "')}


def test_loop_table_reads_each_corner(tmp_path):
    text = datasheet_table.loop_table(CASES / "datasheet_spec", "run-a")
    assert '"slow", "9 MHz", "9.9", "15.8", "63"' in text
    assert '"fast", "3 MHz", "2.7", "4.32", "61"' in text


def test_loop_table_fails_on_missing_figure(tmp_path):
    for corner in ("typical", "slow", "fast"):
        folder = tmp_path / "model" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text("bw_mhz_3mhz = 3\n")
    with pytest.raises(ValueError):
        datasheet_table.loop_table(tmp_path, "run-b")
    with pytest.raises(FileNotFoundError):
        datasheet_table.loop_table(tmp_path / "none", "run-b")


def test_values_by_corner_and_status(tmp_path):
    rows = lines_of(tmp_path)
    assert '"61.5", "48.25", "55", "missed", "model on schematic blocks, run run-a"' in rows["gain"]
    assert '"at least 50 dB"' in rows["gain"]
    assert '"3.5 (temp=-40), 12.5 (temp=105)"' in rows["offset"]
    assert '"missed"' in rows["offset"]
    assert '"at most 1 (stretch)"' in rows["noise"] and '"not measured"' in rows["noise"]


def test_status_either_order():
    row = {"name": "r", "max": 10}
    assert datasheet_table.status(row, [("a", 3.0, "s"), ("b", 11.0, "s")]) == "missed"
    assert datasheet_table.status(row, [("a", 11.0, "s"), ("b", 3.0, "s")]) == "missed"
    assert datasheet_table.status(row, [("a", 3.0, "s"), ("b", 9.0, "s")]) == "met"


def test_missing_and_garbled_input(tmp_path):
    with pytest.raises(FileNotFoundError):
        datasheet_table.read_values(tmp_path / "none.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("name;value\nx;1\n")
    with pytest.raises(ValueError):
        datasheet_table.read_values(garbled)
    bad_number = tmp_path / "bad.csv"
    bad_number.write_text("row,where,value,unit,netlist\ngain,typical,abc,dB,schematic\n")
    with pytest.raises(ValueError):
        datasheet_table.read_values(bad_number)


def test_usage_without_arguments():
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "datasheet_table.py")], capture_output=True)
    assert result.returncode != 0


def test_rows_of_a_bench_on_an_extraction_say_so():
    drawn = datasheet_table.by_bench([CASES / "datasheet_benches.toml"])
    assert drawn == {"amp": ["filter"]}
    rows = datasheet_table.load_rows([CASES / "datasheet_benches.toml"])
    values = {"gain": [("typical", 61.5, "schematic")], "offset": [("typical", 3.0, "schematic")]}
    text = datasheet_table.table(rows, values, "run-c", drawn)
    assert '"model on schematic blocks and extracted filter, run run-c"' in text
    assert '"schematic, extracted filter, run run-c"' in text
    plain = datasheet_table.table(rows, values, "run-c")
    assert "extracted" not in plain
