import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def harness():
    spec = importlib.util.spec_from_file_location("calibration_harness", ROOT / "tb" / "calibrate.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    return tmp_path_factory.mktemp("verilator")


# the Verilator build takes about a minute, so both parts share it
@pytest.mark.parametrize("part", ["logic_typical", "logic_inverted"])
def test_calibrated_loop_locks_with_either_sign_of_kvco(build, part):
    values = harness().calibrate(CASES / f"{part}.params", 9, 32, build)
    assert values["status"] == 0
    assert values["lock"] == 1
    # the parameter files carry the 195 MHz/V chord gain of the typical model bench
    assert 175 < values["kvco_mhz_per_v"] < 215


def test_inverted_part_has_a_rising_varactor_table():
    text = (CASES / "logic_inverted.params").read_text()
    table = [float(line.split()[1]) for line in text.splitlines() if line.startswith("osc_cvar_f_")]
    assert len(table) == 7
    assert all(later > earlier for earlier, later in zip(table, table[1:]))
