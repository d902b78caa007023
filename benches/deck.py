import contextlib
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from measure import MeasureError, corners, edges, loop, report, waves
from model import trim
from sim import cores

ROOT = Path(__file__).resolve().parent.parent

REF_PERIOD = 5e-9
TARGET_GHZ = 6.4
RELEASE = 45e-9
# counters held in reset meanwhile, so the detector pairs each reference edge with the feedback edge after it
RESET_RELEASE = RELEASE - 17e-9
STEP = 75e-12
# near lock the pump's charge per picosecond runs well above its static current, which a small step shows
SMALL_STEP = 10e-12
# pump_en leaves the logic's clk100 flop this long after a reference rising edge
LOGIC_DELAY = 0.5e-9
EDGE = 50e-12
# control inputs switch in this time
RAMP = 100e-12
FINAL_CYCLES = 20
# the model's first stage has ten decks beside its settling deck and its second eleven; six at once keep the
# second stage, which the transistor runs wait for, to two rounds of about a minute
MODEL_PARALLEL = 6

# band probes at once in the bench's own search
SEARCH_PROBES = 3
CODES = 64

# codes at the 9 MHz bandwidth; the band is searched by the bench
VBCODE_9MHZ = 47
WCODE = 4
PRESET_SEL = 1
PRESET_VOLTS = {0: 0.55, 1: 0.65, 2: 0.75, 3: 0.65}
AGREEMENT_BANDWIDTH_MHZ = 9

# with a semaphore here, every deck of the bench waits for one of its slots
SLOTS = None

LEAF_CELLS = ["bias", "ldo", "vco", "prescaler", "counters", "pfd", "cpfilter", "gmcosc", "div2", "outbuf",
              "refdiv2", "fbdiv4"]


class BenchError(Exception):
    pass


def bits(value, width):
    return [(value >> k) & 1 for k in reversed(range(width))]


def subckt_names(text):
    return {m.group(1).lower() for m in re.finditer(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}


def strip_subckts(text, names):
    keep, skipping = [], False
    for line in text.splitlines():
        head = line.strip().lower().split()
        if head[:1] == [".subckt"] and len(head) > 1 and head[1] in names:
            skipping = True
        if not skipping:
            keep.append(line)
        if skipping and head[:1] == [".ends"]:
            skipping = False
    return "\n".join(keep) + "\n"


def write_cells(run, behavioural):
    """Leaf netlists, coil and top level in one file; named cells replaced by their behavioural stand-ins."""
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    if behavioural:
        netlist = strip_subckts(netlist, set(behavioural))
        stand_ins = (ROOT / "benches/behavioural/cells.spice").read_text()
        other = set(LEAF_CELLS) - set(behavioural)
        netlist += strip_subckts(stand_ins, other)
    missing = set(LEAF_CELLS) - subckt_names(netlist)
    if missing:
        raise BenchError("no netlist for " + ", ".join(sorted(missing)))
    text = netlist + (ROOT / "spice/coil.spice").read_text() + (ROOT / "spice/pll_top.spice").read_text()
    (run / "cells.spice").write_text(text)


# ngspice names the stop condition that paused it, then prints whatever error message it last held
PAUSE_SIGN = "condition met: stop"
INTERRUPTED = re.compile(r"^\s*(?:tran )?simulation interrupted\s*$", re.I | re.M)


def ngspice(run, deck_name, text, pauses=0):
    """Run a deck and return its log; a run that pauses at its own stop conditions names how many times."""
    (run / deck_name).write_text(text)
    log = run / (Path(deck_name).stem + ".log")
    with SLOTS or contextlib.nullcontext(), cores.slot(), open(log, "w") as out:
        code = subprocess.run(["ngspice", "-b", deck_name], cwd=run, stdout=out, stderr=subprocess.STDOUT,
                              env=dict(os.environ, PDK="ihp-sg13g2")).returncode
    body = log.read_text(errors="replace")
    checked = body
    if pauses:
        # each pause prints an interruption, which is a failure only where no pause was asked for
        if body.count(PAUSE_SIGN) != pauses or len(INTERRUPTED.findall(body)) != pauses:
            raise BenchError(f"ngspice paused {body.count(PAUSE_SIGN)} times on {deck_name}, not {pauses}, "
                             f"see {log}")
        checked = INTERRUPTED.sub("", body)
    if code != 0 or re.search(r"^\s*error|simulation interrupted|timestep too small", checked, re.I | re.M):
        raise BenchError(f"ngspice failed on {deck_name}, see {log}")
    return body


def analysis_seconds(log_text):
    found = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log_text)
    if not found:
        raise BenchError("ngspice printed no analysis time")
    return float(found[-1])


