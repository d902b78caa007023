import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def text(name):
    return (CASES / name).read_text()


def timings(slow=None, fast=None):
    return {"slow": slow or text("flow_timing_slow.log"), "fast": fast or text("flow_timing_fast.log")}


def test_known_answer():
    figures = flow.summarise(text("flow_route_markers.rpt"), timings())
    assert figures["violations"] == 3
    assert figures["worst_slack_ns"] == pytest.approx(0.0870)
    assert figures["worst"] == "hold at fast"
    assert figures["cells"] == 12001
    assert figures["area"] == pytest.approx(143210.5)


def test_clean_route_has_no_violations():
    assert flow.parse_route_drc(text("flow_route_clean.rpt")) == 0


def test_negative_setup_at_slow_is_worst():
    slow = text("flow_timing_slow.log").replace("timing.slow.setup_ns = 0.2150", "timing.slow.setup_ns = -0.1234")
    figures = flow.summarise(text("flow_route_clean.rpt"), timings(slow=slow))
    assert figures["worst_slack_ns"] == pytest.approx(-0.1234)
    assert figures["worst"] == "setup at slow"
    assert figures["violations"] == 0


def test_hold_at_slow_against_setup_at_fast():
    slow = text("flow_timing_slow.log").replace("timing.slow.hold_ns = 0.3120", "timing.slow.hold_ns = 0.0450")
    fast = text("flow_timing_fast.log").replace("timing.fast.setup_ns = 3.4010", "timing.fast.setup_ns = 0.0610")
    figures = flow.summarise(text("flow_route_clean.rpt"), timings(slow=slow, fast=fast))
    assert figures["worst"] == "hold at slow"
    assert figures["worst_slack_ns"] == pytest.approx(0.0450)
    fast = fast.replace("timing.fast.setup_ns = 0.0610", "timing.fast.setup_ns = 0.0310")
    figures = flow.summarise(text("flow_route_clean.rpt"), timings(slow=slow, fast=fast))
    assert figures["worst"] == "setup at fast"


def test_antenna_nets_count_as_violations():
    slow = text("flow_timing_slow.log").replace("antenna.nets = 0", "antenna.nets = 2")
    fast = text("flow_timing_fast.log").replace("antenna.nets = 0", "antenna.nets = 2")
    figures = flow.summarise(text("flow_route_clean.rpt"), timings(slow=slow, fast=fast))
    assert figures["violations"] == 2


@pytest.mark.parametrize("name", ["flow_timing_garbled.log", "flow_timing_unconstrained.log",
                                  "flow_timing_unclocked.log"])
def test_bad_slow_report_fails(name):
    with pytest.raises(flow.BenchError):
        flow.summarise(text("flow_route_clean.rpt"), timings(slow=text(name)))


def test_report_of_the_other_corner_fails():
    with pytest.raises(flow.BenchError):
        flow.summarise(text("flow_route_clean.rpt"), timings(fast=text("flow_timing_slow.log")))


def test_missing_corner_fails():
    with pytest.raises(flow.BenchError):
        flow.summarise(text("flow_route_clean.rpt"), {"slow": text("flow_timing_slow.log")})


def test_garbled_route_report_fails():
    with pytest.raises(flow.BenchError):
        flow.parse_route_drc(text("flow_route_garbled.rpt"))


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.BenchError):
        flow.read(tmp_path / "5_route_drc.rpt")
