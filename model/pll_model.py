#!/usr/bin/env python3
import argparse
import importlib.util
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import blocks, fit, gain_table, jitter, loop, params, phase_noise, spice, zero_target  # noqa: E402
from model.spice import Environment, SimulationError, run_decks  # noqa: E402

REF_HZ = 200e6
RATIO = 32
BANDWIDTHS_MHZ = (3, 6, 9)
BANDS = 64
SURVEY_BANDS = (0, 21, 42, 63)
SURVEY_VOLTS = (0.65,)
LOCK_TARGETS_HZ = (6.2e9, 6.4e9)
PUMP_UNITS = 172
RAMP_FARAD = 0.76e-12
RAMP_VOLTS = 0.5
NOMINAL_PRESET_SPACING = 0.2
# the logic counts fbq (fb/4) over 51200 cycles of clk100 at each preset
COUNT_SECONDS = 51200 / 100e6
ZERO_SECONDS = 16384 / 100e6
FBQ_RATIO = 4
RANGE_ICP_SCALE, RANGE_GM_SCALE = 0.25, 0.5
RANGE_RATIO_LIMIT = 0.1
TABLE_DRIFT_LIMIT = 0.005
JITTER_BANDWIDTH_MHZ = 6
# the estimate runs two transients at 200 points a cycle, so it is made at the corner of its row alone
JITTER_CORNERS = ("slow",)
# outside signoff, a nonempty MODEL_JITTER_SCHEMATIC (or --jitter-schematic) lets the estimate run on the
# schematic's cpfilter, and its figures then carry the prefix schematic_ so that no row can read them
SCHEMATIC_VARIABLE = "MODEL_JITTER_SCHEMATIC"
SPECTRA_FILE = "phase_noise.txt"
TAIL_NICE = 15


class ModelError(Exception):
    pass


def figure(name, value):
    number = float(value)
    if not math.isfinite(number):
        raise ModelError(f"figure {name} is {number}")
    print(f"{name} = {number:.6g}", flush=True)


def note(text):
    print(f"note: {text}", flush=True)


def coil_inductance():
    text = (ROOT / "spice" / "coil.spice").read_text()
    match = re.search(r"^\s*l\S*\s+\S+\s+\S+\s+([0-9.]+)n\b", text, re.M | re.I)
    if not match:
        raise ModelError("spice/coil.spice has no inductor in nH")
    return float(match.group(1)) * 1e-9


# block measurements

def pump_tables(values):
    icp, gm, a, c1, c2 = [], [], [], [], []
    for code in range(blocks.CODES):
        tag = f"{code}_0"
        up, dn = values[f"iup_{tag}"], values[f"idn_{tag}"]
        if not (up > 0 and dn > 0):
            raise ModelError(f"vbcode {code}: pump current up {up:g} A, dn {dn:g} A; both must be positive")
        icp.append((up + dn) / 2)
        gm.append(values[f"gm_{tag}"])
        a.append(values[f"agm_{tag}"] / values[f"gm_{tag}"])
        c1.append(values[f"c1_{tag}"])
        c2.append(values[f"cx_{tag}"] - values[f"c1_{tag}"])
    tables = {name: np.array(column) for name, column in
              (("icp", icp), ("gm", gm), ("a", a), ("c1", c1), ("c2", c2))}
    for name, column in tables.items():
        if not (np.isfinite(column).all() and (column > 0).all()):
            raise ModelError(f"{name} is not positive at every vbcode")
    if np.any(np.diff(tables["icp"]) <= 0):
        raise ModelError("pump current does not rise with vbcode")
    tables.update(range_scales(values))
    return tables


def range_scales(values):
    """Pump current and gm at range 1 over range 0, measured at the checked codes and interpolated over vbcode."""
    codes = list(blocks.WCODE_CHECK_CODES)
    icp, gm = [], []
    for code in codes:
        try:
            low = (values[f"iup_{code}_0"] + values[f"idn_{code}_0"]) / 2
            high = (values[f"iup_{code}_r1"] + values[f"idn_{code}_r1"]) / 2
            icp.append(high / low)
            gm.append(values[f"gm_{code}_r1"] / values[f"gm_{code}_0"])
        except KeyError as error:
            raise ModelError(f"vbcode {code}: no range-1 figure {error}") from None
    for name, ratios, rule in (("pump current", icp, RANGE_ICP_SCALE), ("gm", gm, RANGE_GM_SCALE)):
        for code, ratio in zip(codes, ratios):
            if not (math.isfinite(ratio) and abs(ratio / rule - 1) < RANGE_RATIO_LIMIT):
                raise ModelError(f"vbcode {code}: range-1 {name} is {ratio:g} of range 0, planned {rule:g}")
    every = np.arange(blocks.CODES)
    return {"range_icp": np.interp(every, codes, icp), "range_gm": np.interp(every, codes, gm)}