def deck_head(title, vdd):
    return f"""{title}
.include {os.environ['SIGNOFF_HEADER']}
.include cells.spice
.option method=trap
* the KLU solver takes about a quarter off the whole deck's time with the same time points (60 ns from reset)
.option klu
vsupply vdd_pin 0 {vdd}
rsupply vdd_pin vdd 0.1
"""


def control_sources(vdd, band, release, vbcode=VBCODE_9MHZ, wcode=WCODE, range_bit=0):
    lines = []

    def static(name, value):
        lines.append(f"v{name.replace('[', '_').replace(']', '')} {name}_src 0 {value * vdd}")
        lines.append(f"r{name.replace('[', '_').replace(']', '')} {name}_src {name} 1k")

    for k, bit in zip(range(5, -1, -1), bits(band, 6)):
        static(f"band[{k}]", bit)
    for k, bit in zip(range(5, -1, -1), bits(vbcode, 6)):
        static(f"vbcode[{k}]", bit)
    for k, bit in zip(range(2, -1, -1), bits(wcode, 3)):
        static(f"wcode[{k}]", bit)
    static("range", range_bit)
    for k, bit in zip(range(1, -1, -1), bits(PRESET_SEL, 2)):
        static(f"preset_sel[{k}]", bit)
    for k, bit in zip(range(2, -1, -1), bits(trim.code(), 3)):
        static(f"vref_trim[{k}]", bit)
    for name in ["nsel", "bias_en", "ldo_en", "vco_en"]:
        static(name, 1)
    static("gmc_en", 0)
    ramp = RAMP
    lines.append(f"vrstb rstb_src 0 pwl(0 0 {RESET_RELEASE} 0 {RESET_RELEASE + ramp} {vdd})")
    lines.append("rrstb rstb_src rstb 1k")
    if release is None:
        lines.append("vpump pump_en_src 0 0")
        lines.append(f"vpreset preset_en_src 0 {vdd}")
    else:
        lines.append(f"vpump pump_en_src 0 pwl(0 0 {release} 0 {release + ramp} {vdd})")
        lines.append(f"vpreset preset_en_src 0 pwl(0 {vdd} {release} {vdd} {release + ramp} 0)")
    lines.append("rpump pump_en_src pump_en 1k")
    lines.append("rpreset preset_en_src preset_en 1k")
    return "\n".join(lines) + "\n"


def pump_release(first_edge):
    """pump_en's rise after the first reference edge at or after RELEASE, as the logic's clk100 flop gives it.

    The detector takes pump_en on the reference's falling edge, so the rise must keep clear of that edge.
    """
    edge = first_edge + REF_PERIOD * np.ceil((RELEASE - first_edge) / REF_PERIOD - 1e-9)
    return float(edge + LOGIC_DELAY)


def reference_points(vdd, first_edge, stop, step_at=None, steps=()):
    """Corners of the reference's PWL from its first rising edge to stop.

    Each edge at or after step_at is late by STEP, and each at or after the time of a (time, size) pair in
    steps by that size, the shifts adding up.
    """
    shifts = list(steps) + ([(step_at, STEP)] if step_at is not None else [])
    points, t = [(0.0, 0.0)], first_edge
    while t < stop:
        rise = t + sum(size for at, size in shifts if t >= at)
        fall = rise + REF_PERIOD / 2
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
        t += REF_PERIOD
    return points


def reference_source(vdd, first_edge, stop, step_at=None, steps=()):
    points = reference_points(vdd, first_edge, stop, step_at, steps)
    text = " ".join(f"{time:.6e} {level:g}" if time else "0 0" for time, level in points)
    return "vref ref_src 0 pwl(" + text + ")\nrref ref_src ref 100\n"


def top_instance():
    return """xpll ref clkp clkn clk100 fbq zclk
+ band[5] band[4] band[3] band[2] band[1] band[0]
+ vbcode[5] vbcode[4] vbcode[3] vbcode[2] vbcode[1] vbcode[0]
+ wcode[2] wcode[1] wcode[0] range nsel rstb bias_en ldo_en vco_en gmc_en pump_en preset_en preset_sel[1] preset_sel[0]
+ vref_trim[2] vref_trim[1] vref_trim[0] win_lo win_hi vdd 0 pll_top
* converter load on the output clock
cloadp clkp 0 250f
cloadn clkn 0 250f
.ic v(xpll.tankp)=0.7 v(xpll.tankn)=0.3
"""


