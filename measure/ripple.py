from measure.edges import window


def peak_to_peak(t, v, t0, t1):
    """Peak-to-peak swing of v over [t0, t1], with the window ends interpolated."""
    _, samples = window(t, v, t0, t1, "voltage")
    return float(samples.max() - samples.min())
