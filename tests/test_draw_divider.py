import importlib.util
from fractions import Fraction

import pytest

from tests.conftest import ROOT

spec = importlib.util.spec_from_file_location("draw_divider", ROOT / "scripts" / "draw_divider.py")
draw = importlib.util.module_from_spec(spec)
spec.loader.exec_module(draw)


def devices(sheet):
    return {name: (kind, nets, values) for kind, name, nets, values, _ in sheet.items}


def microns(text):
    return Fraction(text.rstrip("u"))


@pytest.fixture(scope="module")
def prescaler():
    return devices(draw.prescaler())


@pytest.mark.parametrize("cell", list(draw.CELLS))
def test_committed_schematic_is_the_generated_one(cell):
    assert (ROOT / "design" / f"{cell}.sch").read_text() == draw.CELLS[cell]().text()


def test_prescaler_pins_unchanged():
    labels = [label for _, label in draw.prescaler().pins]
    assert labels == ["inp", "inn", "mc", "out", "rstb", "ibias", "vdd", "vss"]


def test_input_coupling_and_clock_devices_unchanged(prescaler):
    for name, pin, gate in (("CIP", "inp", "ckp"), ("CIN", "inn", "ckn")):
        kind, nets, values = prescaler[name]
        assert (kind, nets["top"], nets["bottom"]) == ("cap_cmim", pin, gate)
        assert (values["w"], values["l"]) == ("14u", "14u")
    switches = [values["w"] for kind, nets, values in prescaler.values() if nets.get("g") in ("ckp", "ckn")]
    assert switches == ["20u"] * 8


def test_replica_is_a_scaled_core_latch(prescaler):
    share = draw.P["swing_units"]
    chain = [values for kind, nets, values in prescaler.values() if kind == "rppd" and nets["top"].startswith(("rr", "vdd"))
             and (nets["bottom"].startswith("rr") or nets["bottom"] == "vsr")]
    assert len(chain) == share
    assert all((values["w"], values["l"]) == ("1u", draw.P["core_load"]) for values in chain)
    core_tail = prescaler["MT1"][2]
    replica_tail = prescaler["MTR"][2]
    assert microns(replica_tail["w"]) * share == microns(core_tail["w"])
    assert replica_tail["l"] == core_tail["l"]
    assert float(microns(prescaler["MDR"][2]["w"]) * share) == pytest.approx(10, rel=0.01)
    assert float(microns(prescaler["MKR"][2]["w"]) * share) == pytest.approx(2 * 20, rel=0.01)


def test_every_held_tail_has_the_replica_finger(prescaler):
    replica = prescaler["MTR"][2]
    held = {name: values for name, (kind, nets, values) in prescaler.items() if nets.get("g") == "vtail"}
    assert {"MT1", "MT2", "MT3", "MT4", "MT5", "MT6", "MTE", "MTG", "MTR"} <= set(held)
    for name, values in held.items():
        assert microns(values["w"]) / values["ng"] == microns(replica["w"]) / replica["ng"], name
        assert values["l"] == replica["l"], name


def test_swing_reference_is_two_fifths_of_vdd(prescaler):
    divider = [nets for kind, nets, values in prescaler.values() if kind == "rppd" and (
        nets["top"].startswith("rv") or nets["bottom"].startswith("rv") or "vsw" in nets.values())]
    above = 0
    node = "vdd"
    while node != "vsw":
        node = next(nets["bottom"] for nets in divider if nets["top"] == node)
        above += 1
    assert Fraction(above, len(divider)) == Fraction(2, 5)


def test_tail_width_off_the_finger_fails():
    assert draw.tail_fingers("60u") == 12
    with pytest.raises(ValueError, match="fingers"):
        draw.tail_fingers("12u")
    with pytest.raises(ValueError, match="fingers"):
        draw.tail_fingers("2.5u")
