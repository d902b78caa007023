#!/usr/bin/env python3
import os
import resource
import shutil
import string
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(1, str(ROOT / "benches"))

import deck  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure import corners, edges, loop, power, report, ripple, waves  # noqa: E402

BenchError = deck.BenchError
replace_line = deck.replace_line
control_block = deck.control_block
PERIOD = deck.REF_PERIOD
MODULUS = 32

# tuning points at the chosen band, over the span that vtune crosses while it settles
FIT_VOLTS = [0.45, 0.55, 0.60, 0.65, 0.70, 0.75, 0.85, 0.95]
TABLE_ENDS = (0.0, 1.2)
PROBE_SETTLE = 4e-9
# the tank still drifts by about 0.4 % after 4 ns while the taps and the regulator settle, so every fit probe
# runs as long as the counting one and its frequency is read from 12 ns
FIT_SETTLE = 12e-9
# the counters leave reset early in the fit probe; fb rises as reset ends, before any count, and the
# first counted edge comes 5 to 10.5 ns later, so 21 ns holds two counted edges
PROBE_RESET = 4e-9
PROBE_COUNT_STOP = 21e-9
RESET_EDGE = 1e-9
FIRST_COUNT = 10.5e-9
# varactor load on vtune when the model gives none; the model's varactor run reads 0.23 pF at slow and 0.25 pF at
# fast, while C3 and the wiring stay in the filter cell
VARACTOR = 0.23e-12

# settling run; the frequency error left by the band at the preset takes up to 600 ns to settle through the
# zero's slow tail, so the step comes 800 ns after release
START_ERROR = 0.7e-9
LOCK_TIME = 800e-9
# the early-feedback release, at typical only, starts with the feedback edge this far ahead and runs as long as
# the settling run's lock time, with no step
LEAD_START_ERROR = -0.7e-9
LEAD_CORNERS = ("typical",)
SETTLE_TIME = 300e-9
# largest step of the settling runs: over the first 300 ns at typical, the phase error departs from that of a 5 ps
# run by at most 0.74 ps with 10 ps steps and 1.14 ps with 40 ps steps, which take 396 and 187 CPU seconds against
# 707 (run tmax-typ, schematic bias and regulator, extracted cpfilter); a 20 ps run counted its first oscillator
# edge one period later, started 156 ps further out and was still 2.5 ps away at 300 ns
SETTLING_STEP = "40p"
# the transistor run takes its state from the long settling run 650 ns after release, 150 ns before its step, so
# no second settling run is made; at fast the error undershoots to -350 ps and is back within 15 ps of its final
# value only 600 ns after release, creeping by under 1 ps a cycle from there
PRESETTLE_TIME = 650e-9
# the 10 ps step comes after the state for run 2 is taken, so that run is unchanged, and well before the 75 ps step
SMALL_STEP_TIME = 690e-9
# every oscillator probe of the fit at once, since the settling run waits for the last of them
FIT_PARALLEL = len(FIT_VOLTS)

# transistor run
TRANSISTOR_RESET = 12e-9
TRANSISTOR_CYCLES = 10
KNOWN_ERROR = 50e-12
# power and vdda ripple, held at typical, are read over ten more cycles, once the deviation has been corrected,
# because vdda's ripple follows the phase error
SUPPLY_CORNERS = ("typical",)
SUPPLY_CYCLES = 10
# power and ripple count as in lock only while the phase error stays within the lock rows' 25 ps
SUPPLY_LOCK_ERROR = 25e-12


def controls(vdd, codes, reset, release=None, preset=True):
    text = deck.control_sources(vdd, codes["band"], release, codes["vbcode"], codes["wcode"], codes["range"])
    ramp = 100e-12
    text = replace_line(text, "vrstb ", f"vrstb rstb_src 0 pwl(0 0 {reset:.6e} 0 {reset + ramp:.6e} {vdd})")
    if not preset:
        text = replace_line(text, "vpreset ", "vpreset preset_en_src 0 0")
    return text


