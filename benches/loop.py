#!/usr/bin/env python3
import argparse
import os
import resource
import shutil
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(1, str(ROOT / "benches"))

from deck import (FINAL_CYCLES, LEAF_CELLS, REF_PERIOD, RELEASE, STEP, VBCODE_9MHZ, WCODE,  # noqa: E402
                  BenchError, analysis_seconds, control_sources, deck_head, fallback_codes, model_step, ngspice,
                  print_agreement, reference_source, run_model, search_band, top_instance, write_cells)
from measure import MeasureError  # noqa: E402
from measure import corners, edges, loop, power, report, ripple, waves  # noqa: E402

START_ERROR = 0.7e-9
# with the third pump attempt the whole deck at typical settles about 170 ns after release, and the lock rows
# take the 20 cycles before the stop
LOCK_TIME = 275e-9
# the typical record settles within 65 ns of the step, and 20 cycles follow for the lock rows
SETTLE_TIME = 170e-9
# the whole deck releases and settles only: the 75 ps step for the agreement row is carried by the two-run form's
# settling run, and a step run started in lock on transistors is not built, so that sign-off keeps its time
STEP_IN_WHOLE_DECK = False
# the model waits for the whole deck at typical, to keep sign-off's CPU time
MODEL_AT_TYPICAL = False


def fb_phase(run, vdd, codes):
    """Feedback edge times of the whole deck held at preset, to place the reference for the wanted start error.

    The pump's reservoirs charge from vdda as the regulator starts, so a probe without cpfilter ran its
    divider about 350 ps off the whole deck's and the start error fell short of its row.
    """
    stop = RELEASE + 6e-9
    text = deck_head("* whole deck held at preset, feedback phase", vdd)
    text += control_sources(vdd, codes["band"], None, codes["vbcode"], codes["wcode"], codes["range"])
    text += "vref ref_src 0 0\nrref ref_src ref 100\n" + top_instance()
    text += f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(xpll.fb)
tran 3p {stop:.3e} 0 3p
let fbv = v(xpll.fb)
wrdata phase.txt fbv
.endc
.end
"""
    ngspice(run, "phase.sp", text)
    data = waves.read_wrdata(run / "phase.txt", ["fbv"])
    fb = edges.crossings(data["time"], data["fbv"], vdd / 2)
    if len(fb) < 3:
        raise BenchError("the feedback divider gave fewer than three edges before release")
    return fb


def closed_loop(run, vdd, codes, fb_edges):
    if STEP_IN_WHOLE_DECK:
        step_at = RELEASE + LOCK_TIME
        stop = step_at + SETTLE_TIME
    else:
        step_at, stop = None, RELEASE + LOCK_TIME
    # first reference edge after release sits START_ERROR ahead of its feedback edge
    after = fb_edges[fb_edges > RELEASE]
    if len(after):
        anchor = after[0]
    else:
        period = float(np.mean(np.diff(fb_edges)))
        anchor = fb_edges[-1] + period * np.ceil((RELEASE - fb_edges[-1]) / period)
    first = anchor - START_ERROR
    first -= REF_PERIOD * np.floor((first - 1e-9) / REF_PERIOD)
    text = deck_head("* closed loop lock and phase step", vdd)
    text += control_sources(vdd, codes["band"], RELEASE, codes["vbcode"], codes["wcode"], codes["range"])
    text += reference_source(vdd, first, stop, step_at) + top_instance()
    text += f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(ref) v(xpll.fb) v(xpll.vtune) v(xpll.vdda) v(vdd) i(vsupply)
tran 3p {stop:.4e} 0 3p
let refv = v(ref)
let fbv = v(xpll.fb)
let vtune = v(xpll.vtune)
let supply = v(vdd)
let drawn = -i(vsupply)
let vdda = v(xpll.vdda)
wrdata lock.txt refv fbv vtune supply drawn vdda
rusage time
.endc
.end
"""
    log = ngspice(run, "lock.sp", text)
    return analysis_seconds(log), step_at, stop


