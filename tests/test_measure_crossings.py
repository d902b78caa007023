import pytest

from measure import MeasureError
from measure.crossings import judge, read_figures

LOG = """Circuit: ratio bench
Note: no compatibility mode selected
ratio = 2.000000e+00
duty_pct = 4.981000e+01
delay_ps = $&delay_ps
 idd_ua = 1.2e2
psrr_1mhz_6ma       =  3.790000e+01
ugf                 =  2.1e+08 targ=  2.1e+08
case code 27 vtune 0.6: f_ghz = 6.3125 amp_v = 0.71 idda_ma = 2.1
case code 63 vtune 0.5: f_ghz = 5.71 amp_v = 0.02 idda_ma = 1.9
Total elapsed time = 12.5
"""


def test_read_figures():
    figures = read_figures(LOG)

    assert figures["ratio"] == 2.0
    assert figures["duty_pct"] == pytest.approx(49.81)
    assert figures["idd_ua"] == pytest.approx(120.0)
    assert figures["delay_ps"] is None
    assert figures["psrr_1mhz_6ma"] == pytest.approx(37.9)
    assert figures["ugf"] == pytest.approx(2.1e8)
    assert figures["f_ghz_c27_v0.6"] == pytest.approx(6.3125)
    assert figures["amp_v_c63_v0.5"] == pytest.approx(0.02)
    assert "total" not in figures


def test_case_line_without_figures():
    with pytest.raises(MeasureError, match="case line without figures"):
        read_figures("case code 3 vtune 0.5: nothing here\n")


def test_judge_bounds():
    figures = {"ratio": 2.0, "duty_pct": 52.5}
    rows = judge(figures, [("ratio", 1.99, 2.01), ("duty_pct", 48, 52)])

    assert [row[2] for row in rows] == [True, False]
    assert rows[1][1] == "52.5"


def test_judge_every_match_must_hold_in_either_order():
    low_first = {"amp_v_c0_v0.5": 0.02, "amp_v_c63_v0.5": 0.7}
    low_last = {"amp_v_c0_v0.5": 0.7, "amp_v_c63_v0.5": 0.02}

    for figures in (low_first, low_last):
        row = judge(figures, [("amp_v_*", 0.1, None)])[0]
        assert row[2] is False
        assert row[1] == "0.02 to 0.7"


def test_judge_reductions_in_either_order():
    for figures in ({"f_a": 6.0, "f_b": 6.6}, {"f_a": 6.6, "f_b": 6.0}):
        low, high = judge(figures, [("min:f_*", None, 6.15), ("max:f_*", 6.45, None)])
        assert low == ("min:f_* <= 6.15", "6", True)
        assert high == ("6.45 <= max:f_*", "6.6", True)
    low, high = judge({"f_a": 6.2, "f_b": 6.4}, [("min:f_*", None, 6.15), ("max:f_*", 6.45, None)])
    assert (low[2], high[2]) == (False, False)


def test_judge_missing_or_unparsed_figure_fails():
    rows = judge({"delay_ps": None}, [("delay_ps", 0, 100), ("ratio", 2, 2)])

    assert rows[0] == ("0 <= delay_ps <= 100", "no number for delay_ps", False)
    assert rows[1] == ("2 <= ratio <= 2", "not printed", False)


def test_judge_shows_the_numbers_beside_a_missing_one():
    row = judge({"count_1": 33.8, "count_2": None}, [("count_*", 30.9, 31.1)])[0]

    assert row == ("30.9 <= count_* <= 31.1", "33.8, no number for count_2", False)


def test_judge_bad_checks():
    with pytest.raises(MeasureError, match="no bound"):
        judge({"ratio": 2.0}, [("ratio", None, None)])
    with pytest.raises(MeasureError, match="unknown reduction"):
        judge({"ratio": 2.0}, [("mean:ratio", 1, 3)])