def range_error(tables):
    """Worst departure of the measured range-1 ratios from the planned 1/4 and 1/2."""
    return (float(np.max(np.abs(tables["range_icp"] / RANGE_ICP_SCALE - 1))),
            float(np.max(np.abs(tables["range_gm"] / RANGE_GM_SCALE - 1))))


def wcode_error(values):
    """Worst departure of pump current and gm from the (3 + wcode)/3 rule at the checked codes."""
    worst_icp = worst_gm = 0.0
    for code in blocks.WCODE_CHECK_CODES:
        base_icp = (values[f"iup_{code}_0"] + values[f"idn_{code}_0"]) / 2
        for wcode in range(1, blocks.WCODES):
            rule = (3 + wcode) / 3
            icp = (values[f"iup_{code}_{wcode}"] + values[f"idn_{code}_{wcode}"]) / 2
            worst_icp = max(worst_icp, abs(icp / base_icp / rule - 1))
            worst_gm = max(worst_gm, abs(values[f"gm_{code}_{wcode}"] / values[f"gm_{code}_0"] / rule - 1))
    return worst_icp, worst_gm


def compliance(values, vdda):
    """vctl limits where the pump current has fallen to half, moved out by the half-width of the 0.1 V ramp."""
    off, up, dn = (values[f"compliance_{state}"] for state in ("off", "up", "dn"))
    volts = off[:, 0]
    up_current = up[:, 1] - off[:, 1]
    dn_current = off[:, 1] - dn[:, 1]
    middle = int(np.argmin(np.abs(volts - blocks.HOLD_V)))
    if up_current[middle] <= 0 or dn_current[middle] <= 0:
        raise ModelError("pump current at the window middle is not positive in the compliance sweep")
    high = np.flatnonzero((volts > volts[middle]) & (up_current < up_current[middle] / 2))
    low = np.flatnonzero((volts < volts[middle]) & (dn_current < dn_current[middle] / 2))
    vctl_max = volts[high[0]] + 0.05 if high.size else vdda
    vctl_min = volts[low[-1]] - 0.05 if low.size else 0.0
    return max(vctl_min, 0.0), min(vctl_max, vdda)


def expected_zclk(icp):
    def estimate(code, wcode):
        current = icp[code] * (3 + wcode) / 3 / PUMP_UNITS
        return current / (RAMP_FARAD * RAMP_VOLTS)
    return estimate


def zclk_table(icp, measured):
    """Fit 1/f = k/I + t0 of the replica oscillator over the fit codes, with I the unit current."""
    codes = blocks.GMC_FIT_CODES
    inverse_current = np.array([1 / icp[code] for code in codes])
    period = np.array([1 / measured[code, 0] for code in codes])
    slope, offset = np.polyfit(inverse_current, period, 1)

    def predict(code, wcode):
        return 1 / (slope / (icp[code] * (3 + wcode) / 3) + offset)

    table = np.array([predict(code, 0) for code in range(blocks.CODES)])
    if not (np.isfinite(table).all() and (table > 0).all()):
        raise ModelError("replica oscillator fit gives a frequency that is not positive")
    errors = [abs(predict(code, wcode) / measured[code, wcode] - 1) for code, wcode in measured]
    return table, max(errors)


def settled(tuning, ratio):
    return {point: frequency * ratio for point, frequency in tuning.items()}


