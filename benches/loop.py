#!/usr/bin/env python3
import argparse
import os
import re
import resource
import shutil
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(1, str(ROOT / "benches"))

import deck  # noqa: E402
from deck import (FINAL_CYCLES, LEAF_CELLS, LOGIC_DELAY, MODEL_PARALLEL, RAMP, REF_PERIOD, RELEASE,  # noqa: E402
                  SMALL_STEP, STEP, VBCODE_9MHZ, WCODE, BenchError, analysis_seconds, control_block,
                  control_sources, deck_head, fallback_codes, model_step, ngspice, print_agreement,
                  print_step_gains, reference_points, run_model, search_band, step_gains, top_instance,
                  write_cells)
from measure import MeasureError  # noqa: E402
from measure import corners, edges, loop, power, report, ripple, waves  # noqa: E402

# the release places the first reference edge this far ahead of its feedback edge, and the early-feedback release this far
# behind it, so that the feedback edge leads
START_ERROR = 0.7e-9
LEAD_START_ERROR = -0.7e-9
# with the third pump attempt the whole deck at typical settles about 170 ns after release, so the step comes
# 275 ns after release
LOCK_TIME = 275e-9
# the 10 ps step comes once the loop has settled, early enough that its response has died by the three
# errors before the 75 ps step, which are its baseline since fewer than three blocks of FINAL_CYCLES precede it
SMALL_STEP_TIME = 185e-9
# the typical record settles within 65 ns of the step, and 20 cycles follow for the lock rows
SETTLE_TIME = 170e-9
# the early-feedback release has no step and runs as long as the release with its step, so that its last 20
# cycles come after the release's slow frequency tail
LEAD_TIME = LOCK_TIME + SETTLE_TIME


# the run is its own phase probe: it pauses at release, takes the feedback period from its last two rising
# edges and only then starts the reference, so that no second run of the start-up is needed; until then the
# reference input is held low and the pump off
PAUSE = RELEASE
PROBE_WINDOW = 10.5e-9
# the first reference edge keeps this clear of the pause
PAUSE_MARGIN = 0.2e-9
HELD = 1.0


def release_control(vdd, span, start_error, step_offset=None, feedback="v(xpll.fb)", steps=()):
    """Control lines that run to PAUSE, place the first reference edge start_error ahead of a feedback edge,
    release the pump a logic delay after it and run on for span; with step_offset, the reference steps by STEP
    that long after its first edge, and by each (offset, size) of steps likewise. Returns the lines and the
    run's stop time.
    """
    stop = PAUSE + PAUSE_MARGIN + REF_PERIOD + span
    lines = [
        f"stop when time > {PAUSE:.4e}",
        f"tran 3p {stop:.4e} 0 3p",
        f"meas tran fb_a when {feedback}={vdd / 2} rise=1 td={PAUSE - PROBE_WINDOW:.4e}",
        f"meas tran fb_b when {feedback}={vdd / 2} rise=2 td={PAUSE - PROBE_WINDOW:.4e}",
        "let period = fb_b - fb_a",
        f"let anchor = fb_b + period * ceil(({PAUSE + PAUSE_MARGIN + start_error:.6e} - fb_b) / period)",
        f"let first = anchor - {start_error:.6e}",
        "print first",
    ]
    relative = reference_points(vdd, 0.0, span + REF_PERIOD, step_offset, steps)
    lines.append(f"let refpwl = vector({2 * len(relative)})")
    for index, (time, level) in enumerate(relative):
        lines.append(f"let refpwl[{2 * index}] = " + (f"first + {time:.6e}" if index else "0"))
        lines.append(f"let refpwl[{2 * index + 1}] = {level:g}")
    lines += [
        f"let released = first + {LOGIC_DELAY:.4e}",
        "let pumppwl = vector(6)",
        "let presetpwl = vector(6)",
    ]
    for index, (time, pump, preset) in enumerate(((None, 0, vdd), ("released", 0, vdd),
                                                   (f"released + {RAMP:.4e}", vdd, 0))):
        for name, level in (("pumppwl", pump), ("presetpwl", preset)):
            lines.append(f"let {name}[{2 * index}] = {time or 0}")
            lines.append(f"let {name}[{2 * index + 1}] = {level:g}")
    lines += [
        "alter @vref[pwl] = refpwl",
        "alter @vpump[pwl] = pumppwl",
        "alter @vpreset[pwl] = presetpwl",
        "delete all",
        "resume",
    ]
    return "\n".join(lines), stop


