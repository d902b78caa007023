import math
from dataclasses import dataclass, replace

import numpy as np

TARGETS_HZ = (3e6, 6e6, 9e6)


class LoopError(Exception):
    pass


@dataclass(frozen=True)
class Loop:
    """Linear charge-pump loop on the gm-C core, in SI units (kvco in Hz/V, delay in s)."""

    icp: float
    gm: float
    c1: float
    c2: float
    a: float
    kvco: float
    n: float
    r2: float = 0.0
    c3: float = 0.0
    cvctl: float = 0.0
    delay: float = 0.0

    def __post_init__(self):
        for name in ("icp", "gm", "c1", "c2", "kvco", "n"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise LoopError(f"{name} must be positive, got {value}")
        for name in ("a", "r2", "c3", "cvctl", "delay"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value >= 0):
                raise LoopError(f"{name} must not be negative, got {value}")

    @property
    def r_eff(self):
        return (self.c1 + self.c2) / (self.c1 * (1 + self.a) * self.gm)

    @property
    def zero_hz(self):
        return self.gm / (self.c1 + self.c2) / (2 * math.pi)

    @property
    def pole_hz(self):
        return (1 + self.a) * self.gm / self.c2 / (2 * math.pi)


def core_impedance(loop, s):
    return (s * (loop.c1 + loop.c2) + loop.gm) / (s * loop.c1 * (s * loop.c2 + (1 + loop.a) * loop.gm))


def transimpedance(loop, s):
    """Pump current to vtune through the core, the vctl load and the R2 C3 branch."""
    admittance = 1 / core_impedance(loop, s) + s * loop.cvctl
    if loop.c3 > 0:
        admittance = admittance + s * loop.c3 / (1 + s * loop.r2 * loop.c3)
    return 1 / admittance / (1 + s * loop.r2 * loop.c3)


def open_loop(loop, frequency):
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    return loop.icp * transimpedance(loop, s) * loop.kvco / (loop.n * s) * np.exp(-s * loop.delay)


def unity_gain_hz(loop, low=1e3, high=1e10):
    """Highest frequency at which the open-loop gain falls through one."""
    grid = np.geomspace(low, high, 4001)
    gain = np.abs(open_loop(loop, grid))
    above = np.flatnonzero(gain >= 1)
    if above.size == 0 or gain[0] < 1:
        raise LoopError("open-loop gain does not cross one between "
                        f"{low:g} and {high:g} Hz")
    last = above[-1]
    if last == grid.size - 1:
        raise LoopError(f"open-loop gain is still above one at {high:g} Hz")
    lo, hi = grid[last], grid[last + 1]
    for _ in range(60):
        middle = math.sqrt(lo * hi)
        if abs(open_loop(loop, middle)) >= 1:
            lo = middle
        else:
            hi = middle
    return math.sqrt(lo * hi)


def phase_margin_deg(loop, crossover=None):
    crossover = unity_gain_hz(loop) if crossover is None else crossover
    grid = np.geomspace(crossover * 1e-4, crossover, 4001)
    phase = np.unwrap(np.angle(open_loop(loop, grid)))
    # the type-2 loop starts at -180 degrees, so the margin is the phase above that
    phase -= 2 * math.pi * round((phase[0] + math.pi) / (2 * math.pi))
    return float(180.0 + math.degrees(phase[-1]))


def closed_loop_3db_hz(loop, low=1e3, high=1e10):
    """Highest frequency at which the closed loop falls through -3 dB of its low-frequency gain."""
    grid = np.geomspace(low, high, 4001)
    gain = open_loop(loop, grid)
    closed = np.abs(gain / (1 + gain))
    above = np.flatnonzero(closed >= 1 / math.sqrt(2))
    if above.size == 0 or above[-1] == grid.size - 1:
        raise LoopError("closed-loop gain does not fall through -3 dB in the grid")
    last = above[-1]
    lo, hi = grid[last], grid[last + 1]
    for _ in range(60):
        middle = math.sqrt(lo * hi)
        g = open_loop(loop, middle)
        if abs(g / (1 + g)) >= 1 / math.sqrt(2):
            lo = middle
        else:
            hi = middle
    return math.sqrt(lo * hi)


def state_space(loop):
    """State equations of the core, vctl load, third pole and oscillator phase.

    States are vctl, x, vtune (when C3 is present) and the feedback phase in radians; the input is the
    pump current.
    """
    c1, c2, gm, a = loop.c1, loop.c2, loop.gm, loop.a
    gain = 2 * math.pi * loop.kvco / loop.n
    if loop.c3 > 0:
        if loop.r2 <= 0:
            raise LoopError("C3 needs a positive R2")
        mass = np.array([[c1 + loop.cvctl, -c1, 0, 0], [-c1, c1 + c2, 0, 0], [0, 0, loop.c3, 0], [0, 0, 0, 1.0]])
        g2 = 1 / loop.r2
        stiffness = np.array([[-g2, -a * gm, g2, 0], [0, -gm, 0, 0], [g2, 0, -g2, 0], [0, 0, gain, 0]])
        drive = np.array([1.0, 0, 0, 0])
    else:
        mass = np.array([[c1 + loop.cvctl, -c1, 0], [-c1, c1 + c2, 0], [0, 0, 1.0]])
        stiffness = np.array([[0, -a * gm, 0], [0, -gm, 0], [gain, 0, 0]])
        drive = np.array([1.0, 0, 0])
    inverse = np.linalg.inv(mass)
    return inverse @ stiffness, inverse @ drive


def expm(matrix):
    """Matrix exponential by scaling and squaring of a Taylor series."""
    norm = np.linalg.norm(matrix, 1)
    squarings = max(0, int(math.ceil(math.log2(norm))) + 1) if norm > 0.5 else 0
    scaled = matrix / 2.0**squarings
    result = np.eye(matrix.shape[0])
    term = np.eye(matrix.shape[0])
    for k in range(1, 20):
        term = term @ scaled / k
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def step_response(loop, step_rad=1.0, duration=None, points_per_delay=8, dt=None):
    """Feedback phase after a reference phase step at t = 0, with the loop delay held exactly.

    Returns times and the feedback phase in radians.
    """
    crossover = unity_gain_hz(loop)
    if duration is None:
        duration = 40.0 / crossover
    if dt is None:
        dt = loop.delay / points_per_delay if loop.delay > 0 else 1 / (crossover * 2000)
        dt = min(dt, 1 / (crossover * 400))
    lag = int(round(loop.delay / dt))
    if loop.delay > 0 and abs(lag * dt - loop.delay) > 1e-6 * loop.delay:
        dt = loop.delay / max(lag, 1)
        lag = int(round(loop.delay / dt))
    steps = int(math.ceil(duration / dt))
    a_matrix, b_vector = state_space(loop)
    size = a_matrix.shape[0]

    # zero-order hold of the pump current over each step
    augmented = np.zeros((size + 1, size + 1))
    augmented[:size, :size] = a_matrix * dt
    augmented[:size, size] = b_vector * dt
    transition = expm(augmented)
    a_step, b_step = transition[:size, :size], transition[:size, size]

    state = np.zeros(size)
    errors = np.zeros(steps + lag + 1)
    phase = np.zeros(steps + 1)
    scale = loop.icp / (2 * math.pi)
    for k in range(steps):
        errors[k + lag] = step_rad - state[-1]
        # current during this step comes from the error one delay earlier
        current = scale * (errors[k] if k >= lag else 0.0)
        state = a_step @ state + b_step * current
        phase[k + 1] = state[-1]
    return np.arange(steps + 1) * dt, phase


def first_peak(times, response, final=1.0):
    """Time and size of the first overshoot above the final value."""
    y = np.asarray(response, dtype=float) / final
    above = np.flatnonzero(y > 1)
    if above.size == 0:
        raise LoopError("the step response never passes its final value")
    start = above[0]
    back = np.flatnonzero(y[start:] < 1)
    stop = start + back[0] if back.size else y.size
    peak = start + int(np.argmax(y[start:stop]))
    if peak == y.size - 1:
        raise LoopError("the first peak of the step response is not in the record")
    return float(np.asarray(times)[peak]), float(y[peak] - 1)


def first_extrema(times, response, final=1.0):
    """First overshoot above the final value and the undershoot after it, with the time of the first peak."""
    times = np.asarray(times, dtype=float)
    y = np.asarray(response, dtype=float) / final
    above = np.flatnonzero(y > 1)
    if above.size == 0:
        raise LoopError("the step response never passes its final value")
    start = above[0]
    back = np.flatnonzero(y[start:] < 1)
    if back.size == 0:
        raise LoopError("the step response does not return below its final value")
    end = start + back[0]
    peak = start + int(np.argmax(y[start:end]))
    rise = np.flatnonzero(y[end:] > 1)
    stop = end + rise[0] if rise.size else y.size
    trough = end + int(np.argmin(y[end:stop]))
    if trough == y.size - 1:
        raise LoopError("the undershoot of the step response has not ended in the record")
    return times[peak], y[peak] - 1, 1 - y[trough]


def damping(first_overshoot, undershoot):
    if not (first_overshoot > 0 and undershoot > 0):
        raise LoopError(f"damping needs a positive overshoot and undershoot, got {first_overshoot}, {undershoot}")
    log_ratio = math.log(first_overshoot / undershoot)
    return log_ratio / math.sqrt(math.pi**2 + log_ratio**2)


def margin_from_damping_deg(zeta):
    """Phase margin of the second-order loop wn^2/(s(s + 2 zeta wn)) with that damping."""
    if zeta <= 0:
        raise LoopError(f"damping must be positive, got {zeta}")
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta**4) - 2 * zeta**2)))