def probe_instances(counters):
    """Open-loop probe: references, regulator, oscillator with its loads and the divider, vtune at the preset."""
    text = """xbias bias_en vbcode[5] vbcode[4] vbcode[3] vbcode[2] vbcode[1] vbcode[0] vb vref
+ ibias[4] ibias[3] ibias[2] ibias[1] ibias[0] vdd 0 bias
xldo ldo_en vref ibias[0] vref_trim[2] vref_trim[1] vref_trim[0] vdda vdd 0 ldo
xvco vco_en vtune band[5] band[4] band[3] band[2] band[1] band[0] tankp tankn ibias[1] vdda 0 vco
xcoil tankp tankn 0 coil
xprescaler tankp tankn mc prescaled rstb ibias[2] vdd 0 prescaler
xdiv2 tankp tankn half_p half_n ibias[3] vdd 0 div2
xoutbuf half_p half_n clkp clkn ibias[4] vdd 0 outbuf
cloadp clkp 0 250f
cloadn clkn 0 250f
* vtune at the preset level through the filter's output resistance
vpreset_level tune_src 0 PRESET
rtune tune_src vtune 5k
.ic v(tankp)=0.7 v(tankn)=0.3
""".replace("PRESET", f"{PRESET_VOLTS[PRESET_SEL]}")
    if counters:
        text += "xcounters prescaled nsel mc fb rstb vdd 0 counters\n* detector and divide-by-four inputs\ncfb fb 0 10f\n"
    else:
        text += "rmc mc 0 10k\n"
    return text


def replace_line(text, start, new):
    """Swap the line of a generated deck that begins with start."""
    pattern = re.compile(r"^" + re.escape(start) + r".*$", re.M)
    if not pattern.search(text):
        raise BenchError(f"no line beginning {start!r} in the generated deck")
    return pattern.sub(new, text, count=1)


def control_block(body):
    return f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
{body}
rusage time
.endc
.end
"""


def band_frequency(run, vdd, band, index):
    """Oscillator frequency at the preset vtune, from a short open-loop probe."""
    # the tank falls by about 0.3 % over its first 10 ns while the taps settle, so it is read from 12 ns
    stop = 21e-9
    deck = deck_head(f"* band probe {band}", vdd) + control_sources(vdd, band, None) + probe_instances(False)
    deck += f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(tankp) v(tankn)
tran 3p {stop:.3e} 0 3p
let tankdiff = v(tankp) - v(tankn)
wrdata band{index}.txt tankdiff
.endc
.end
"""
    ngspice(run, f"band{index}.sp", deck)
    data = waves.read_wrdata(run / f"band{index}.txt", ["tankdiff"])
    keep = data["time"] > 12e-9
    return edges.period_frequency(data["time"][keep], data["tankdiff"][keep], 0.0) / 1e9


def search_band(run, vdd):
    """Band code nearest the target at the preset vtune, found three probes at a time.

    The frequency falls as the code rises, so the search narrows to the first code at or below the target and
    then takes whichever probed code lies nearest.
    """
    low, high, seen = 0, CODES - 1, {}
    while True:
        unseen = [code for code in range(low, high + 1) if code not in seen]
        if len(unseen) > SEARCH_PROBES:
            width = (high - low + 1) / (SEARCH_PROBES + 1)
            quarters = {low + int(round(width * k)) for k in range(1, SEARCH_PROBES + 1)} - set(seen)
            probes = sorted(quarters) or unseen[:SEARCH_PROBES]
        else:
            probes = unseen
        if not probes:
            break
        with ThreadPoolExecutor(max_workers=SEARCH_PROBES) as pool:
            futures = {code: pool.submit(band_frequency, run, vdd, code, len(seen) + k)
                       for k, code in enumerate(probes)}
            seen.update({code: future.result() for code, future in futures.items()})
        above = [code for code in range(low, high + 1) if code in seen and seen[code] > TARGET_GHZ]
        below = [code for code in range(low, high + 1) if code in seen and seen[code] <= TARGET_GHZ]
        low = max(above) + 1 if above else low
        high = min(below) if below else high
        if low >= high:
            break
    best = min(seen, key=lambda code: abs(seen[code] - TARGET_GHZ))
    return best, seen[best]


def run_model(run, parallel=MODEL_PARALLEL):
    """The model bench at this corner in its own folder: measurement, parameters and the logic's calibration.

    Returns the measurement, the codes the logic chose and the reason when there are none.
    """
    from model import pll_model, spice

    # the transistor runs wait for the codes, so the model's decks run several at once
    spice.PARALLEL_RUNS = parallel
    env = spice.Environment.from_os()
    env.folder = run / "model"
    env.folder.mkdir(parents=True, exist_ok=True)
    try:
        with open(env.folder / "figures.txt", "w") as out, contextlib.redirect_stdout(out):
            measured, calibration, _, failures = pll_model.run(env)
    except pll_model.FAILURES as error:
        return None, None, f"the model bench failed: {error}"
    if failures:
        return measured, None, "; ".join(failures)
    codes = calibration[AGREEMENT_BANDWIDTH_MHZ]
    if codes["range"] != 0:
        return measured, None, f"the logic chose range {codes['range']} at the 9 MHz code, which runs at range 0"
    return measured, codes, None


