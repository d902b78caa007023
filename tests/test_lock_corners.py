import numpy as np
import pytest

from measure import MeasureError, corners, edges

PERIOD = 5e-9
OSC = PERIOD / 32


def clock(first, period, count):
    return first + period * np.arange(count)


# oscillator fit

def test_kvco_of_a_known_line():
    volts = [0.55, 0.65, 0.75]
    hertz = [6.38e9, 6.40e9, 6.42e9]
    assert corners.kvco(volts, hertz, 0.60) == pytest.approx(200e6)
    assert corners.kvco(volts, hertz, 0.70) == pytest.approx(200e6)


def test_kvco_picks_the_segment_in_either_order():
    volts = [0.55, 0.65, 0.75]
    hertz = [6.30e9, 6.40e9, 6.41e9]
    assert corners.kvco(volts, hertz, 0.60) == pytest.approx(1e9)
    assert corners.kvco(volts, hertz, 0.70) == pytest.approx(100e6)
    assert corners.kvco(volts[::-1], hertz[::-1], 0.70) == pytest.approx(100e6)


def test_falling_tuning_curve_keeps_its_sign():
    assert corners.kvco([0.5, 0.6, 0.7], [6.5e9, 6.4e9, 6.3e9], 0.62) == pytest.approx(-1e9)


def test_lock_vtune_of_a_known_curve_in_either_direction_and_order():
    volts = [0.55, 0.65, 0.75]
    rising = [6.30e9, 6.40e9, 6.60e9]
    assert corners.lock_vtune(volts, rising, 6.35e9) == pytest.approx(0.60)
    assert corners.lock_vtune(volts, rising, 6.50e9) == pytest.approx(0.70)
    assert corners.lock_vtune(volts[::-1], rising[::-1], 6.50e9) == pytest.approx(0.70)
    falling = [6.60e9, 6.40e9, 6.30e9]
    assert corners.lock_vtune(volts, falling, 6.50e9) == pytest.approx(0.60)
    assert corners.lock_vtune(volts, falling, 6.32e9) == pytest.approx(0.73)


@pytest.mark.parametrize("hertz, target", [
    ([6.30e9, 6.40e9, 6.60e9], 6.7e9),
    ([6.30e9, 6.50e9, 6.30e9], 6.4e9),
    ([6.30e9, 6.40e9, 6.60e9], float("nan")),
    ([6.30e9, float("nan"), 6.60e9], 6.4e9),
])
def test_lock_vtune_fails_off_the_curve_on_a_double_crossing_or_garbled_input(hertz, target):
    with pytest.raises(MeasureError):
        corners.lock_vtune([0.55, 0.65, 0.75], hertz, target)


def test_table_extends_the_end_slopes():
    volts, hertz = corners.tuning_table([0.55, 0.65, 0.75], [6.38e9, 6.40e9, 6.44e9], 0.0, 1.2)
    assert volts.tolist() == [0.0, 0.55, 0.65, 0.75, 1.2]
    assert hertz[0] == pytest.approx(6.38e9 - 0.55 * 0.2e9)
    assert hertz[-1] == pytest.approx(6.44e9 + 0.45 * 0.4e9)


def test_table_ends_must_lie_outside_the_points():
    with pytest.raises(MeasureError, match="outside"):
        corners.tuning_table([0.55, 0.65, 0.75], [6.38e9, 6.40e9, 6.44e9], 0.6, 1.2)


@pytest.mark.parametrize("volts, hertz, message", [
    ([0.5, 0.6], [6.3e9, 6.4e9], "at least 3"),
    ([0.5, 0.6, 0.6], [6.3e9, 6.4e9, 6.5e9], "share"),
    ([0.5, 0.6, 0.7], [6.3e9, np.nan, 6.5e9], "not finite"),
    ([0.5, 0.6, 0.7], [6.3e9, 0.0, 6.5e9], "not positive"),
    ([0.5, 0.6, 0.7], [6.3e9, 6.4e9], "3 vtune points but 2"),
])
def test_bad_tuning_points_fail(volts, hertz, message):
    with pytest.raises(MeasureError, match=message):
        corners.kvco(volts, hertz, 0.6)


# divider delay and edges

def test_divider_delay_after_the_oscillator_edge():
    osc = clock(1e-9, OSC, 200)
    fb = np.array([osc[40] + 60e-12, osc[72] + 60e-12])
    assert corners.divider_delay(osc, fb) == pytest.approx(60e-12, abs=1e-15)


def test_divider_delay_needs_an_oscillator_edge_first():
    with pytest.raises(MeasureError, match="no feedback edge"):
        corners.divider_delay(clock(10e-9, OSC, 10), [1e-9])


def test_rise_time_of_a_ramp():
    t = np.array([0, 1e-9, 1.1e-9, 2e-9])
    v = np.array([0, 0, 1.2, 1.2])
    assert corners.rise_time(t, v, 0.12, 1.08) == pytest.approx(80e-12)


def test_rise_time_without_an_edge_fails():
    with pytest.raises(MeasureError, match="no rising edge"):
        corners.rise_time(np.array([0, 1e-9]), np.array([0.0, 0.0]), 0.12, 1.08)


# count error

def test_right_count_gives_zero():
    ref = clock(20e-9, PERIOD, 12)
    fb = ref[:11] + 50e-12
    osc = clock(10e-9 + 20e-12, OSC, 32 * 14)
    assert corners.count_error(ref, fb, osc, 32, 10) == 0


