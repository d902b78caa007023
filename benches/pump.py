#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.edges import crossings  # noqa: E402
from model import trim  # noqa: E402
from sim import cores  # noqa: E402
from measure.pump import (  # noqa: E402
    at_level, cycle_drift, edge_offset, first_pulse_sign, gain_error_pct, least_average, swing_at_offset,
    time_average, worst_abs, zero_offset,
)
from measure.report import figure  # noqa: E402
from measure.ripple import worst_peak_to_peak  # noqa: E402
from measure.waves import read_wrdata  # noqa: E402

REF_PERIOD = 5e-9
FIRST_EDGE = 2e-9
EDGE = 50e-12
VBCODE_9MHZ = 47
WCODE = 4
# the runs are independent and each has its own folder, so four go at once: with two the pump bench was the last
# bench of sign-off's spec stage to end
RUNS_AT_ONCE = 4

# 4 ps reads every offset within 0.02 ps of a 2 ps step, in half the time. It is held only from just before each
# rising ref edge and the release until the pump has settled, and the truncation error sets the step between, at
# trtol=1 since the default of 7 let the drift of the fastest-moving runs slip by 20 uV a cycle
STEP = 4e-12
FINE_BEFORE = 0.3e-9
FINE_AFTER = 0.7e-9

# preset taps of the filter, and the offsets read at each
PRESETS = {0.55: (0, 0), 0.65: (0, 1), 0.75: (1, 0)}
STATIC_OFFSETS = (0.0, -30e-12)
SWEEP_TUNE = 0.65
SWEEP_OFFSETS = (-30e-12, -15e-12, 0.0, 15e-12, 30e-12)

# pump and filter released together, the detector at the next falling edge of ref; the drift is read on pairs
# of cycles, because refdiv2 loads ref differently on alternate edges
RELEASE = 3e-9
FIRST_CYCLE = 5
CYCLES = 6
STOP = FIRST_EDGE + (FIRST_CYCLE + CYCLES) * REF_PERIOD + 1e-9
CALIBRATION_STOP = FIRST_EDGE + 3 * REF_PERIOD + 1e-9

# oscillator at the middle of the window while the loop is open, fb ahead or behind at the first ref edge
RELEASE_LATE = 10.5e-9
RELEASE_STOP = 22e-9
OPEN_LOOP_HZ = 6.3e9
MODULI = (31, 32)
RELEASE_SHIFT = 2e-9

# varactor's load on vtune with the tank running, 0.24 pF at typical
VARACTOR_SIDE = "12.3u"


# vectors of every run; the inner ones reach into cpfilter by names that its extraction need not keep, so a
# deck without them serves the extracted cell
OUTER_COLUMNS = ["refv", "fbv", "upv", "dnv", "tune", "rail"]
COLUMNS = OUTER_COLUMNS + ["subrail", "control", "sourcedrain"]
OUTER_SAVES = ["save v(ref) v(fb) v(up) v(dn) v(vtune) v(vdda)"]

# nets only, since the extraction renumbers the devices
INNER_SAVES = ["save v(ref) v(fb) v(up) v(dn) v(vtune) v(vdda) v(xcp.vdrv) v(xcp.vctl) v(xcp.pu)"]
INNER_LETS = [
    "let subrail = v(xcp.vdrv)",
    "let control = v(xcp.vctl)",
    "let sourcedrain = v(vdda) - v(xcp.pu)",
]