def measure(env):
    run_folder = env.folder
    run_folder.mkdir(parents=True, exist_ok=True)

    # filter, oscillator survey, divider and window beside the 300 ns settling deck, which they yield to; then
    # the bands that hold the two targets at the middle of the window, chosen on the settled survey, with the
    # replica oscillator and the varactor load
    with ThreadPoolExecutor(max_workers=1) as pool:
        settling = pool.submit(run_decks, env, blocks.settle_decks(env))
        decks = blocks.filter_decks(env)
        decks.update(blocks.tuning_decks(env, SURVEY_BANDS, "survey", SURVEY_VOLTS))
        decks.update(blocks.divider_decks(env))
        decks.update(blocks.window_decks(env))
        logs = run_decks(env, decks, yielding=True)
        settling.result()
    values = blocks.filter_parse(env, logs)
    window, window_vdda = blocks.window_parse(env)
    tables = pump_tables(values)
    vdda = values["vdda"]
    settle, settle_tau = blocks.settle_parse(env)
    tuning = settled(blocks.tuning_parse(env, SURVEY_BANDS, "survey", SURVEY_VOLTS), settle)
    near = sorted({survey_band(tuning, target) for target in LOCK_TARGETS_HZ})

    expected = expected_zclk(tables["icp"])
    decks = blocks.tuning_decks(env, near, "near")
    decks.update(blocks.gmcosc_decks(env, expected))
    decks.update(blocks.varactor_decks(env, near[0]))
    logs = run_decks(env, decks)
    tuning.update(settled(blocks.tuning_parse(env, near, "near"), settle))
    inductance = coil_inductance()
    oscillator, fit_error = fit.fit_oscillator(tuning, inductance)
    zclk_measured = blocks.gmcosc_parse(logs, expected)
    zclk, zclk_error = zclk_table(tables["icp"], zclk_measured)
    div_delay, div_spread = blocks.divider_parse(env)
    c_oscillator = blocks.varactor_parse(env)
    if not 0 < c_oscillator < 2e-12:
        raise ModelError(f"varactor load {c_oscillator:g} F from the step run is out of range")

    vctl_min, vctl_max = compliance(values, vdda)
    load = blocks.LOAD_CODE
    c1, c2 = tables["c1"][load], tables["c2"][load]
    parameters = {
        "ref_hz": REF_HZ,
        "osc_l_h": oscillator["l"],
        "osc_cfixed_f": oscillator["c_fixed"],
        "osc_cunit_f": oscillator["c_unit"],
        **{f"osc_cvar_f_{k}": value for k, value in enumerate(oscillator["c_var"])},
        "div_delay_s": div_delay,
        **{f"icp_a_{k}": value for k, value in enumerate(tables["icp"])},
        **{f"gm_s_{k}": value for k, value in enumerate(tables["gm"])},
        **{f"zclk_hz_{k}": value for k, value in enumerate(zclk)},
        "c1_f": c1,
        "c2_f": c2,
        "a_ratio": float(np.mean(tables["a"])),
        "r2_ohm": values["r2"],
        "c3_f": values["c_vtune"],
        "cvar_f": c_oscillator,
        "cvctl_f": values["c_vctl_total"] - c1,
        "vctl_min_v": vctl_min,
        "vctl_max_v": vctl_max,
        "vtune_min_v": 0.0,
        "vtune_max_v": vdda,
        "preset_v_0": values["preset_0"],
        "preset_v_1": values["preset_1"],
        "preset_v_2": values["preset_2"],
        # the thresholds at which a drift out of the window raises a flag
        "win_lo_v": window["win_lo_falling"],
        "win_hi_v": window["win_hi_rising"],
        "temp_c": env.temp,
        "pump_sign": 1.0 if values["iup_0_0"] > 0 else -1.0,
    }
    icp_rule, gm_rule = wcode_error(values)
    range_icp, range_gm = range_error(tables)
    checks = {
        "osc_fit_error_pct": fit_error * 100,
        "osc_settle_ppm": (settle - 1) * 1e6,
        "osc_settle_tau_ns": settle_tau * 1e9,
        "zclk_fit_error_pct": zclk_error * 100,
        "wcode_icp_rule_error_pct": icp_rule * 100,
        "wcode_gm_rule_error_pct": gm_rule * 100,
        "range_icp_rule_error_pct": range_icp * 100,
        "range_gm_rule_error_pct": range_gm * 100,
        "vdda_v": vdda,
        "div_delay_ps": div_delay * 1e12,
        "div_delay_spread_ps": div_spread * 1e12,
        "tuning_sign": fit.tuning_sign(oscillator),
        **{f"{name}_v": value for name, value in window.items()},
        "win_lo_hysteresis_mv": (window["win_lo_rising"] - window["win_lo_falling"]) * 1e3,
        "win_hi_hysteresis_mv": (window["win_hi_rising"] - window["win_hi_falling"]) * 1e3,
        "window_vdda_v": window_vdda,
    }
    return {"parameters": parameters, "tables": tables, "oscillator": oscillator, "checks": checks,
            "tuning": tuning}