def test_missing_feedback_edge_is_counted():
    ref = clock(20e-9, PERIOD, 12)
    fb = np.delete(ref[:11] + 50e-12, 5)
    osc = clock(10e-9 + 20e-12, OSC, 32 * 14)
    # one edge missing, and the period across the gap holds 64 cycles
    assert corners.count_error(ref, fb, osc, 32, 10) == 1 + 32


def test_period_of_33_is_counted():
    osc = clock(10e-9 + 20e-12, OSC, 32 * 14)
    ref = clock(20e-9, PERIOD, 12)
    fb = ref[:11] + 50e-12
    fb[6:] += OSC
    assert corners.count_error(ref, fb, osc, 32, 10) == 1
    fb[6:] -= 2 * OSC
    assert corners.count_error(ref, fb, osc, 32, 10) == 1


def test_count_needs_oscillator_edges_over_the_window():
    ref = clock(20e-9, PERIOD, 12)
    with pytest.raises(MeasureError, match="do not span"):
        corners.count_error(ref, ref[:11], clock(30e-9, OSC, 50), 32, 10)


def test_count_needs_enough_reference_edges():
    ref = clock(20e-9, PERIOD, 5)
    with pytest.raises(MeasureError, match="need 11"):
        corners.count_error(ref, ref, clock(10e-9, OSC, 600), 32, 10)


# correction sign

@pytest.mark.parametrize("deviation, drift, gain, ok", [
    (50e-12, 0.01, 200e6, 1),
    (50e-12, -0.01, 200e6, 0),
    (-50e-12, -0.01, 200e6, 1),
    (-50e-12, 0.01, 200e6, 0),
    (50e-12, -0.01, -200e6, 1),
    (50e-12, 0.01, -200e6, 0),
])
def test_correction_sign(deviation, drift, gain, ok):
    assert corners.correction_sign_ok(deviation, drift, gain) == ok


def test_correction_sign_needs_a_deviation():
    with pytest.raises(MeasureError, match="no sign"):
        corners.correction_sign_ok(0.0, 0.01, 200e6)
    with pytest.raises(MeasureError, match="finite"):
        corners.correction_sign_ok(np.nan, 0.01, 200e6)
    with pytest.raises(MeasureError, match="did not move"):
        corners.correction_sign_ok(50e-12, 0.0, 200e6)


def kicked_vtune(first, drift, edge=100e-9):
    """vtune kicked by first at the edge, then ramping by drift over the ten cycles after it."""
    t = np.arange(0, edge + 12 * PERIOD, 10e-12)
    ramp = np.clip((t - edge - PERIOD / 2) / (10 * PERIOD), 0, 1)
    return t, 0.65 + first * (t > edge + 60e-12) + drift * ramp


@pytest.mark.parametrize("first, drift", [(0.02, -0.05), (-0.02, 0.05), (0.003, 0.0), (-0.003, -0.04)])
def test_first_correction_takes_the_pulse_and_not_the_drift(first, drift):
    t, vtune = kicked_vtune(first, drift)
    assert corners.first_correction(t, vtune, 100e-9, PERIOD) == pytest.approx(first, abs=1e-9)


def test_first_correction_outside_the_record_fails():
    t, vtune = kicked_vtune(0.02, 0.0)
    with pytest.raises(MeasureError, match="does not hold"):
        corners.first_correction(t, vtune, t[-1] - 1e-9, PERIOD)
    with pytest.raises(MeasureError, match="vtune samples"):
        corners.first_correction(t, vtune[:-1], 100e-9, PERIOD)
    vtune[3] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        corners.first_correction(t, vtune, 100e-9, PERIOD)


@pytest.mark.parametrize("deviation, first, gain, ok", [
    # late feedback on the turned varactor: vtune must fall to speed the oscillator up
    (60e-12, -0.02, -200e6, 1),
    (60e-12, 0.02, -200e6, 0),
    # early feedback: vtune must rise
    (-60e-12, 0.02, -200e6, 1),
    (-60e-12, -0.02, -200e6, 0),
])
def test_correction_sign_from_the_first_pulse_against_a_later_drift(deviation, first, gain, ok):
    # the ten-cycle drift runs the other way each time, as the pump's ringing can
    t, vtune = kicked_vtune(first, -2.5 * first)
    move = corners.first_correction(t, vtune, 100e-9, PERIOD)
    assert corners.correction_sign_ok(deviation, move, gain) == ok
    drift = vtune[-1] - vtune[0]
    assert corners.correction_sign_ok(deviation, drift, gain) == 1 - ok


# step response

def second_order(step, peak_at, overshoot, offset):
    """Errors of a loop with a known first peak, sampled at the reference edges."""
    step_at = 100e-9
    times = clock(5e-9, PERIOD, 120)
    zeta = -np.log(overshoot) / np.sqrt(np.pi ** 2 + np.log(overshoot) ** 2)
    wd = np.pi / peak_at
    wn = wd / np.sqrt(1 - zeta ** 2)
    after = np.clip(times - step_at, 0, None)
    shift = step * (1 - np.exp(-zeta * wn * after) * (np.cos(wd * after) + zeta * wn / wd * np.sin(wd * after)))
    errors = offset + np.where(times >= step_at, shift - step, 0.0)
    return times, errors, step_at


@pytest.mark.parametrize("step", [75e-12, -75e-12])
def test_step_peak_and_overshoot(step):
    times, errors, step_at = second_order(step, 40e-9, 0.2, -45e-12)
    peak_time, overshoot, final = corners.step_response(times, errors, step_at, step, 20)
    assert peak_time == pytest.approx(40e-9, abs=PERIOD / 2)
    assert overshoot == pytest.approx(0.2 * 75e-12, rel=0.1)
    assert final == pytest.approx(step, rel=0.01)


