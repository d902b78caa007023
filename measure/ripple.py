import numpy as np

from measure import MeasureError
from measure.edges import waveform


def peak_to_peak(t, v, t0, t1):
    """Peak-to-peak swing of v over [t0, t1], with the window ends interpolated."""
    t, v = waveform(t, v, "voltage")
    if not t0 < t1:
        raise MeasureError(f"ripple window [{t0:g}, {t1:g}] s is empty")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"ripple window [{t0:g}, {t1:g}] s is not inside the waveform [{t[0]:g}, {t[-1]:g}] s")
    inside = (t > t0) & (t < t1)
    samples = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))
    return float(samples.max() - samples.min())