# an undershoot below this fraction of the overshoot is taken as none, since it sits at the grid's rounding
UNDERSHOOT_FLOOR = 1e-4


def step_damping(times, phase, final=1.0):
    """Damping from the first overshoot A1 and the undershoot A2 after it, or None and the reason.

    The phase error (final less phase) passes zero at the first overshoot and swings back past it at the
    undershoot, so both extremes must exist in the record for the ratio to mean anything. A response that
    never passes its final value, or settles from above, has no damping read and gets none.
    """
    times = np.asarray(times, dtype=float)
    error = 1 - np.asarray(phase, dtype=float) / final
    if times.shape != error.shape or times.size < 3:
        raise LoopError(f"{times.size} times and {error.size} samples, need equal counts of at least 3")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(error))):
        raise LoopError("the step response has values that are not finite")
    past = np.flatnonzero(error < 0)
    if past.size == 0:
        return None, "the step response never passes its final value"
    back = np.flatnonzero(error[past[0]:] > 0)
    if back.size == 0:
        return None, "the step response settles from above with no undershoot"
    _, overshoot, undershoot = first_extrema(times, 1 - error)
    if undershoot < UNDERSHOOT_FLOOR * overshoot:
        return None, (f"the step settles from above with no undershoot beyond rounding ({undershoot / overshoot:.1e} "
                      f"of the overshoot, below {UNDERSHOOT_FLOOR:.0e})")
    return damping(overshoot, undershoot), None


def step_margin_deg(loop):
    """Margin read from the damping of the reference step response, or None and the reason it has none.

    A loop whose zero sits well below crossover overshoots once and settles from above, and then no
    damping margin is given.
    """
    times, phase = step_response(loop)
    zeta, reason = step_damping(times, phase)
    if zeta is None:
        return None, reason
    return margin_from_damping_deg(zeta), None


def phase_step(loop, step_s=75e-12, ref_hz=200e6):
    """First-peak time and first overshoot of the feedback phase after a reference phase step of step_s."""
    step_rad = 2 * math.pi * ref_hz * step_s
    times, phase = step_response(loop, step_rad)
    return first_peak(times, phase, step_rad)


def with_codes(loop, **changes):
    return replace(loop, **changes)
