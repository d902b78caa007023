import numpy as np

from measure import MeasureError
from measure.edges import crossings, window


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


def cycle_drift(t, v, edges):
    """Least-squares slope of v's cycle means against cycle number, in volts per cycle.

    edges are the cycle boundaries, at least three, so that the periodic ripple
    of each cycle averages out and only the net charge's ramp is left.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 3 or np.any(np.diff(edges) <= 0):
        raise MeasureError("need at least three increasing cycle edges")
    means = np.array([time_average(t, v, a, b, "drift waveform") for a, b in zip(edges[:-1], edges[1:])])
    cycles = np.arange(means.size, dtype=float)
    return float(np.polyfit(cycles, means, 1)[0])


def edge_offset(t, ref, fb, level, t0, t1):
    """Mean of fb's rising crossings in [t0, t1] less the nearest rising crossing of ref."""
    ref_edges = crossings(t, ref, level, rising=True)
    fb_edges = crossings(t, fb, level, rising=True)
    fb_edges = fb_edges[(fb_edges >= t0) & (fb_edges <= t1)]
    if fb_edges.size == 0 or ref_edges.size == 0:
        raise MeasureError(f"no fb or ref edge in [{t0:g}, {t1:g}] s")
    nearest = ref_edges[np.argmin(np.abs(fb_edges[:, None] - ref_edges[None, :]), axis=1)]
    return float(np.mean(fb_edges - nearest))


def first_pulse_sign(t, up, dn, level, after):
    """+1 when the first up pulse after the time given is wider than the first dn pulse, -1 when narrower."""
    widths = []
    for name, v in (("up", up), ("dn", dn)):
        rises = crossings(t, v, level, rising=True)
        falls = crossings(t, v, level, rising=False)
        rises = rises[rises > after]
        if rises.size == 0:
            raise MeasureError(f"no {name} pulse after {after:g} s")
        ends = falls[falls > rises[0]]
        if ends.size == 0:
            raise MeasureError(f"the first {name} pulse after {after:g} s does not end")
        widths.append(ends[0] - rises[0])
    if widths[0] == widths[1]:
        raise MeasureError("the first up and dn pulses are equal, so the sign is undefined")
    return 1 if widths[0] > widths[1] else -1


def gain_error_pct(offsets, charges):
    """Largest departure of a segment's slope from the least-squares slope, in percent of it.

    offsets are the input offsets and charges the net charge (or any quantity
    proportional to it) at each; a dead zone or a knee shows as a segment far
    flatter or steeper than the line.
    """
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.shape != charges.shape or offsets.ndim != 1 or offsets.size < 3:
        raise MeasureError("need at least three offsets with one charge each")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise MeasureError("offsets and charges must be finite")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if np.any(np.diff(offsets) <= 0):
        raise MeasureError("offsets must differ")
    slope = np.polyfit(offsets, charges, 1)[0]
    if abs(slope) * np.ptp(offsets) <= 1e-9 * np.max(np.abs(charges)):
        raise MeasureError("the charge does not change with the offset")
    segments = np.diff(charges) / np.diff(offsets)
    return float(np.max(np.abs(segments / slope - 1.0)) * 100.0)


def at_level(levels, values, target, reach=0.5):
    """values read at two vtune levels, interpolated linearly to the level target.

    The target may lie outside the pair by at most reach times their spacing, where the line is extrapolated.
    """
    levels = np.asarray(levels, dtype=float)
    values = np.asarray(values, dtype=float)
    if levels.shape != (2,) or values.shape != (2,):
        raise MeasureError("need two levels with one value each")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(values)) and np.isfinite(target)):
        raise MeasureError("levels, values and target must be finite")
    spacing = abs(levels[1] - levels[0])
    if spacing == 0:
        raise MeasureError("the two levels are equal")
    outside = max(levels.min() - target, target - levels.max(), 0.0)
    if outside > reach * spacing:
        raise MeasureError(f"level {target:g} lies {outside:g} outside the pair {levels[0]:g}, {levels[1]:g}")
    return float(values[0] + (target - levels[0]) * (values[1] - values[0]) / (levels[1] - levels[0]))
