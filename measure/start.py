import numpy as np

from measure import MeasureError


def _spectrum(frequency, admittance, what):
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != admittance.shape:
        raise MeasureError(f"{what}: {frequency.shape} frequencies against {admittance.shape} admittances")
    if frequency.size < 2:
        raise MeasureError(f"{what}: at least 2 frequencies are needed, got {frequency.size}")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(admittance))):
        raise MeasureError(f"{what}: values that are not finite")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{what}: frequencies do not rise")
    return frequency, admittance


def resonance(frequency, admittance):
    """Frequency at which the susceptance of a parallel tank turns from inductive to capacitive."""
    frequency, admittance = _spectrum(frequency, admittance, "tank admittance")
    susceptance = admittance.imag
    rising = np.flatnonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))
    if rising.size == 0:
        raise MeasureError(f"no resonance between {frequency[0]:g} and {frequency[-1]:g} Hz")
    if rising.size > 1:
        found = ", ".join(f"{frequency[i]:g}" for i in rising)
        raise MeasureError(f"more than one resonance, near {found} Hz")
    i = rising[0]
    share = -susceptance[i] / (susceptance[i + 1] - susceptance[i])
    return float(frequency[i] + share * (frequency[i + 1] - frequency[i]))


def start_ratio(frequency, tank, coil):
    """(ratio, resonance) of the negative conductance of the cell to the coil's loss.

    tank is the admittance across the tank with the cell, its loads and the coil, coil that of
    the coil alone; the cell's share is their difference, taken at the tank's resonance.
    """
    frequency, tank = _spectrum(frequency, tank, "tank admittance")
    _, coil = _spectrum(frequency, coil, "coil admittance")
    where = resonance(frequency, tank)
    loss = np.interp(where, frequency, coil.real)
    if loss <= 0:
        raise MeasureError(f"coil conductance {loss:g} S at {where:g} Hz is not positive")
    cell = np.interp(where, frequency, (tank - coil).real)
    return float(-cell / loss), where


def least(values):
    """(key, value) of the least value of a mapping."""
    if not values:
        raise MeasureError("no values to take the least of")
    key = min(values, key=lambda name: values[name])
    if not np.isfinite(values[key]):
        raise MeasureError(f"value for {key!r} is not finite")
    return key, values[key]
