import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("oscillator_bench", ROOT / "benches/oscillator.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

LOG = """vdda_code3 = 0.9812
tank_code3 = 0.4417
vdda_code4 = 1.0021
tank_code4 = 0.5183
"""


def kick(lines):
    found = re.findall(r"^\.ic v\(tankp\)=(\S+) v\(tankn\)=(\S+)$", "\n".join(lines), re.M)
    assert len(found) == 1
    return tuple(float(value) for value in found[0])


def test_midpoint_of_each_code():
    assert bench.midpoint(LOG, 4) == pytest.approx(0.5183)
    assert bench.midpoint(LOG, 3) == pytest.approx(0.4417)


def test_midpoint_missing_code_fails():
    with pytest.raises(bench.BenchError):
        bench.midpoint(LOG, 5)


def test_midpoint_garbled_or_repeated_fails():
    with pytest.raises(bench.BenchError):
        bench.midpoint("tank_code2 = nan(ind)\n", 2)
    with pytest.raises(bench.BenchError):
        bench.midpoint("tank_code2 = 0.51\ntank_code2 = 0.49\n", 2)
    with pytest.raises(bench.BenchError):
        bench.midpoint("tank_code2 = -0.02\n", 2)


def test_kick_is_centred_on_the_midpoint():
    positive, negative = kick(bench.tank(1.2, 8, midpoint=0.43))
    assert (positive + negative) / 2 == pytest.approx(0.43)
    assert positive - negative == pytest.approx(2 * bench.KICK)
    assert positive > negative
    assert kick(bench.tank(1.2, 8)) == (pytest.approx(0.6), pytest.approx(0.4))
