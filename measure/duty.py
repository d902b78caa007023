import numpy as np

from measure import MeasureError
from measure.edges import crossings, waveform


def furthest_from_half(values):
    """The duty cycle in percent that lies furthest from 50 %; a tie keeps the first."""
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no duty cycle to choose from")
    return max(values, key=lambda value: abs(value - 50))


def duty_cycles(t, v, start, periods):
    """Duty cycle in percent of v about zero, over whole periods anchored on each edge in turn.

    The first figure takes the periods between rising crossings after start,
    the second those between falling crossings. Each edge must fall between
    two of the other kind, so a missed or doubled edge fails.
    """
    t, v = waveform(t, v, "output")
    if periods < 1 or int(periods) != periods:
        raise MeasureError(f"need a whole number of periods, got {periods}")
    rises = crossings(t, v, 0.0, rising=True)
    falls = crossings(t, v, 0.0, rising=False)
    rises, falls = rises[rises >= start], falls[falls >= start]
    if rises.size < periods + 2 or falls.size < periods + 2:
        raise MeasureError(f"{rises.size} rising and {falls.size} falling crossings after {start:g} s, "
                           f"need {periods + 2} of each")

    # edges alternate, starting from the first rising one
    falls = falls[falls > rises[0]]
    rises, falls = rises[: periods + 1], falls[: periods + 1]
    if not (np.all(rises[:-1] < falls[:-1]) and np.all(falls[:-1] < rises[1:]) and rises[-1] < falls[-1]):
        raise MeasureError("rising and falling crossings do not alternate")

    from_rise = 100 * np.sum(falls[:-1] - rises[:-1]) / (rises[-1] - rises[0])
    from_fall = 100 * np.sum(falls[1:] - rises[1:]) / (falls[-1] - falls[0])
    return float(from_rise), float(from_fall)


def period(t, v, start, level=0.0):
    """Mean period of v from its rising crossings of level after start."""
    edges = crossings(*waveform(t, v, "signal"), level)
    edges = edges[edges >= start]
    if edges.size < 3:
        raise MeasureError(f"{edges.size} rising crossings after {start:g} s, need at least 3")
    return float((edges[-1] - edges[0]) / (edges.size - 1))


def swing(t, v, start):
    """Peak-to-peak of v after start."""
    t, v = waveform(t, v, "signal")
    late = v[t >= start]
    if late.size < 2:
        raise MeasureError(f"no samples after {start:g} s")
    return float(np.ptp(late))
