import importlib.util

import pytest

from model import gain_table, params, zero_target

ROOT = zero_target.ROOT
spec = importlib.util.spec_from_file_location("write_params", ROOT / "tb" / "write_params.py")
write_params = importlib.util.module_from_spec(spec)
spec.loader.exec_module(write_params)


def test_typical_part_follows_the_zero_table():
    values = write_params.base()
    rows = zero_target.read_csv(zero_target.CSV_PATH)
    gains = gain_table.read_csv(gain_table.CSV_PATH)[0]
    for bandwidth in (6, 9):
        row = rows[bandwidth]
        code = int(row["vbcode"])
        # the table holds wcode 4, the parameter file wcode 0
        assert values[f"icp_a_{code}"] == pytest.approx(row["icp_a"] * 3 / 7, rel=1e-6)
        # exact at the 6 MHz code, where the ratio to the pump current is taken
        tolerance = 1e-6 if bandwidth == 6 else 0.05
        assert values[f"zclk_hz_{code}"] * 7 / 3 * 16384 / 100e6 == pytest.approx(row["zclk_count"], rel=tolerance)
        reff = (values["c1_f"] + values["c2_f"]) / (values["c1_f"] * (1 + values["a_ratio"]) * values[f"gm_s_{code}"])
        assert values[f"icp_a_{code}"] * reff == pytest.approx(gains[code], rel=1e-6)


def test_hot_part_scales_pump_gm_and_replica_together():
    typical, hot = write_params.base(), write_params.base(beta=0.707)
    for name in ("icp_a_20", "gm_s_20", "zclk_hz_20"):
        assert hot[name] / typical[name] == pytest.approx(0.707)


def test_committed_files_match_the_generator(tmp_path):
    write_params.write_all(tmp_path)
    for path in sorted(tmp_path.glob("*.params")):
        assert (ROOT / "tests" / "cases" / path.name).read_text() == path.read_text(), path.name
    params.read(tmp_path / "logic_typical.params")


def test_missing_zero_table_fails(tmp_path):
    with pytest.raises(zero_target.TargetError, match="cannot read"):
        write_params.measured(tmp_path / "none.csv")


def test_divider_delay_is_the_tables_loop_delay(tmp_path):
    rows = zero_target.read_csv(zero_target.CSV_PATH)
    assert write_params.measured()["div_delay"] == rows[6]["delay_s"]
    for delay in (-2.1e-9, 2.9e-9):
        changed = {bandwidth: dict(row, delay_s=delay) for bandwidth, row in rows.items()}
        path = tmp_path / "zero.csv"
        zero_target.write_csv(path, [changed[bandwidth] for bandwidth in (3, 6, 9)])
        with pytest.raises(zero_target.TargetError, match="divider delay"):
            write_params.measured(path)
