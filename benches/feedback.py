#!/usr/bin/env python3
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure import edges, loop, report, waves  # noqa: E402

STEPS_PCT = [0, 5, 10, 15, 20, 25, 30, 35, 40]
MODULI = {0: 31, 1: 32}
VTUNE_TOP = 0.80
POINTS_PER_CYCLE = 50
RESET_RELEASE = 3e-9
SETTLE_FRAMES = 2
COUNTED_FRAMES = 4
SLACK_CYCLES = 0.25


class BenchError(Exception):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"missing environment: {', '.join(missing)}")
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    return folder, float(os.environ["SIGNOFF_VDD"])


def includes():
    return "\n".join([
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'spice/coil.spice'}",
    ])


def run(folder, name, deck):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    child = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, env=child)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}, see {log}")
    text = log.read_text(errors="replace")
    for sign in ("simulation(s) aborted", "Timestep too small", "singular matrix"):
        if sign in text:
            raise BenchError(f"ngspice reported '{sign}', see {log}")


def control(wave, vectors, stop, step):
    return "\n".join([
        ".control",
        "set num_threads=1",
        "option method=trap",
        f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {wave} {' '.join(vectors)}",
        ".endc",
        ".end",
    ])


def top_frequency(folder, vdd):
    # the prescaler stays on the tank so that the oscillator sees its real load
    stop = 6e-9
    deck = "\n".join([
        "* oscillator top frequency, band code 0 at the top of the tuning window",
        includes(),
        "vsupa vdda 0 1.0",
        f"vsup vdd 0 {vdd}",
        "iosc vdd ibias_osc dc 50u",
        "ipre vdd ibias_pre dc 50u",
        f"ven en_drive 0 {vdd}",
        "ren en_drive en 100",
        f"vtn tune_drive 0 {VTUNE_TOP}",
        "rtn tune_drive vtune 5k",
        "rband band 0 100",
        "xvco en vtune band band band band band band tankp tankn ibias_osc vdda 0 vco",
        "xcoil tankp tankn 0 coil",
        "vmc mc 0 0",
        "xpre tankp tankn mc out ibias_pre vdd 0 prescaler",
        ".ic v(tankp)=0.6 v(tankn)=0.4",
        control(folder / "osc.txt", ["v(tankp)", "v(tankn)"], stop, 1e-12),
    ])
    run(folder, "osc", deck)
    data = waves.read_wrdata(folder / "osc.txt", ["v(tankp)", "v(tankn)"])
    swing = data["v(tankp)"] - data["v(tankn)"]
    late = data["time"] > stop / 2
    return edges.period_frequency(data["time"][late], swing[late], 0.0)


def count_deck(frequency, nsel, vdd, wave, stop):
    return "\n".join([
        f"* feedback divider count at {frequency / 1e9:.4f} GHz, nsel {nsel}",
        includes(),
        f"vsup vdd 0 {vdd}",
        "ipre vdd ibias dc 50u",
        f"vinp sp 0 sin(0.5 0.45 {frequency:.6g} 0 0 0)",
        f"vinn sn 0 sin(0.5 0.45 {frequency:.6g} 0 0 180)",
        "rsp sp inp 100",
        "rsn sn inn 100",
        f"vrst rst_drive 0 pwl(0 0 {RESET_RELEASE:.3g} 0 {RESET_RELEASE + 50e-12:.4g} {vdd})",
        "rrst rst_drive rstb 1k",
        f"vsel sel_drive 0 {nsel * vdd}",
        "rsel sel_drive nsel 1k",
        "xpre inp inn mc out ibias vdd 0 prescaler",
        "xcnt out nsel mc fb rstb vdd 0 counters",
        "xpfd fb_pfd fb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1",
        "xpfdn fb_pfd fb 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1",
        "xdiv fb_div fb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1",
        "xdivn fb_div fb 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1",
        control(wave, ["v(fb)"], stop, 1 / (POINTS_PER_CYCLE * frequency)),
    ])


def counts_right(folder, frequency, nsel, vdd):
    modulus = MODULI[nsel]
    frame = modulus / frequency
    stop = RESET_RELEASE + (SETTLE_FRAMES + COUNTED_FRAMES + 1) * frame
    name = f"count_{frequency / 1e6:.0f}_{nsel}"
    wave = folder / f"{name}.txt"
    run(folder, name, count_deck(frequency, nsel, vdd, wave, stop))
    data = waves.read_wrdata(wave, ["v(fb)"])
    rising = edges.crossings(data["time"], data["v(fb)"], vdd / 2)
    rising = rising[rising > RESET_RELEASE + SETTLE_FRAMES * frame]

    # a divider that stops or skips is a miscount, not a measurement failure
    if rising.size < 3:
        print(f"{frequency / 1e9:.4f} GHz, N = {modulus}: {rising.size} fb edges, no count")
        return False
    cycles = loop.cycles_per_period(rising, frequency)
    print(f"{frequency / 1e9:.4f} GHz, N = {modulus}: " + " ".join(f"{c:.2f}" for c in cycles))
    return loop.counts_exactly(cycles, modulus, SLACK_CYCLES)


def main():
    folder, vdd = environment()
    if ".subckt vco " not in Path(os.environ["SIGNOFF_NETLIST"]).read_text().lower():
        raise BenchError("the netlist has no vco, so the oscillator's top frequency is unknown")
    ftop = top_frequency(folder, vdd)
    report.figure("ftop_ghz", ftop / 1e9)

    margin = None
    for step in STEPS_PCT:
        frequency = ftop * (1 + step / 100)
        if not all(counts_right(folder, frequency, nsel, vdd) for nsel in MODULI):
            break
        margin = step

    # a miss at the oscillator's own top reads as one step below zero
    if margin is None:
        margin = -STEPS_PCT[1]
    report.figure("top_margin_pct", margin)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"feedback: {error}", file=sys.stderr)
        sys.exit(1)