def test_peak_is_timed_from_the_first_moved_edge_and_read_between_edges():
    # the step lands 2.6 ns before an edge, and the true peak falls 2.5 ns after an edge
    times = clock(5e-9, PERIOD, 120)
    first_edge, peak_at, overshoot = 100e-9, 42.5e-9, 0.2
    zeta = -np.log(overshoot) / np.sqrt(np.pi ** 2 + np.log(overshoot) ** 2)
    wd = np.pi / peak_at
    wn = wd / np.sqrt(1 - zeta ** 2)
    after = np.clip(times - first_edge, 0, None)
    shift = 75e-12 * (1 - np.exp(-zeta * wn * after) * (np.cos(wd * after) + zeta * wn / wd * np.sin(wd * after)))
    errors = np.where(times >= first_edge, shift - 75e-12, 0.0)
    peak_time, read, _ = corners.step_response(times, errors, first_edge - 2.6e-9, 75e-12, 20)
    assert peak_time == pytest.approx(peak_at, abs=0.5e-9)
    assert read == pytest.approx(overshoot * 75e-12, rel=0.02)


@pytest.mark.parametrize("samples, offset, top", [
    ((1.0, 3.0, 1.0), 0.0, 3.0),
    ((0.0, 1.0, 0.0), 0.0, 1.0),
    ((0.75, 1.0, 0.75), 0.0, 1.0),
    ((1.0, 2.0, 3.0), 0.0, 2.0),
    ((-1.25, 0.75, 0.75), 0.5, 1.0),
    ((0.75, 0.75, -1.25), -0.5, 1.0),
    ((-0.5625, 0.9375, 0.4375), 0.25, 1.0),
])
def test_parabola_vertex_known_answers(samples, offset, top):
    # y = 1 - (k - v)^2 sampled at k = -1, 0, 1 for v = 0 and +-0.5, and a straight line
    found_offset, found_top = corners.parabola_vertex(samples)
    assert found_offset == pytest.approx(offset)
    assert found_top == pytest.approx(top)


def test_larger_overshoot_reads_larger():
    times, errors, step_at = second_order(75e-12, 40e-9, 0.4, 0.0)
    _, overshoot, _ = corners.step_response(times, errors, step_at, 75e-12, 20)
    assert overshoot == pytest.approx(0.4 * 75e-12, rel=0.1)


def creeping_record(creep):
    """A 20 % overshoot at 40 ns after a step at 400 ns, on a lock error that creeps as creep(time)."""
    step_at = 400e-9
    times = clock(5e-9, PERIOD, 140)
    _, errors, _ = second_order(75e-12, 40e-9, 0.2, 0.0)
    response = np.interp(times - step_at + 100e-9, clock(5e-9, PERIOD, 120), errors, left=0.0)
    return times, creep(times) + np.where(times >= step_at, response, 0.0), step_at


@pytest.mark.parametrize("creep", [
    lambda t: 60e-12 + 20e-12 * np.exp(-t / 300e-9),
    lambda t: 60e-12 - 20e-12 * np.exp(-t / 300e-9),
    lambda t: 60e-12 + 2e-5 * t,
])
def test_step_on_a_creeping_lock(creep):
    times, errors, step_at = creeping_record(creep)
    peak_time, overshoot, final = corners.step_response(times, errors, step_at, 75e-12, 20)
    assert peak_time == pytest.approx(40e-9, abs=PERIOD / 2)
    assert overshoot == pytest.approx(15e-12, abs=1e-12)
    assert final == pytest.approx(75e-12, abs=1e-12)


def test_overshoot_is_taken_past_the_step_not_the_record_end():
    times, errors, step_at = second_order(75e-12, 40e-9, 0.2, 0.0)
    after = np.clip(times - step_at, 0, None)
    # a slow tail 10 ps above the step that has not died out by the end of the record
    errors = errors + np.where(times >= step_at, 10e-12 * (1 - np.exp(-after / 20e-9)) * np.exp(-after / 2e-6), 0.0)
    peak_time, overshoot, final = corners.step_response(times, errors, step_at, 75e-12, 20)
    assert final > 80e-12
    assert overshoot == pytest.approx(errors[times >= step_at].max(), abs=0.5e-12)


def test_step_that_is_never_followed_fails():
    times = clock(5e-9, PERIOD, 120)
    errors = np.where(times >= 100e-9, -75e-12, 0.0)
    with pytest.raises(MeasureError, match="half of the step"):
        corners.step_response(times, errors, 100e-9, 75e-12, 20)


def test_step_without_a_peak_fails():
    times = clock(5e-9, PERIOD, 120)
    after = np.clip(times - 100e-9, 0, None)
    errors = np.where(times >= 100e-9, -75e-12 * np.exp(-after / 300e-9), 0.0)
    with pytest.raises(MeasureError, match="no peak|half"):
        corners.step_response(times, errors, 100e-9, 75e-12, 20)


def test_step_with_garbled_errors_fails():
    times, errors, step_at = second_order(75e-12, 40e-9, 0.2, 0.0)
    errors[60] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        corners.step_response(times, errors, step_at, 75e-12, 20)
    with pytest.raises(MeasureError, match="error times"):
        corners.step_response(times, errors[:-1], step_at, 75e-12, 20)


# transistor run figures from a written waveform

