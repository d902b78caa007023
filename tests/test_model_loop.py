import math

import numpy as np
import pytest

from model import loop

C1, C2, A, GM = 4.4e-12, 0.28e-12, 2.0, 20e-6
KVCO, N = 200e6, 32


def core_loop(crossover_hz=None, delay=0.0, **changes):
    """Bare gm-C core, with Icp chosen so that crossover falls at the geometric mean of zero and pole."""
    omega_z = GM / (C1 + C2)
    omega_p = (1 + A) * GM / C2
    ratio = omega_p / omega_z
    omega_c = math.sqrt(omega_z * omega_p) if crossover_hz is None else 2 * math.pi * crossover_hz
    icp = omega_c**2 * N * C1 * (1 + A) / (KVCO * math.sqrt(ratio))
    return loop.Loop(icp=icp, gm=GM, c1=C1, c2=C2, a=A, kvco=KVCO, n=N, delay=delay, **changes), omega_c, ratio


def test_crossover_at_geometric_mean_with_closed_form_margin():
    model, omega_c, ratio = core_loop()
    assert loop.unity_gain_hz(model) == pytest.approx(omega_c / (2 * math.pi), rel=1e-4)
    expected = math.degrees(math.atan(math.sqrt(ratio)) - math.atan(1 / math.sqrt(ratio)))
    assert loop.phase_margin_deg(model) == pytest.approx(expected, abs=0.01)
    assert expected == pytest.approx(73.9, abs=0.1)


def test_double_pump_current_moves_crossover():
    model, omega_c, _ = core_loop()
    doubled = loop.with_codes(model, icp=2 * model.icp)
    assert loop.unity_gain_hz(doubled) > 1.5 * omega_c / (2 * math.pi)
    assert loop.phase_margin_deg(doubled) < loop.phase_margin_deg(model)


def test_delay_costs_omega_tau_of_margin():
    bare, omega_c, _ = core_loop()
    delayed, _, _ = core_loop(delay=2.5e-9)
    assert loop.unity_gain_hz(delayed) == pytest.approx(loop.unity_gain_hz(bare), rel=1e-6)
    lost = loop.phase_margin_deg(bare) - loop.phase_margin_deg(delayed)
    assert lost == pytest.approx(math.degrees(omega_c * 2.5e-9), abs=0.01)


def test_third_pole_and_vctl_load_cost_margin():
    bare, _, _ = core_loop()
    loaded = loop.with_codes(bare, r2=5e3, c3=0.2e-12, cvctl=0.2e-12)
    assert loop.phase_margin_deg(loaded) < loop.phase_margin_deg(bare) - 3


def test_effective_resistance_and_corners():
    model, _, _ = core_loop()
    assert model.r_eff == pytest.approx((C1 + C2) / (C1 * 3 * GM))
    assert model.zero_hz == pytest.approx(GM / (C1 + C2) / (2 * math.pi))
    assert model.pole_hz == pytest.approx(3 * GM / C2 / (2 * math.pi))


def closed_form_step(model, times):
    """Reference step response of the undelayed core loop from the roots of its closed-loop polynomial."""
    omega_z = GM / (C1 + C2)
    omega_p = (1 + A) * GM / C2
    k = model.icp * model.kvco / (model.n * C1 * (1 + A))
    numerator = np.array([k / omega_z, k])
    denominator = np.polyadd(np.array([1 / omega_p, 1, 0, 0]), numerator)
    poles = np.roots(denominator)
    # y(t) = 1 + sum of residues of H(s)/s at the closed-loop poles
    response = np.ones_like(times, dtype=complex)
    derivative = np.polyder(denominator)
    for pole in poles:
        residue = np.polyval(numerator, pole) / (pole * np.polyval(derivative, pole))
        response += residue * np.exp(pole * times)
    return response.real


