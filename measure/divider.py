import numpy as np

from measure import MeasureError, edges, loop


def tank_drive(t, positive, negative):
    """Amplitude of one side and common mode of a differential tank, over whole cycles.

    The amplitude is half the peak-to-peak swing of each side, averaged over
    the two sides. Only the span between the first and last rising zero
    crossings of the difference is used, so a part cycle does not bias it.
    """
    t, positive = edges.waveform(t, positive, "positive side")
    t, negative = edges.waveform(t, negative, "negative side")
    rising = edges.crossings(t, positive - negative, 0.0)
    if rising.size < 3:
        raise MeasureError(f"{rising.size} rising zero crossings of the tank difference, need at least 3")
    span = (t >= rising[0]) & (t <= rising[-1])
    p, n = positive[span], negative[span]

    # the two sides must swing against each other
    if np.corrcoef(p, n)[0, 1] > -0.5:
        raise MeasureError("the tank sides do not swing in antiphase")

    amplitude = ((p.max() - p.min()) + (n.max() - n.min())) / 4
    common = float(np.mean((p + n) / 2))
    return float(amplitude), common


def recovery_periods(fb_edges, input_frequency, modulus, release, slack=0.25, confirm=3):
    """Output periods from release to the first fb edge after which every period counts modulus.

    Time is given in periods of modulus input cycles. At least confirm whole
    periods must follow that edge, all counting right. Returns None when the
    count never comes right within the edges given.
    """
    if confirm < 1:
        raise MeasureError(f"confirm must be at least 1, got {confirm}")
    fb_edges = loop.edge_times(fb_edges, "fb")
    fb_edges = fb_edges[fb_edges > release]
    if fb_edges.size < confirm + 1:
        raise MeasureError(f"{fb_edges.size} fb edges after release, need at least {confirm + 1}")
    cycles = loop.cycles_per_period(fb_edges, input_frequency)
    right = np.abs(cycles - modulus) < slack

    # first edge that begins an unbroken run of right counts to the end
    start = None
    for index in range(right.size - confirm, -1, -1):
        if not right[index]:
            break
        start = index
    if start is None:
        return None
    return float((fb_edges[start] - release) * input_frequency / modulus)