def oscillator_probe(run, vdd, codes, vtune, name, counters):
    """Transistor oscillator with its loads at a held vtune: frequency, vdda current, and with counters the fb edge."""
    stop = PROBE_COUNT_STOP
    body = deck.probe_instances(counters)
    body = replace_line(body, "vpreset_level ", f"vpreset_level tune_src 0 {vtune:.4f}")
    body = replace_line(body, "xvco ", "xvco vco_en vtune band[5] band[4] band[3] band[2] band[1] band[0] tankp tankn "
                                       "ibias[1] vdda_osc 0 vco\n* oscillator current\nvsense vdda vdda_osc 0")
    text = deck.deck_head(f"* oscillator probe {name}", vdd) + controls(vdd, codes, PROBE_RESET) + body
    saves = "v(tankp) v(tankn) i(vsense)" + (" v(fb)" if counters else "")
    lets = "let tankdiff = v(tankp) - v(tankn)\nlet drawn = i(vsense)\n"
    names = ["tankdiff", "drawn"]
    if counters:
        lets += "let fbv = v(fb)\n"
        names.append("fbv")
    text += control_block(f"save {saves}\ntran 3p {stop:.3e} 0 3p\n{lets}wrdata {name}.txt {' '.join(names)}")
    deck.ngspice(run, f"{name}.sp", text)

    data = waves.read_wrdata(run / f"{name}.txt", names)
    t = data["time"]
    keep = t > FIT_SETTLE
    result = {
        "frequency": edges.period_frequency(t[keep], data["tankdiff"][keep], 0.0),
        "current": float(np.mean(data["drawn"][keep])),
    }
    if counters:
        fb = edges.crossings(t, data["fbv"], vdd / 2)
        counted = fb[fb > PROBE_RESET + RESET_EDGE]
        result["counted"] = counted.size
        if counted.size:
            osc = edges.crossings(t, data["tankdiff"], 0.0)
            result["delay"] = corners.divider_delay(osc[osc > PROBE_SETTLE], counted)
        # the edge that ends reset has the output stage's own rise time
        after = t > PROBE_RESET
        result["edge"] = corners.rise_time(t[after], data["fbv"][after], 0.1 * vdd, 0.9 * vdd)
    return result


