from measure import MeasureError
from measure.edges import window


def peak_to_peak(t, v, t0, t1):
    """Peak-to-peak swing of v over [t0, t1], with the window ends interpolated."""
    _, samples = window(t, v, t0, t1, "voltage")
    return float(samples.max() - samples.min())


def worst_peak_to_peak(waves, t0, t1):
    """Largest peak-to-peak swing over [t0, t1] among (t, v) pairs."""
    waves = list(waves)
    if not waves:
        raise MeasureError("no waveform to take a swing from")
    return max(peak_to_peak(t, v, t0, t1) for t, v in waves)
