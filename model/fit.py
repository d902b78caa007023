import math

import numpy as np

VTUNE_POINTS = tuple(round(0.50 + 0.05 * k, 2) for k in range(7))


class FitError(Exception):
    pass


def fit_oscillator(measured, inductance):
    """Least-squares fit of 1/((2 pi f)^2 L) = c_fixed + band c_unit + c_var(vtune).

    measured maps (band, vtune) to frequency in Hz, vtune on the seven points. c_var is counted from its
    value at the top point, because only the sum of c_fixed and c_var is seen in frequency.
    Returns c_fixed, c_unit, the seven c_var and the worst relative frequency error of the fit.
    """
    if inductance <= 0:
        raise FitError(f"inductance must be positive, got {inductance}")
    bands = sorted({band for band, _ in measured})
    if len(bands) < 2:
        raise FitError(f"the fit needs at least two bands, got {len(bands)}")
    rows, targets = [], []
    for (band, tune), frequency in sorted(measured.items()):
        if not (math.isfinite(frequency) and frequency > 0):
            raise FitError(f"band {band} at {tune} V: frequency {frequency} is not a positive number")
        index = point_index(tune)
        row = np.zeros(2 + len(VTUNE_POINTS) - 1)
        row[0], row[1] = 1.0, band
        if index < len(VTUNE_POINTS) - 1:
            row[2 + index] = 1.0
        rows.append(row)
        targets.append(1 / ((2 * math.pi * frequency) ** 2 * inductance))
    for index, tune in enumerate(VTUNE_POINTS):
        if not any(point_index(t) == index for _, t in measured):
            raise FitError(f"no measurement at vtune {tune} V")
    matrix, targets = np.array(rows), np.array(targets)
    solution, _, rank, _ = np.linalg.lstsq(matrix, targets, rcond=None)
    if rank < matrix.shape[1]:
        raise FitError("the measurements do not determine every capacitance of the fit")
    c_fixed, c_unit = solution[0], solution[1]
    c_var = list(solution[2:]) + [0.0]
    model = {"l": inductance, "c_fixed": c_fixed, "c_unit": c_unit, "c_var": c_var}
    worst = max(abs(frequency_at(model, band, tune) / frequency - 1) for (band, tune), frequency in measured.items())
    return model, worst


def point_index(tune):
    for index, point in enumerate(VTUNE_POINTS):
        if abs(tune - point) < 1e-6:
            return index
    raise FitError(f"vtune {tune} V is not one of the fit points {VTUNE_POINTS}")


def c_var_at(model, tune):
    """Piecewise-linear c_var, held outside the points, as the real-number model does."""
    return float(np.interp(tune, VTUNE_POINTS, model["c_var"]))


def frequency_at(model, band, tune):
    total = model["c_fixed"] + band * model["c_unit"] + c_var_at(model, tune)
    if total <= 0:
        raise FitError(f"band {band} at {tune} V: fitted capacitance is not positive")
    return 1 / (2 * math.pi * math.sqrt(model["l"] * total))


def smooth_c_var(model, tune):
    """c_var and its slope from the parabola through the three nearest points."""
    points = np.array(VTUNE_POINTS)
    nearest = int(np.clip(np.argmin(np.abs(points - tune)), 1, len(points) - 2))
    x = points[nearest - 1:nearest + 2]
    y = np.array(model["c_var"][nearest - 1:nearest + 2])
    coefficients = np.polyfit(x, y, 2)
    return float(np.polyval(coefficients, tune)), float(np.polyval(np.polyder(coefficients), tune))


def local_kvco(model, band, tune):
    """df/dvtune in Hz/V of the fitted curve at tune."""
    value, slope = smooth_c_var(model, tune)
    total = model["c_fixed"] + band * model["c_unit"] + value
    frequency = 1 / (2 * math.pi * math.sqrt(model["l"] * total))
    return -0.5 * frequency * slope / total


def lock_vtune(model, band, target, low=VTUNE_POINTS[0], high=VTUNE_POINTS[-1]):
    """vtune at which the band reaches target, by bisection on the fitted curve."""
    f_low, f_high = frequency_at(model, band, low), frequency_at(model, band, high)
    if not min(f_low, f_high) <= target <= max(f_low, f_high):
        raise FitError(f"band {band} covers {f_low / 1e9:.4f} to {f_high / 1e9:.4f} GHz in the window, "
                       f"not {target / 1e9:.4f} GHz")
    rising = f_high > f_low
    for _ in range(60):
        middle = (low + high) / 2
        if (frequency_at(model, band, middle) < target) == rising:
            low = middle
        else:
            high = middle
    return (low + high) / 2
