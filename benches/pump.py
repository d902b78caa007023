#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.edges import crossings  # noqa: E402
from model import trim  # noqa: E402
from measure.pump import least_average, mean_current, swing_at_offset, worst_abs, zero_offset  # noqa: E402
from measure.report import figure  # noqa: E402
from measure.ripple import worst_peak_to_peak  # noqa: E402
from measure.waves import read_wrdata  # noqa: E402

REF_PERIOD = 5e-9
FIRST_EDGE = 2e-9
EDGE = 50e-12
STOP = 62e-9
WINDOW = (42e-9, 62e-9)
TUNES = (0.55, 0.65, 0.75)
OFFSETS = (0.0, -30e-12)
VBCODE_9MHZ = 47
WCODE = 4
RUNS_AT_ONCE = 1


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


def deck(env, vtune, offset):
    vdd = float(env["SIGNOFF_VDD"])
    lines = [
        "pump net charge against detector input offset, vtune held",
        f".include {Path(env['SIGNOFF_HEADER']).resolve()}",
        *(f".include {Path(path).resolve()}" for path in env["SIGNOFF_NETLIST"].split()),
        ".option method=trap",
        f"vsupply vdd 0 {vdd}",
    ]

    # static controls through 1 kohm
    levels = {"bias_en": 1, "pump_en": 1, "preset_en": 0, "sel1": 0, "sel0": 0, "range": 0}
    levels.update({f"vbc{k}": bit for k, bit in zip(range(5, -1, -1), bits(VBCODE_9MHZ, 6))})
    levels.update({f"w{k}": bit for k, bit in zip(range(2, -1, -1), bits(WCODE, 3))})
    for name, bit in levels.items():
        lines += [f"v{name} {name}_src 0 {bit * vdd}", f"r{name} {name}_src {name} 1k"]

    # references, regulator and the other ibias lines into their consumers' diode loads
    lines += [
        "xbias bias_en vbc5 vbc4 vbc3 vbc2 vbc1 vbc0 vb vref ib4 ib3 ib2 ib1 ib0 vdd 0 bias",
        f"xldo bias_en vref ib0 {trim.pins()} vdda vdd 0 ldo",
        *(f"xload{k} ib{k} ib{k} 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1" for k in range(1, 5)),
    ]

    # detector inputs through 100 ohm with 50 ps edges; a positive offset delays the feedback edge
    high = REF_PERIOD / 2 - EDGE
    lines += [
        f"vref_src refs 0 pulse(0 {vdd} {FIRST_EDGE:.4e} {EDGE:.3e} {EDGE:.3e} {high:.4e} {REF_PERIOD:.4e})",
        "rref refs ref 100",
        f"vfb_src fbs 0 pulse(0 {vdd} {FIRST_EDGE + offset:.4e} {EDGE:.3e} {EDGE:.3e} {high:.4e} {REF_PERIOD:.4e})",
        "rfb fbs fb 100",
        "xpfd ref fb up upb dn dnb vdd 0 pfd",

        # the turned-round varactor inverts Kvco, so the detector's up drives the pump's dn and its dn the pump's up
        "xcp vb w2 w1 w0 range dn dnb up upb pump_en preset_en sel1 sel0 vtune vdda 0 cpfilter",

        # vtune is held by a source that meters the charge, in place of the varactor load of the loop
        f"vhold vtune 0 {vtune}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        "save v(up) i(vhold) v(vdda) v(xcp.vdrv) v(xcp.vctl)",
        "save @n.xcp.xmp7.nsg13_lv_pmos[vds] @n.xcp.xmp7.nsg13_lv_pmos[vdss]",
        f"tran 2p {STOP:.4e} 0 2p",
        "let upv = v(up)",
        "let held = i(vhold)",
        "let rail = v(vdda)",
        "let subrail = v(xcp.vdrv)",
        "let control = v(xcp.vctl)",
        "let headroom = abs(@n.xcp.xmp7.nsg13_lv_pmos[vds]) - abs(@n.xcp.xmp7.nsg13_lv_pmos[vdss])",
        "wrdata pump.txt upv held rail subrail control headroom",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def start(run, env, vtune, offset):
    folder = run / f"v{vtune:.2f}_o{offset * 1e12:+.0f}ps"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    (folder / "pump.sp").write_text(deck(env, vtune, offset))
    log = open(folder / "pump.log", "w")
    process = subprocess.Popen(["ngspice", "-b", "pump.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                               env=dict(os.environ, PDK="ihp-sg13g2"))
    return folder, process, log


def finish(folder, process, log):
    code = process.wait()
    log.close()
    text = (folder / "pump.log").read_text(errors="replace")
    if code != 0 or re.search(r"^\s*error|simulation interrupted|timestep too small", text, re.I | re.M):
        raise BenchError(f"ngspice failed in {folder}, see pump.log")
    data = read_wrdata(folder / "pump.txt", ["upv", "held", "rail", "subrail", "control", "headroom"])
    return data


def overlap(data, vdd):
    """Width of the last up pulse at zero offset, which is the detector's reset overlap."""
    rises = crossings(data["time"], data["upv"], vdd / 2, rising=True)
    falls = crossings(data["time"], data["upv"], vdd / 2, rising=False)
    rises = rises[rises > WINDOW[0]]
    if len(rises) == 0:
        raise BenchError("no up pulse in the measurement window")
    later = falls[falls > rises[-1]]
    if len(later) == 0:
        raise BenchError("the last up pulse does not end")
    return later[0] - rises[-1]


def main():
    env = environment()
    run = Path(env["SIGNOFF_DIR"])
    run.mkdir(parents=True, exist_ok=True)
    vdd = float(env["SIGNOFF_VDD"])

    cases = [(vtune, offset) for vtune in TUNES for offset in OFFSETS]
    results, pending = {}, list(cases)
    while pending:
        batch, pending = pending[:RUNS_AT_ONCE], pending[RUNS_AT_ONCE:]
        started = [(case, start(run, env, *case)) for case in batch]
        for case, handles in started:
            results[case] = finish(*handles)

    offsets, swings = [], []
    cycle = (WINDOW[1] - REF_PERIOD, WINDOW[1])
    for vtune in TUNES:
        currents = [mean_current(results[(vtune, o)]["time"], results[(vtune, o)]["held"], *WINDOW) for o in OFFSETS]
        offset = zero_offset(OFFSETS, currents)
        offsets.append(offset)
        tag = f"{round(vtune * 100):03d}"
        figure(f"offset_{tag}_ps", offset * 1e12)
        # charge settles into the filter with R2 (1 + a) C1, so this reads low by a common factor
        slope = (currents[0] - currents[1]) / (OFFSETS[0] - OFFSETS[1])
        figure(f"gain_{tag}_ua_per_ps", slope * 1e6 * 1e-12)

        # vctl over the last cycle, interpolated between the two offsets to the zero of the net charge
        waves = [(results[(vtune, o)]["time"], results[(vtune, o)]["control"]) for o in OFFSETS]
        swing = swing_at_offset(OFFSETS, waves, offset, *cycle)
        swings.append(swing)
        figure(f"vctl_excursion_{tag}_mv", swing * 1e3)
    figure("static_offset_ps", abs(worst_abs(offsets)) * 1e12)
    figure("vctl_excursion_mv", worst_abs(swings) * 1e3)
    figure("overlap_ps", overlap(results[(TUNES[1], 0.0)], vdd) * 1e12)

    # up source's drain-source voltage above vdsat at zero offset, averaged over the window
    waves = {vtune: (results[(vtune, 0.0)]["time"], results[(vtune, 0.0)]["headroom"]) for vtune in TUNES}
    for vtune, wave in waves.items():
        figure(f"up_headroom_{round(vtune * 100):03d}_mv", least_average([wave], *WINDOW) * 1e3)
    figure("up_headroom_mv", least_average(waves.values(), *WINDOW) * 1e3)

    # supply movement over the measurement window, worst of the runs
    for name, column in (("vdda_ripple_mv", "rail"), ("subrail_ripple_mv", "subrail")):
        swing = worst_peak_to_peak(((data["time"], data[column]) for data in results.values()), *WINDOW)
        figure(name, swing * 1e3)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, OSError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
