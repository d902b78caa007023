import math

import numpy as np

from measure import MeasureError
from measure.edges import window
from measure.pump import time_average

# sidebands stay within 1 % of beta / 2 below this modulation index
NARROWBAND_INDEX = 0.2


def whole_periods(t0, t1, period, least=1):
    """Number of periods in [t0, t1], which must be a whole number and at least least."""
    if not (math.isfinite(t0) and math.isfinite(t1) and math.isfinite(period)) or period <= 0:
        raise MeasureError(f"window [{t0:g}, {t1:g}] s and period {period:g} s must be finite, the period positive")
    count = (t1 - t0) / period
    whole = round(count)
    if abs(count - whole) > 1e-6:
        raise MeasureError(f"window [{t0:g}, {t1:g}] s holds {count:.6f} periods of {period:g} s, not a whole number")
    if whole < least:
        raise MeasureError(f"window [{t0:g}, {t1:g}] s holds {whole} periods of {period:g} s, need at least {least}")
    return whole


def component(t, v, frequency, t0, t1, period=None):
    """Amplitude of v's sinusoidal component at frequency over [t0, t1].

    period is the waveform's repetition period, a whole multiple of 1/frequency
    and 1/frequency by default. The window must hold at least two of them. A
    straight line through the means of each period is taken off first, so that
    a steady drift adds nothing at frequency.
    """
    if not (math.isfinite(frequency) and frequency > 0):
        raise MeasureError(f"frequency {frequency:g} Hz must be positive")
    period = 1.0 / frequency if period is None else period
    whole_periods(0.0, period, 1.0 / frequency)
    count = whole_periods(t0, t1, period, least=2)
    times, samples = window(t, v, t0, t1, "ripple")

    # ramp through the period means
    edges = t0 + period * np.arange(count + 1)
    edges[-1] = t1
    means = [time_average(times, samples, a, b, "ripple") for a, b in zip(edges[:-1], edges[1:])]
    slope, offset = np.polyfit(0.5 * (edges[:-1] + edges[1:]) - t0, means, 1)
    residual = samples - (offset + slope * (times - t0))

    # fourier integral by the trapezoid rule, on the simulator's own time points
    product = residual * np.exp(-2j * np.pi * frequency * (times - t0))
    integral = np.sum(0.5 * (product[1:] + product[:-1]) * np.diff(times))
    return float(2.0 * abs(integral) / (t1 - t0))


def sideband_dbc(gain, amplitude, frequency, divide=2):
    """Level of each FM sideband against the carrier, in dBc, after a frequency divider.

    gain is the oscillator's gain in Hz/V (its sign is dropped), amplitude the
    tuning voltage's component at frequency in volts. A divider by divide cuts
    the modulation index, and with it each sideband, by that ratio.
    """
    values = (gain, amplitude, frequency, divide)
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("gain, amplitude, frequency and divide ratio must be finite")
    if gain == 0 or amplitude <= 0 or frequency <= 0 or divide < 1:
        raise MeasureError(f"gain {gain:g} Hz/V, amplitude {amplitude:g} V, frequency {frequency:g} Hz and "
                           f"divide ratio {divide:g} give no sideband")
    index = abs(gain) * amplitude / frequency
    if index > NARROWBAND_INDEX:
        raise MeasureError(f"modulation index {index:.3g} is too large for the narrowband sideband of beta / 2")
    return 20.0 * math.log10(index / 2.0) - 20.0 * math.log10(divide)


def search_band(frequency_at, target, codes=64):
    """Band code whose frequency lies nearest target, as the logic's binary search finds it.

    frequency_at(code) gives the frequency in Hz, or None where the band does not
    oscillate, and falls as the code rises. The search keeps each trial bit
    while the band runs above target, then takes the nearer of the last band
    above and the one after it. Returns the code and every frequency probed.
    """
    bits = int(codes).bit_length() - 1
    if codes < 2 or codes != 1 << bits:
        raise MeasureError(f"{codes} codes is not a power of two")
    probed = {}

    def probe(code):
        if code not in probed:
            frequency = frequency_at(code)
            if frequency is None or not math.isfinite(frequency) or frequency <= 0:
                raise MeasureError(f"band {code} gives no frequency")
            probed[code] = float(frequency)
        return probed[code]

    band = 0
    for bit in reversed(range(bits)):
        trial = band | 1 << bit
        if probe(trial) > target:
            band = trial
    if probe(band) <= target:
        raise MeasureError(f"no band runs above {target:g} Hz; band 0 gives {probed[0]:g} Hz")
    if band == codes - 1:
        raise MeasureError(f"every band runs above {target:g} Hz; band {band} gives {probed[band]:g} Hz")
    if target - probe(band + 1) < probed[band] - target:
        band += 1
    return band, probed
