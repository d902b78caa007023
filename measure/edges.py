import numpy as np

from measure import MeasureError


def waveform(t, v, name="v"):
    """Return t and v as float arrays after checking that they form a waveform."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError(f"time has shape {t.shape} but {name} has shape {v.shape}")
    if t.size < 2:
        raise MeasureError(f"{name} has {t.size} samples, need at least 2")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError(f"{name} or its time contains values that are not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError(f"time of {name} is not strictly increasing")
    return t, v


def window(t, v, t0, t1, name):
    """Samples of v inside [t0, t1], with values interpolated at both ends."""
    t, v = waveform(t, v, name)
    if not t0 < t1:
        raise MeasureError(f"{name} window [{t0:g}, {t1:g}] s is empty")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"{name} window [{t0:g}, {t1:g}] s is not inside the waveform [{t[0]:g}, {t[-1]:g}] s")
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    samples = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))
    return times, samples


def crossings(t, v, level, rising=True):
    """Times at which v crosses level in one direction, by linear interpolation."""
    t, v = waveform(t, v)

    # a sample sitting on the level counts as already crossed, so it gives one edge and not two
    if rising:
        side = v < level
    else:
        side = v > level
    index = np.flatnonzero(side[:-1] & ~side[1:])

    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def period_frequency(t, v, level, skip=0):
    """Mean frequency from the rising crossings left after the first skip."""
    if skip < 0:
        raise MeasureError(f"skip must not be negative, got {skip}")
    edges = crossings(t, v, level)[skip:]
    if edges.size < 3:
        raise MeasureError(
            f"{edges.size} rising crossings of {level:g} after skipping {skip}, need at least 3"
        )
    return float((edges.size - 1) / (edges[-1] - edges[0]))