def model_step(measured, codes):
    """First-peak time and overshoot in seconds of the model's 75 ps step, or the reason there are none."""
    from model import pll_model
    try:
        peak_time, overshoot = pll_model.phase_step_at(measured, codes, STEP)
    except pll_model.FAILURES as error:
        return f"the model's step response failed: {error}"
    return peak_time, overshoot * STEP


# crossing times of the model are fitted over this range of pump gain against the static current
GAIN_RANGE = (0.1, 8.0)


def model_crossing(model, step, ref_hz, span):
    """Time from a reference step until the linear loop's feedback phase first reaches it, or infinity when
    it does not within span."""
    from model import loop as linear
    step_rad = 2 * np.pi * ref_hz * abs(step)
    times, phase = linear.step_response(model, step_rad, duration=span)
    try:
        return corners.reach_time(times, phase, step_rad)
    except MeasureError:
        return np.inf


def step_gain(measured, codes, step, crossing):
    """The model's crossing time at the static pump current and the pump gain ratio at which the model
    crosses when the transistors did; either may be the reason it is missing instead.
    """
    from model import loop as linear
    from model import pll_model
    try:
        model, _ = pll_model.loop_at(measured, codes)
        ref_hz = measured["parameters"]["ref_hz"]
        static = model_crossing(model, step, ref_hz, 40 / linear.unity_gain_hz(model))
    except pll_model.FAILURES as error:
        reason = f"the model's step response failed: {error}"
        return reason, reason
    if not np.isfinite(static):
        static = "the model's feedback phase never reached the step"
    if isinstance(crossing, str):
        return static, f"no transistor crossing ({crossing})"

    # a crossing is looked for over four times the transistor's, which a slower model counts as never
    def scaled(ratio):
        return model_crossing(linear.with_codes(model, icp=model.icp * ratio), step, ref_hz, 4 * crossing)

    try:
        return static, corners.fitted_gain(scaled, crossing, *GAIN_RANGE)
    except (MeasureError,) + pll_model.FAILURES as error:
        return static, f"no gain ratio fits: {error}"


def print_step_gains(prefix, small, small_gain, large_cross, large_gain):
    """Crossing figures of the small and large steps; each missing one prints its reason on stderr.

    small is the transistor's crossing and peak times or the reason, small_gain the model's crossing time
    and the fitted ratio, or the reasons for either; likewise large_cross and large_gain for the 75 ps step.
    """
    def figure(name, value, scale=1.0):
        if isinstance(value, str):
            print(f"no {prefix}{name}: {value}", file=sys.stderr)
        else:
            report.figure(prefix + name, value * scale)

    small_cross, small_peak = (small, small) if isinstance(small, str) else small
    figure("step10_cross_ns", small_cross, 1e9)
    figure("step10_peak_ns", small_peak, 1e9)
    figure("model_step10_cross_ns", small_gain[0], 1e9)
    figure("step10_gain_ratio", small_gain[1])
    figure("step75_cross_ns", large_cross, 1e9)
    figure("step75_gain_ratio", large_gain[1])


def step_gains(measured, codes, figures):
    """Arguments of print_step_gains for both steps of a run; codes is the reason when the model has none at the
    run's codes."""
    small, large = figures["step10"], figures["step75_cross"]
    if isinstance(codes, str):
        reason = f"no model at the run's codes ({codes})"
        return small, (reason, reason), large, (reason, reason)
    small_cross = small if isinstance(small, str) else small[0]
    return small, step_gain(measured, codes, SMALL_STEP, small_cross), large, step_gain(measured, codes, STEP, large)


def fallback_codes(measured, codes):
    """The deck's fixed codes on the model's own band nearest the target.

    The fit can put the target just outside the band that the transistor probe found, so the model takes the
    band that reaches it.
    """
    from model import pll_model
    oscillator, p = measured["oscillator"], measured["parameters"]
    band = pll_model.nearest_band(oscillator, pll_model.RATIO * pll_model.REF_HZ, p["preset_v_1"])
    return dict(codes, band=band)


def print_agreement(prefix, model, transistor):
    report.figure(prefix + "model_step_peak_ns", model[0] * 1e9)
    report.figure(prefix + "model_step_overshoot_ps", model[1] * 1e12)
    report.figure(prefix + "agreement_pct", loop.step_agreement_pct(model[0], model[1], transistor[0], transistor[1]))
