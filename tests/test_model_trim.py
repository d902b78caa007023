import pytest

from model import trim


def test_codes_per_corner():
    assert trim.pins("typical") == "vdd 0 0"
    assert trim.pins("slow") == "vdd vdd vdd"
    assert trim.pins("fast") == "0 0 0"


def test_corner_from_environment(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "slow")
    assert trim.code() == 7


def test_unknown_corner_fails():
    with pytest.raises(trim.TrimError):
        trim.code("nokit_tt")
