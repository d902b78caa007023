import importlib.util
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches/loop.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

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


def lock_file(folder, errors, final_ma=14.0, stop=STOP):
    """Reference edges every 5 ns with a 75 ps step, feedback edges at the given errors after release."""
    ref = reference_edges()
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
    start, final, ppm, power, _, vdda_ripple, mean_error = bench.evaluate(tmp_path, VDD, 450e-9, 760e-9)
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


def test_early_feedback_gives_the_same_size_and_opposite_sign(tmp_path):
    errors = -decaying_errors(COUNT, 7e-12, 0.25e-12)
    lock_file(tmp_path, errors)
    start, final, ppm, _, _, _, mean_error = bench.evaluate(tmp_path, VDD, 450e-9, 760e-9)
    assert start == pytest.approx(1.2e-9, rel=1e-6)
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
        _, final, _, _, _, _, _ = bench.evaluate(tmp_path, VDD, 450e-9, 760e-9)
        assert final == pytest.approx(30e-12, rel=1e-6)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(MeasureError):
        bench.evaluate(tmp_path, VDD, 450e-9, 760e-9)


def test_waveform_without_feedback_fails(tmp_path):
    (tmp_path / "lock.txt").write_text(" time refv vtune supply drawn\n0 0 0.6 1.2 0.01\n1e-9 1.2 0.6 1.2 0.01\n")
    with pytest.raises(MeasureError, match="fbv"):
        bench.evaluate(tmp_path, VDD, 450e-9, 760e-9)