import importlib.util  # noqa: E402
from pathlib import Path  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("lock_corners", ROOT / "benches/lock_corners.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

VDD = 1.2
ALIGNED = 20e-9


def phase_wave(t, edge_times):
    phase = np.interp(t, edge_times, np.arange(edge_times.size), left=-1, right=edge_times.size)
    return np.sin(2 * np.pi * phase)


def write_transistor_run(folder, drift, extra_cycle=False, first=0.0):
    t = np.arange(0, ALIGNED + 10.6 * PERIOD, 2e-12)
    ref = clock(ALIGNED - 3 * PERIOD, PERIOD, 16)
    errors = 50e-12 * np.exp(-np.arange(ref.size) / 8.0)
    fb = ref + errors
    osc = [fb[0] - 60e-12 + OSC * np.arange(-20, 0)]
    for k in range(fb.size - 1):
        count = 33 if extra_cycle and k == 8 else 32
        osc.append(fb[k] - 60e-12 + (fb[k + 1] - fb[k]) * np.arange(count) / count)
    osc = np.concatenate(osc + [fb[-1] - 60e-12 + OSC * np.arange(40)])
    vtune = 0.65 + drift * np.clip((t - (ALIGNED - PERIOD / 2)) / (10 * PERIOD), 0, 1)
    vtune = vtune + first * (t > ALIGNED + 60e-12)
    columns = [t, VDD / 2 * (1 + phase_wave(t, ref)), VDD / 2 * (1 + phase_wave(t, fb)), vtune,
               0.4 * phase_wave(t, osc)]
    np.savetxt(folder / "transistor.txt", np.column_stack(columns), header="time refv fbv vtune tankdiff",
               comments="")


FIT = (np.array([0.55, 0.65, 0.75]), np.array([6.38e9, 6.40e9, 6.42e9]))


def test_transistor_run_in_lock(tmp_path):
    write_transistor_run(tmp_path, 0.01)
    miscount, sign_ok, errors, deviation, move, drift = bench.transistor_figures(tmp_path, VDD, ALIGNED, 0.0, *FIT)
    assert miscount == 0
    assert sign_ok == 1
    assert deviation == pytest.approx(50e-12 * np.exp(-3 / 8.0), abs=1e-12)
    assert drift == pytest.approx(0.009, abs=0.0015)
    assert errors.size == 11


def test_transistor_run_driven_the_wrong_way(tmp_path):
    write_transistor_run(tmp_path, -0.01)
    _, sign_ok, _, _, _, _ = bench.transistor_figures(tmp_path, VDD, ALIGNED, 0.0, *FIT)
    assert sign_ok == 0


@pytest.mark.parametrize("first, ok", [(0.015, 1), (-0.015, 0)])
def test_transistor_run_judged_by_its_first_correction(tmp_path, first, ok):
    # a ten-cycle drift of the opposite sign is left unjudged
    write_transistor_run(tmp_path, -2 * first, first=first)
    _, sign_ok, _, deviation, move, drift = bench.transistor_figures(tmp_path, VDD, ALIGNED, 0.0, *FIT)
    assert deviation > 0
    assert move == pytest.approx(first - 0.2 * first, abs=1e-4)
    assert np.sign(drift) == -np.sign(first)
    assert sign_ok == ok


def test_transistor_run_with_a_period_of_33(tmp_path):
    write_transistor_run(tmp_path, 0.01, extra_cycle=True)
    miscount, _, _, _, _, _ = bench.transistor_figures(tmp_path, VDD, ALIGNED, 0.0, *FIT)
    assert miscount == 1


def test_transistor_run_with_garbled_output_fails(tmp_path):
    write_transistor_run(tmp_path, 0.01)
    text = (tmp_path / "transistor.txt").read_text().splitlines()
    text[500] = "1.0e-9 0.6 garbled"
    (tmp_path / "transistor.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(MeasureError):
        bench.transistor_figures(tmp_path, VDD, ALIGNED, 0.0, *FIT)


def test_transistor_run_with_missing_output_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        bench.transistor_figures(tmp_path, VDD, ALIGNED, 0.0, *FIT)


def test_log_without_analysis_time_fails():
    with pytest.raises(bench.BenchError, match="analysis time"):
        bench.deck.analysis_seconds("Circuit: * ten cycles\nDoing analysis at TEMP = 105\n")


def test_changed_deck_line_fails():
    with pytest.raises(bench.BenchError, match="no line beginning"):
        bench.replace_line("vrstb rstb_src 0 0\n", "vpump ", "vpump pump_en_src 0 0")


def test_stopped_divider_counts_every_cycle():
    ref = clock(20e-9, PERIOD, 12)
    osc = clock(10e-9 + 20e-12, OSC, 32 * 14)
    assert corners.count_error(ref, [], osc, 32, 10) == 11


def test_transistor_run_with_a_stopped_divider(tmp_path):
    write_transistor_run(tmp_path, 0.01)
    data = np.loadtxt(tmp_path / "transistor.txt", skiprows=1)
    data[:, 2] = VDD
    np.savetxt(tmp_path / "transistor.txt", data, header="time refv fbv vtune tankdiff", comments="")
    miscount, sign_ok, _, _, _, _ = bench.transistor_figures(tmp_path, VDD, ALIGNED, 0.0, *FIT)
    assert miscount == 11
    assert sign_ok is None


def test_feedback_edge_on_an_oscillator_edge_counts_right():
    osc = clock(10e-9, OSC, 32 * 14)
    ref = clock(20e-9 - 3e-12, PERIOD, 12)
    # each feedback edge falls within half a picosecond either side of an oscillator edge
    fb = osc[64 + 32 * np.arange(11)] + np.where(np.arange(11) % 2, 0.4e-12, -0.4e-12)
    assert corners.count_error(ref, fb, osc, 32, 10) == 0
    fb[6:] += OSC
    assert corners.count_error(ref, fb, osc, 32, 10) == 1


# settling run figures from a written waveform

def write_settling_run(folder, overshoot, follows=True):
    step_at, stop = 300e-9, 560e-9
    ref_plain = clock(1e-9, PERIOD, int(stop / PERIOD) + 2)
    ref = ref_plain + np.where(ref_plain >= step_at, 75e-12, 0.0)
    _, response, _ = second_order(75e-12, 40e-9, overshoot, 0.0)
    zeta = -np.log(overshoot) / np.sqrt(np.pi ** 2 + np.log(overshoot) ** 2)
    wd = np.pi / 40e-9
    wn = wd / np.sqrt(1 - zeta ** 2)
    after = np.clip(ref - step_at, 0, None)
    shift = 75e-12 * (1 - np.exp(-zeta * wn * after) * (np.cos(wd * after) + zeta * wn / wd * np.sin(wd * after)))
    errors = -20e-12 + 620e-12 * np.exp(-np.clip(ref - 45e-9, 0, None) / 30e-9)
    errors = np.where(ref >= step_at, -20e-12 + (shift if follows else 0.0) - 75e-12, errors)
    fb = ref + errors
    t = np.arange(0, stop, 5e-12)
    columns = [t, VDD / 2 * (1 + phase_wave(t, ref)), VDD / 2 * (1 + phase_wave(t, fb))]
    columns += [np.full_like(t, value) for value in (0.62, 0.63, 0.53, 0.64, 1.0)]
    np.savetxt(folder / "settling.txt", np.column_stack(columns), header="time refv fbv vtune vctl x vdum vdda",
               comments="")
    return step_at, errors[ref > 45e-9][0]


def test_settling_run_figures(tmp_path):
    step_at, first = write_settling_run(tmp_path, 0.2)
    figures = bench.settling_figures(tmp_path, VDD, step_at)
    assert figures["start"] == pytest.approx(abs(first), abs=1e-12)
    assert figures["final"] == pytest.approx(20e-12, abs=1e-12)
    assert figures["settled"] == pytest.approx(-20e-12, abs=1e-12)
    assert abs(figures["ppm"]) < 5
    peak_time, overshoot, final_shift = figures["step"]
    assert peak_time == pytest.approx(40e-9, abs=PERIOD / 2)
    assert overshoot == pytest.approx(15e-12, rel=0.15)
    assert final_shift == pytest.approx(75e-12, rel=0.02)
    assert figures["state"] == pytest.approx({"vtune": 0.62, "vctl": 0.63, "x": 0.53, "vdum": 0.64})


def test_settling_record_cut_before_the_step(tmp_path):
    step_at, _ = write_settling_run(tmp_path, 0.2)
    whole = bench.settling_figures(tmp_path, VDD, step_at)
    cut = bench.settling_figures(tmp_path, VDD, step_at, until=295e-9)
    assert cut["step"] == "this run has no step"
    # over the 20 cycles before 295 ns the error's tail above -20 ps averages about 1.4 ps
    assert cut["settled"] == pytest.approx(-18.6e-12, abs=0.5e-12)
    assert cut["start"] == pytest.approx(whole["start"])
    assert cut["state"] == pytest.approx({"vtune": 0.62, "vctl": 0.63, "x": 0.53, "vdum": 0.64})
    # a cut at 200 ns keeps the unsettled tail, 76 ps at the edge of 101 ns, in its last 20 cycles
    early = bench.settling_figures(tmp_path, VDD, step_at, until=200e-9)
    assert early["final"] == pytest.approx(76e-12, abs=1e-12)


def test_settling_record_cut_after_the_step_or_the_end_fails(tmp_path):
    step_at, _ = write_settling_run(tmp_path, 0.2)
    with pytest.raises(bench.BenchError, match="after its step"):
        bench.settling_figures(tmp_path, VDD, step_at, until=step_at + 10e-9)
    with pytest.raises(bench.BenchError, match="before"):
        bench.settling_figures(tmp_path, VDD, None, until=600e-9)


def test_settling_run_with_missing_column_fails(tmp_path):
    step_at, _ = write_settling_run(tmp_path, 0.2)
    data = np.loadtxt(tmp_path / "settling.txt", skiprows=1)
    np.savetxt(tmp_path / "settling.txt", data[:, :7], header="time refv fbv vtune vctl x vdum", comments="")
    with pytest.raises(MeasureError):
        bench.settling_figures(tmp_path, VDD, step_at)


def test_settling_run_without_a_step_response_keeps_the_lock_figures(tmp_path):
    step_at, _ = write_settling_run(tmp_path, 0.2, follows=False)
    figures = bench.settling_figures(tmp_path, VDD, step_at)
    assert figures["step"] == "the feedback phase never reached half of the step"
    assert figures["final"] == pytest.approx(95e-12, abs=1e-12)


# the two-run form with its simulations replaced

def corner_bench(tmp_path, monkeypatch, model_result, step, corner="slow"):
    import importlib
    from pathlib import Path

    root = Path(__file__).resolve().parent.parent
    monkeypatch.syspath_prepend(str(root / "benches"))
    bench = importlib.import_module("lock_corners")
    whole = bench.deck
    seen = {}
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.setattr(bench.shutil, "copy", lambda *args: None)
    monkeypatch.setattr(whole, "write_cells", lambda run, behavioural: None)
    monkeypatch.setattr(whole, "run_model", lambda run: model_result)
    monkeypatch.setattr(whole, "search_band", lambda run, vdd: (24, 6.41))
    monkeypatch.setattr(whole, "model_step", lambda measured, codes: (52.3e-9, 3.36e-12))
    monkeypatch.setattr(whole, "step_gain", lambda measured, codes, step, crossing:
                        (50.1e-9, 2.95) if step == whole.SMALL_STEP else (48.2e-9, 0.9))
    def fit_oscillator(run, vdd, codes, corner, varactor):
        seen["varactor"] = varactor
        return np.array([0.5, 0.6, 0.7]), np.array([6.5e9, 6.42e9, 6.38e9])

    monkeypatch.setattr(bench, "fit_oscillator", fit_oscillator)
    monkeypatch.setattr(bench, "settling_phase", lambda run, vdd, codes: (np.array([1e-9]), 60.0))

    def settling_run(run, vdd, codes, fb_edges, name="settling", lock_time=None, settle_time=0.0,
                     start_error=bench.START_ERROR):
        seen.update(codes)
        seen.setdefault("runs", []).append(name)
        seen.setdefault("start_errors", []).append(start_error)
        return 600.0, (None if settle_time is None else 845e-9)

    monkeypatch.setattr(bench, "settling_run", settling_run)
    state = {"vtune": 0.66, "vctl": 0.5, "x": 0.5, "vdum": 0.5}

    def settling_figures(run, vdd, step_at, name="settling", until=None):
        if name == "lead":
            return {"start": 0.71e-9, "first": -0.71e-9, "final": 23e-12, "ppm": -40.0, "settled": -21e-12,
                    "step": "this run has no step", "state": state}
        seen.setdefault("cuts", []).append(until)
        short = until is not None
        return {"start": 0.83e-9, "first": 0.83e-9, "final": 20e-12, "ppm": 5.0, "settled": -17e-12 if short else -18e-12,
                "step": "this run has no step" if short else step, "state": dict(state, vtune=0.65 if short else 0.66),
                "step10": "this run has no step" if short else (21.0e-9, 30.5e-9),
                "step75_cross": "this run has no step" if short else 28.0e-9}

    monkeypatch.setattr(bench, "settling_figures", settling_figures)
    def transistor_phase(run, vdd, codes, vtune):
        seen["probe_vtune"] = vtune
        return np.array([1e-9, 6e-9]), 6.4e9, 60.0

    monkeypatch.setattr(bench, "transistor_phase", transistor_phase)
    monkeypatch.setattr(bench, "transistor_run", lambda *args: (300.0, 20e-9))
    monkeypatch.setattr(bench, "transistor_figures", lambda *args: (0, 1, np.array([-68e-12, -60e-12]), -50e-12, 9e-3, 4e-3))
    monkeypatch.setattr(bench, "transistor_supply", lambda *args: (18.8e-3, 4.2e-3, 12e-12))
    return bench, seen


def test_corner_agreement_at_the_logic_codes(tmp_path, monkeypatch, capsys):
    codes = {"band": 25, "vbcode": 30, "wcode": 6, "range": 0}
    bench, seen = corner_bench(tmp_path, monkeypatch, ({"parameters": {"cvar_f": 0.23e-12}}, codes, None), (47.6e-9, 2.8e-12, 75e-12))
    assert bench.main() == 0
    # one settling run, whose record cut before the step starts run 2, and no early-feedback release at slow
    assert seen.pop("runs") == ["settling"]
    assert seen.pop("start_errors") == [bench.START_ERROR]
    assert sorted(seen.pop("cuts"), key=lambda cut: cut or 0) == [None, pytest.approx(bench.deck.RELEASE + 650e-9)]
    # the stand-in's varactor takes the model's measured load
    assert seen.pop("varactor") == pytest.approx(0.23e-12)
    # run 2's probe sits where the fit gives 32 times 200 MHz, between its 6.42 and 6.38 GHz points
    assert seen.pop("probe_vtune") == pytest.approx(0.65)
    assert seen == codes
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["probe_vtune_v"]) == pytest.approx(0.65)
    # the lock rows come from the whole record and run 2 from the record cut before the step
    assert float(figures["settled_error_ps"]) == pytest.approx(-18.0)
    assert float(figures["presettle_error_ps"]) == pytest.approx(-17.0)
    assert float(figures["presettle_vtune_v"]) == pytest.approx(0.65)
    # model peak 9.9 % late, overshoot 20 % high
    assert float(figures["agreement_pct"]) == pytest.approx(20.0, rel=1e-3)
    assert float(figures["step10_cross_ns"]) == pytest.approx(21.0)
    assert float(figures["step10_peak_ns"]) == pytest.approx(30.5)
    assert float(figures["model_step10_cross_ns"]) == pytest.approx(50.1)
    assert float(figures["step10_gain_ratio"]) == pytest.approx(2.95)
    assert float(figures["step75_cross_ns"]) == pytest.approx(28.0)
    assert float(figures["step75_gain_ratio"]) == pytest.approx(0.9)
    # power and ripple are held at typical alone, where run 2 runs longer
    assert "power_mw" not in figures and "vdda_ripple_mv" not in figures


def test_corner_without_codes_prints_the_rest(tmp_path, monkeypatch, capsys):
    bench, seen = corner_bench(tmp_path, monkeypatch, ({"parameters": {"cvar_f": 0.23e-12}}, None, "Kvco above 260 MHz/V"), (47.6e-9, 2.8e-12, 75e-12))
    assert bench.main() == 0
    assert seen["band"] == 24 and seen["vbcode"] == 47
    captured = capsys.readouterr()
    assert "agreement_pct" not in captured.out
    assert "count_error = 0" in captured.out
    assert "Kvco above 260" in captured.err
    assert "step10_cross_ns = 21" in captured.out and "step10_gain_ratio" not in captured.out
    assert "no step10_gain_ratio: no model at the run's codes (Kvco above 260" in captured.err


def test_corner_step_without_a_peak_leaves_the_row_out(tmp_path, monkeypatch, capsys):
    codes = {"band": 25, "vbcode": 30, "wcode": 6, "range": 0}
    bench, _ = corner_bench(tmp_path, monkeypatch, ({"parameters": {"cvar_f": 0.23e-12}}, codes, None), "the feedback phase has no peak after the step")
    assert bench.main() == 0
    captured = capsys.readouterr()
    assert "agreement_pct" not in captured.out
    assert "no peak" in captured.err


def test_the_small_step_comes_between_the_presettle_cut_and_the_large_step():
    release = bench.deck.RELEASE
    assert bench.PRESETTLE_TIME < bench.SMALL_STEP_TIME < bench.LOCK_TIME
    assert bench.small_step_at(release + bench.LOCK_TIME) == pytest.approx(release + bench.SMALL_STEP_TIME)
    assert bench.small_step_at(None) is None
    assert bench.small_step_at(release + bench.SMALL_STEP_TIME) is None


def test_settling_run_with_both_steps(tmp_path, monkeypatch):
    # a 10 ps step 240 ns after release, 60 ns before the 75 ps step of the written record
    step_at, _ = write_settling_run(tmp_path, 0.2)
    monkeypatch.setattr(bench, "SMALL_STEP_TIME", 195e-9)
    small_at = bench.deck.RELEASE + 195e-9
    data = np.loadtxt(tmp_path / "settling.txt", skiprows=1)
    t = data[:, 0]
    ref = edges.crossings(t, data[:, 1], VDD / 2)
    fb = edges.crossings(t, data[:, 2], VDD / 2)
    shift = np.array([0.0, 0.25, 0.5, 0.75, 0.9, 1.1, 1.2, 1.1, 1.0, 1.0, 1.0])
    # the lock before the 75 ps step held at its final error, since the record's settling tail would bias a 10 ps step
    settled = (ref > 100e-9) & (ref < step_at)
    fb[settled] = ref[settled] - 20e-12
    moved = np.flatnonzero(ref >= small_at)
    ref[moved] += 10e-12
    fb[moved[:shift.size]] += shift * 10e-12
    fb[moved[shift.size:]] += 10e-12
    data[:, 1] = VDD / 2 * (1 + phase_wave(t, ref))
    data[:, 2] = VDD / 2 * (1 + phase_wave(t, fb))
    np.savetxt(tmp_path / "settling.txt", data, header="time refv fbv vtune vctl x vdum vdda", comments="")
    figures = bench.settling_figures(tmp_path, VDD, step_at)
    assert figures["step10"] == pytest.approx((22.5e-9, 30e-9), abs=0.1e-9)
    # the 75 ps step's trend comes from before the 10 ps step, so its figures hold as in the record without it
    peak_time, overshoot, final_shift = figures["step"]
    assert peak_time == pytest.approx(40e-9, abs=PERIOD / 2)
    assert overshoot == pytest.approx(15e-12, rel=0.15)
    assert 0 < figures["step75_cross"] < peak_time
    with pytest.raises(bench.BenchError, match="after its step"):
        bench.settling_figures(tmp_path, VDD, step_at, until=small_at + 10e-9)


def test_typical_adds_the_early_feedback_release(tmp_path, monkeypatch, capsys):
    codes = {"band": 25, "vbcode": 30, "wcode": 6, "range": 0}
    bench, seen = corner_bench(tmp_path, monkeypatch, ({"parameters": {"cvar_f": 0.23e-12}}, codes, None),
                               (47.6e-9, 2.8e-12, 75e-12), corner="typical")
    assert bench.main() == 0
    runs = dict(zip(seen["runs"], seen["start_errors"]))
    assert runs == {"settling": bench.START_ERROR, "lead": bench.LEAD_START_ERROR}
    assert bench.LEAD_START_ERROR <= -0.5e-9
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    # positive when the feedback edge leads
    assert float(figures["lead_start_error_ps"]) == pytest.approx(710.0)
    assert float(figures["lead_final_error_ps"]) == pytest.approx(23.0)
    assert float(figures["lead_freq_error_ppm"]) == pytest.approx(40.0)
    assert float(figures["lead_mean_error_ps"]) == pytest.approx(-21.0)
    assert float(figures["power_mw"]) == pytest.approx(18.8)
    assert float(figures["vdda_ripple_mv"]) == pytest.approx(4.2)
    assert float(figures["supply_window_error_ps"]) == pytest.approx(12.0)


def test_power_and_ripple_out_of_lock_are_left_out(tmp_path, monkeypatch, capsys):
    codes = {"band": 25, "vbcode": 30, "wcode": 6, "range": 0}
    bench, _ = corner_bench(tmp_path, monkeypatch, ({"parameters": {"cvar_f": 0.23e-12}}, codes, None),
                            (47.6e-9, 2.8e-12, 75e-12), corner="typical")
    monkeypatch.setattr(bench, "transistor_supply", lambda *args: (18.8e-3, 4.2e-3, 31e-12))
    assert bench.main() == 0
    captured = capsys.readouterr()
    figures = dict(line.split(" = ") for line in captured.out.splitlines() if " = " in line)
    assert "power_mw" not in figures and "vdda_ripple_mv" not in figures
    assert float(figures["supply_window_error_ps"]) == pytest.approx(31.0)
    assert "outside the 25 ps of lock" in captured.err


def test_failed_early_feedback_release_fails_the_bench_and_keeps_the_rest(tmp_path, monkeypatch, capsys):
    codes = {"band": 25, "vbcode": 30, "wcode": 6, "range": 0}
    bench, _ = corner_bench(tmp_path, monkeypatch, ({"parameters": {"cvar_f": 0.23e-12}}, codes, None),
                            (47.6e-9, 2.8e-12, 75e-12), corner="typical")

    def failing(*args, **kwargs):
        raise bench.BenchError("ngspice failed on lead.sp")

    monkeypatch.setattr(bench, "lead_chain", failing)
    assert bench.main() == 1
    captured = capsys.readouterr()
    assert "lead_final_error_ps" not in captured.out
    assert "agreement_pct" in captured.out and "count_error" in captured.out
    assert "lead.sp" in captured.err


def test_early_feedback_reference_follows_the_feedback_edge():
    fb = 1.3e-9 + PERIOD * np.arange(12)
    lagging = bench.first_reference(fb, 45e-9, 0.7e-9)
    leading = bench.first_reference(fb, 45e-9, -0.7e-9)
    # reference edges fall 0.7 ns before and after a feedback edge, whole periods from it
    assert (fb[0] - lagging) % PERIOD == pytest.approx(0.7e-9, abs=1e-15)
    assert (leading - fb[0]) % PERIOD == pytest.approx(0.7e-9, abs=1e-15)
    assert 1e-9 <= leading < 1e-9 + PERIOD and 1e-9 <= lagging < 1e-9 + PERIOD


def write_supply_run(folder, watts_a, watts_b, ripple_at, error=5e-12):
    t = np.arange(0, ALIGNED + 20.6 * PERIOD, 2e-12)
    ref = clock(ALIGNED - 3 * PERIOD, PERIOD, 26)
    counted = ref[ref > ALIGNED - PERIOD / 2]
    # the current steps from a to b halfway through the second ten cycles, and vdda carries one 3 mV dip at
    # ripple_at
    drawn = np.where(t < counted[15], watts_a, watts_b) / VDD
    vdda = 1.0 - 3e-3 * np.exp(-((t - ripple_at) / 50e-12) ** 2)
    fb = ref + np.where(ref < counted[10], 60e-12, error)
    columns = [t, VDD / 2 * (1 + phase_wave(t, ref)), VDD / 2 * (1 + phase_wave(t, fb)), np.full_like(t, VDD),
               drawn, vdda]
    np.savetxt(folder / "transistor.txt", np.column_stack(columns), header="time refv fbv supply drawn vdda",
               comments="")
    return counted


@pytest.mark.parametrize("watts_a, watts_b", [(18e-3, 20e-3), (20e-3, 18e-3)])
def test_transistor_supply_over_the_second_ten_cycles(tmp_path, watts_a, watts_b):
    counted = write_supply_run(tmp_path, watts_a, watts_b, ALIGNED + 13 * PERIOD)
    watts, swing, worst = bench.transistor_supply(tmp_path, VDD, ALIGNED)
    assert watts == pytest.approx(19e-3, rel=1e-3)
    assert swing == pytest.approx(3e-3, rel=0.01)
    # the 60 ps of the first ten cycles stay out of the window
    assert worst == pytest.approx(5e-12, abs=0.2e-12)
    assert counted.size >= 21


@pytest.mark.parametrize("error", [-8e-12, 8e-12])
def test_transistor_supply_error_is_a_magnitude(tmp_path, error):
    write_supply_run(tmp_path, 19e-3, 19e-3, ALIGNED + 13 * PERIOD, error)
    _, _, worst = bench.transistor_supply(tmp_path, VDD, ALIGNED)
    assert worst == pytest.approx(8e-12, abs=0.2e-12)


def test_transistor_supply_leaves_out_a_dip_in_the_first_ten_cycles(tmp_path):
    write_supply_run(tmp_path, 19e-3, 19e-3, ALIGNED + 4 * PERIOD)
    _, swing, _ = bench.transistor_supply(tmp_path, VDD, ALIGNED)
    assert swing < 1e-6


def test_transistor_supply_without_its_columns_fails(tmp_path):
    write_transistor_run(tmp_path, 0.01)
    with pytest.raises(MeasureError):
        bench.transistor_supply(tmp_path, VDD, ALIGNED)


def test_transistor_supply_with_too_few_cycles_fails(tmp_path):
    write_supply_run(tmp_path, 19e-3, 19e-3, ALIGNED)
    data = np.loadtxt(tmp_path / "transistor.txt", skiprows=1)
    keep = data[:, 0] < ALIGNED + 16 * PERIOD
    np.savetxt(tmp_path / "transistor.txt", data[keep], header="time refv fbv supply drawn vdda", comments="")
    with pytest.raises(bench.BenchError, match="fewer than 21"):
        bench.transistor_supply(tmp_path, VDD, ALIGNED)