def printed_first(log):
    found = re.findall(r"^first\s*=\s*(\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise BenchError(f"the run printed {len(found)} first reference edges, not one")
    try:
        return float(found[0])
    except ValueError:
        raise BenchError(f"unparsed first reference edge: {found[0]}") from None


def closed_loop(run, vdd, codes, name="lock", start_error=START_ERROR, step=True):
    """The whole deck released from preset; with step, the 10 ps step comes SMALL_STEP_TIME and the 75 ps step
    LOCK_TIME after the first edge."""
    span = LOCK_TIME + SETTLE_TIME if step else LEAD_TIME
    small = [(SMALL_STEP_TIME, SMALL_STEP)] if step else []
    control, stop = release_control(vdd, span, start_error, LOCK_TIME if step else None, steps=small)
    text = deck_head(f"* closed loop {name}", vdd)
    text += control_sources(vdd, codes["band"], HELD, codes["vbcode"], codes["wcode"], codes["range"])
    text += "vref ref_src 0 pwl(0 0 1 0)\nrref ref_src ref 100\n" + top_instance()
    text += control_block(f"""save v(ref) v(xpll.fb) v(xpll.vtune) v(xpll.vdda) v(vdd) i(vsupply)
{control}
let refv = v(ref)
let fbv = v(xpll.fb)
let vtune = v(xpll.vtune)
let supply = v(vdd)
let drawn = -i(vsupply)
let vdda = v(xpll.vdda)
wrdata {name}.txt refv fbv vtune supply drawn vdda""")
    log = ngspice(run, f"{name}.sp", text, pauses=1)
    first = printed_first(log)
    if not PAUSE < first <= PAUSE + PAUSE_MARGIN + REF_PERIOD:
        raise BenchError(f"{name}: first reference edge at {first * 1e9:.3f} ns, outside the period after the pause")
    return analysis_seconds(log), (first + LOCK_TIME if step else None), stop


def evaluate(run, vdd, step_at, stop, name="lock"):
    """Lock figures of a run; with step_at, that of the 75 ps step, the 10 ps step's figures too."""
    data = waves.read_wrdata(run / f"{name}.txt", ["refv", "fbv", "vtune", "supply", "drawn", "vdda"])
    t = data["time"]
    ref = edges.crossings(t, data["refv"], vdd / 2)
    fb = edges.crossings(t, data["fbv"], vdd / 2)
    ref_after = ref[ref > RELEASE]
    times, errors = loop.phase_errors(ref_after, fb)
    t_end = ref_after[-1]
    t_begin = t_end - FINAL_CYCLES * REF_PERIOD
    error_file = "phase_error.txt" if name == "lock" else f"{name}_phase_error.txt"
    np.savetxt(run / error_file, np.column_stack([times, errors]), header="time error_s")
    figures = {
        "start": abs(errors[0]),
        "first": float(errors[0]),
        "final": loop.worst_abs(errors, FINAL_CYCLES),
        "ppm": loop.frequency_error_ppm(ref_after, fb, FINAL_CYCLES),
        "power": power.average_power(t, data["supply"], data["drawn"], t_begin, t_end),
        "vdda_ripple": ripple.peak_to_peak(t, data["vdda"], t_begin, t_end),
        "mean": float(np.mean(errors[-FINAL_CYCLES:])),
    }
    if step_at is None:
        figures["before_step"] = errors
        figures["step"] = "the run carries no step"
        figures["step10"] = figures["step75_cross"] = "the run carries no step"
    else:
        small_at = step_at - LOCK_TIME + SMALL_STEP_TIME
        figures["before_step"] = errors[times < small_at]
        try:
            figures["step"] = corners.step_response(times, errors, step_at, STEP, FINAL_CYCLES)
        except MeasureError as error:
            figures["step"] = str(error)
        try:
            figures["step75_cross"] = corners.step_crossing(times, errors, step_at, STEP, FINAL_CYCLES)[0]
        except MeasureError as error:
            figures["step75_cross"] = str(error)
        try:
            figures["step10"] = corners.step_crossing(times, errors, small_at, SMALL_STEP, FINAL_CYCLES, until=step_at)
        except MeasureError as error:
            figures["step10"] = str(error)
    return figures


def lead_release(run, vdd, codes, seconds):
    """The early-feedback release at preset codes, the whole deck with the feedback edge ahead."""
    analysis, step_at, stop = closed_loop(run, vdd, codes, "lead", LEAD_START_ERROR, step=False)
    seconds.append(analysis)
    return evaluate(run, vdd, step_at, stop, "lead")


def model_slot(run, slots, parallel):
    """The model bench, holding one of the bench's ngspice slots while it runs its decks one at a time."""
    if slots is None:
        return run_model(run, parallel)
    with slots:
        return run_model(run, 1)


def print_lock(prefix, figures):
    report.figure(prefix + "start_error_ps", figures["start"] * 1e12)
    report.figure(prefix + "final_error_ps", figures["final"] * 1e12)
    report.figure(prefix + "freq_error_ppm", abs(figures["ppm"]))
    report.figure(prefix + "power_mw", figures["power"] * 1e3)
    report.figure(prefix + "before_step_error_ps", loop.worst_abs(figures["before_step"], FINAL_CYCLES) * 1e12)
    report.figure(prefix + "vdda_ripple_mv", figures["vdda_ripple"] * 1e3)
    report.figure(prefix + "mean_error_ps", figures["mean"] * 1e12)


def print_lead(prefix, figures):
    # positive when the feedback edge leads, so a release on the wrong side fails the start row
    report.figure(prefix + "lead_start_error_ps", -figures["first"] * 1e12)
    report.figure(prefix + "lead_final_error_ps", figures["final"] * 1e12)
    report.figure(prefix + "lead_freq_error_ppm", abs(figures["ppm"]))
    report.figure(prefix + "lead_mean_error_ps", figures["mean"] * 1e12)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--behavioural", default="", help="cells replaced by stand-ins (development only)")
    parser.add_argument("--compare-fallback", action="store_true",
                        help="when calibration stops, compare the model at the fixed codes (development only)")
    parser.add_argument("--whole-deck", action="store_true",
                        help="the whole-deck releases at typical in place of the two-run form (make loop, outside "
                             "sign-off)")
    parser.add_argument("--jobs", type=int, default=0,
                        help="at most this many ngspice runs at once, the model's decks one at a time "
                             "(development only; sign-off runs unlimited)")
    args = parser.parse_args()
    behavioural = [name for name in args.behavioural.split(",") if name]
    unknown = set(behavioural) - set(LEAF_CELLS)
    if unknown:
        raise BenchError("no such cell: " + ", ".join(sorted(unknown)))
    if args.jobs < 0 or args.jobs == 1:
        raise BenchError("--jobs takes 2 or more, since the model and the early-feedback release hold one each")

    # the whole deck takes 45 to 85 CPU minutes a release, so sign-off takes the two-run form at every corner
    corner = os.environ.get("SIGNOFF_CORNER", "typical")
    if not (args.whole_deck or behavioural):
        # the two-run form's chain of runs is nearly as long as the typical whole deck's, so it runs at the same
        # priority, ahead of the block benches
        import lock_corners
        return lock_corners.checked_main()

    run = Path(os.environ["SIGNOFF_DIR"])
    run.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ["SIGNOFF_VDD"])
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", run / ".spiceinit")
    write_cells(run, behavioural)
    wall_start = time.monotonic()
    slots = threading.BoundedSemaphore(args.jobs) if args.jobs else None
    deck.SLOTS = slots
    preset_codes = {"vbcode": VBCODE_9MHZ, "wcode": WCODE, "range": 0}

    # model and calibration beside the band search and the early-feedback release at preset codes; the release at the
    # logic's codes, which carries the step, waits for the model
    lead_seconds = []
    with ThreadPoolExecutor(max_workers=3) as pool:
        band_future = pool.submit(search_band, run, vdd)
        lead_future = pool.submit(lambda: lead_release(run, vdd, dict(preset_codes, band=band_future.result()[0]),
                                                       lead_seconds))
        if behavioural:
            measured, codes, missing = None, None, "stand-in cells are not modelled"
        else:
            measured, codes, missing = model_slot(run, slots, MODEL_PARALLEL)
        if codes is not None:
            print(f"codes from the logic's calibration at {corner}: band {codes['band']}, "
                  f"vbcode {codes['vbcode']}, wcode {codes['wcode']}")
        else:
            band, frequency = band_future.result()
            print(f"calibration gave no codes, so the release runs at vbcode {VBCODE_9MHZ}, wcode {WCODE} and "
                  f"the searched band {band} ({frequency:.4f} GHz at the preset)")
            codes = dict(preset_codes, band=band)

        release_error = None
        try:
            seconds, step_at, stop = closed_loop(run, vdd, codes)
            figures = evaluate(run, vdd, step_at, stop)
        except (BenchError, MeasureError) as error:
            release_error, figures, seconds = error, None, None
        try:
            lead = lead_future.result()
            lead_error = None
        except (BenchError, MeasureError) as error:
            lead, lead_error = None, error

    # stand-ins never report under the rows' names
    prefix = "behavioural_" if behavioural else ""
    if behavioural:
        print("behavioural cells: " + ", ".join(behavioural))
    band = band_future.result()[0]
    print(f"run early-feedback: whole deck at preset codes (vbcode {VBCODE_9MHZ}, wcode {WCODE}, searched band {band}), "
          f"released with the feedback edge {-LEAD_START_ERROR * 1e12:.0f} ps ahead of the reference, no step")
    if lead is not None:
        print_lead(prefix, lead)
        report.figure(prefix + "lead_cpu_minutes", lead_seconds[0] / 60)
    else:
        print(f"early-feedback release failed: {lead_error}", file=sys.stderr)

    if figures is not None:
        print(f"run lock: whole deck at band {codes['band']}, vbcode {codes['vbcode']}, wcode {codes['wcode']}, "
              f"released with the reference {START_ERROR * 1e12:.0f} ps ahead, "
              f"{SMALL_STEP * 1e12:.0f} ps step {SMALL_STEP_TIME * 1e9:.0f} ns and "
              f"{STEP * 1e12:.0f} ps step {LOCK_TIME * 1e9:.0f} ns after release")
        print_lock(prefix, figures)
        modelled = missing is None
        step = figures["step"]
        if isinstance(step, str):
            missing = missing or f"the transistor step response has no figures ({step})"
        else:
            report.figure(prefix + "step_peak_ns", step[0] * 1e9)
            report.figure(prefix + "step_overshoot_ps", step[1] * 1e12)
            report.figure(prefix + "step_final_ps", step[2] * 1e12)

        # the model step at the deck's own codes
        if missing is None:
            model = model_step(measured, codes)
            if isinstance(model, str):
                missing = model
            else:
                print_agreement(prefix, model, step)
        elif args.compare_fallback and measured is not None and not isinstance(step, str):
            model_codes = fallback_codes(measured, codes)
            print(f"fixed codes compared at the development switch, model band {model_codes['band']}; "
                  "these figures are not the row's")
            model = model_step(measured, model_codes)
            if isinstance(model, str):
                print(model)
            else:
                print_agreement("fallback_", model, step)
        print_step_gains(prefix, *step_gains(measured, codes if modelled else missing, figures))
        report.figure(prefix + "cpu_minutes", seconds / 60)
    else:
        print(f"release failed: {release_error}", file=sys.stderr)

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    report.figure(prefix + "bench_cpu_minutes", (children.ru_utime + children.ru_stime) / 60)
    report.figure(prefix + "wall_minutes", (time.monotonic() - wall_start) / 60)
    # a missing agreement fails its own row, while the lock figures above still count
    if missing is not None and figures is not None:
        print(f"no agreement_pct: {missing}", file=sys.stderr)
    return 0 if figures is not None and lead is not None else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError, KeyError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