class BenchError(Exception):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("environment lacks " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


def bits(value, width):
    return [(value >> k) & 1 for k in reversed(range(width))]


def feedback_source(vdd, first, period):
    high = period / 2 - EDGE
    return f"vfb_src fbs 0 pulse(0 {vdd} {first:.5e} {EDGE:.3e} {EDGE:.3e} {high:.5e} {period:.5e})"


def fine_spans(edges, stop):
    """Merged [start, end] spans around the edges given, within [0, stop], in which the step is held to STEP."""
    if not stop > 0:
        raise BenchError(f"transient stop {stop:g} s is not positive")
    spans = []
    for edge in sorted(edges):
        start, end = max(edge - FINE_BEFORE, 0.0), min(edge + FINE_AFTER, stop)
        if start >= end:
            continue
        if spans and start <= spans[-1][1]:
            spans[-1][1] = max(spans[-1][1], end)
        else:
            spans.append([start, end])
    return spans


def transient(edges, stop):
    """Control lines of a transient to stop at STEP within the fine spans and at the truncation error's step between.

    ngspice limits the step to tstep unless nostepsizelimit is set, and reads that variable again at every
    resume, so the limit is switched at breakpoints set with stop, each deleted once it has fired.
    """
    lines = ["set nostepsizelimit"]
    go = f"tran {STEP:.3e} {stop:.5e}"
    for start, end in fine_spans(edges, stop):
        if start > 0:
            lines += [f"stop when time > {start:.5e}", go, "delete all"]
            go = "resume"
        lines.append("unset nostepsizelimit")
        if end < stop:
            lines += [f"stop when time > {end:.5e}", go, "delete all", "set nostepsizelimit"]
            go = "resume"
    return lines + [go]


def deck(env, vtune, fb_source, release, stop, inner=True, spans=False):
    """The bench's deck. Without spans the step is held to STEP throughout, as the spur bench keeps it."""
    vdd = float(env["SIGNOFF_VDD"])
    sel1, sel0 = PRESETS[vtune]
    edges = [edge for edge in ref_edges(int(stop / REF_PERIOD) + 1) if edge > release - REF_PERIOD]
    lines = [
        "detector, pump and filter in the loop's conditions, released from preset",
        f".include {Path(env['SIGNOFF_HEADER']).resolve()}",
        *(f".include {Path(path).resolve()}" for path in env["SIGNOFF_NETLIST"].split()),
        ".option method=trap klu trtol=1" if spans else ".option method=trap klu",
        f"vsupply vdd 0 {vdd}",
    ]

    # static controls through 1 kohm
    levels = {"bias_en": 1, "sel1": sel1, "sel0": sel0, "range": 0, "rstb": 1}
    levels.update({f"vbc{k}": bit for k, bit in zip(range(5, -1, -1), bits(VBCODE_9MHZ, 6))})
    levels.update({f"w{k}": bit for k, bit in zip(range(2, -1, -1), bits(WCODE, 3))})
    for name, bit in levels.items():
        lines += [f"v{name} {name}_src 0 {bit * vdd}", f"r{name} {name}_src {name} 1k"]

    # the logic's release, as in the loop bench
    ramp = 100e-12
    lines += [
        f"vpump pump_en_src 0 pwl(0 0 {release:.5e} 0 {release + ramp:.5e} {vdd})",
        f"vpreset preset_en_src 0 pwl(0 {vdd} {release:.5e} {vdd} {release + ramp:.5e} 0)",
        "rpump pump_en_src pump_en 1k",
        "rpreset preset_en_src preset_en 1k",
    ]

    lines += [
        "xbias bias_en vbc5 vbc4 vbc3 vbc2 vbc1 vbc0 vb vref ib4 ib3 ib2 ib1 ib0 vdd 0 bias",
        f"xldo bias_en vref ib0 {trim.pins()} vdda vdd 0 ldo",
        *(f"xload{k} ib{k} ib{k} 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1" for k in range(1, 5)),
    ]

    # reference through the loop's 100 ohm, loaded by refdiv2
    high = REF_PERIOD / 2 - EDGE
    lines += [
        f"vref_src refs 0 pulse(0 {vdd} {FIRST_EDGE:.5e} {EDGE:.3e} {EDGE:.3e} {high:.5e} {REF_PERIOD:.5e})",
        "rref refs ref 100",
        "xrefdiv2 ref clk100 vdd 0 refdiv2",
    ]

    # fb from a copy of the counters' output stage, loaded by its wire and fbdiv4
    lines += [
        fb_source,
        "rfb fbs q8 100",
        "xmpr1 q8b q8 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1",
        "xmpr2 q8b rstb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1",
        "xmnr1 q8b q8 r1 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1",
        "xmnr2 r1 rstb 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1",
        "xmpf fb q8b vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 m=1",
        "xmnf fb q8b 0 0 sg13_lv_nmos w=6u l=0.13u ng=2 m=1",
        "xcwf fb 0 cparasitic C=4f",
        "xfbdiv4 fb fbq vdd 0 fbdiv4",
    ]

    lines += [
        "xpfd ref fb pump_en up upb dn dnb vdd 0 pfd",

        # the turned-round varactor inverts Kvco, so the detector's up drives the pump's dn and its dn the pump's up
        "xcp vb w2 w1 w0 range dn dnb up upb pump_en preset_en sel1 sel0 vtune vdda 0 cpfilter",

        # vtune free on C3, the varactor's load and the window comparators, as in the loop
        f"xcvar vtune 0 cap_cmim w={VARACTOR_SIDE} l={VARACTOR_SIDE} m=1",
        "xvwindow pump_en vtune win_lo win_hi vdda vdd 0 vwindow",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        *(INNER_SAVES if inner else OUTER_SAVES),
        *(transient([release, *edges], stop) if spans else [f"tran 4p {stop:.5e} 0 4p"]),
        "let refv = v(ref)",
        "let fbv = v(fb)",
        "let upv = v(up)",
        "let dnv = v(dn)",
        "let tune = v(vtune)",
        "let rail = v(vdda)",
        *(INNER_LETS if inner else []),
        "wrdata pump.txt " + " ".join(COLUMNS if inner else OUTER_COLUMNS),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(folder, text, columns=COLUMNS):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    (folder / "pump.sp").write_text(text)
    with cores.slot(), open(folder / "pump.log", "w") as log:
        code = subprocess.run(["ngspice", "-b", "pump.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              env=dict(os.environ, PDK="ihp-sg13g2")).returncode
    log = (folder / "pump.log").read_text(errors="replace")
    stops = len(re.findall(r"^stop when ", text, re.M))
    interrupted = len(re.findall(r"simulation interrupted", log, re.I))
    if code != 0 or interrupted != stops or re.search(r"^\s*error|timestep too small", log, re.I | re.M):
        raise BenchError(f"ngspice failed in {folder}, see pump.log")
    data = read_wrdata(folder / "pump.txt", columns)
    stop = float(re.search(r"^tran \S+ (\S+)", text, re.M).group(1))
    if data["time"][-1] < stop * (1 - 1e-6):
        raise BenchError(f"the run in {folder} ends at {data['time'][-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
    return data


def ref_edges(count):
    return FIRST_EDGE + REF_PERIOD * np.arange(count)


def window():
    edges = ref_edges(FIRST_CYCLE + CYCLES + 1)
    return edges[FIRST_CYCLE], edges[FIRST_CYCLE + CYCLES]


def overlap(data, vdd, t0, t1):
    """Width of the last up pulse in [t0, t1] at zero offset, which is the detector's reset overlap."""
    rises = crossings(data["time"], data["upv"], vdd / 2, rising=True)
    falls = crossings(data["time"], data["upv"], vdd / 2, rising=False)
    rises = rises[(rises > t0) & (rises < t1)]
    if len(rises) == 0:
        raise BenchError("no up pulse in the measurement window")
    later = falls[falls > rises[-1]]
    if len(later) == 0:
        raise BenchError("the last up pulse does not end")
    return later[0] - rises[-1]


class Locked:
    """Runs with fb at the reference's frequency, placed so that its edge reaches the detector at an offset."""

    def __init__(self, env, folder, inner=True, spans=False):
        self.env, self.folder, self.inner, self.spans = env, folder, inner, spans
        self.columns = COLUMNS if inner else OUTER_COLUMNS
        self.vdd = float(env["SIGNOFF_VDD"])
        self.results = {}

        # delay of the output stage copy, read on a short run and taken off the source's timing after it
        source = feedback_source(self.vdd, FIRST_EDGE, REF_PERIOD)
        text = deck(env, SWEEP_TUNE, source, RELEASE, CALIBRATION_STOP, inner, spans)
        data = run(folder / "stage", text, self.columns)
        self.stage_delay = edge_offset(data["time"], data["refv"], data["fbv"], self.vdd / 2,
                                       FIRST_EDGE + REF_PERIOD / 2, CALIBRATION_STOP)

    def prefetch(self, keys, pool):
        """Runs for every (vtune, target) not yet held, RUNS_AT_ONCE at a time."""
        wanted = []
        for vtune, target in keys:
            if (vtune, round(target * 1e13)) not in self.results and (vtune, target) not in wanted:
                wanted.append((vtune, target))
        for future in [pool.submit(self, vtune, target) for vtune, target in wanted]:
            future.result()

    def __call__(self, vtune, target):
        key = (vtune, round(target * 1e13))
        if key in self.results:
            return self.results[key]

        source = feedback_source(self.vdd, FIRST_EDGE + target - self.stage_delay, REF_PERIOD)
        name = f"v{vtune:.2f}_o{target * 1e12:+.0f}ps"
        text = deck(self.env, vtune, source, RELEASE, STOP, self.inner, self.spans)
        data = run(self.folder / name, text, self.columns)
        t0, t1 = window()
        offset = edge_offset(data["time"], data["refv"], data["fbv"], self.vdd / 2, t0, t1)
        pairs = ref_edges(FIRST_CYCLE + CYCLES + 1)[FIRST_CYCLE::2]
        drift = cycle_drift(data["time"], data["tune"], pairs) / 2
        self.results[key] = (offset, drift, data)
        return self.results[key]


def release_case(env, folder, modulus, ahead):
    """fb ahead (or behind) of the first ref edge after the detector lets go; returns the first pulse's sign."""
    vdd = float(env["SIGNOFF_VDD"])
    period = modulus / OPEN_LOOP_HZ
    letgo = FIRST_EDGE + REF_PERIOD * np.ceil((RELEASE_LATE - FIRST_EDGE) / REF_PERIOD) + REF_PERIOD / 2
    first_ref = letgo + REF_PERIOD / 2
    target = first_ref - RELEASE_SHIFT if ahead else first_ref + RELEASE_SHIFT
    first_fb = target - period * np.floor((target - 1e-9) / period)
    source = feedback_source(vdd, first_fb, period)
    name = f"release_n{modulus}_{'ahead' if ahead else 'behind'}"
    data = run(folder / name, deck(env, SWEEP_TUNE, source, RELEASE_LATE, RELEASE_STOP, spans=True))
    return first_pulse_sign(data["time"], data["upv"], data["dnv"], vdd / 2, RELEASE_LATE)


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(env["SIGNOFF_VDD"])
    locked = Locked(env, folder, spans=True)
    t0, t1 = window()

    # the release cases, the static runs and the sweep at SWEEP_TUNE start together, then each sweep point's
    # run from the far preset
    pool = ThreadPoolExecutor(max_workers=RUNS_AT_ONCE)
    releases = {(modulus, ahead): pool.submit(release_case, env, folder, modulus, ahead)
                for modulus in MODULI for ahead in (True, False)}
    locked.prefetch([(vtune, target) for vtune in PRESETS for target in STATIC_OFFSETS]
                    + [(SWEEP_TUNE, target) for target in SWEEP_OFFSETS], pool)
    partners = []
    for target in SWEEP_OFFSETS:
        data = locked(SWEEP_TUNE, target)[2]
        level = time_average(data["time"], data["tune"], t0, t1)
        partners.append((min(PRESETS) if level > SWEEP_TUNE else max(PRESETS), target))
    locked.prefetch(partners, pool)

    # zero of the net charge at each preset, from vtune's drift per cycle
    offsets, swings, tunes = [], [], {}
    for vtune in PRESETS:
        points = [locked(vtune, target) for target in STATIC_OFFSETS]
        measured = [p[0] for p in points]
        drifts = [p[1] for p in points]
        offset = zero_offset(measured, drifts)
        offsets.append(offset)
        tag = f"{round(vtune * 100):03d}"
        figure(f"offset_{tag}_ps", offset * 1e12)
        tunes[vtune] = float(np.mean([time_average(p[2]["time"], p[2]["tune"], t0, t1) for p in points]))
        figure(f"vtune_{tag}_v", tunes[vtune])

        # vctl over the last cycle, interpolated between the two offsets to the zero of the net charge
        waves = [(p[2]["time"], p[2]["control"]) for p in points]
        swing = swing_at_offset(measured, waves, offset, t1 - REF_PERIOD, t1)
        swings.append(swing)
        figure(f"vctl_excursion_{tag}_mv", swing * 1e3)
    figure("static_offset_ps", abs(worst_abs(offsets)) * 1e12)
    figure("loop_codes_offset_ps", offsets[list(PRESETS).index(SWEEP_TUNE)] * 1e12)
    figure("vctl_excursion_mv", worst_abs(swings) * 1e3)
    figure("stage_delay_ps", locked.stage_delay * 1e12)

    # net charge against offset, as vtune's drift per cycle, and its linearity. The charge per picosecond changes
    # along the window and each point drifts off its preset before it is read, so every offset also runs from
    # the preset on the far side of SWEEP_TUNE and the drift is interpolated to SWEEP_TUNE between the two
    sweep, drifts = [], []
    for target in SWEEP_OFFSETS:
        offset, drift, data = locked(SWEEP_TUNE, target)
        level = time_average(data["time"], data["tune"], t0, t1)
        partner = min(PRESETS) if level > SWEEP_TUNE else max(PRESETS)
        other_offset, other_drift, other = locked(partner, target)
        other_level = time_average(other["time"], other["tune"], t0, t1)
        sweep.append((offset, drift))
        tag = f"{'m' if target < 0 else 'p'}{abs(round(target * 1e12)):02d}"
        figure(f"sweep_{tag}_offset_ps", offset * 1e12)
        figure(f"sweep_{tag}_vtune_v", level)
        figure(f"sweep_{tag}_partner_vtune_v", other_level)
        figure(f"sweep_{tag}_preset_drift_uv", drift * 1e6)

        # a point whose two runs do not reach SWEEP_TUNE leaves gain_error_pct unprinted, so its row fails
        try:
            drifts.append(at_level([level, other_level], [drift, other_drift], SWEEP_TUNE))
            figure(f"sweep_{tag}_drift_uv", drifts[-1] * 1e6)
        except MeasureError as error:
            print(f"pump bench: sweep point {target * 1e12:+.0f} ps not read at {SWEEP_TUNE} V: {error}",
                  file=sys.stderr)
            drifts.append(None)
    figure("gain_error_preset_pct", gain_error_pct([p[0] for p in sweep], [p[1] for p in sweep]))
    if None not in drifts:
        figure("gain_error_pct", gain_error_pct([p[0] for p in sweep], drifts))
    zero = locked(SWEEP_TUNE, 0.0)[2]
    figure("overlap_ps", overlap(zero, vdd, t0, t1) * 1e12)

    # up source's source-drain voltage at zero offset
    waves = {vtune: (locked(vtune, 0.0)[2]["time"], locked(vtune, 0.0)[2]["sourcedrain"]) for vtune in PRESETS}
    for vtune, wave in waves.items():
        figure(f"up_vsd_{round(vtune * 100):03d}_mv", least_average([wave], t0, t1) * 1e3)
    figure("up_vsd_mv", least_average(waves.values(), t0, t1) * 1e3)

    # supply movement over the measurement window, worst of the runs
    results = [data for _, _, data in locked.results.values()]
    for name, column in (("vdda_ripple_mv", "rail"), ("subrail_ripple_mv", "subrail")):
        swing = worst_peak_to_peak(((data["time"], data[column]) for data in results), t0, t1)
        figure(name, swing * 1e3)

    # release with fb ahead and behind at both moduli: dn first when fb is ahead
    right = 0
    for modulus in MODULI:
        for ahead in (True, False):
            sign = releases[modulus, ahead].result()
            figure(f"release_n{modulus}_{'ahead' if ahead else 'behind'}_sign", sign)
            right += sign == (-1 if ahead else 1)
    figure("release_sign_ok", 1 if right == 2 * len(MODULI) else 0)
    pool.shutdown()


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, OSError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