def fit_oscillator(run, vdd, codes, corner, varactor=VARACTOR):
    with ThreadPoolExecutor(max_workers=FIT_PARALLEL) as pool:
        futures = {volts: pool.submit(oscillator_probe, run, vdd, codes, volts, f"fit{index}",
                                      volts == deck.PRESET_VOLTS[deck.PRESET_SEL])
                   for index, volts in enumerate(FIT_VOLTS)}
        points = {volts: future.result() for volts, future in futures.items()}
    preset = points[deck.PRESET_VOLTS[deck.PRESET_SEL]]
    if "counted" not in preset:
        raise BenchError("no fit point sits at the preset vtune")
    print(f"transistor divider at {corner}: {preset['counted']} counted feedback edges in the fit probe")
    if "delay" not in preset:
        # the delay only sets the stand-in's fixed phase between oscillator and feedback edge
        preset["delay"] = 1.0 / preset["frequency"]
        print("  no count, so the stand-in takes a divider delay of one oscillator period")
    volts = np.array(FIT_VOLTS)
    hertz = np.array([points[v]["frequency"] for v in FIT_VOLTS])
    table_volts, table_hertz = corners.tuning_table(volts, hertz, *TABLE_ENDS)
    current = float(np.mean([points[v]["current"] for v in FIT_VOLTS]))
    if current <= 0:
        raise BenchError(f"the oscillator drew {current * 1e3:.3f} mA from vdda")

    # fixed adc, gate and oscillator delays of 1 ps each come off the divider's
    delay = max(preset["delay"] - 3e-12, 1e-12)
    fields = {
        "half": f"{vdd / 2:.4f}", "vdd": f"{vdd:.4f}", "low": f"{0.45 * vdd:.4f}", "high": f"{0.55 * vdd:.4f}",
        "table_volts": " ".join(f"{v:.4f}" for v in table_volts),
        "table_hertz": " ".join(f"{f:.6e}" for f in table_hertz),
        "modulus": str(MODULUS), "high_cycles": str(MODULUS // 2),
        "delay": f"{delay:.4e}", "edge": f"{preset['edge'] / 0.8:.4e}",
        "vdda_ohms": f"{1.0 / current:.2f}", "varactor": f"{varactor:.3e}",
    }
    template = string.Template((ROOT / "benches/behavioural/fitted_loop.spice").read_text())
    try:
        (run / "fitted.spice").write_text(template.substitute(fields))
    except (KeyError, ValueError) as error:
        raise BenchError(f"fitted stand-in template: {error}") from None

    print(f"oscillator fit at {corner}, band {codes['band']}, transistor probes")
    for v, f in zip(volts, hertz):
        print(f"  vtune {v:.2f} V: {f / 1e9:.4f} GHz")
    report.figure("fit_kvco_mhz_per_v", corners.kvco(volts, hertz, deck.PRESET_VOLTS[deck.PRESET_SEL]) / 1e6)
    report.figure("fit_divider_counted_edges", preset["counted"])
    report.figure("fit_divider_delay_ps", preset["delay"] * 1e12)
    report.figure("fit_fb_edge_ps", preset["edge"] * 1e12)
    report.figure("fit_vdda_ma", current * 1e3)
    report.figure("fit_varactor_pf", varactor * 1e12)
    return volts, hertz


def settling_top(vdd, codes, release, reference):
    return controls(vdd, codes, deck.RESET_RELEASE, release) + reference + """
xbias bias_en vbcode[5] vbcode[4] vbcode[3] vbcode[2] vbcode[1] vbcode[0] vb vref
+ ibias[4] ibias[3] ibias[2] ibias[1] ibias[0] vdd 0 bias
xldo ldo_en vref ibias[0] vref_trim[2] vref_trim[1] vref_trim[0] vdda vdd 0 ldo
xpfd ref fb pump_en up upb dn dnb vdd 0 pfd
* falling tuning curve, so the detector's up drives the pump's dn as in the top level
xcpfilter vb wcode[2] wcode[1] wcode[0] range dn dnb up upb pump_en preset_en preset_sel[1] preset_sel[0] vtune vdda 0
+ cpfilter
xvwindow pump_en vtune win_lo win_hi vdda vdd 0 vwindow
xfit vco_en vtune rstb fb ibias[4] ibias[3] ibias[2] ibias[1] vdda vdd 0 oscillator_divider
"""


def settling_head(title, vdd):
    return deck.deck_head(title, vdd) + ".include fitted.spice\n"


def settling_phase(run, vdd, codes):
    """Feedback edges of the settling deck held at the preset, to place the reference."""
    stop = deck.RELEASE + 6e-9
    text = settling_head("* settling deck at the preset", vdd) + settling_top(vdd, codes, 1.0, "vref ref 0 0\n")
    text += control_block(f"save v(fb)\ntran 3p {stop:.3e} 0 {SETTLING_STEP}\nlet fbv = v(fb)\nwrdata settling_phase.txt fbv")
    log = deck.ngspice(run, "settling_phase.sp", text)
    data = waves.read_wrdata(run / "settling_phase.txt", ["fbv"])
    fb = edges.crossings(data["time"], data["fbv"], vdd / 2)
    if len(fb) < 3:
        raise BenchError("the fitted divider gave fewer than three edges before release")
    return fb, deck.analysis_seconds(log)


def first_reference(fb_edges, after, error):
    """First reference edge, whole periods ahead of the one placed error before the first fb edge past after."""
    later = fb_edges[fb_edges > after]
    if later.size:
        anchor = later[0]
    else:
        period = float(np.mean(np.diff(fb_edges)))
        anchor = fb_edges[-1] + period * np.ceil((after - fb_edges[-1]) / period)
    first = anchor - error
    return first - PERIOD * np.floor((first - 1e-9) / PERIOD)


def small_step_at(step_at):
    """Time of the 10 ps step in a settling run whose 75 ps step comes at step_at, or None when it has none."""
    if step_at is None or deck.RELEASE + SMALL_STEP_TIME >= step_at:
        return None
    return deck.RELEASE + SMALL_STEP_TIME


def settling_run(run, vdd, codes, fb_edges, name="settling", lock_time=LOCK_TIME, settle_time=SETTLE_TIME,
                 start_error=START_ERROR):
    """The settling run; with settle_time None it stops lock_time after release with no step, and step_at is None.

    A run whose 75 ps step comes after SMALL_STEP_TIME carries the 10 ps step there too. A negative start_error
    puts the feedback edge ahead of the reference at release.
    """
    release = deck.RELEASE
    if settle_time is None:
        step_at, stop = None, release + lock_time
    else:
        step_at = release + lock_time
        stop = step_at + settle_time
    small_at = small_step_at(step_at)
    first = first_reference(fb_edges, release, start_error)
    reference = deck.reference_source(vdd, first, stop, step_at,
                                      [(small_at, deck.SMALL_STEP)] if small_at is not None else [])
    text = settling_head(f"* {name} run, fitted oscillator and dividers", vdd)
    text += settling_top(vdd, codes, deck.pump_release(first), reference)
    text += control_block(f"""save v(ref) v(fb) v(vtune) v(xcpfilter.vctl) v(xcpfilter.x) v(xcpfilter.vdum) v(vdda)
tran 3p {stop:.4e} 0 {SETTLING_STEP}
let refv = v(ref)
let fbv = v(fb)
let vtune = v(vtune)
let vctl = v(xcpfilter.vctl)
let x = v(xcpfilter.x)
let vdum = v(xcpfilter.vdum)
let vdda = v(vdda)
wrdata {name}.txt refv fbv vtune vctl x vdum vdda""")
    log = deck.ngspice(run, f"{name}.sp", text)
    return deck.analysis_seconds(log), step_at


def sample(t, v, at):
    if at < t[0] or at > t[-1]:
        raise BenchError(f"no sample at {at * 1e9:.3f} ns in a run from {t[0] * 1e9:.3f} to {t[-1] * 1e9:.3f} ns")
    return float(np.interp(at, t, v))


def settling_figures(run, vdd, step_at, name="settling", until=None):
    """Lock figures of a settling run, and with until, of its record cut there as if the run had stopped then."""
    names = ["refv", "fbv", "vtune", "vctl", "x", "vdum", "vdda"]
    data = waves.read_wrdata(run / f"{name}.txt", names)
    if until is not None:
        first_step = small_step_at(step_at) or step_at
        if first_step is not None and until > first_step:
            raise BenchError(f"the record is cut at {until * 1e9:.1f} ns, after its step at {first_step * 1e9:.1f} ns")
        if data["time"][-1] < until:
            raise BenchError(f"the {name} run ends at {data['time'][-1] * 1e9:.1f} ns, before {until * 1e9:.1f} ns")
        keep = data["time"] <= until
        data = {key: values[keep] for key, values in data.items()}
        step_at = None
    t = data["time"]
    ref = edges.crossings(t, data["refv"], vdd / 2)
    fb = edges.crossings(t, data["fbv"], vdd / 2)
    ref_after = ref[ref > deck.RELEASE]
    times, errors = loop.phase_errors(ref_after, fb)
    np.savetxt(run / f"{name}_error.txt", np.column_stack([times, errors]), header="time error_s")
    small_at = small_step_at(step_at)
    if step_at is None:
        step = large_cross = small = "this run has no step"
    else:
        # the lock rows do not rest on the steps, so their figures are left out and the reasons printed; the
        # 75 ps step's trend is fitted before the 10 ps step, whose response would bend the last three blocks
        try:
            step = corners.step_response(times, errors, step_at, deck.STEP, deck.FINAL_CYCLES,
                                         trend_until=small_at)
        except MeasureError as error:
            step = str(error)
        try:
            large_cross = corners.step_crossing(times, errors, step_at, deck.STEP, deck.FINAL_CYCLES,
                                                trend_until=small_at)[0]
        except MeasureError as error:
            large_cross = str(error)
        if small_at is None:
            small = "this run has no 10 ps step"
        else:
            try:
                small = corners.step_crossing(times, errors, small_at, deck.SMALL_STEP, deck.FINAL_CYCLES,
                                              until=step_at)
            except MeasureError as error:
                small = str(error)

    # filter state between pump pulses of the last full cycle
    quiet = ref_after[-1] - PERIOD / 2
    state = {name: sample(t, data[name], quiet) for name in ["vtune", "vctl", "x", "vdum"]}
    return {
        "start": abs(errors[0]),
        "first": float(errors[0]),
        "final": loop.worst_abs(errors, deck.FINAL_CYCLES),
        "ppm": loop.frequency_error_ppm(ref_after, fb, deck.FINAL_CYCLES),
        "settled": float(np.mean(errors[-deck.FINAL_CYCLES:])),
        "step": step,
        "step75_cross": large_cross,
        "step10": small,
        "state": state,
    }


def transistor_phase(run, vdd, codes, vtune):
    """Feedback edges of the transistor oscillator and divider at a held vtune, and its frequency there."""
    stop = TRANSISTOR_RESET + 4 * PERIOD
    body = deck.probe_instances(True)
    body = replace_line(body, "vpreset_level ", f"vpreset_level tune_src 0 {vtune:.5f}")
    text = deck.deck_head("* transistor divider at the settled vtune", vdd) + controls(vdd, codes, TRANSISTOR_RESET) + body
    text += control_block(f"""save v(fb) v(tankp) v(tankn)
tran 3p {stop:.3e} 0 3p
let fbv = v(fb)
let tankdiff = v(tankp) - v(tankn)
wrdata transistor_phase.txt fbv tankdiff""")
    log = deck.ngspice(run, "transistor_phase.sp", text)
    data = waves.read_wrdata(run / "transistor_phase.txt", ["fbv", "tankdiff"])
    t = data["time"]
    fb = edges.crossings(t, data["fbv"], vdd / 2)
    fb = fb[fb > TRANSISTOR_RESET + RESET_EDGE]
    keep = t > PROBE_SETTLE
    frequency = edges.period_frequency(t[keep], data["tankdiff"][keep], 0.0)
    return fb, frequency, deck.analysis_seconds(log)


def transistor_run(run, vdd, codes, fb_edges, target, state, cycles=TRANSISTOR_CYCLES):
    # the first pair falls while the pump is still off, so the detector starts from a clean state
    if fb_edges.size >= 2:
        aligned = fb_edges[1] - target
    else:
        # a divider that does not count in the probe still gets its run, where it is counted
        aligned = TRANSISTOR_RESET + FIRST_COUNT + PERIOD - target
    first = aligned - PERIOD
    # pump_en rises between the first pair and the falling edge before the aligned one, where the detector
    # takes it, so the aligned pair is the first that the pump acts on
    pump_at = aligned - PERIOD / 2 - 1e-9
    stop = aligned + (cycles + 0.6) * PERIOD
    ic = " ".join([f"v(xpll.vtune)={state['vtune']:.6f}", f"v(xpll.xcpfilter.vctl)={state['vctl']:.6f}",
                   f"v(xpll.xcpfilter.x)={state['x']:.6f}", f"v(xpll.xcpfilter.vdum)={state['vdum']:.6f}"])
    text = deck.deck_head(f"* {cycles} reference cycles on transistors, started in lock", vdd)
    text += controls(vdd, codes, TRANSISTOR_RESET, pump_at, preset=False)
    text += deck.reference_source(vdd, first, stop) + deck.top_instance() + f".ic {ic}\n"
    text += control_block(f"""save v(ref) v(xpll.fb) v(xpll.vtune) v(xpll.tankp) v(xpll.tankn) v(vdd) i(vsupply) v(xpll.vdda)
tran 3p {stop:.4e} 0 3p
let refv = v(ref)
let fbv = v(xpll.fb)
let vtune = v(xpll.vtune)
let tankdiff = v(xpll.tankp) - v(xpll.tankn)
let supply = v(vdd)
let drawn = -i(vsupply)
let vdda = v(xpll.vdda)
wrdata transistor.txt refv fbv vtune tankdiff supply drawn vdda""")
    log = deck.ngspice(run, "transistor.sp", text)
    return deck.analysis_seconds(log), aligned


def transistor_figures(run, vdd, aligned, settled, volts, hertz):
    data = waves.read_wrdata(run / "transistor.txt", ["refv", "fbv", "vtune", "tankdiff"])
    t = data["time"]
    ref = edges.crossings(t, data["refv"], vdd / 2)
    fb = edges.crossings(t, data["fbv"], vdd / 2)
    osc = edges.crossings(t, data["tankdiff"], 0.0)
    counted = ref[ref > aligned - PERIOD / 2]
    miscount = corners.count_error(counted, fb, osc, MODULUS, TRANSISTOR_CYCLES)
    window = fb[(fb > counted[0] - PERIOD / 2) & (fb < counted[TRANSISTOR_CYCLES] + PERIOD / 2)]
    if window.size < 2:
        return miscount, None, None, None, None, None
    times, errors = loop.phase_errors(counted[: TRANSISTOR_CYCLES + 1], fb)
    np.savetxt(run / "transistor_error.txt", np.column_stack([times, errors]), header="time error_s")

    deviation = errors[0] - settled
    before = sample(t, data["vtune"], counted[0] - PERIOD / 2)
    after = sample(t, data["vtune"], counted[TRANSISTOR_CYCLES - 1] + PERIOD / 2)
    gain = corners.kvco(volts, hertz, before)
    # the first pulse after the deviation is judged, since the drift over ten cycles has no defined sign
    move = corners.first_correction(t, data["vtune"], counted[0], PERIOD)
    sign_ok = corners.correction_sign_ok(deviation, move, gain)
    return miscount, sign_ok, errors, deviation, move, after - before


def transistor_supply(run, vdd, aligned):
    """Supply power, vdda's peak-to-peak and the worst phase error over the SUPPLY_CYCLES reference cycles of run 2
    that follow its first TRANSISTOR_CYCLES."""
    data = waves.read_wrdata(run / "transistor.txt", ["refv", "fbv", "supply", "drawn", "vdda"])
    t = data["time"]
    ref = edges.crossings(t, data["refv"], vdd / 2)
    counted = ref[ref > aligned - PERIOD / 2]
    last = TRANSISTOR_CYCLES + SUPPLY_CYCLES
    if counted.size < last + 1:
        raise BenchError(f"run 2 holds {counted.size} counted reference edges, fewer than {last + 1}")
    window = counted[TRANSISTOR_CYCLES:last + 1]
    _, errors = loop.phase_errors(window, edges.crossings(t, data["fbv"], vdd / 2))
    begin, end = window[0], window[-1]
    return (power.average_power(t, data["supply"], data["drawn"], begin, end),
            ripple.peak_to_peak(t, data["vdda"], begin, end), float(np.max(np.abs(errors))))


def lead_chain(run, vdd, codes, fb_edges):
    """The early-feedback release in the settling run's form: its figures and analysis seconds."""
    seconds, _ = settling_run(run, vdd, codes, fb_edges, name="lead", settle_time=None, start_error=LEAD_START_ERROR)
    return settling_figures(run, vdd, None, name="lead"), seconds


def settling_chain(run, vdd, codes, fb_edges):
    """Run 1: the long settling run with the step; its figures, its figures PRESETTLE_TIME after release and its
    analysis seconds."""
    seconds, step_at = settling_run(run, vdd, codes, fb_edges)
    presettled = settling_figures(run, vdd, step_at, until=deck.RELEASE + PRESETTLE_TIME)
    return settling_figures(run, vdd, step_at), presettled, seconds


def transistor_chain(run, vdd, codes, presettled, volts, hertz, probe, supply=False):
    """Run 2, started in the state that the settling run reached PRESETTLE_TIME after release, its reference placed
    on the feedback edges of the probe (transistor_phase).

    Returns, for run 2, the miscount, sign, errors, deviation, first correction, vtune drift, the phase offset
    applied, the probe's counted edges and frequency and the analysis seconds of the probe and run 2; with supply,
    run 2 runs SUPPLY_CYCLES longer and the power, vdda ripple and worst phase error over those cycles follow.
    """
    fb, probe_hertz, probe_seconds = probe
    offset = KNOWN_ERROR if presettled["settled"] >= 0 else -KNOWN_ERROR
    cycles = TRANSISTOR_CYCLES + (SUPPLY_CYCLES if supply else 0)
    transistor_seconds, aligned = transistor_run(run, vdd, codes, fb, presettled["settled"] + offset,
                                                 presettled["state"], cycles)
    miscount, sign_ok, errors, deviation, move, drift = transistor_figures(run, vdd, aligned, presettled["settled"],
                                                                           volts, hertz)
    figures = (miscount, sign_ok, errors, deviation, move, drift, offset, fb.size, probe_hertz,
               probe_seconds + transistor_seconds)
    return figures + (transistor_supply(run, vdd, aligned) if supply else (None, None, None))


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "typical")
    run = Path(os.environ["SIGNOFF_DIR"])
    run.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ["SIGNOFF_VDD"])
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", run / ".spiceinit")
    deck.write_cells(run, [])
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_start = children.ru_utime + children.ru_stime

    # model and calibration, then band and fit on transistors
    measured, codes, missing = deck.run_model(run)
    if codes is not None:
        print(f"codes from the logic's calibration at {corner}: band {codes['band']}, vbcode {codes['vbcode']}, "
              f"wcode {codes['wcode']}")
    else:
        band, frequency = deck.search_band(run, vdd)
        print(f"calibration gave no codes, so the runs take vbcode {deck.VBCODE_9MHZ}, wcode {deck.WCODE} and "
              f"the searched band {band} ({frequency:.4f} GHz at the preset, transistor probe, {corner})")
        codes = {"band": band, "vbcode": deck.VBCODE_9MHZ, "wcode": deck.WCODE, "range": 0}
    varactor = measured["parameters"]["cvar_f"] if measured is not None else VARACTOR
    volts, hertz = fit_oscillator(run, vdd, codes, corner, varactor)

    # run 1, then run 2 started in the state that run 1 reached before its step, with the early-feedback release
    # beside them where it is held; the probe that places run 2's reference runs beside run 1 at the vtune where
    # the fit gives N times the reference, which the presettled loop held within 0.4 to 0.9 mV (sign-off run ci-p3)
    try:
        probe_vtune = corners.lock_vtune(volts, hertz, MODULUS / PERIOD)
    except MeasureError as error:
        probe_vtune = deck.PRESET_VOLTS[deck.PRESET_SEL]
        print(f"the probe of run 2 takes the preset vtune of {probe_vtune:.3f} V, since {error}")
    lead, lead_error = None, None
    with ThreadPoolExecutor(max_workers=2) as pool:
        probe = pool.submit(transistor_phase, run, vdd, codes, probe_vtune)
        fb_edges, phase_seconds = settling_phase(run, vdd, codes)
        lead_future = pool.submit(lead_chain, run, vdd, codes, fb_edges) if corner in LEAD_CORNERS else None
        settling, presettled, settling_seconds = settling_chain(run, vdd, codes, fb_edges)
        transistor = transistor_chain(run, vdd, codes, presettled, volts, hertz, probe.result(),
                                      corner in SUPPLY_CORNERS)
        if lead_future is not None:
            try:
                lead = lead_future.result()
            except (BenchError, MeasureError) as error:
                lead_error = error

    print(f"run settling, behavioural oscillator and dividers fitted at {corner}, "
          "detector, pump, filter, bias and regulator on transistors")
    report.figure("start_error_ps", settling["start"] * 1e12)
    report.figure("final_error_ps", settling["final"] * 1e12)
    report.figure("freq_error_ppm", abs(settling["ppm"]))
    report.figure("settled_error_ps", settling["settled"] * 1e12)
    modelled = missing is None
    if isinstance(settling["step"], str):
        print(f"no step figures: {settling['step']}")
        missing = missing or f"the settling run's step response has no figures ({settling['step']})"
    else:
        peak_time, overshoot, final_shift = settling["step"]
        report.figure("step_peak_ns", peak_time * 1e9)
        report.figure("step_overshoot_ps", overshoot * 1e12)
        report.figure("step_final_ps", final_shift * 1e12)
        model = deck.model_step(measured, codes) if missing is None else None
        if isinstance(model, str):
            missing = model
        elif model is not None:
            deck.print_agreement("", model, settling["step"])
    deck.print_step_gains("", *deck.step_gains(measured, codes if modelled else missing, settling))
    report.figure("settled_vtune_v", settling["state"]["vtune"])
    report.figure("settling_cpu_minutes", (phase_seconds + settling_seconds) / 60)

    # run 2
    print(f"presettle: the settling run's record {PRESETTLE_TIME * 1e9:.0f} ns after release, before its step, "
          "gives the state that starts run 2")
    report.figure("presettle_error_ps", presettled["settled"] * 1e12)
    report.figure("presettle_vtune_v", presettled["state"]["vtune"])
    (miscount, sign_ok, errors, deviation, move, drift, offset, probe_edges, probe_hertz, transistor_seconds,
     supply_watts, vdda_ripple, supply_error) = transistor
    print(f"transistor divider at the fit's lock vtune: {probe_edges} counted feedback edges in the probe")
    report.figure("probe_vtune_v", probe_vtune)
    print(f"run transistor, whole deck of pll_top at {corner}, ten reference cycles started in lock "
          f"at the presettled vtune with the phase moved {offset * 1e12:.0f} ps from the presettled phase")
    report.figure("count_error", miscount)
    if sign_ok is None:
        print("fewer than two feedback edges in the ten cycles, so no correction to judge")
        report.figure("correction_sign_ok", 0)
    else:
        report.figure("correction_sign_ok", sign_ok)
        report.figure("lock_start_deviation_ps", deviation * 1e12)
        report.figure("lock_first_correction_mv", move * 1e3)
        report.figure("lock_vtune_drift_mv", drift * 1e3)
        report.figure("lock_first_error_ps", errors[0] * 1e12)
        report.figure("lock_last_error_ps", errors[-1] * 1e12)
    report.figure("oscillator_at_vtune_ppm", (probe_hertz / (MODULUS / PERIOD) - 1) * 1e6)
    if supply_watts is not None:
        print(f"supply: run 2 ran {SUPPLY_CYCLES} cycles more, over which power and vdda ripple are read")
        report.figure("supply_window_error_ps", supply_error * 1e12)
        if supply_error <= SUPPLY_LOCK_ERROR:
            report.figure("power_mw", supply_watts * 1e3)
            report.figure("vdda_ripple_mv", vdda_ripple * 1e3)
        else:
            print(f"no power_mw or vdda_ripple_mv: the phase error reaches {supply_error * 1e12:.1f} ps over their "
                  f"cycles, outside the {SUPPLY_LOCK_ERROR * 1e12:.0f} ps of lock", file=sys.stderr)
    report.figure("transistor_cpu_minutes", transistor_seconds / 60)

    if corner in LEAD_CORNERS:
        print(f"run lead, the settling run's form at {corner}, released with the feedback edge "
              f"{-LEAD_START_ERROR * 1e12:.0f} ps ahead of the reference, no step")
        if lead is None:
            print(f"early-feedback release failed: {lead_error}", file=sys.stderr)
        else:
            figures, lead_seconds = lead
            # positive when the feedback edge leads, so a release on the wrong side fails the start row
            report.figure("lead_start_error_ps", -figures["first"] * 1e12)
            report.figure("lead_final_error_ps", figures["final"] * 1e12)
            report.figure("lead_freq_error_ppm", abs(figures["ppm"]))
            report.figure("lead_mean_error_ps", figures["settled"] * 1e12)
            report.figure("lead_cpu_minutes", lead_seconds / 60)

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"all runs of the bench at {corner}, model and probes included")
    report.figure("cpu_minutes", (children.ru_utime + children.ru_stime - cpu_start) / 60)
    # a missing agreement fails its own row, while the lock figures above still count
    if missing is not None:
        print(f"no agreement_pct: {missing}", file=sys.stderr)
    return 1 if corner in LEAD_CORNERS and lead is None else 0


def checked_main():
    try:
        return main()
    except (BenchError, MeasureError, KeyError, OSError) as error:
        print(f"lock corners bench failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(checked_main())
