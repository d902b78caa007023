import numpy as np

from measure import MeasureError
from measure.edges import window


def time_average(t, v, t0, t1, name="waveform"):
    """Integral of v over [t0, t1] by the trapezoid rule, divided by the window's length."""
    times, samples = window(t, v, t0, t1, name)
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(times)) / (t1 - t0))


def mean_current(t, i, t0, t1):
    """Charge delivered over [t0, t1] divided by its length."""
    return time_average(t, i, t0, t1, "current")


def least_average(waves, t0, t1):
    """Smallest time average over [t0, t1] among (t, v) pairs."""
    waves = list(waves)
    if not waves:
        raise MeasureError("no waveform to average")
    return min(time_average(t, v, t0, t1) for t, v in waves)


def zero_offset(offsets, currents):
    """Input offset at which the pump's mean output current crosses zero.

    offsets are feedback-minus-reference delays and currents the mean current
    into the filter at each, which must be monotonic in the offset. The
    crossing is interpolated between the two points that bracket it, or
    extrapolated from the two nearest when none do.
    """
    offsets = np.asarray(offsets, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if offsets.shape != currents.shape or offsets.ndim != 1 or offsets.size < 2:
        raise MeasureError("need at least two offsets with one current each")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(currents))):
        raise MeasureError("offsets and currents must be finite")
    order = np.argsort(offsets)
    offsets, currents = offsets[order], currents[order]
    if np.any(np.diff(offsets) <= 0):
        raise MeasureError("offsets must differ")
    slopes = np.diff(currents) / np.diff(offsets)
    if np.any(slopes == 0) or (np.any(slopes > 0) and np.any(slopes < 0)):
        raise MeasureError("pump current is not monotonic in the input offset")
    for k in range(offsets.size - 1):
        if currents[k] == 0:
            return float(offsets[k])
        if currents[k] * currents[k + 1] < 0:
            return float(offsets[k] - currents[k] / slopes[k])
    if currents[-1] == 0:
        return float(offsets[-1])
    nearest = int(np.argmin(np.abs(currents)))
    k = min(nearest, offsets.size - 2)
    return float(offsets[k] - currents[k] / slopes[k])


def worst_abs(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("need finite values to pick the worst")
    return float(values[np.argmax(np.abs(values))])


def swing_at_offset(offsets, waves, target, t0, t1, step=1e-12):
    """Peak-to-peak over [t0, t1] of the waveform interpolated to the input offset target.

    waves holds one (t, v) pair per offset. Every waveform is resampled on one
    grid, and the two offsets that bracket target, or the two nearest when
    none do, are interpolated sample by sample.
    """
    offsets = np.asarray(offsets, dtype=float)
    waves = list(waves)
    if offsets.ndim != 1 or offsets.size < 2 or offsets.size != len(waves):
        raise MeasureError("need at least two offsets with one waveform each")
    if not (np.all(np.isfinite(offsets)) and np.isfinite(target)):
        raise MeasureError("offsets and target must be finite")
    if not step > 0 or (t1 - t0) / step > 1e7:
        raise MeasureError(f"resampling step {step:g} s does not suit the window")
    order = np.argsort(offsets)
    offsets = offsets[order]
    if np.any(np.diff(offsets) <= 0):
        raise MeasureError("offsets must differ")
    waves = [waves[k] for k in order]

    grid = np.linspace(t0, t1, int(round((t1 - t0) / step)) + 1)
    samples = []
    for t, v in waves:
        times, values = window(t, v, t0, t1, "voltage")
        samples.append(np.interp(grid, times, values))

    k = int(np.clip(np.searchsorted(offsets, target) - 1, 0, offsets.size - 2))
    weight = (target - offsets[k]) / (offsets[k + 1] - offsets[k])
    wave = samples[k] + weight * (samples[k + 1] - samples[k])
    return float(wave.max() - wave.min())
