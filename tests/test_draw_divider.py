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


def rppd_ohms(values):
    """The kit's rppd at its typical sheet resistance: body over the drawn width plus two heads."""
    width = float(microns(values["w"]))
    return 260 * float(microns(values["l"])) / (width + 0.006) + 2 * 35 / width


def test_replica_is_a_scaled_core_latch(prescaler):
    share = draw.P["swing_units"]
    kind, nets, load = prescaler["RR"]
    assert (kind, nets["top"], nets["bottom"]) == ("rppd", "vdd", "vsr")
    assert load["w"] == prescaler["RL1p"][2]["w"]
    assert rppd_ohms(load) / (share * rppd_ohms(prescaler["RL1p"][2])) == pytest.approx(0.985, abs=0.01)
    core_tail = prescaler["MT1"][2]
    replica_tail = prescaler["MTR"][2]
    assert microns(replica_tail["w"]) * share == microns(core_tail["w"])
    assert replica_tail["l"] == core_tail["l"]
    assert float(microns(prescaler["MDR"][2]["w"]) * share) == pytest.approx(10, rel=0.01)
    assert float(microns(prescaler["MKR"][2]["w"]) * share) == pytest.approx(2 * 20, rel=0.01)
    assert prescaler["MKR"][1]["g"] == "vck" and prescaler["MDR"][1]["g"] == "vdd"


def test_every_held_tail_has_the_replica_finger(prescaler):
    replica = prescaler["MTR"][2]
    held = {name: values for name, (kind, nets, values) in prescaler.items() if nets.get("g") == "vtail"}
    assert {"MT1", "MT2", "MT3", "MT4", "MT5", "MT6", "MTE", "MTG", "MTR"} <= set(held)
    for name, values in held.items():
        assert microns(values["w"]) / values["ng"] == microns(replica["w"]) / replica["ng"], name
        assert values["l"] == replica["l"], name


def test_swing_reference_is_two_fifths_of_vdd(prescaler):
    top, bottom = prescaler["RVT"], prescaler["RVB"]
    assert (top[1]["top"], top[1]["bottom"], bottom[1]["top"], bottom[1]["bottom"]) == ("vdd", "vsw", "vsw", "vss")
    assert top[2]["w"] == bottom[2]["w"]
    assert rppd_ohms(top[2]) / (rppd_ohms(top[2]) + rppd_ohms(bottom[2])) == pytest.approx(0.4, abs=0.002)


def test_amplifier_closes_the_swing_loop_negative(prescaler):
    # a rising replica node (too little drop) must raise vtail: the replica drives the mirror's diode side
    assert (prescaler["MA1"][1]["g"], prescaler["MA1"][1]["d"]) == ("vsr", "ad")
    assert (prescaler["MA2"][1]["g"], prescaler["MA2"][1]["d"]) == ("vsw", "vtail")
    assert (prescaler["MA3"][1]["g"], prescaler["MA3"][1]["d"]) == ("ad", "ad")
    assert (prescaler["MA4"][1]["g"], prescaler["MA4"][1]["d"]) == ("ad", "vtail")


def test_tail_width_off_the_finger_fails():
    assert draw.tail_fingers("60u") == 12
    with pytest.raises(ValueError, match="fingers"):
        draw.tail_fingers("12u")
    with pytest.raises(ValueError, match="fingers"):
        draw.tail_fingers("2.5u")
