import math

import numpy as np

from measure import MeasureError
from measure.edges import waveform


def nearest_code(levels, target):
    """Code whose level lies nearest target; a tie goes to the higher code."""
    if not levels:
        raise MeasureError("no trim levels to choose from")
    for code, level in levels.items():
        if not math.isfinite(level):
            raise MeasureError(f"trim code {code} gave {level}, not a finite level")
    return max(levels, key=lambda code: (-abs(levels[code] - target), code))


def sine_amplitude(t, v, frequency, start, periods):
    """Amplitude of the component of v at frequency over whole periods from start.

    A sine and cosine at frequency, an offset and a straight drift are fitted
    by least squares, each sample weighted by the time it stands for, so that
    a variable time step does not bias the fit. The drift takes up a slow
    settling tail that would otherwise leak into the sine.
    """
    t, v = waveform(t, v, "supply")
    if frequency <= 0 or periods < 1 or int(periods) != periods:
        raise MeasureError(f"need a positive frequency and a whole number of periods, got {frequency:g} Hz, {periods}")
    stop = start + periods / frequency
    if start < t[0] or stop > t[-1] * (1 + 1e-9):
        raise MeasureError(f"fit window [{start:g}, {stop:g}] s is not inside the waveform [{t[0]:g}, {t[-1]:g}] s")
    inside = (t >= start) & (t <= stop)
    times, samples = t[inside], v[inside]

    # each period must hold enough samples for the fit to mean anything
    if times.size < 40 * periods:
        raise MeasureError(f"{times.size} samples over {periods} periods, too few for a sine fit")
    gaps = np.diff(times)
    if gaps.max() > 0.05 / frequency:
        raise MeasureError(f"a gap of {gaps.max():g} s in the waveform, over 5 % of a period")

    weights = np.empty_like(times)
    weights[1:-1] = (times[2:] - times[:-2]) / 2
    weights[0], weights[-1] = gaps[0] / 2, gaps[-1] / 2
    phase = 2 * np.pi * frequency * (times - start)
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(times), (times - start) * frequency])
    root = np.sqrt(weights)
    solution, *_ = np.linalg.lstsq(basis * root[:, None], samples * root, rcond=None)
    return float(math.hypot(solution[0], solution[1]))


def rejection_db(supply_amplitude, rail_amplitude):
    """Supply rejection in dB from the ripple amplitudes on the supply and on the regulated rail."""
    if not supply_amplitude > 0:
        raise MeasureError(f"supply ripple of {supply_amplitude:g} V, nothing to reject")
    if not rail_amplitude > 0:
        raise MeasureError(f"rail ripple of {rail_amplitude:g} V cannot be put in dB")
    return 20 * math.log10(supply_amplitude / rail_amplitude)
