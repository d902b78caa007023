import math
from pathlib import Path

import numpy as np

BAND_HZ = (10e3, 100e6)
# 200 MHz crystal oscillator of the plan, single-sideband
REFERENCE_DBC = ((10e3, -140.0), (1e6, -155.0))
HARMONICS = 5


class NoiseError(Exception):
    pass


def finite_array(values, name, minimum=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < minimum:
        raise NoiseError(f"{name}: expected at least {minimum} values, got shape {array.shape}")
    if not np.isfinite(array).all():
        raise NoiseError(f"{name}: values that are not finite")
    return array


# zero crossings and kicks

def rising_crossings(times, values):
    """Times at which values rise through zero, interpolated linearly between samples."""
    t = finite_array(times, "times", 3)
    v = finite_array(values, "values", 3)
    if t.size != v.size:
        raise NoiseError(f"{t.size} times against {v.size} values")
    below = v < 0
    index = np.flatnonzero(below[:-1] & ~below[1:])
    return t[index] - v[index] * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def kick_phases(kick_times, crossings):
    """Phase of each kick after the last rising crossing before it, in radians over the local period."""
    crossings = finite_array(crossings, "crossings", 2)
    phases = []
    for time in finite_array(kick_times, "kick times"):
        k = int(np.searchsorted(crossings, time)) - 1
        if k < 0 or k + 1 >= crossings.size:
            raise NoiseError(f"kick at {time:.4e} s lies outside the crossings of the reference run")
        period = crossings[k + 1] - crossings[k]
        phases.append(2 * math.pi * (time - crossings[k]) / period)
    return np.array(phases)


def crossing_delays(kicked, reference):
    """Delay of each kicked crossing against the nearest reference crossing, with the reference times."""
    kicked = finite_array(kicked, "kicked crossings", 2)
    reference = finite_array(reference, "reference crossings", 2)
    period = float(np.median(np.diff(reference)))
    index = np.clip(np.searchsorted(reference, kicked), 1, reference.size - 1)
    nearest = np.where(np.abs(kicked - reference[index - 1]) < np.abs(kicked - reference[index]),
                       index - 1, index)
    delay = kicked - reference[nearest]
    if np.any(np.abs(delay) > period / 4):
        raise NoiseError("a kicked crossing is more than a quarter period from the reference")
    return reference[nearest], delay


def kick_shifts(kick_times, window, kicked, reference):
    """Phase shift of each kick, from the mean delay over the window before it and before the next kick.

    The window before the kick after the last one ends at the last kick plus the kick spacing.
    Returns the shifts in radians and the largest spread of the delay within one window in seconds.
    """
    kicks = finite_array(kick_times, "kick times", 2)
    times, delay = crossing_delays(kicked, reference)
    ends = np.append(kicks, kicks[-1] + (kicks[-1] - kicks[-2]))
    means, spread = [], 0.0
    for end in ends:
        inside = (times >= end - window) & (times < end)
        if np.count_nonzero(inside) < 3:
            raise NoiseError(f"fewer than 3 crossings in the window before {end:.4e} s")
        means.append(float(np.mean(delay[inside])))
        spread = max(spread, float(np.ptp(delay[inside])))
    period = float(np.median(np.diff(reference)))
    # a later crossing is a lagging phase
    shifts = -2 * math.pi * np.diff(means) / period
    return shifts, spread


# impulse sensitivity

def fourier_fit(phases, samples, harmonics=HARMONICS):
    """Least-squares Fourier series of samples over phase: the mean and the cosine and sine terms."""
    x = finite_array(phases, "phases")
    y = finite_array(samples, "samples")
    if x.size != y.size:
        raise NoiseError(f"{x.size} phases against {y.size} samples")
    harmonics = min(harmonics, (x.size - 1) // 4)
    if harmonics < 1:
        raise NoiseError(f"{x.size} samples are too few for a Fourier fit")
    columns = [np.ones_like(x)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(n * x), np.sin(n * x)]
    basis = np.column_stack(columns)
    if np.linalg.matrix_rank(basis) < basis.shape[1]:
        raise NoiseError("the sample phases do not cover the cycle")
    coefficients = np.linalg.lstsq(basis, y, rcond=None)[0]
    return coefficients


def fourier_value(coefficients, phases):
    x = np.asarray(phases, dtype=float)
    value = np.full_like(x, coefficients[0])
    for n in range(1, (len(coefficients) - 1) // 2 + 1):
        value = value + coefficients[2 * n - 1] * np.cos(n * x) + coefficients[2 * n] * np.sin(n * x)
    return value


def isf_terms(coefficients):
    """The rms and the mean of the fitted ISF."""
    c = np.asarray(coefficients, dtype=float)
    return math.sqrt(c[0] ** 2 + np.sum(c[1:] ** 2) / 2), float(c[0])


# oscillator phase noise

def oscillator_noise(isf, baseband, carrier, phases, frequency, sides=2, baseband_sides=4):
    """Phase density of the oscillator in rad^2/Hz at each offset frequency.

    isf is the impulse sensitivity of one tank node in rad/C at phases that cover one cycle evenly, baseband
    the density of the noise current into that node (A^2/Hz) at each phase (rows) and offset (columns), and
    carrier its density at the carrier. Noise at the offset itself comes up through the ISF's mean, the dc
    term of Hajimiri's model, and noise around the carrier and its harmonics through the rest of its power.
    sides counts the identical nodes of a differential tank for noise that is independent between them,
    and baseband_sides (4 for fully correlated) for the low-frequency noise of the shared bias and supply.
    """
    h = finite_array(isf, "isf")
    x = finite_array(phases, "phases")
    w = finite_array(carrier, "carrier density")
    f = finite_array(frequency, "frequency")
    low = np.asarray(baseband, dtype=float)
    if not (h.size == w.size == x.size) or low.shape != (h.size, f.size):
        raise NoiseError("isf, densities, phases and frequencies differ in size")
    if not np.isfinite(low).all() or np.any(low < 0) or np.any(w < 0):
        raise NoiseError("a noise density is negative or not finite")
    steps = np.diff(np.sort(np.mod(x, 2 * math.pi)))
    if np.any(np.abs(steps - 2 * math.pi / x.size) > 1e-6 * 2 * math.pi):
        raise NoiseError("the noise phases are not evenly spaced over the cycle")
    folded = float(np.mean(h**2 * w)) - float(np.mean(h * np.sqrt(w))) ** 2
    direct = np.mean(h[:, None] * np.sqrt(low), axis=0) ** 2
    return (baseband_sides * direct + sides * folded) / (2 * math.pi * f) ** 2


# loop shaping

def reference_dbc(frequency):
    """SSB phase noise of the reference in dBc/Hz: flat below and above the plan's points, log-linear between."""
    (f_low, l_low), (f_high, l_high) = REFERENCE_DBC
    f = np.asarray(frequency, dtype=float)
    fraction = np.clip(np.log10(f / f_low) / math.log10(f_high / f_low), 0, 1)
    return l_low + fraction * (l_high - l_low)


def dbc_to_rad2(level):
    """Phase spectral density S (rad^2/Hz, one-sided) of an SSB level L in dBc/Hz."""
    return 2 * 10 ** (np.asarray(level, dtype=float) / 10)


def rad2_to_dbc(density):
    return 10 * np.log10(np.asarray(density, dtype=float) / 2)


def shaped(frequency, open_loop):
    """Low-pass (reference, pump) and high-pass (oscillator, vtune) transfers of the loop, squared."""
    gain = np.asarray(open_loop)
    return np.abs(gain / (1 + gain)) ** 2, np.abs(1 / (1 + gain)) ** 2


# integration

def integrate(frequency, density, band=BAND_HZ):
    """Integral of a one-sided density over the band, piecewise power law between the points."""
    f = finite_array(frequency, "frequency", 2)
    s = finite_array(density, "density", 2)
    if f.size != s.size or np.any(np.diff(f) <= 0) or np.any(s < 0):
        raise NoiseError("frequencies must rise and densities must not be negative")
    low, high = band
    if f[0] > low * (1 + 1e-9) or f[-1] < high * (1 - 1e-9):
        raise NoiseError(f"the spectrum spans {f[0]:g} to {f[-1]:g} Hz, not {low:g} to {high:g} Hz")
    keep = (f >= low * (1 - 1e-9)) & (f <= high * (1 + 1e-9))
    f, s = f[keep], s[keep]
    total = 0.0
    for f1, f2, s1, s2 in zip(f[:-1], f[1:], s[:-1], s[1:]):
        if s1 <= 0 or s2 <= 0:
            total += (s1 + s2) / 2 * (f2 - f1)
            continue
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def jitter_seconds(frequency, density, carrier_hz, band=BAND_HZ):
    """rms jitter of a carrier from its one-sided phase density in rad^2/Hz."""
    return math.sqrt(integrate(frequency, density, band)) / (2 * math.pi * carrier_hz)


# spectra on file

def write_spectra(path, frequency, spectra, comments=()):
    """Columns of frequency and each source's phase density (rad^2/Hz) on the output."""
    names = list(spectra)
    lines = [f"# {line}" for line in comments] + [" ".join(["frequency_hz"] + names)]
    for k, f in enumerate(frequency):
        lines.append(" ".join([f"{f:.6e}"] + [f"{spectra[name][k]:.6e}" for name in names]))
    Path(path).write_text("\n".join(lines) + "\n")


def read_spectra(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NoiseError(f"{path}: cannot read ({error.strerror})") from None
    comments = [line[1:].strip() for line in text.splitlines() if line.startswith("#")]
    rows = [line.split() for line in text.splitlines() if line.strip() and not line.startswith("#")]
    if len(rows) < 3 or rows[0][0] != "frequency_hz":
        raise NoiseError(f"{path}: no header line and data rows")
    names = rows[0][1:]
    try:
        data = np.array(rows[1:], dtype=float)
    except ValueError:
        raise NoiseError(f"{path}: a row that is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(names) + 1 or not np.isfinite(data).all():
        raise NoiseError(f"{path}: rows do not match the header")
    return data[:, 0], {name: data[:, k + 1] for k, name in enumerate(names)}, comments
