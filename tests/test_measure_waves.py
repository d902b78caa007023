import numpy as np
import pytest

from measure import MeasureError
from measure.waves import read_wrdata


def test_reads_named_columns(cases):
    waves = read_wrdata(cases / "wrdata_good.txt", ["v(clk)", "i(vdd)"])

    assert set(waves) == {"time", "v(clk)", "i(vdd)"}
    np.testing.assert_array_equal(waves["time"], [0.0, 25e-12, 100e-12, 110e-12])
    np.testing.assert_array_equal(waves["v(clk)"], [0.0, 0.6, 1.2, 1.2])
    np.testing.assert_array_equal(waves["i(vdd)"], [-1e-3, -2e-3, -1.5e-3, -1e-3])


def test_column_order_follows_header_not_request(cases):
    waves = read_wrdata(cases / "wrdata_good.txt", ["i(vdd)", "v(clk)"])

    assert waves["i(vdd)"][1] == -2e-3
    assert waves["v(clk)"][1] == 0.6


def test_names_match_regardless_of_case(cases):
    waves = read_wrdata(cases / "wrdata_good.txt", ["V(CLK)"])

    np.testing.assert_array_equal(waves["V(CLK)"], [0.0, 0.6, 1.2, 1.2])


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt", ["v(clk)"])


def test_missing_column(cases):
    with pytest.raises(MeasureError, match=r"no column 'v\(out\)'"):
        read_wrdata(cases / "wrdata_good.txt", ["v(clk)", "v(out)"])


@pytest.mark.parametrize(
    "name, message",
    [
        ("wrdata_empty.txt", "empty waveform file"),
        ("wrdata_header_only.txt", "no data rows"),
        ("wrdata_no_header.txt", "no header line"),
        ("wrdata_nan_ind.txt", r"line 3: 'nan\(ind\)' is not a number"),
        ("wrdata_bad_number.txt", r"line 3: '1\.2\.3' is not a number"),
        ("wrdata_short_row.txt", "line 3: 2 values, header has 3"),
        ("wrdata_time_backwards.txt", "line 4: time 2e-11 does not follow 2.5e-11"),
        ("wrdata_time_repeated.txt", "line 4: time 2.5e-11 does not follow 2.5e-11"),
    ],
)
def test_garbled_file(cases, name, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(cases / name, ["v(clk)"])


@pytest.mark.parametrize("token", ["nan", "inf", "1_0", "--1", "1e"])
def test_tokens_numpy_would_accept(tmp_path, token):
    path = tmp_path / "wave.txt"
    path.write_text(f" time v(clk)\n 0 0\n 1e-12 {token}\n")

    with pytest.raises(MeasureError, match=f"line 3: '{token}' is not a number"):
        read_wrdata(path, ["v(clk)"])


def test_value_out_of_range(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(clk)\n 0 0\n 1e-12 1e999\n")

    with pytest.raises(MeasureError, match="line 3: value out of range"):
        read_wrdata(path, ["v(clk)"])
