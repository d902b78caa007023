import numpy as np

from measure import MeasureError, edges, loop


def tuning_fit(vtune, frequency):
    """Sort the tuning points by vtune and check that they can form a table."""
    vtune = np.asarray(vtune, dtype=float).ravel()
    frequency = np.asarray(frequency, dtype=float).ravel()
    if vtune.shape != frequency.shape:
        raise MeasureError(f"{vtune.size} vtune points but {frequency.size} frequencies")
    if vtune.size < 3:
        raise MeasureError(f"{vtune.size} tuning points, need at least 3")
    if not (np.all(np.isfinite(vtune)) and np.all(np.isfinite(frequency))):
        raise MeasureError("tuning points contain values that are not finite")
    if np.any(frequency <= 0):
        raise MeasureError("tuning points contain a frequency that is not positive")
    order = np.argsort(vtune)
    vtune, frequency = vtune[order], frequency[order]
    if np.any(np.diff(vtune) <= 0):
        raise MeasureError("two tuning points share one vtune")
    return vtune, frequency


def kvco(vtune, frequency, at):
    """Slope of the piecewise-linear tuning curve at a vtune, in Hz/V."""
    vtune, frequency = tuning_fit(vtune, frequency)
    if not np.isfinite(at):
        raise MeasureError(f"vtune {at} is not finite")
    segment = int(np.clip(np.searchsorted(vtune, at) - 1, 0, vtune.size - 2))
    return float((frequency[segment + 1] - frequency[segment]) / (vtune[segment + 1] - vtune[segment]))


def lock_vtune(vtune, frequency, target):
    """vtune at which the piecewise-linear tuning curve gives the target frequency; the curve must cross it once."""
    vtune, frequency = tuning_fit(vtune, frequency)
    if not np.isfinite(target):
        raise MeasureError(f"target frequency {target} is not finite")
    above = frequency >= target
    crossings = np.flatnonzero(above[:-1] != above[1:])
    if crossings.size != 1:
        raise MeasureError(f"the tuning points cross {target / 1e9:.4f} GHz {crossings.size} times, not once "
                           f"({frequency.min() / 1e9:.4f} to {frequency.max() / 1e9:.4f} GHz)")
    k = int(crossings[0])
    return float(vtune[k] + (target - frequency[k]) * (vtune[k + 1] - vtune[k]) / (frequency[k + 1] - frequency[k]))


def tuning_table(vtune, frequency, low, high):
    """Tuning points extended by their end slopes to low and high volts, for a table oscillator."""
    vtune, frequency = tuning_fit(vtune, frequency)
    if not low < vtune[0] or not high > vtune[-1]:
        raise MeasureError(f"table ends {low} and {high} V must lie outside the points {vtune[0]} to {vtune[-1]} V")
    first = frequency[0] + (low - vtune[0]) * (frequency[1] - frequency[0]) / (vtune[1] - vtune[0])
    last = frequency[-1] + (high - vtune[-1]) * (frequency[-1] - frequency[-2]) / (vtune[-1] - vtune[-2])
    table_v = np.concatenate([[low], vtune, [high]])
    table_f = np.concatenate([[first], frequency, [last]])
    # the oscillator must not stop when vtune strays past the points
    floor = 0.5 * frequency.min()
    return table_v, np.maximum(table_f, floor)


def divider_delay(osc_edges, fb_edges):
    """Median time from each feedback edge back to the oscillator edge before it.

    This is the delay modulo one oscillator period, since the edge that
    started a count cannot be told from the waveforms.
    """
    osc = loop.edge_times(osc_edges, "oscillator")
    fb = loop.edge_times(fb_edges, "feedback")
    fb = fb[fb > osc[0]]
    if fb.size == 0:
        raise MeasureError("no feedback edge after the first oscillator edge")
    before = osc[np.searchsorted(osc, fb) - 1]
    return float(np.median(fb - before))


def rise_time(t, v, low, high):
    """Median time from a rising crossing of low to the next crossing of high."""
    if not low < high:
        raise MeasureError(f"low level {low} must be below high level {high}")
    starts = edges.crossings(t, v, low)
    ends = edges.crossings(t, v, high)
    times = []
    for start in starts:
        later = ends[ends > start]
        if later.size:
            times.append(later[0] - start)
    if not times:
        raise MeasureError(f"no rising edge from {low:g} to {high:g}")
    return float(np.median(times))


