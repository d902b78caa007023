import numpy as np

from measure import MeasureError


def band_array(bands):
    """Return bands as an (n, 2) array of (fmin, fmax) after checking each one."""
    if len(bands) == 0:
        raise MeasureError("no bands given")
    try:
        array = np.asarray(bands, dtype=float)
    except ValueError:
        raise MeasureError("every band must be a pair (fmin, fmax)") from None
    if array.ndim != 2 or array.shape[1] != 2:
        raise MeasureError("every band must be a pair (fmin, fmax)")
    if not np.all(np.isfinite(array)):
        raise MeasureError("band limits contain values that are not finite")
    bad = np.flatnonzero(array[:, 1] <= array[:, 0])
    if bad.size:
        code = int(bad[0])
        raise MeasureError(f"band code {code}: fmax {array[code, 1]:g} is not above fmin {array[code, 0]:g}")
    return array


def overlap_pct(bands, lo, hi):
    """Least overlap, in percent of the narrower band, of neighbouring bands that reach [lo, hi].

    Neighbours are taken in order of band centre. A gap gives a negative result.
    """
    array = band_array(bands)
    if not lo < hi:
        raise MeasureError(f"frequency window [{lo:g}, {hi:g}] is empty")

    order = np.argsort(array.mean(axis=1), kind="stable")
    fmin, fmax = array[order, 0], array[order, 1]
    reaches = (fmax >= lo) & (fmin <= hi)
    counted = reaches[:-1] | reaches[1:]
    if not counted.any():
        raise MeasureError(f"no pair of neighbouring bands reaches [{lo:g}, {hi:g}]")

    overlap = np.minimum(fmax[:-1], fmax[1:]) - np.maximum(fmin[:-1], fmin[1:])
    width = fmax - fmin
    narrower = np.minimum(width[:-1], width[1:])
    return float(np.min(overlap[counted] / narrower[counted]) * 100.0)


def coverage(bands):
    """Lowest fmin and highest fmax over all bands."""
    array = band_array(bands)
    return float(array[:, 0].min()), float(array[:, 1].max())


DEAD_PAIR_PCT = -100.0


def bank_overlap_pct(bands, lo, hi):
    """Least overlap over a bank in which some bands may not oscillate.

    bands maps each band code to (fmin, fmax), or to None for a band that does not
    oscillate. The working bands are judged as by overlap_pct. A dead band overlaps
    nothing, so it gives DEAD_PAIR_PCT unless its working code neighbours show that it
    lies outside [lo, hi], taking the frequency to fall as the code rises.
    """
    if not bands:
        raise MeasureError("no bands given")
    if not lo < hi:
        raise MeasureError(f"frequency window [{lo:g}, {hi:g}] is empty")
    working = {code: band for code, band in bands.items() if band is not None}
    dead = sorted(code for code, band in bands.items() if band is None)
    if working:
        array = band_array(list(working.values()))
        working = dict(zip(working, map(tuple, array)))

    worst = None
    if len(working) > 1:
        array = np.array(list(working.values()))
        if np.any((array[:, 1] >= lo) & (array[:, 0] <= hi)):
            worst = overlap_pct(list(working.values()), lo, hi)

    for code in dead:
        below = [other for other in working if other < code]
        above = [other for other in working if other > code]
        higher_band = working[max(below)] if below else None
        lower_band = working[min(above)] if above else None
        if higher_band is not None and higher_band[1] < lo:
            continue
        if lower_band is not None and lower_band[0] > hi:
            continue
        worst = DEAD_PAIR_PCT if worst is None else min(worst, DEAD_PAIR_PCT)

    if worst is None:
        raise MeasureError(f"no band reaches [{lo:g}, {hi:g}]")
    return worst