def test_step_response_matches_closed_form():
    model, omega_c, _ = core_loop(crossover_hz=3e6)
    times, phase = loop.step_response(model)
    expected = closed_form_step(model, times)
    assert np.max(np.abs(phase - expected)) < 2e-3
    peak_time, overshoot, _ = loop.first_extrema(times, phase)
    expected_peak = times[np.argmax(expected)]
    assert peak_time == pytest.approx(expected_peak, rel=0.01)
    assert overshoot == pytest.approx(np.max(expected) - 1, rel=0.01)


def test_phase_step_is_linear_in_size():
    model, _, _ = core_loop(crossover_hz=9e6, delay=2.5e-9)
    peak_small, overshoot_small = loop.phase_step(model, 75e-12)
    peak_large, overshoot_large = loop.phase_step(model, 150e-12)
    assert peak_small == pytest.approx(peak_large, rel=1e-6)
    assert overshoot_small == pytest.approx(overshoot_large, rel=1e-6)
    assert 0 < overshoot_small < 1


def second_order_step(zeta, times, omega_n=2 * math.pi * 5e6):
    damped = omega_n * math.sqrt(1 - zeta**2)
    return 1 - np.exp(-zeta * omega_n * times) * (np.cos(damped * times)
                                                     + zeta / math.sqrt(1 - zeta**2) * np.sin(damped * times))


@pytest.mark.parametrize("zeta", [0.2, 0.45, 0.7])
def test_damping_of_synthesized_second_order_step(zeta):
    times = np.linspace(0, 3e-6, 300001)
    _, overshoot, undershoot = loop.first_extrema(times, second_order_step(zeta, times))
    assert loop.damping(overshoot, undershoot) == pytest.approx(zeta, abs=2e-4)


def test_damping_needs_overshoot_before_undershoot():
    with pytest.raises(loop.LoopError):
        loop.damping(0.0, 0.1)
    assert loop.damping(0.3, 0.1) > loop.damping(0.3, 0.2)


def test_margin_from_damping_known_values():
    assert loop.margin_from_damping_deg(0.5) == pytest.approx(51.83, abs=0.01)
    assert loop.margin_from_damping_deg(0.707) == pytest.approx(65.5, abs=0.1)


def test_step_that_never_reaches_final_value_fails():
    times = np.linspace(0, 1e-6, 1001)
    with pytest.raises(loop.LoopError):
        loop.first_extrema(times, 1 - np.exp(-times / 1e-7))


def test_step_cut_before_its_undershoot_ends_fails():
    times = np.linspace(0, 1e-6, 10001)
    full = second_order_step(0.3, times)
    cut = np.flatnonzero(full < 1)
    end = cut[cut > np.argmax(full)][0] + 5
    with pytest.raises(loop.LoopError):
        loop.first_extrema(times[:end], full[:end])


def test_loop_rejects_bad_values():
    with pytest.raises(loop.LoopError):
        loop.Loop(icp=-1e-3, gm=GM, c1=C1, c2=C2, a=A, kvco=KVCO, n=N)
    with pytest.raises(loop.LoopError):
        loop.Loop(icp=1e-3, gm=float("nan"), c1=C1, c2=C2, a=A, kvco=KVCO, n=N)

# 9 MHz code at slow, wcode 7 (model bench, run klu-slow)
SLOW_9MHZ = dict(icp=0.000659838 * 10 / 7, gm=2.79508e-05 * 10 / 7, c1=4.83414e-12, c2=1.4874e-13, a=1.98274,
                 kvco=2.70258e+08, n=32, r2=5518.66, c3=2.8892e-13, cvctl=1.798e-13)
REF_HZ = 200e6
DIVIDER_DELAY = 0.5507e-9