def count_error(ref_edges, fb_edges, osc_edges, modulus, cycles):
    """Miscounted cycles over the first reference cycles given.

    Counts feedback edges within half a period of the first cycles + 1
    reference edges against those reference edges, and oscillator edges
    in each feedback period against the modulus. Returns the sum of both
    magnitudes, 0 when the divider counts right.
    """
    ref = loop.edge_times(ref_edges, "reference")
    osc = loop.edge_times(osc_edges, "oscillator")
    # a divider that has stopped leaves no feedback edge, which is a count and not an input fault
    fb = np.asarray(fb_edges, dtype=float).ravel()
    if fb.size:
        fb = loop.edge_times(fb, "feedback")
    if modulus < 1 or cycles < 1:
        raise MeasureError(f"modulus {modulus} and cycles {cycles} must be positive")
    if ref.size < cycles + 1:
        raise MeasureError(f"{ref.size} reference edges, need {cycles + 1} for {cycles} cycles")
    ref = ref[: cycles + 1]
    half = 0.5 * float(np.mean(np.diff(ref)))
    if osc[0] > ref[0] - half or osc[-1] < ref[-1] + half:
        raise MeasureError("the oscillator edges do not span the counted reference cycles")
    inside = fb[(fb >= ref[0] - half) & (fb < ref[-1] + half)]
    error = abs(inside.size - ref.size)
    if inside.size > 1:
        counted = np.diff(trigger_edges(osc, inside))
        error += int(np.sum(np.abs(counted - modulus)))
    return int(error)


def trigger_edges(osc, fb):
    """Index of the oscillator edge that each feedback edge follows by the common divider delay.

    A feedback edge can sit within a picosecond of an oscillator edge, where
    counting edges between feedback edges would gain or lose one on jitter
    alone. The delay is taken as the circular mean of each edge's phase on
    the oscillator grid, and each feedback edge is matched to the oscillator
    edge nearest to it less that delay.
    """
    period = float(np.median(np.diff(osc)))
    before = np.searchsorted(osc, fb) - 1
    if np.any(before < 0):
        raise MeasureError("a feedback edge comes before the first oscillator edge")
    phase = (fb - osc[before]) / period
    delay = (np.angle(np.mean(np.exp(2j * np.pi * phase))) / (2 * np.pi)) % 1.0 * period
    target = fb - delay
    after = np.searchsorted(osc, target).clip(max=osc.size - 1)
    prior = (after - 1).clip(min=0)
    return np.where(np.abs(osc[after] - target) < np.abs(target - osc[prior]), after, prior)