def evaluate(run, vdd, step_at, stop):
    data = waves.read_wrdata(run / "lock.txt", ["refv", "fbv", "vtune", "supply", "drawn", "vdda"])
    t = data["time"]
    ref = edges.crossings(t, data["refv"], vdd / 2)
    fb = edges.crossings(t, data["fbv"], vdd / 2)
    ref_after = ref[ref > RELEASE]
    times, errors = loop.phase_errors(ref_after, fb)
    start_error = abs(errors[0])
    final_error = loop.worst_abs(errors, FINAL_CYCLES)
    frequency_error = loop.frequency_error_ppm(ref_after, fb, FINAL_CYCLES)
    t_end = ref_after[-1]
    t_begin = t_end - FINAL_CYCLES * REF_PERIOD
    supply_power = power.average_power(t, data["supply"], data["drawn"], t_begin, t_end)
    vdda_ripple = ripple.peak_to_peak(t, data["vdda"], t_begin, t_end)
    mean_error = float(np.mean(errors[-FINAL_CYCLES:]))
    np.savetxt(run / "phase_error.txt", np.column_stack([times, errors]), header="time error_s")
    if step_at is None:
        before_step = errors
        step = "the whole deck carries no step"
    else:
        before_step = errors[times < step_at]
        try:
            step = corners.step_response(times, errors, step_at, STEP, FINAL_CYCLES)
        except MeasureError as error:
            step = str(error)
    return start_error, final_error, frequency_error, supply_power, before_step, vdda_ripple, mean_error, step


LOCK_CORNERS_NICE = 19


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--behavioural", default="", help="cells replaced by stand-ins (development only)")
    parser.add_argument("--compare-fallback", action="store_true",
                        help="when calibration stops, compare the model at the fixed codes (development only)")
    args = parser.parse_args()
    behavioural = [name for name in args.behavioural.split(",") if name]
    unknown = set(behavioural) - set(LEAF_CELLS)
    if unknown:
        raise BenchError("no such cell: " + ", ".join(sorted(unknown)))

    # the whole deck takes over an hour a corner, so slow and fast take the two-run form
    corner = os.environ.get("SIGNOFF_CORNER", "typical")
    if corner != "typical" and not behavioural:
        # the typical whole deck is sign-off's longest serial run, so the two-run form yields to it and runs at
        # the block benches' priority
        os.nice(LOCK_CORNERS_NICE)
        import lock_corners
        return lock_corners.checked_main()

    run = Path(os.environ["SIGNOFF_DIR"])
    run.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ["SIGNOFF_VDD"])
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", run / ".spiceinit")
    write_cells(run, behavioural)
    wall_start = time.monotonic()

    # model and calibration first, so the deck runs at the codes the logic chose
    if behavioural:
        measured, codes, missing = None, None, "stand-in cells are not modelled"
    elif corner == "typical" and not MODEL_AT_TYPICAL:
        measured, codes, missing = None, None, "the model is not run before the whole deck at typical"
    else:
        measured, codes, missing = run_model(run)
    if codes is not None:
        print(f"codes from the logic's calibration at {corner}: band {codes['band']}, vbcode {codes['vbcode']}, "
              f"wcode {codes['wcode']}")
    else:
        band, frequency = search_band(run, vdd)
        print(f"calibration gave no codes, so the deck runs at vbcode {VBCODE_9MHZ}, wcode {WCODE} and the "
              f"searched band {band} ({frequency:.4f} GHz at the preset)")
        codes = {"band": band, "vbcode": VBCODE_9MHZ, "wcode": WCODE, "range": 0}

    fb_edges = fb_phase(run, vdd, codes)
    seconds, step_at, stop = closed_loop(run, vdd, codes, fb_edges)
    start, final, ppm, supply_power, before_step, vdda_ripple, mean_error, step = evaluate(run, vdd, step_at, stop)

    # stand-ins never report under the rows' names
    prefix = "behavioural_" if behavioural else ""
    if behavioural:
        print("behavioural cells: " + ", ".join(behavioural))
    report.figure(prefix + "start_error_ps", start * 1e12)
    report.figure(prefix + "final_error_ps", final * 1e12)
    report.figure(prefix + "freq_error_ppm", abs(ppm))
    report.figure(prefix + "power_mw", supply_power * 1e3)
    report.figure(prefix + "before_step_error_ps", loop.worst_abs(before_step, FINAL_CYCLES) * 1e12)
    report.figure(prefix + "vdda_ripple_mv", vdda_ripple * 1e3)
    report.figure(prefix + "mean_error_ps", mean_error * 1e12)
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

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    report.figure(prefix + "cpu_minutes", seconds / 60)
    report.figure(prefix + "bench_cpu_minutes", (children.ru_utime + children.ru_stime) / 60)
    report.figure(prefix + "wall_minutes", (time.monotonic() - wall_start) / 60)
    # a missing agreement fails its own row, while the lock figures above still count
    if missing is not None:
        print(f"no agreement_pct: {missing}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError, KeyError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
