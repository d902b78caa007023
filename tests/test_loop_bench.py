import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, edges, loop, waves

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches/loop.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)
deck = sys.modules["deck"]

VDD = 1.2
PERIOD = 5e-9
EDGE = 50e-12


def square(rises, stop):
    times, values = [0.0], [0.0]
    for rise in rises:
        for corner, level in ((rise - EDGE / 2, 0), (rise + EDGE / 2, VDD),
                              (rise + PERIOD / 2 - EDGE / 2, VDD), (rise + PERIOD / 2 + EDGE / 2, 0)):
            times.append(corner)
            values.append(level)
    times.append(stop)
    values.append(0.0)
    return np.array(times), np.array(values)


STOP = 760e-9
STEP_AT = 450e-9


def reference_edges():
    ref = 1e-9 + PERIOD * np.arange(int((STOP - 10e-9) / PERIOD))
    return ref + np.where(ref >= STEP_AT, bench.STEP, 0.0)


COUNT = int(np.sum(reference_edges() > bench.RELEASE))


def lock_file(folder, errors, final_ma=14.0, stop=STOP, ref=None):
    """Reference edges every 5 ns with a 75 ps step, feedback edges at the given errors after release."""
    ref = reference_edges() if ref is None else ref
    after = ref > bench.RELEASE
    fb = ref.copy()
    fb[after] = ref[after] + errors[: after.sum()]
    ref_t, ref_v = square(ref, stop)
    fb_t, fb_v = square(fb, stop)
    t = np.union1d(np.round(ref_t, 14), np.round(fb_t, 14))
    final_start = ref[-1] - bench.FINAL_CYCLES * PERIOD
    drawn = np.where(t >= final_start - 2e-9, final_ma * 1e-3, 10e-3)
    # vdda: 40 mV dip long before the final window, 3 mV of ripple inside it
    vdda = np.where(t < final_start - 50e-9, 1.0, 1.0 + 1.5e-3 * np.sign(np.sin(2 * np.pi * t / PERIOD)))
    vdda[(t > 100e-9) & (t < 110e-9)] = 0.96
    columns = [t, np.interp(t, ref_t, ref_v), np.interp(t, fb_t, fb_v), np.full(t.size, 0.65),
               np.full(t.size, VDD), drawn, vdda]
    with open(folder / "lock.txt", "w") as handle:
        handle.write(" time refv fbv vtune supply drawn vdda\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return ref[after]


def decaying_errors(count, last_offset, drift):
    errors = 1.2e-9 * 0.8 ** np.arange(count)
    errors[-25:] = last_offset + drift * np.arange(25)
    return errors


def test_figures_of_a_known_lock(tmp_path):
    errors = decaying_errors(COUNT, 7e-12, 0.25e-12)
    refs = lock_file(tmp_path, errors)
    figures = bench.evaluate(tmp_path, VDD, 450e-9, 760e-9)
    start, final, ppm, power = figures["start"], figures["final"], figures["ppm"], figures["power"]
    vdda_ripple, mean_error = figures["vdda_ripple"], figures["mean"]
    used = errors[: refs.size]
    assert vdda_ripple == pytest.approx(3e-3, rel=1e-6)
    assert mean_error == pytest.approx(np.mean(used[-20:]), rel=1e-9)
    assert mean_error > 0
    assert start == pytest.approx(1.2e-9, rel=1e-6)
    assert final == pytest.approx(np.max(np.abs(used[-20:])), rel=1e-6)
    assert final > 7e-12
    # feedback periods 0.25 ps longer than 5 ns: 50 ppm slow
    assert ppm == pytest.approx(50.0, rel=1e-3)
    # only the final window counts for power
    assert power == pytest.approx(VDD * 14e-3, rel=1e-6)


# feedback shift after each step as a fraction of it: the step is reached 22.5 ns after the first moved edge and
# the first peak comes at 30 ns
SHIFT = np.array([0.0, 0.25, 0.5, 0.75, 0.9, 1.1, 1.2, 1.1, 1.05, 1.02, 1.0])


def test_both_steps_of_a_known_lock(tmp_path):
    # the reference starts as in the deck, LOCK_TIME before the 75 ps step
    first = STEP_AT - bench.LOCK_TIME
    small_at = first + bench.SMALL_STEP_TIME
    ref = first + PERIOD * np.arange(int((STOP - 10e-9 - first) / PERIOD))
    ref = ref + np.where(ref >= small_at - 1e-12, deck.SMALL_STEP, 0.0) + np.where(ref >= STEP_AT - 1e-12, deck.STEP, 0.0)
    errors = np.full(ref.size, 4e-12)
    for at, size in ((small_at, deck.SMALL_STEP), (STEP_AT, deck.STEP)):
        moved = np.flatnonzero(ref >= at - 1e-12)[:SHIFT.size]
        errors[moved] += SHIFT * size - size
    lock_file(tmp_path, errors, ref=ref)
    figures = bench.evaluate(tmp_path, VDD, STEP_AT - 1e-12, STOP)
    assert figures["step10"] == pytest.approx((22.5e-9, 30e-9), abs=20e-12)
    assert figures["step75_cross"] == pytest.approx(22.5e-9, abs=20e-12)
    assert figures["step"][0] == pytest.approx(30e-9, abs=0.5e-9)
    assert figures["step"][1] == pytest.approx(0.2 * deck.STEP, abs=1e-12)
    # the lock before the steps holds its 4 ps
    assert loop.worst_abs(figures["before_step"], bench.FINAL_CYCLES) == pytest.approx(4e-12, abs=0.1e-12)


def test_the_small_step_dies_before_the_large_one_takes_its_baseline():
    edges_before = [int(np.ceil(at / PERIOD - 1e-6)) for at in (bench.SMALL_STEP_TIME, bench.LOCK_TIME)]
    # fewer than three blocks of FINAL_CYCLES before either step, so each takes the mean of its last three errors
    assert max(edges_before) < 3 * bench.FINAL_CYCLES
    # the loop settles about 170 ns after release, and the three errors before the 75 ps step come 75 ns or more
    # after the 10 ps step
    assert bench.SMALL_STEP_TIME >= 170e-9
    assert bench.LOCK_TIME - 3 * PERIOD - bench.SMALL_STEP_TIME >= 75e-9


def test_reference_steps_add_up():
    plain = deck.reference_points(VDD, 1e-9, 60e-9)
    old = deck.reference_points(VDD, 1e-9, 60e-9, 30e-9)
    both = deck.reference_points(VDD, 1e-9, 60e-9, 30e-9, [(15e-9, 10e-12)])
    rises = [np.array([time for time, level in points[1::4]]) for points in (plain, old, both)]
    assert rises[0] == pytest.approx(1e-9 + PERIOD * np.arange(12))
    shift = rises[1] - rises[0]
    assert shift == pytest.approx(np.where(rises[0] >= 30e-9, 75e-12, 0.0), abs=1e-18)
    shift = rises[2] - rises[0]
    assert shift == pytest.approx(np.where(rises[0] >= 30e-9, 85e-12, np.where(rises[0] >= 15e-9, 10e-12, 0.0)),
                                  abs=1e-18)
    assert deck.reference_points(VDD, 1e-9, 60e-9, steps=[(30e-9, 75e-12)]) == old


def test_early_feedback_gives_the_same_size_and_opposite_sign(tmp_path):
    errors = -decaying_errors(COUNT, 7e-12, 0.25e-12)
    lock_file(tmp_path, errors)
    figures = bench.evaluate(tmp_path, VDD, 450e-9, 760e-9)
    start, final, ppm, mean_error = figures["start"], figures["final"], figures["ppm"], figures["mean"]
    assert start == pytest.approx(1.2e-9, rel=1e-6)
    assert figures["first"] == pytest.approx(-1.2e-9, rel=1e-6)
    assert final > 7e-12
    assert mean_error < -7e-12
    assert ppm == pytest.approx(-50.0, rel=1e-3)


def test_worst_error_anywhere_in_the_window(tmp_path):
    for spike_first in (True, False):
        errors = decaying_errors(COUNT, 2e-12, 0.0)
        refs = lock_file(tmp_path, errors)
        count = refs.size
        errors[count - 20 if spike_first else count - 1] = -30e-12
        lock_file(tmp_path, errors)
        final = bench.evaluate(tmp_path, VDD, 450e-9, 760e-9)["final"]
        assert final == pytest.approx(30e-12, rel=1e-6)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(MeasureError):
        bench.evaluate(tmp_path, VDD, 450e-9, 760e-9)


def test_waveform_without_feedback_fails(tmp_path):
    (tmp_path / "lock.txt").write_text(" time refv vtune supply drawn\n0 0 0.6 1.2 0.01\n1e-9 1.2 0.6 1.2 0.01\n")
    with pytest.raises(MeasureError, match="fbv"):
        bench.evaluate(tmp_path, VDD, 450e-9, 760e-9)


LOCK_FIGURES = {"start": 0.68e-9, "first": 0.68e-9, "final": 16.7e-12, "ppm": 19.1, "power": 18.8e-3,
                "before_step": np.array([-22e-12] * 20), "vdda_ripple": 24.2e-3, "mean": -13.9e-12,
                "step": (38.5e-9, 18.3e-12, 84.4e-12), "step10": (22.0e-9, 31.5e-9), "step75_cross": 27.4e-9}
LEAD_FIGURES = dict(LOCK_FIGURES, start=0.66e-9, first=-0.66e-9, final=18.2e-12, ppm=-31.0, step="no step",
                    step10="no step", step75_cross="no step")


@pytest.fixture
def stubbed(tmp_path, monkeypatch):
    """The bench with its simulations replaced, recording the codes that reach each deck."""
    seen = {}
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_CORNER", "typical")
    monkeypatch.setattr(bench.shutil, "copy", lambda *args: None)
    monkeypatch.setattr(bench, "write_cells", lambda run, behavioural: None)
    monkeypatch.setattr(bench, "search_band", lambda run, vdd: (22, 6.398))

    def closed_loop(run, vdd, codes, name="lock", start_error=bench.START_ERROR, step=True):
        seen[name] = dict(codes, start_error=start_error, step=step)
        return 3000.0 if name == "lock" else 2400.0, (445e-9 if step else None), 615e-9

    monkeypatch.setattr(bench, "closed_loop", closed_loop)
    monkeypatch.setattr(bench, "evaluate",
                        lambda run, vdd, step_at, stop, name="lock": LOCK_FIGURES if name == "lock" else LEAD_FIGURES)
    monkeypatch.setattr(bench, "model_step", lambda measured, codes: (42.35e-9, 21.96e-12))

    def step_gain(measured, codes, step, crossing):
        seen.setdefault("gains", []).append((step, crossing))
        return (50.1e-9, 2.95) if step == deck.SMALL_STEP else (48.2e-9, 0.9)

    monkeypatch.setattr(deck, "step_gain", step_gain)
    return seen


def printed(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


def test_codes_from_the_logic_reach_the_deck_and_agreement_is_printed(stubbed, monkeypatch, capsys):
    codes = {"band": 23, "vbcode": 40, "wcode": 5, "range": 0}
    monkeypatch.setattr(bench, "run_model", lambda run, parallel: ({}, codes, None))
    monkeypatch.setattr(bench.sys, "argv", ["loop.py", "--whole-deck"])
    assert bench.main() == 0
    assert stubbed["lock"] == dict(codes, start_error=bench.START_ERROR, step=True)
    # the early-feedback release keeps the preset codes on the searched band, with the feedback edge ahead
    assert stubbed["lead"] == {"band": 22, "vbcode": bench.VBCODE_9MHZ, "wcode": bench.WCODE, "range": 0,
                               "start_error": bench.LEAD_START_ERROR, "step": False}
    assert bench.LEAD_START_ERROR <= -0.5e-9
    figures = printed(capsys.readouterr().out)
    # model peak 10 % late and overshoot 20 % high against the transistors
    assert float(figures["agreement_pct"]) == pytest.approx(20.0, rel=1e-3)
    assert float(figures["final_error_ps"]) == pytest.approx(16.7)
    assert float(figures["lead_start_error_ps"]) == pytest.approx(660.0)
    assert float(figures["lead_final_error_ps"]) == pytest.approx(18.2)
    assert float(figures["lead_freq_error_ppm"]) == pytest.approx(31.0)
    assert float(figures["cpu_minutes"]) == pytest.approx(50.0)
    assert float(figures["lead_cpu_minutes"]) == pytest.approx(40.0)
    # both steps fitted at the deck's own crossings
    assert stubbed["gains"] == [(deck.SMALL_STEP, 22.0e-9), (deck.STEP, 27.4e-9)]
    assert float(figures["step10_cross_ns"]) == pytest.approx(22.0)
    assert float(figures["step10_peak_ns"]) == pytest.approx(31.5)
    assert float(figures["model_step10_cross_ns"]) == pytest.approx(50.1)
    assert float(figures["step10_gain_ratio"]) == pytest.approx(2.95)
    assert float(figures["step75_cross_ns"]) == pytest.approx(27.4)
    assert float(figures["step75_gain_ratio"]) == pytest.approx(0.9)


def test_lead_release_on_the_wrong_side_prints_a_negative_start(stubbed, monkeypatch, capsys):
    monkeypatch.setitem(LEAD_FIGURES, "first", 0.66e-9)
    monkeypatch.setattr(bench, "run_model", lambda run, parallel: ({}, {"band": 23, "vbcode": 40, "wcode": 5,
                                                                        "range": 0}, None))
    monkeypatch.setattr(bench.sys, "argv", ["loop.py", "--whole-deck"])
    assert bench.main() == 0
    figures = printed(capsys.readouterr().out)
    assert float(figures["lead_start_error_ps"]) == pytest.approx(-660.0)


def test_failed_lead_release_keeps_the_release_figures_and_fails_the_bench(stubbed, monkeypatch, capsys):
    def failing(*args, **kwargs):
        raise bench.BenchError("ngspice failed on lead.sp")

    monkeypatch.setattr(bench, "lead_release", failing)
    monkeypatch.setattr(bench, "run_model", lambda run, parallel: ({}, {"band": 23, "vbcode": 40, "wcode": 5,
                                                                        "range": 0}, None))
    monkeypatch.setattr(bench.sys, "argv", ["loop.py", "--whole-deck"])
    assert bench.main() == 1
    captured = capsys.readouterr()
    figures = printed(captured.out)
    assert "lead_start_error_ps" not in figures
    assert "agreement_pct" in figures and "final_error_ps" in figures
    assert "lead.sp" in captured.err


def test_stopped_calibration_prints_every_other_figure(stubbed, monkeypatch, capsys):
    reason = "calibration at the 9 MHz code failed with status 3 (Kvco above 260 MHz/V, 292.5 MHz/V counted)"
    monkeypatch.setattr(bench, "run_model", lambda run, parallel: ({}, None, reason))
    monkeypatch.setattr(bench.sys, "argv", ["loop.py", "--whole-deck"])
    assert bench.main() == 0
    assert stubbed["lock"] == {"band": 22, "vbcode": bench.VBCODE_9MHZ, "wcode": bench.WCODE, "range": 0,
                               "start_error": bench.START_ERROR, "step": True}
    captured = capsys.readouterr()
    figures = printed(captured.out)
    assert "agreement_pct" not in figures
    for name in ("start_error_ps", "final_error_ps", "freq_error_ppm", "power_mw", "vdda_ripple_mv",
                 "step_peak_ns", "step_overshoot_ps", "cpu_minutes"):
        assert name in figures
    assert "no agreement_pct" in captured.err and "Kvco above 260" in captured.err
    # the transistor crossings stand, and the model's figures name their reason instead of a zero
    assert float(figures["step10_cross_ns"]) == pytest.approx(22.0)
    assert float(figures["step75_cross_ns"]) == pytest.approx(27.4)
    for name in ("model_step10_cross_ns", "step10_gain_ratio", "step75_gain_ratio"):
        assert name not in figures
        assert f"no {name}: no model at the run's codes (calibration" in captured.err
    assert "gains" not in stubbed


def test_missing_small_step_prints_its_reason(stubbed, monkeypatch, capsys):
    codes = {"band": 23, "vbcode": 40, "wcode": 5, "range": 0}
    monkeypatch.setattr(bench, "run_model", lambda run, parallel: ({}, codes, None))
    monkeypatch.setitem(LOCK_FIGURES, "step10", "the feedback phase has no peak after reaching the step")
    monkeypatch.setattr(deck, "step_gain", lambda measured, codes, step, crossing:
                        (50.1e-9, f"no transistor crossing ({crossing})") if isinstance(crossing, str)
                        else (48.2e-9, 0.9))
    monkeypatch.setattr(bench.sys, "argv", ["loop.py", "--whole-deck"])
    assert bench.main() == 0
    captured = capsys.readouterr()
    figures = printed(captured.out)
    assert "step10_cross_ns" not in figures and "step10_gain_ratio" not in figures
    assert float(figures["model_step10_cross_ns"]) == pytest.approx(50.1)
    assert float(figures["step75_gain_ratio"]) == pytest.approx(0.9)
    assert "no step10_cross_ns: the feedback phase has no peak" in captured.err
    assert "no step10_gain_ratio: no transistor crossing" in captured.err


def test_fallback_comparison_never_prints_the_row(stubbed, monkeypatch, capsys):
    monkeypatch.setattr(bench, "run_model", lambda run, parallel: ({}, None, "calibration stopped"))
    monkeypatch.setattr(bench, "fallback_codes", lambda measured, codes: dict(codes, band=21))
    monkeypatch.setattr(bench.sys, "argv", ["loop.py", "--whole-deck", "--compare-fallback"])
    assert bench.main() == 0
    figures = printed(capsys.readouterr().out)
    assert "agreement_pct" not in figures
    assert float(figures["fallback_agreement_pct"]) == pytest.approx(20.0, rel=1e-3)


def test_model_step_that_fails_leaves_the_row_out(stubbed, monkeypatch, capsys):
    codes = {"band": 23, "vbcode": 40, "wcode": 5, "range": 0}
    monkeypatch.setattr(bench, "run_model", lambda run, parallel: ({}, codes, None))
    monkeypatch.setattr(bench, "model_step", lambda measured, codes: "the model's step response failed: band 23")
    monkeypatch.setattr(bench.sys, "argv", ["loop.py", "--whole-deck"])
    assert bench.main() == 0
    captured = capsys.readouterr()
    assert "agreement_pct" not in captured.out
    assert "cpu_minutes" in captured.out
    assert "band 23" in captured.err


def test_fallback_takes_the_model_band_nearest_the_target():
    from model import fit
    oscillator = {"l": 0.9e-9, "c_fixed": 0.52e-12, "c_unit": 2.3e-15,
                  "c_var": [0.080e-12, 0.055e-12, 0.036e-12, 0.022e-12, 0.012e-12, 0.005e-12, 0.0]}
    measured = {"oscillator": oscillator, "parameters": {"preset_v_1": 0.65}}
    codes = deck.fallback_codes(measured, {"band": 0, "vbcode": 47, "wcode": 4, "range": 0})
    assert codes["vbcode"] == 47 and codes["wcode"] == 4
    nearest = abs(fit.frequency_at(oscillator, codes["band"], 0.65) - 6.4e9)
    for band in (codes["band"] - 1, codes["band"] + 1):
        assert abs(fit.frequency_at(oscillator, band, 0.65) - 6.4e9) >= nearest


def test_failed_model_bench_leaves_the_row_out(stubbed, monkeypatch, capsys):
    monkeypatch.setattr(bench, "run_model", lambda run, parallel: (None, None, "the model bench failed: ngspice is not on PATH"))
    monkeypatch.setattr(bench.sys, "argv", ["loop.py", "--whole-deck", "--compare-fallback"])
    assert bench.main() == 0
    captured = capsys.readouterr()
    assert "agreement_pct" not in captured.out
    assert "ngspice is not on PATH" in captured.err


def test_release_and_settle_without_a_step(tmp_path):
    errors = decaying_errors(COUNT, 7e-12, 0.0)
    refs = lock_file(tmp_path, errors)
    figures = bench.evaluate(tmp_path, VDD, None, 760e-9)
    assert figures["start"] == pytest.approx(1.2e-9, rel=1e-6)
    assert figures["first"] == pytest.approx(1.2e-9, rel=1e-6)
    assert figures["final"] == pytest.approx(np.max(np.abs(errors[: refs.size][-20:])), rel=1e-6)
    assert figures["before_step"].size == refs.size
    assert figures["step"] == "the run carries no step"


@pytest.mark.parametrize("target, expected", [(6.40, 22), (6.3945, 22), (6.3925, 23), (7.5, 0), (5.0, 63)])
def test_band_search_finds_the_nearest_code(tmp_path, monkeypatch, target, expected):
    # 12 MHz a code, falling from 6.664 GHz at code 0
    frequency = {code: 6.664 - 0.012 * code for code in range(64)}
    probed = []

    def probe(run, vdd, band, index):
        probed.append(band)
        return frequency[band]

    monkeypatch.setattr(deck, "band_frequency", probe)
    monkeypatch.setattr(deck, "TARGET_GHZ", target)
    band, found = deck.search_band(tmp_path, VDD)
    assert band == expected
    assert found == pytest.approx(frequency[expected])
    assert len(probed) == len(set(probed)) <= 12



RELEASE_DECK = """* release control on a feedback pulse
vfb fbnode 0 pulse(0 1.2 {fb_first:.6e} 50p 50p 2.45n {fb_period:.6e})
vref ref_src 0 pwl(0 0 1 0)
rref ref_src ref 100
cref ref 0 10f
vpump pump_en_src 0 pwl(0 0 1 0 1.0000000001 1.2)
vpreset preset_en_src 0 pwl(0 1.2 1 1.2 1.0000000001 0)
rpump pump_en_src pump 1k
rpreset preset_en_src preset 1k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ref) v(fbnode) v(pump) v(preset)
{control}
let refv = v(ref)
let fbv = v(fbnode)
let pumpv = v(pump)
let presetv = v(preset)
wrdata release.txt refv fbv pumpv presetv
.endc
.end
"""


@pytest.mark.parametrize("start_error, fb_first", [(0.7e-9, 33.3e-9), (-0.7e-9, 33.3e-9), (0.7e-9, 35.0e-9),
                                                   (-0.7e-9, 29.9e-9)])
def test_the_run_places_its_reference_on_its_own_feedback_edges(tmp_path, start_error, fb_first):
    fb_period = 5.0013e-9
    span, step = 40e-9, 20e-9
    control, stop = bench.release_control(VDD, span, start_error, step, feedback="v(fbnode)")
    text = RELEASE_DECK.format(fb_first=fb_first, fb_period=fb_period, control=control)
    log = deck.ngspice(tmp_path, "release.sp", text, pauses=1)
    first = bench.printed_first(log)
    assert bench.PAUSE < first <= bench.PAUSE + bench.PAUSE_MARGIN + PERIOD
    data = waves.read_wrdata(tmp_path / "release.txt", ["refv", "fbv", "pumpv", "presetv"])
    ref = edges.crossings(data["time"], data["refv"], VDD / 2)
    fb = edges.crossings(data["time"], data["fbv"], VDD / 2)
    # no reference edge before the pause, the first one start_error ahead of a feedback edge
    assert ref[0] == pytest.approx(first + deck.EDGE / 2, abs=5e-12)
    # the edge's corner, as the old probe placed it, sits start_error from the feedback crossing
    nearest = fb[np.argmin(np.abs(fb - ref[0]))]
    assert nearest - first == pytest.approx(start_error, abs=3e-12)
    # pump on and preset off a logic delay after the first edge
    pump = edges.crossings(data["time"], data["pumpv"], VDD / 2)
    preset = edges.crossings(data["time"], VDD - data["presetv"], VDD / 2)
    assert pump[0] == pytest.approx(first + deck.LOGIC_DELAY + deck.RAMP / 2, abs=5e-12)
    assert preset[0] == pytest.approx(pump[0], abs=5e-12)
    # the step delays every edge from step after the first one on
    gaps = np.diff(ref)
    late = ref[1:][gaps > PERIOD + deck.STEP / 2]
    assert len(late) == 1 and late[0] - first == pytest.approx(step + deck.STEP + deck.EDGE / 2, abs=PERIOD)
    assert ref[-1] > stop - 2 * PERIOD


def test_a_run_that_pauses_unasked_fails(tmp_path):
    control, _ = bench.release_control(VDD, 10e-9, 0.7e-9, feedback="v(fbnode)")
    text = RELEASE_DECK.format(fb_first=33.3e-9, fb_period=5e-9, control=control)
    with pytest.raises(deck.BenchError):
        deck.ngspice(tmp_path, "release.sp", text)


def test_a_run_without_feedback_edges_fails(tmp_path):
    control, _ = bench.release_control(VDD, 10e-9, 0.7e-9, feedback="v(fbnode)")
    text = RELEASE_DECK.format(fb_first=80e-9, fb_period=5e-9, control=control)
    with pytest.raises(deck.BenchError):
        deck.ngspice(tmp_path, "release.sp", text, pauses=1)


@pytest.mark.parametrize("log", ["first = 4.6e-08\nfirst = 4.7e-08\n", "no edge\n", "first = nan(x)\n"])
def test_printed_first_edge_must_be_one_number(log):
    with pytest.raises(bench.BenchError):
        bench.printed_first(log)


@pytest.mark.parametrize("first", [1.0e-9, 3.7e-9, 5.99e-9])
def test_pump_release_follows_a_reference_edge_clear_of_the_falling_one(first):
    release = deck.pump_release(first)
    edge = release - deck.LOGIC_DELAY
    assert bench.RELEASE <= edge < bench.RELEASE + PERIOD
    assert (edge - first) / PERIOD == pytest.approx(round((edge - first) / PERIOD), abs=1e-6)
    # at least a nanosecond either side of the falling edge at edge + PERIOD / 2
    assert 1e-9 <= edge + PERIOD / 2 - release


def test_pump_release_on_an_edge_at_release():
    assert deck.pump_release(bench.RELEASE - 8 * PERIOD) == pytest.approx(bench.RELEASE + deck.LOGIC_DELAY)


def fake_log(monkeypatch, text):
    def run(command, cwd, stdout, **kwargs):
        stdout.write(text)
        return deck.subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(deck.subprocess, "run", run)


# the whole deck's log at its pause, where ngspice repeats a stale convergence message (run rel, typical)
PAUSED = """1 : condition met: stop  when time > 4.5e-08
doAnalyses: Too many iterations without convergence

tran simulation interrupted
fb_a                =  3.597642e-08
first = 4.531198000000e-08
Total analysis time (seconds) = 652.982
"""


def test_a_pause_with_a_stale_message_passes(tmp_path, monkeypatch):
    fake_log(monkeypatch, PAUSED)
    assert "first" in deck.ngspice(tmp_path, "lock.sp", "* deck\n", pauses=1)


@pytest.mark.parametrize("log", [PAUSED.replace("1 : condition met: stop  when time > 4.5e-08\n", ""),
                                 PAUSED + "tran simulation interrupted\n",
                                 PAUSED + "Error: measure fb_b failed\n"])
def test_an_interruption_without_its_stop_or_an_error_fails(tmp_path, monkeypatch, log):
    fake_log(monkeypatch, log)
    with pytest.raises(deck.BenchError):
        deck.ngspice(tmp_path, "lock.sp", "* deck\n", pauses=1)
