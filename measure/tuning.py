import numpy as np

from measure import MeasureError
from measure.edges import crossings, waveform


def tank_frequency(t, v, start, swing_min):
    """Mean frequency of v after start, or None when v does not oscillate there.

    v oscillates when its peak swing over the last half of the window is at least
    swing_min and it crosses zero upwards at least three times after start.
    """
    t, v = waveform(t, v, "tank voltage")
    if swing_min <= 0:
        raise MeasureError(f"least swing must be positive, got {swing_min:g}")
    if start >= t[-1]:
        raise MeasureError(f"start {start:g} s is not before the end of the waveform at {t[-1]:g} s")

    window = t >= start
    t, v = t[window], v[window]
    late = t >= (t[0] + t[-1]) / 2
    if late.sum() < 2 or np.ptp(v[late]) / 2 < swing_min:
        return None

    edges = crossings(t, v, 0.0)
    if edges.size < 3:
        return None
    return float((edges.size - 1) / (edges[-1] - edges[0]))


def local_gain(tunes, frequencies):
    """Slope of frequency against tuning voltage over each step of a tuning curve."""
    tunes = np.asarray(tunes, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if tunes.ndim != 1 or tunes.shape != frequencies.shape:
        raise MeasureError(f"{tunes.shape} tuning voltages against {frequencies.shape} frequencies")
    if tunes.size < 2:
        raise MeasureError(f"a tuning curve needs at least 2 points, got {tunes.size}")
    if not (np.all(np.isfinite(tunes)) and np.all(np.isfinite(frequencies))):
        raise MeasureError("tuning curve contains values that are not finite")
    if np.any(np.diff(tunes) <= 0):
        raise MeasureError("tuning voltages are not strictly increasing")
    return np.diff(frequencies) / np.diff(tunes)


def gain_range(curves):
    """Least and greatest local gain over several tuning curves.

    curves maps a band code to (tunes, frequencies). Returns
    (least, band of least, greatest, band of greatest).
    """
    if not curves:
        raise MeasureError("no tuning curves given")
    least = greatest = None
    for code, (tunes, frequencies) in curves.items():
        gains = local_gain(tunes, frequencies)
        low, high = float(gains.min()), float(gains.max())
        if least is None or low < least[0]:
            least = (low, code)
        if greatest is None or high > greatest[0]:
            greatest = (high, code)
    return least[0], least[1], greatest[0], greatest[1]


def gain_ratio(least, greatest):
    """Greatest over least gain; the least must be positive for the ratio to mean anything."""
    if not (np.isfinite(least) and np.isfinite(greatest)):
        raise MeasureError("gain limits are not finite")
    if least <= 0:
        raise MeasureError(f"least gain {least:g} is not positive, so the tuning is not monotonic")
    if greatest < least:
        raise MeasureError(f"greatest gain {greatest:g} is below least gain {least:g}")
    return float(greatest / least)