def correction_sign_ok(deviation, move, gain):
    """1 when a vtune move shifts the frequency so as to cancel the phase deviation.

    deviation is the feedback edge minus the reference edge (positive when
    the feedback is late, so the oscillator must speed up), move is the
    change of vtune and gain the oscillator's Hz/V, negative on the turned
    varactor where the frequency falls as vtune rises.
    """
    values = np.array([deviation, move, gain], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError("deviation, move and gain must be finite")
    if deviation == 0 or gain == 0:
        raise MeasureError("a zero deviation or a zero gain leaves no sign to check")
    if move == 0:
        raise MeasureError("vtune did not move, so there is no correction to judge")
    return int(np.sign(move) * np.sign(gain) == np.sign(deviation))


def first_correction(t, vtune, edge, period):
    """vtune's move across the first pump pulse, from half a period before the edge to half a period after.

    Both samples fall between pulses, so the move is the charge of that one
    correction and not the filter's ringing over the cycles that follow.
    """
    t = loop.edge_times(t, "time")
    vtune = np.asarray(vtune, dtype=float).ravel()
    if vtune.shape != t.shape:
        raise MeasureError(f"{t.size} times but {vtune.size} vtune samples")
    if not np.all(np.isfinite(vtune)):
        raise MeasureError("vtune has values that are not finite")
    if not (np.isfinite(edge) and np.isfinite(period) and period > 0):
        raise MeasureError(f"edge {edge} and period {period} must be finite, with a positive period")
    before, after = edge - period / 2, edge + period / 2
    if before < t[0] or after > t[-1]:
        raise MeasureError(f"the record from {t[0] * 1e9:.3f} to {t[-1] * 1e9:.3f} ns does not hold "
                           f"{before * 1e9:.3f} to {after * 1e9:.3f} ns")
    return float(np.interp(after, t, vtune) - np.interp(before, t, vtune))


def lock_trend(times, errors, block, later):
    """Phase error that the lock before a step would have gone on to, at the later times.

    The last three blocks of block cycles are averaged. When their steps shrink in the same direction the
    error is taken to decay exponentially to a level, as the tail of a settling loop does; steps that do
    not shrink are carried on as a straight line, and steps of opposite sign or too few cycles give the
    mean of the last three errors.
    """
    later = np.asarray(later, dtype=float)
    if errors.size < 3 * block:
        return np.full_like(later, np.mean(errors[-3:]))
    means = [np.mean(errors[-(3 - k) * block:errors.size - (2 - k) * block or None]) for k in range(3)]
    centres = [np.mean(times[-(3 - k) * block:times.size - (2 - k) * block or None]) for k in range(3)]
    first, second = means[1] - means[0], means[2] - means[1]
    length = centres[2] - centres[1]
    if first == 0 or second == 0 or np.sign(first) != np.sign(second):
        return np.full_like(later, np.mean(errors[-3:]))
    ratio = second / first
    if ratio >= 1:
        return means[2] + second * (later - centres[2]) / length
    remaining = second * ratio / (1 - ratio)
    return means[2] + remaining * (1 - ratio ** ((later - centres[2]) / length))


def step_shift(times, errors, step_at, step, block, trend_until=None):
    """Feedback phase shift after a reference phase step, in the step's direction, at each moved edge.

    errors are feedback minus reference at each reference edge, and the reference moves later by step at
    step_at. The shift is the error change from the lock's trend plus the step, so it goes from 0 to the
    step's size. The trend is fitted on the errors before trend_until, step_at unless given, in blocks of
    block cycles. Returns the errors before the step, the moved edges' times and the shift there.
    """
    times = loop.edge_times(times, "error")
    errors = np.asarray(errors, dtype=float).ravel()
    if errors.shape != times.shape:
        raise MeasureError(f"{times.size} error times but {errors.size} errors")
    if not np.all(np.isfinite(errors)):
        raise MeasureError("phase errors contain values that are not finite")
    if step == 0:
        raise MeasureError("a zero step has no response")
    trend_until = step_at if trend_until is None else trend_until
    if trend_until > step_at:
        raise MeasureError(f"the trend is fitted up to {trend_until * 1e9:.3f} ns, after the step at "
                           f"{step_at * 1e9:.3f} ns")
    before_times, before = times[times < trend_until], errors[times < trend_until]
    after_times, after = times[times >= step_at], errors[times >= step_at]
    if before.size < 3:
        raise MeasureError(f"{before.size} errors before the step, need 3")

    # the lock before the step may still be creeping, so its trend is carried on and taken off
    baseline = lock_trend(before_times, before, block, after_times)
    return before, after_times, (after - baseline + step) * np.sign(step)


def first_peak(after_times, shift, start):
    """Time of the first peak of shift at or after index start, from a parabola through the three samples
    about it, or None when the record ends still rising."""
    for k in range(start, shift.size - 1):
        if shift[k] >= shift[k + 1]:
            offset, top = parabola_vertex(shift[k - 1:k + 2]) if k > 0 else (0.0, shift[k])
            return after_times[k] + offset * (after_times[k + 1] - after_times[k]), top
    return None


def step_response(times, errors, step_at, step, tail, trend_until=None):
    """First peak and overshoot of the feedback phase after a reference phase step, the lock's trend fitted
    before trend_until as in step_shift.

    A loop that holds its frequency ends exactly one step on, so the overshoot is taken past the step
    itself; the mean of the last tail cycles is returned as the final shift only as a check. Returns the
    time from the first moved reference edge to the first peak, that overshoot in the direction of the
    step, and the final shift. Peak time and overshoot come from a parabola through the three edges about
    the highest, since a well-damped top is nearly flat over a reference period.
    """
    before, after_times, shift = step_shift(times, errors, step_at, step, tail, trend_until)
    if after_times.size < tail + 3:
        raise MeasureError(f"{before.size} errors before and {after_times.size} after the step, "
                           f"need 3 and {tail + 3}")
    final = float(np.mean(shift[-tail:]))
    rising = np.flatnonzero(shift > 0.5 * abs(step))
    if rising.size == 0:
        raise MeasureError("the feedback phase never reached half of the step")
    peak = first_peak(after_times, shift, rising[0])
    if peak is None:
        raise MeasureError("the feedback phase has no peak after the step")
    peak_time, top = peak
    return float(peak_time - after_times[0]), float(top - abs(step)), final * np.sign(step)


def reach_time(times, values, level):
    """First time that values reach level, read between the samples on either side."""
    times = np.asarray(times, dtype=float).ravel()
    values = np.asarray(values, dtype=float).ravel()
    if times.shape != values.shape or times.size < 2:
        raise MeasureError(f"{times.size} times and {values.size} values, need equal counts of at least 2")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise MeasureError("times or values are not finite")
    reached = np.flatnonzero(values >= level)
    if reached.size == 0:
        raise MeasureError(f"the record never reaches {level:g}")
    k = reached[0]
    if k == 0:
        raise MeasureError(f"the record starts at or above {level:g}, so no crossing is seen")
    fraction = (level - values[k - 1]) / (values[k] - values[k - 1])
    return float(times[k - 1] + fraction * (times[k] - times[k - 1]))


def step_crossing(times, errors, step_at, step, block, until=None, trend_until=None):
    """Time from the first moved reference edge until the feedback phase first reaches the whole step, and
    the time of its first peak.

    The error crosses back through the lock's trend there, read between the reference edges either side.
    With until, edges from then on belong to a later step and are left out.
    """
    times = loop.edge_times(times, "error")
    errors = np.asarray(errors, dtype=float).ravel()
    if errors.shape != times.shape:
        raise MeasureError(f"{times.size} error times but {errors.size} errors")
    if until is not None:
        if until <= step_at:
            raise MeasureError(f"the record ends at {until * 1e9:.3f} ns, not after its step at "
                               f"{step_at * 1e9:.3f} ns")
        keep = times < until
        times, errors = times[keep], errors[keep]
    _, after_times, shift = step_shift(times, errors, step_at, step, block, trend_until)
    if after_times.size < 3:
        raise MeasureError(f"{after_times.size} errors after the step, need 3")
    cross = reach_time(after_times, shift, abs(step))
    peak = first_peak(after_times, shift, int(np.flatnonzero(shift >= abs(step))[0]))
    if peak is None:
        raise MeasureError("the feedback phase has no peak after reaching the step")
    return float(cross - after_times[0]), float(peak[0] - after_times[0])


def fitted_gain(crossing_at, target, low=0.1, high=8.0, rounds=40):
    """Pump gain ratio k at which crossing_at(k), falling as k rises, equals the target, by bisection.

    The bisection runs on log k. A target outside the crossings at low and high fails.
    """
    if not (np.isfinite(target) and target > 0):
        raise MeasureError(f"the crossing time to fit must be positive, got {target}")
    if not 0 < low < high:
        raise MeasureError(f"the gain range {low} to {high} must be positive and rising")
    slowest, fastest = crossing_at(low), crossing_at(high)
    if not np.isfinite(fastest):
        raise MeasureError(f"even at gain ratio {high:g} there is no crossing to fit")
    if not slowest >= target >= fastest:
        raise MeasureError(f"a crossing at {target * 1e9:.2f} ns lies outside {fastest * 1e9:.2f} to "
                           f"{slowest * 1e9:.2f} ns, the model's at gain ratios {low:g} to {high:g}")
    for _ in range(rounds):
        middle = np.sqrt(low * high)
        if crossing_at(middle) > target:
            low = middle
        else:
            high = middle
    return float(np.sqrt(low * high))


def parabola_vertex(samples):
    """Offset in sample steps from the middle of three equally spaced samples to their parabola's vertex, and
    its value; a straight line gives the middle sample."""
    before, middle, after = (float(value) for value in samples)
    curvature = before - 2 * middle + after
    if curvature == 0:
        return 0.0, middle
    offset = 0.5 * (before - after) / curvature
    return offset, middle - 0.25 * (before - after) * offset
