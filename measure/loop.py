import numpy as np

from measure import MeasureError


def edge_times(edges, name):
    """Return edge times as a float array after checking their order."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise MeasureError(f"{name} edges must be a flat list of times, got shape {edges.shape}")
    if edges.size == 0:
        raise MeasureError(f"no {name} edges")
    if not np.all(np.isfinite(edges)):
        raise MeasureError(f"{name} edges contain values that are not finite")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{name} edges are not in increasing time order")
    return edges


def phase_errors(ref_edges, fb_edges):
    """Pair each reference edge with the nearest feedback edge.

    Returns the reference edge times and fb minus ref in seconds, so a late
    feedback edge gives a positive error.
    """
    ref = edge_times(ref_edges, "reference")
    fb = edge_times(fb_edges, "feedback")

    after = np.searchsorted(fb, ref).clip(max=fb.size - 1)
    before = (after - 1).clip(min=0)
    nearest = np.where(fb[after] - ref < ref - fb[before], fb[after], fb[before])
    return ref.copy(), nearest - ref


def worst_abs(values, last):
    """Largest magnitude among the last entries of values."""
    values = np.asarray(values, dtype=float).ravel()
    if last < 1 or values.size < last:
        raise MeasureError(f"need the last {last} values, have {values.size}")
    tail = values[-last:]
    if not np.all(np.isfinite(tail)):
        raise MeasureError("values contain entries that are not finite")
    return float(np.max(np.abs(tail)))


def frequency_error_ppm(ref_edges, fb_edges, last):
    """Signed error of the mean feedback period against the reference, in ppm.

    A feedback period longer than the reference period gives a positive
    result. The reference period is averaged over its edges inside the span
    of the last feedback periods.
    """
    ref = edge_times(ref_edges, "reference")
    fb = edge_times(fb_edges, "feedback")
    if last < 1 or fb.size < last + 1:
        raise MeasureError(f"need {last + 1} feedback edges for {last} periods, have {fb.size}")

    fb = fb[-(last + 1):]
    fb_period = (fb[-1] - fb[0]) / last

    inside = ref[(ref >= fb[0]) & (ref <= fb[-1])]
    if inside.size < 2:
        raise MeasureError(
            f"{inside.size} reference edges within the last {last} feedback periods, need at least 2"
        )
    ref_period = (inside[-1] - inside[0]) / (inside.size - 1)
    return float((fb_period / ref_period - 1.0) * 1e6)


def cycles_per_period(fb_edges, input_frequency):
    """Input cycles counted between consecutive feedback edges, for a divider driven at input_frequency."""
    fb = edge_times(fb_edges, "feedback")
    if not (np.isfinite(input_frequency) and input_frequency > 0):
        raise MeasureError(f"input frequency must be positive, got {input_frequency}")
    if fb.size < 2:
        raise MeasureError(f"{fb.size} feedback edges, need at least 2 to count a period")
    return np.diff(fb) * input_frequency


def counts_exactly(cycles, modulus, slack=0.25):
    """True when every counted period holds the modulus to within slack cycles."""
    cycles = np.asarray(cycles, dtype=float)
    if cycles.size == 0:
        raise MeasureError("no counted periods")
    return bool(np.all(np.abs(cycles - modulus) < slack))
