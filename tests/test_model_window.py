import numpy as np
import pytest

from model import blocks, spice
from model.spice import SimulationError

VDD = 1.2
STEP = 0.0005
TAPS = {"win_lo_falling": 0.519, "win_lo_rising": 0.541, "win_hi_falling": 0.758, "win_hi_rising": 0.781}


def output(tune, threshold, high_below):
    """A comparator output that moves over 1 mV around its threshold."""
    level = VDD * (1 + np.tanh((tune - threshold) / 0.4e-3)) / 2
    return VDD - level if high_below else level


def sweeps(taps=TAPS, low=0.45, high=0.85):
    up = np.arange(low, high + STEP / 2, STEP)
    down = up[::-1]
    rising = np.column_stack([up, output(up, taps["win_lo_rising"], True), output(up, taps["win_hi_rising"], False)])
    falling = np.column_stack([down, output(down, taps["win_lo_falling"], True),
                               output(down, taps["win_hi_falling"], False)])
    return rising, falling


def test_known_thresholds():
    found = blocks.window_thresholds(*sweeps(), VDD)
    for name, value in TAPS.items():
        assert found[name] == pytest.approx(value, abs=0.05e-3), name


def test_hysteresis_in_the_other_sense_is_told_apart():
    taps = {"win_lo_falling": 0.531, "win_lo_rising": 0.525, "win_hi_falling": 0.772, "win_hi_rising": 0.765}
    with pytest.raises(SimulationError, match="negative hysteresis"):
        blocks.window_thresholds(*sweeps(taps), VDD)


def test_sweeps_given_in_the_wrong_order_fail():
    up, down = sweeps()
    with pytest.raises(SimulationError, match="does not run up"):
        blocks.window_thresholds(down, up, VDD)


def test_missing_upper_threshold_fails():
    up, down = sweeps(low=0.45, high=0.75)
    with pytest.raises(SimulationError, match="win_hi_rising: no threshold"):
        blocks.window_thresholds(up, down, VDD)


def test_chattering_output_fails():
    up, down = sweeps()
    chatter = (up[:, 0] > 0.545) & (up[:, 0] < 0.547)
    up[chatter, 1] = VDD
    with pytest.raises(SimulationError, match="win_lo_rising: 3 crossings"):
        blocks.window_thresholds(up, down, VDD)


def test_output_stuck_high_fails():
    up, down = sweeps()
    up[:, 2] = VDD
    with pytest.raises(SimulationError, match="win_hi_rising: no threshold"):
        blocks.window_thresholds(up, down, VDD)


def test_not_a_number_fails():
    up, down = sweeps()
    down[10, 1] = np.nan
    with pytest.raises(SimulationError, match="finite"):
        blocks.window_thresholds(up, down, VDD)


def environment(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* empty\n.temp 27\n")
    return spice.Environment(header, [], tmp_path, "typical", VDD, 27)


def write_sweep(path, rows):
    lines = [" v-sweep v(tune) v(win_lo) v(win_hi) v(vdda)"]
    lines += [" ".join(f"{value:.8e}" for value in (row[0], *row, 1.0)) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_parse_reads_both_files(tmp_path):
    folder = tmp_path / "window"
    folder.mkdir()
    up, down = sweeps()
    write_sweep(folder / "window_up.txt", up)
    write_sweep(folder / "window_down.txt", down)
    found, rail = blocks.window_parse(environment(tmp_path))
    assert found["win_hi_rising"] == pytest.approx(TAPS["win_hi_rising"], abs=0.05e-3)
    assert rail == pytest.approx(1.0)


def test_parse_fails_on_missing_file(tmp_path):
    folder = tmp_path / "window"
    folder.mkdir()
    write_sweep(folder / "window_up.txt", sweeps()[0])
    with pytest.raises(SimulationError, match="window_down.txt"):
        blocks.window_parse(environment(tmp_path))


def test_parse_fails_on_garbled_file(tmp_path, cases):
    folder = tmp_path / "window"
    folder.mkdir()
    write_sweep(folder / "window_up.txt", sweeps()[0])
    (folder / "window_down.txt").write_text((cases / "model_window_garbled.txt").read_text())
    with pytest.raises(SimulationError, match="cannot read"):
        blocks.window_parse(environment(tmp_path))


def test_deck_sweeps_both_ways_with_the_cell_enabled(tmp_path):
    text = blocks.window_deck(environment(tmp_path))
    assert "xwindow pump_en tune win_lo win_hi vdda vdd 0 vwindow" in text
    assert "dc vc_tune 0.45 0.85 0.0005" in text
    assert "dc vc_tune 0.85 0.45 -0.0005" in text
    assert "vc_pump_en c_pump_en 0 1.2" in text
