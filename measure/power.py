import numpy as np

from measure import MeasureError
from measure.edges import waveform


def average_power(t, v, i, t0, t1):
    """Time-weighted mean of v*i over [t0, t1] by the trapezoid rule.

    i is the current leaving the supply's positive terminal into the circuit,
    so drawn power is positive. In ngspice that is -i(vsource).
    """
    t, v = waveform(t, v, "voltage")
    t, i = waveform(t, i, "current")
    if not t0 < t1:
        raise MeasureError(f"power window [{t0:g}, {t1:g}] s is empty")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError(
            f"power window [{t0:g}, {t1:g}] s is not inside the waveform [{t[0]:g}, {t[-1]:g}] s"
        )

    # window ends fall between samples, so power is interpolated there
    power = v * i
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    samples = np.concatenate(([np.interp(t0, t, power)], power[inside], [np.interp(t1, t, power)]))

    energy = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(times))
    return float(energy / (t1 - t0))