def impulse_step(model, step_s, ref_hz, stop=300e-9, per_period=50):
    """Feedback time shift after a reference step, with the pump's charge as an impulse at each reference edge."""
    a_matrix, b_vector = loop.state_space(model)
    period = 1 / ref_hz
    dt = period / per_period
    propagate = loop.expm(a_matrix * dt)
    omega = 2 * math.pi * ref_hz
    steps = int(stop / dt)
    lag = int(round(DIVIDER_DELAY / dt))
    state = np.zeros(a_matrix.shape[0])
    shift = np.zeros(steps + 1)
    for k in range(steps):
        if k % per_period == per_period // 2:
            error = step_s - (shift[k - lag] if k >= lag else 0.0)
            state = state + b_vector * model.icp * error
        state = propagate @ state
        shift[k + 1] = state[-1] / omega
    return np.arange(steps + 1) * dt, shift


def test_impulse_sampled_step_matches_the_divider_delay_loop():
    times, shift = impulse_step(loop.Loop(delay=0.0, **SLOW_9MHZ), 75e-12, REF_HZ)
    sampled_overshoot = shift.max() - 75e-12
    continuous = loop.phase_step(loop.Loop(delay=DIVIDER_DELAY, **SLOW_9MHZ), 75e-12, REF_HZ)
    held = loop.phase_step(loop.Loop(delay=DIVIDER_DELAY + 0.5 / REF_HZ, **SLOW_9MHZ), 75e-12, REF_HZ)
    assert abs(continuous[1] * 75e-12 / sampled_overshoot - 1) < 0.05
    assert held[1] * 75e-12 / sampled_overshoot > 1.4


# damping margin from the step's own extremes

@pytest.mark.parametrize("zeta", [0.3, 0.6])
def test_step_damping_reads_a_synthesized_second_order_step(zeta):
    times = np.linspace(0, 3e-6, 300001)
    found, reason = loop.step_damping(times, second_order_step(zeta, times))
    assert reason is None
    assert found == pytest.approx(zeta, abs=2e-4)


def test_step_damping_scales_with_the_final_value():
    times = np.linspace(0, 3e-6, 300001)
    found, _ = loop.step_damping(times, 0.47 * second_order_step(0.4, times), final=0.47)
    assert found == pytest.approx(0.4, abs=2e-4)


def test_step_damping_of_a_lighter_loop_is_smaller():
    times = np.linspace(0, 3e-6, 300001)
    light, _ = loop.step_damping(times, second_order_step(0.25, times))
    heavy, _ = loop.step_damping(times, second_order_step(0.5, times))
    assert light < heavy
    assert loop.margin_from_damping_deg(light) < loop.margin_from_damping_deg(heavy)


def test_step_settling_from_above_gives_no_damping():
    times = np.linspace(0, 2e-6, 20001)
    # one overshoot of 20 % that decays back to the final value without passing it
    phase = 1 - np.exp(-times / 50e-9) + 0.2 * (times / 100e-9) * np.exp(1 - times / 100e-9)
    found, reason = loop.step_damping(times, phase)
    assert found is None
    assert "no undershoot" in reason


def test_step_that_never_overshoots_gives_no_damping():
    times = np.linspace(0, 2e-6, 20001)
    found, reason = loop.step_damping(times, 1 - np.exp(-times / 1e-7))
    assert found is None
    assert "never passes" in reason


def test_step_damping_of_garbled_input_fails():
    times = np.linspace(0, 1e-6, 1001)
    phase = second_order_step(0.3, times)
    phase[500] = np.nan
    with pytest.raises(loop.LoopError, match="not finite"):
        loop.step_damping(times, phase)
    with pytest.raises(loop.LoopError, match="equal counts"):
        loop.step_damping(times[:-1], second_order_step(0.3, times))


def test_step_margin_of_the_core_loop_with_and_without_undershoot():
    # at 3 MHz crossover the core rings once below its final value, at 9 MHz it settles from above
    ringing, _, _ = core_loop(crossover_hz=3e6, delay=0.55e-9)
    margin, reason = loop.step_margin_deg(ringing)
    assert reason is None
    assert 60 < margin < 80
    settling, _, _ = core_loop(crossover_hz=9e6, delay=0.55e-9)
    margin, reason = loop.step_margin_deg(settling)
    assert margin is None
    assert "no undershoot" in reason