def survey_band(survey, target):
    """Band nearest target at the window middle, from 1/f^2 straight in the band code over the survey."""
    bands = sorted(band for band, _ in survey)
    if len(bands) < 2:
        raise ModelError(f"the survey needs at least two bands, got {len(bands)}")
    inverse = [1 / survey[band, tune] ** 2 for band, tune in sorted(survey)]
    slope, offset = np.polyfit(bands, inverse, 1)
    if slope == 0:
        raise ModelError("the survey frequency does not change with the band code")
    band = (1 / target**2 - offset) / slope
    return int(np.clip(round(band), 0, BANDS - 1))


def nearest_band(model, target, tune=0.65):
    return min(range(blocks.CODES), key=lambda band: abs(fit.frequency_at(model, band, tune) - target))


def gain_volts(tables):
    reff = (tables["c1"] + tables["c2"]) / (tables["c1"] * (1 + tables["a"]) * tables["gm"])
    range0 = tables["icp"] * reff
    return [list(range0), list(range0 * tables["range_icp"] / tables["range_gm"])]


# calibration in the logic's harness

def load_harness():
    path = ROOT / "tb" / "calibrate.py"
    if not path.is_file():
        raise ModelError("the calibration harness tb/calibrate.py is missing")
    spec = importlib.util.spec_from_file_location("calibration_harness", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


FAILURE_CODES = {1: "no band brackets the target", 2: "Kvco below 150 MHz/V", 3: "Kvco above 260 MHz/V"}


def calibrate(parameter_file, folder):
    """Codes chosen by the logic for each bandwidth, and the failures that it reported."""
    harness = load_harness()
    results, failures = {}, []
    for bandwidth in BANDWIDTHS_MHZ:
        try:
            results[bandwidth] = harness.calibrate(parameter_file, bandwidth, RATIO, folder)
        except harness.HarnessError as error:
            raise ModelError(f"calibration at the {bandwidth} MHz code failed: {error}") from None
        status = results[bandwidth]["status"]
        if status != 0:
            reason = FAILURE_CODES.get(status, "unknown failure code")
            failures.append(f"calibration at the {bandwidth} MHz code failed with status {status} ({reason}, "
                            f"{results[bandwidth]['kvco_mhz_per_v']:.1f} MHz/V counted)")
    return results, failures


def stand_in_codes(measured, band, kvco_hz, bandwidth):
    """Codes picked by the plan's rule from a Kvco, where the logic itself gave up.

    vbcode is the gain-table entry nearest 2 pi N f / Kvco, and wcode puts the zero nearest a fifth of the
    target. It serves only to show the loop at the codes the trim would reach.
    """
    tables = measured["tables"]
    range_bit = 1 if bandwidth == 3 else 0
    gains = gain_volts(tables)[range_bit]
    wanted = 2 * math.pi * RATIO * bandwidth * 1e6 / kvco_hz
    vbcode = min(range(blocks.CODES), key=lambda code: abs(gains[code] - wanted))
    core = tables["c1"][vbcode] + tables["c2"][vbcode]
    gm_wanted = 2 * math.pi * core * bandwidth * 1e6 / 5
    scale = tables["range_gm"][vbcode] if range_bit else 1
    wcode = min(range(8), key=lambda w: abs(tables["gm"][vbcode] * (3 + w) / 3 * scale - gm_wanted))
    return {"band": band, "vbcode": vbcode, "wcode": wcode, "range": range_bit,
            "kvco_mhz_per_v": kvco_hz / 1e6, "status": 0, "lock": 0}


# linear loop at the chosen codes

def loop_at(measured, codes, gain_ratio=1.0):
    """The linear loop at the codes, with the pump current scaled by gain_ratio, and the lock vtune."""
    p = measured["parameters"]
    tables = measured["tables"]
    vbcode, wcode, range_bit, band = codes["vbcode"], codes["wcode"], codes["range"], codes["band"]
    scale = (3 + wcode) / 3
    icp = tables["icp"][vbcode] * scale * (tables["range_icp"][vbcode] if range_bit else 1) * gain_ratio
    gm = tables["gm"][vbcode] * scale * (tables["range_gm"][vbcode] if range_bit else 1)
    target = RATIO * p["ref_hz"]
    tune = fit.lock_vtune(measured["oscillator"], band, target)
    slope = fit.local_kvco(measured["oscillator"], band, tune)
    sign = fit.tuning_sign(measured["oscillator"])
    # the top level swaps the pump for a negative Kvco, so the loop sees its magnitude
    if slope * sign <= 0:
        raise ModelError(f"band {band}: local Kvco {slope:g} Hz/V at {tune:.3f} V goes against the tuning curve")
    kvco = abs(slope)
    # the pump's pulses are far narrower than the reference period, so the detector samples as an impulse
    # train, whose baseband term carries no half-period delay; the divider's delay alone stays in the loop
    model = loop.Loop(icp=icp, gm=gm, c1=tables["c1"][vbcode], c2=tables["c2"][vbcode], a=tables["a"][vbcode],
                      kvco=kvco, n=RATIO, r2=p["r2_ohm"], c3=p["c3_f"] + p["cvar_f"], cvctl=p["cvctl_f"],
                      delay=p["div_delay_s"])
    return model, tune


def zero_rows(measured, calibration):
    """The loop and the logic's zclk count at wcode 4 and the codes chosen, one row for each bandwidth."""
    rows = []
    for bandwidth in BANDWIDTHS_MHZ:
        codes = dict(calibration[bandwidth], wcode=4)
        model, _ = loop_at(measured, codes)
        count = measured["parameters"][f"zclk_hz_{codes['vbcode']}"] * 7 / 3 * ZERO_SECONDS
        if codes["range"]:
            count *= RANGE_GM_SCALE
        rows.append(zero_target.row_from_loop(bandwidth, codes["range"], codes["vbcode"], model, count))
    return rows


def budget(measured, codes, tune, kvco_local, typical_gain):
    """Terms of the bandwidth budget at one code, each as a relative error."""
    p = measured["parameters"]
    oscillator = measured["oscillator"]
    band, vbcode, range_bit = codes["band"], codes["vbcode"], codes["range"]
    low, high = p["preset_v_0"], p["preset_v_2"]
    f_low = fit.frequency_at(oscillator, band, low)
    f_high = fit.frequency_at(oscillator, band, high)
    chord = abs(f_high - f_low) / (high - low)
    counts = abs(f_high - f_low) / (RATIO * FBQ_RATIO) * COUNT_SECONDS
    gain = gain_volts(measured["tables"])[range_bit]
    neighbours = [gain[k] for k in (vbcode - 1, vbcode + 1) if 0 <= k < len(gain)]
    step = max(abs(value - gain[vbcode]) for value in neighbours) / 2 / gain[vbcode]
    return {
        "count": 2 / counts,
        "chord": chord / kvco_local - 1,
        "preset": (high - low) / NOMINAL_PRESET_SPACING - 1,
        "vbcode_step": step,
        "gain_table": gain[vbcode] / typical_gain[range_bit][vbcode] - 1,
    }


# detector and pump gain near lock

def pump_gains(env, measured, calibration):
    """Near-lock gain of detector and pump at each bandwidth's codes, against the static pump current.

    The charge per cycle is measured against the feedback's skew on the corner's cpfilter with vctl held at
    the lock vtune; the gain is the magnitude of its slope, which must have the sign that the top level's
    wiring of the pump gives the loop.
    """
    decks, statics = {}, {}
    for bandwidth in BANDWIDTHS_MHZ:
        codes = calibration[bandwidth]
        model, tune = loop_at(measured, codes)
        statics[bandwidth] = model.icp
        decks[f"pump_gain_{bandwidth}mhz"] = blocks.gain_deck(env, codes, tune)
    logs = run_decks(env, decks)
    sign = fit.tuning_sign(measured["oscillator"])
    skews = [skew * 1e-12 for skew in blocks.GAIN_SKEWS_PS]
    gains = {}
    for bandwidth in BANDWIDTHS_MHZ:
        name = f"pump_gain_{bandwidth}mhz"
        charges = blocks.gain_parse(logs[name], source=f"{name} log")
        offset, slope = blocks.near_lock_gain(skews, charges)
        # a lagging feedback must move vctl so that the oscillator speeds up
        if slope * sign <= 0:
            raise ModelError(f"{name}: the charge changes by {slope * 1e3:.3g} mA against the feedback's lag, "
                             f"the wrong sign for a Kvco of sign {sign:+g}")
        gains[bandwidth] = {"gain": abs(slope), "static": statics[bandwidth], "offset": offset,
                            "ratio": abs(slope) / statics[bandwidth], "charges": charges}
    return gains


def loop_figures(model):
    crossover = loop.unity_gain_hz(model)
    margin = loop.phase_margin_deg(model, crossover)
    step_margin, no_damping = loop.step_margin_deg(model)
    return crossover, margin, step_margin, no_damping


def evaluate(measured, calibration, typical_gain, gains=None):
    """Loop figures at the codes with the near-lock pump gain, and beside them with the static current.

    Without gains (the stand-in codes) the loop takes the static current alone.
    """
    report = {}
    for bandwidth in BANDWIDTHS_MHZ:
        codes = calibration[bandwidth]
        static_model, _ = loop_at(measured, codes)
        static_crossover, static_margin, _, _ = loop_figures(static_model)
        ratio = gains[bandwidth]["ratio"] if gains else 1.0
        model, tune = loop_at(measured, codes, gain_ratio=ratio)
        crossover, margin, step_margin, no_damping = loop_figures(model)
        report[bandwidth] = {
            "codes": codes,
            "vtune": tune,
            "kvco": model.kvco,
            "crossover": crossover,
            "error": crossover / (bandwidth * 1e6) - 1,
            "margin": margin,
            "step_margin": step_margin,
            "no_damping": no_damping,
            "closed_3db": loop.closed_loop_3db_hz(model),
            "zero": model.zero_hz,
            "budget": budget(measured, codes, tune, model.kvco, typical_gain),
            "static_crossover": static_crossover,
            "static_margin": static_margin,
            "static_error": static_crossover / (bandwidth * 1e6) - 1,
            "gain": gains[bandwidth] if gains else None,
        }
    return report


def phase_step_at(measured, codes, step_s=75e-12):
    """First-peak time and first overshoot of the linear loop after a reference phase step, at given codes."""
    model, _ = loop_at(measured, codes)
    return loop.phase_step(model, step_s, measured["parameters"]["ref_hz"])


def print_report(report, prefix):
    def named(name, value):
        figure(prefix + name, value)

    for bandwidth, result in report.items():
        codes = result["codes"]
        for name in ("band", "vbcode", "wcode", "range"):
            named(f"{name}_{bandwidth}mhz", codes[name])
        named(f"kvco_logic_mhz_per_v_{bandwidth}mhz", codes["kvco_mhz_per_v"])
        named(f"kvco_local_mhz_per_v_{bandwidth}mhz", result["kvco"] / 1e6)
        named(f"vtune_lock_v_{bandwidth}mhz", result["vtune"])
        named(f"bw_mhz_{bandwidth}mhz", result["crossover"] / 1e6)
        named(f"pm_deg_{bandwidth}mhz", result["margin"])
        named(f"step_undershoot_found_{bandwidth}mhz", int(result["step_margin"] is not None))
        if result["step_margin"] is not None:
            named(f"pm_step_deg_{bandwidth}mhz", result["step_margin"])
        elif not prefix:
            note(f"no damping margin at the {bandwidth} MHz code: {result['no_damping']}")
        named(f"closed_loop_3db_mhz_{bandwidth}mhz", result["closed_3db"] / 1e6)
        for term, value in result["budget"].items():
            named(f"budget_{term}_pct_{bandwidth}mhz", value * 100)
        if result["gain"] is not None:
            gain = result["gain"]
            named(f"pump_gain_ua_{bandwidth}mhz", gain["gain"] * 1e6)
            named(f"pump_static_ua_{bandwidth}mhz", gain["static"] * 1e6)
            named(f"pump_gain_ratio_{bandwidth}mhz", gain["ratio"])
            named(f"pump_lock_offset_ps_{bandwidth}mhz", gain["offset"] * 1e12)
            named(f"static_bw_mhz_{bandwidth}mhz", result["static_crossover"] / 1e6)
            named(f"static_pm_deg_{bandwidth}mhz", result["static_margin"])
    margins = [result["margin"] for result in report.values()]
    for term in ("count", "chord", "preset", "vbcode_step", "gain_table"):
        named(f"budget_{term}_pct", max(abs(result["budget"][term]) for result in report.values()) * 100)
    named("pm_min_deg", min(margins))
    named("pm_max_deg", max(margins))
    named("pm_spread_deg", max(margins) - min(margins))
    # the row is left without a figure unless every code has both extremes
    if all(r["step_margin"] is not None for r in report.values()):
        named("pm_step_error_deg", max(abs(r["step_margin"] - r["margin"]) for r in report.values()))
    elif not prefix:
        note("no pm_step_error_deg, since a step response has no undershoot to read the damping from")
    named("bw_error_pct", max(abs(result["error"]) for result in report.values()) * 100)
    if all(result["gain"] is not None for result in report.values()):
        named("static_bw_error_pct", max(abs(result["static_error"]) for result in report.values()) * 100)
        named("static_pm_min_deg", min(result["static_margin"] for result in report.values()))
        named("pump_gain_near_lock_error_pct",
              max(abs(result["gain"]["ratio"] - 1) for result in report.values()) * 100)


def run(env, update_table=False):
    """Measure the blocks at the corner, write the parameter file and calibrate in the harness.

    Returns the measurement, the codes chosen for each bandwidth, the gain table that the budget compares
    with and the calibration failures, so that the loop bench can ask phase_step_at for the response at
    the same codes. The loop figures wait for the near-lock pump gain, which main measures afterwards.
    """
    measured = measure(env)
    parameter_file = env.folder / "pll.params"
    params.write(parameter_file, measured["parameters"],
                 [f"loop model parameters at the {env.corner} corner", "generated by model/pll_model.py"])

    gains = gain_volts(measured["tables"])
    gain_table.write_csv(env.folder / "gain_corner.csv", gains)
    typical_gain = gain_table.read_csv(gain_table.CSV_PATH)
    drift = max(abs(gains[0][code] / typical_gain[0][code] - 1) for code in range(blocks.CODES))
    if update_table:
        if env.corner != "typical":
            raise ModelError("the gain table is taken at the typical corner only")
        gain_table.write_csv(gain_table.CSV_PATH, gains)
        gain_table.SVH_PATH.write_text(gain_table.svh_text(gain_table.read_csv(gain_table.CSV_PATH)))
        typical_gain = gain_table.read_csv(gain_table.CSV_PATH)
    elif env.corner == "typical" and drift > TABLE_DRIFT_LIMIT:
        note(f"the committed gain table is {drift * 100:.2f} % from this typical run; make gain-table renews it")

    note("the trim and the loop take range 1 from its measured pump current and gm; the parameter file and "
         "zclk keep the planned 1/4 and 1/2")
    for name, value in measured["checks"].items():
        figure(name, value)
    figure("gain_table_drift_pct", drift * 100)

    calibration, failures = calibrate(parameter_file, env.folder / "verilator")
    for bandwidth, codes in calibration.items():
        figure(f"calibration_status_{bandwidth}mhz", codes["status"])
    if failures:
        return measured, calibration, typical_gain, failures
    rows = zero_rows(measured, calibration)
    zero_target.write_csv(env.folder / "zero_corner.csv", rows)
    if update_table:
        zero_target.write_csv(zero_target.CSV_PATH, rows)
        zero_target.SVH_PATH.write_text(zero_target.svh_text(zero_target.read_csv(zero_target.CSV_PATH)))
        note("the zclk target was renewed after this run's calibration, which used the previous one")
    return measured, calibration, typical_gain, []


# jitter estimate at the 6 MHz code

def jitter_decks(env, measured, calibration, allow_schematic):
    """The noise decks of the estimate at the corner that holds it: (decks' results, None), or (None, reason)."""
    if env.corner not in JITTER_CORNERS:
        return None, f"no jitter estimate at the {env.corner} corner, since it is made at {', '.join(JITTER_CORNERS)} alone"
    if jitter.schematic_cpfilter(env.netlists) and not allow_schematic:
        return None, ("model bench: no jitter_ps, because the cpfilter in SIGNOFF_NETLIST is the schematic's own "
                      "(build/xschem/cpfilter.spice) and the estimate is made on its extraction")
    codes = calibration[JITTER_BANDWIDTH_MHZ]
    _, tune = loop_at(measured, codes)
    return jitter.measure(env, codes["band"], tune, RATIO * REF_HZ, codes), None


def jitter_report(env, measured, calibration, gains, noise, reason):
    """Print the jitter estimate and its shares from the noise decks, or say why there is none: a corner without
    the estimate as a note, the schematic's cpfilter on stderr."""
    if noise is None:
        if env.corner not in JITTER_CORNERS:
            note(reason)
        else:
            print(reason, file=sys.stderr)
        return
    schematic = jitter.schematic_cpfilter(env.netlists)
    source = "schematic" if schematic else "extraction"
    prefix = "schematic_" if schematic else ""
    codes = calibration[JITTER_BANDWIDTH_MHZ]
    model, _ = loop_at(measured, codes, gain_ratio=gains[JITTER_BANDWIDTH_MHZ]["ratio"])
    result = jitter.estimate(noise, model, REF_HZ)
    note(f"jitter figures are estimates from the ISF of charge kicks, .noise at frozen phases of the cycle and "
         f"at the locked filter, and the plan's crystal, on the {source}'s cpfilter")
    note("the dividers, detector, div2 and output buffer add noise that the estimate does not count")
    figure(prefix + "jitter_ps", result["total"] * 1e12)
    for name, value in result["shares"].items():
        figure(f"{prefix}jitter_{name}_ps", value * 1e12)
    isf = result["isf"]
    figure(prefix + "isf_rms_rad_per_pc", result["isf_rms"] * 1e-12)
    figure(prefix + "isf_dc_rad_per_pc", result["isf_dc"] * 1e-12)
    figure(prefix + "isf_window_spread_fs", isf["spread"] * 1e15)
    figure(prefix + "tank_amplitude_v", isf["amplitude"])
    figure(prefix + "pump_pulse_ps", result["loop_noise"]["width"] * 1e12)
    for offset in (1e5, 1e6):
        free = np.interp(offset, result["grid"], result["oscillator"])
        figure(f"{prefix}vco_free_dbc_{offset / 1e6:g}mhz".replace(".", "p"), phase_noise.rad2_to_dbc(free))
    total = sum(result["output"].values())
    for offset in (1e5, 1e6, 1e7):
        level = phase_noise.rad2_to_dbc(np.interp(offset, result["grid"], total))
        figure(f"{prefix}output_dbc_{offset / 1e6:g}mhz".replace(".", "p"), level)
    comments = [f"phase noise estimate on the {result['carrier'] / 1e9:g} GHz output, rad^2/Hz one-sided",
                f"corner {env.corner}, {JITTER_BANDWIDTH_MHZ} MHz code (band {codes['band']}, vbcode "
                f"{codes['vbcode']}, wcode {codes['wcode']}, range {codes['range']}), {source} cpfilter",
                f"run {env.folder.name}, written by model/pll_model.py"]
    phase_noise.write_spectra(env.folder / SPECTRA_FILE, result["grid"], result["output"], comments)


def main(argv=None):
    parser = argparse.ArgumentParser(description="loop model of the PLL at the corner that signoff gives")
    parser.add_argument("--update-table", action="store_true",
                        help="at typical, rewrite the gain table and the zclk target (model/gain_typical.csv, "
                             "model/zero_typical.csv and their headers in rtl) from this run")
    parser.add_argument("--jitter-schematic", action="store_true",
                        help=f"make the jitter estimate on the schematic's cpfilter, for development outside "
                             f"signoff (as does a nonempty {SCHEMATIC_VARIABLE})")
    parser.add_argument("--jobs", type=int, default=0, help="at most this many ngspice runs at once")
    args = parser.parse_args(argv)
    if args.jobs < 0:
        raise ModelError("--jobs takes a positive count")
    if args.jobs:
        spice.PARALLEL_RUNS = args.jobs
    env = Environment.from_os()
    allow_schematic = args.jitter_schematic or bool(os.environ.get(SCHEMATIC_VARIABLE))
    measured, calibration, typical_gain, failures = run(env, args.update_table)
    # the loop benches wait for the measurement and the codes alone, so the rest gives way to them
    os.nice(TAIL_NICE)
    if not failures:
        # the noise decks take no loop gain, so they run beside the near-lock pump gain's decks
        with ThreadPoolExecutor(max_workers=1) as pool:
            noise = pool.submit(jitter_decks, env, measured, calibration, allow_schematic)
            gains = pump_gains(env, measured, calibration)
            print_report(evaluate(measured, calibration, typical_gain, gains), "")
            jitter_report(env, measured, calibration, gains, *noise.result())
        return 0

    # the row figures stay unprinted; the loop at the plan's codes is shown under other names
    for failure in failures:
        print(f"model bench failed: {failure}", file=sys.stderr)
    oscillator, p = measured["oscillator"], measured["parameters"]
    band = nearest_band(oscillator, RATIO * REF_HZ, p["preset_v_1"])
    chord = (abs(fit.frequency_at(oscillator, band, p["preset_v_2"]) - fit.frequency_at(oscillator, band, p["preset_v_0"]))
             / NOMINAL_PRESET_SPACING)
    stand_in = {bandwidth: stand_in_codes(measured, band, chord, bandwidth) for bandwidth in calibration}
    note("calibration failed, so the loop below is evaluated at codes picked by the plan's rule from the band "
         "nearest the target and the chord Kvco between the presets, not by the logic; these figures are not "
         "the rows'")
    note("the stand-in loop takes the pump's static current as the detector and pump gain, since the near-lock "
         "gain is measured at the logic's codes alone")
    print_report(evaluate(measured, stand_in, typical_gain), "standin_")
    return 1


FAILURES = (ModelError, SimulationError, fit.FitError, loop.LoopError, params.ParameterError,
            gain_table.TableError, zero_target.TargetError, jitter.JitterError, phase_noise.NoiseError, OSError)

if __name__ == "__main__":
    try:
        sys.exit(main())
    except FAILURES as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
