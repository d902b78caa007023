import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import merge_parallel  # noqa: E402

CASE = ROOT / "tests" / "cases" / "merge_fingers.spice"


def test_swapped_fingers_merge_with_mean_junctions():
    out, before, after = merge_parallel.merge(CASE.read_text().splitlines())
    assert (before, after) == (3, 2)
    merged = [line for line in out if line.startswith("X0 ")][0]
    assert merged.startswith("X0 a b c vss sg13_lv_nmos w=1u l=0.13u")
    assert merged.endswith("m=2")
    # drain a: 1p and, from the swapped finger, its source 1p; source c: 2p and 3p
    assert "ad=1e-12 as=2.5e-12 pd=4e-06 ps=7e-06" in merged


def test_other_width_and_other_elements_kept():
    out, _, _ = merge_parallel.merge(CASE.read_text().splitlines())
    assert any(line.startswith("X2 a b c vss sg13_lv_nmos w=2u") and line.endswith("m=1") for line in out)
    assert "X3 a vss cap_cmim l=5u w=5u" in out
    assert "Cw0 a b 1.5e-15" in out
    assert not any(line.startswith("X1 ") for line in out)


def test_garbled_and_multiplied_lines_fail():
    with pytest.raises(ValueError):
        merge_parallel.merge(["X0 a b c vss sg13_lv_nmos w=1u l=0.13u ad=1x"])
    with pytest.raises(ValueError):
        merge_parallel.merge(["X0 a b c vss sg13_lv_nmos w=1u l=0.13u m=4"])
    with pytest.raises(ValueError):
        merge_parallel.merge(["X0 a b c vss sg13_lv_nmos w=1u", "+ l=0.13u"])


def test_missing_input_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_parallel.py"), str(tmp_path / "none"),
                             str(tmp_path / "out")], capture_output=True)
    assert result.returncode != 0
