#!/usr/bin/env python3
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure import divider, edges, loop, report, waves  # noqa: E402
from model import trim  # noqa: E402
from sim import cores  # noqa: E402

# fine near the row's 5 % and coarse above it, since every step costs two divider runs; the search stops at 20 %,
# four times the row, because the runs above it take about a fifth of the bench's time for a figure that no row reads
STEPS_PCT = [0, 5, 10, 20]
MODULI = {0: 31, 1: 32}
REFERENCE = 200e6
VTUNE_TOP = 0.80
# 8 points a cycle delay the fb edges by up to 6 ps against 25 and move a counted period by at most 0.03 cycles,
# in under half the time; a ring started off its count keeps 25, because at 8 the states 1100, 1110 and 1111
# resolved another way at slow and read 1.46 in place of 1.55 periods (run ci-1224e)
POINTS_PER_CYCLE = 8
UPSET_POINTS_PER_CYCLE = 25
RESET_RELEASE = 3e-9
SETTLE_FRAMES = 2
COUNTED_FRAMES = 4
SLACK_CYCLES = 0.25
SOURCE_OHMS = 100
SUPPLY_OHMS = 0.1
VBCODE = 47
BITS = 6
REFERENCE_EDGE = 50e-12
PROBE_STOP = 6e-9
PROBE_RESET_RELEASE = 1e-9

# every state of the four-stage ring outside its seven-state count at N = 31, as q1..q4
UPSET_STATES = ["0000", "0001", "0011", "0111", "1000", "1010", "1100", "1110", "1111"]
UPSET_FRAMES = 6
# at most two ngspice runs at once, the two moduli of a step or two ring upsets
PARALLEL = 2
RECOVERY_CONFIRM = 3
# an upset run pauses every quarter period once its confirming periods can have passed. Each resume starts again
# from a short step, which moves the later fb edges by a few femtoseconds, so there are no pauses before then
PAUSES_PER_FRAME = 4
PIPE_MARK = "feedback-pause"
# drain current of the bias cell's mirror device that feeds the prescaler
PRESCALER_BIAS = "@n.xbias.xm28.nsg13_lv_pmos[ids]"


class BenchError(Exception):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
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
        "* without a shunt on every node the operating point fails at slow and -40 C",
        ".option rshunt=1e12",
    ])


def failure(text, log):
    for sign in ("simulation(s) aborted", "Timestep too small", "singular matrix"):
        if sign in text:
            raise BenchError(f"ngspice reported '{sign}', see {log}")


def run(folder, name, deck):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    child = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with cores.slot(), open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, env=child)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}, see {log}")
    failure(log.read_text(errors="replace"), log)


def talk(process, handle, log, commands):
    """Send commands to ngspice in pipe mode and copy its answer to the log up to the closing echo."""
    try:
        process.stdin.write("".join(f"{command}\n" for command in commands) + f"echo {PIPE_MARK}\n")
        process.stdin.flush()
    except BrokenPipeError:
        raise BenchError(f"ngspice ended in the middle of a run, see {log}") from None
    lines = []
    while True:
        line = process.stdout.readline()
        if not line:
            raise BenchError(f"ngspice ended in the middle of a run, see {log}")
        handle.write(line)
        if line.strip() == PIPE_MARK:
            break
        lines.append(line)
    failure("".join(lines), log)


def run_paused(folder, name, deck, wave, vectors, stop, step, pauses, done):
    """Transient in ngspice's pipe mode that pauses at each time in pauses and ends at the first where done holds.

    Returns the waveform read at the pause that ended the run, or at stop.
    """
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    child = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    save = f"wrdata {wave} {' '.join(vectors)}"
    with cores.slot(), open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-p", path.name], cwd=folder, stdin=subprocess.PIPE,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, env=child, text=True)
        try:
            start = f"tran {step:.4g} {stop:.4g} 0 {step:.4g}"
            for pause in [*pauses, None]:
                commands = ["delete all"]
                if pause is not None:
                    commands.append(f"stop when time > {pause:.6g}")
                talk(process, handle, log, [*commands, start, save])
                start = "resume"
                data = waves.read_wrdata(wave, vectors)
                if pause is None or done(data):
                    break
            process.stdin.write("quit\n")
            process.stdin.close()
            handle.write(process.stdout.read())
        except BaseException:
            process.kill()
            process.wait()
            raise
        code = process.wait()
    if code != 0:
        raise BenchError(f"ngspice exited with {code}, see {log}")
    return data


def control(wave, vectors, stop, step, paused=False):
    # a paused run gets its transient and its writes through the pipe
    transient = [] if paused else [f"tran {step:.4g} {stop:.4g} 0 {step:.4g}"]
    write = [] if paused else [f"wrdata {wave} {' '.join(vectors)}"]
    return "\n".join([
        ".control",
        "set num_threads=1",
        # the default solver: with KLU the oscillator deck's operating point met a singular matrix at typical and
        # gave no solution at slow and -40 C (sign-off run ci-p3)
        "option method=trap",
        f"save {' '.join(vectors)}",
        *transient,
        "set wr_singlescale",
        "set wr_vecnames",
        *write,
        ".endc",
        ".end",
    ])


def static(name, level):
    return [f"v{name} {name}_drive 0 {level:.4g}", f"r{name} {name}_drive {name} 1k"]


def references(vdd, regulator=True):
    """Supply and bias cell as in the loop at the 9 MHz bias code, and the regulator at the corner's vdda trim."""
    lines = [
        f"vsup vdd_pin 0 {vdd}",
        f"rsup vdd_pin vdd {SUPPLY_OHMS}",
        *static("en", vdd),
    ]
    for bit in range(BITS):
        lines += static(f"c{bit}", vdd if VBCODE >> bit & 1 else 0.0)
    codes = " ".join(f"c{bit}" for bit in reversed(range(BITS)))
    lines.append(f"xbias en {codes} vb vref ib4 ib3 ib2 ib1 ib0 vdd 0 bias")
    if not regulator:
        return lines
    return lines + [
        f"xldo en vref ib0 {trim.pins()} vdda vdd 0 ldo",
        "* pump, filter and replica oscillator draw about 1.5 mA from vdda",
        "xrest vdda 0 0 rppd w=1u l=2.56u m=1 b=0",
    ]


def feedback_loads(vdd):
    """Detector and fbdiv4 on fb, the detector running on a 200 MHz reference through the loop's 100 ohm."""
    high = 1 / (2 * REFERENCE) - REFERENCE_EDGE
    return [
        f"vref ref_drive 0 pulse(0 {vdd} 1n {REFERENCE_EDGE:.3g} {REFERENCE_EDGE:.3g} {high:.5g} {1 / REFERENCE:.5g})",
        "rref ref_drive ref 100",
        *static("pump_en", vdd),
        "xcwire fb 0 cparasitic C=4f",
        "xpfd ref fb pump_en up upb dn dnb vdd 0 pfd",
        "xfbdiv4 fb fbq vdd 0 fbdiv4",
        "* gates of the pump's first driver stage, 16 um on up and dn and 28 um on upb and dnb",
        "xcup up 0 cparasitic C=20f",
        "xcdn dn 0 cparasitic C=20f",
        "xcupb upb 0 cparasitic C=35f",
        "xcdnb dnb 0 cparasitic C=35f",
        "* the logic's clock pin and its wire",
        "xcfbq fbq 0 cparasitic C=10f",
    ]


def top_frequency(folder, vdd):
    # the whole feedback chain and the output divider stay on the tank, so that the oscillator sees its real load
    stop = PROBE_STOP
    deck = "\n".join([
        "* oscillator top frequency, band code 0 at the top of the tuning window",
        includes(),
        *references(vdd),

        # vtune held like the vco bench's, stiff enough to drain the varactors' start-up charge early
        f"vtn tune_drive 0 {VTUNE_TOP}",
        "rtn tune_drive vtune 500",
        "rband band 0 100",
        "xvco en vtune band band band band band band tankp tankn ib1 vdda 0 vco",
        "xcoil tankp tankn 0 coil",

        f"vrst rst_drive 0 pwl(0 0 {PROBE_RESET_RELEASE:.3g} 0 {PROBE_RESET_RELEASE + 100e-12:.4g} {vdd})",
        "rrst rst_drive rstb 1k",
        *static("nsel", vdd),
        "xpre tankp tankn mc prescaled rstb ib2 vdd 0 prescaler",
        "xcnt prescaled nsel mc fb rstb vdd 0 counters",
        *feedback_loads(vdd),

        "xdiv tankp tankn half_p half_n ib3 vdd 0 div2",
        "xbuf half_p half_n clkp clkn ib4 vdd 0 outbuf",
        "cloadp clkp 0 250f",
        "cloadn clkn 0 250f",
        ".ic v(tankp)=0.6 v(tankn)=0.4",
        control(folder / "osc.txt", ["v(tankp)", "v(tankn)", "v(vdda)", PRESCALER_BIAS], stop, 1e-12),
    ])
    run(folder, "osc", deck)
    data = waves.read_wrdata(folder / "osc.txt", ["v(tankp)", "v(tankn)", "v(vdda)", PRESCALER_BIAS])
    late = data["time"] > stop / 2
    time, positive, negative = data["time"][late], data["v(tankp)"][late], data["v(tankn)"][late]
    frequency = edges.period_frequency(time, positive - negative, 0.0)
    amplitude, common = divider.tank_drive(time, positive, negative)
    supply = float(data["v(vdda)"][late].mean())
    bias = float(abs(data[PRESCALER_BIAS][late]).mean())
    return frequency, amplitude, common, supply, bias


def count_deck(frequency, nsel, vdd, drive, wave, stop, upset=None):
    # the tank's own swing and common mode, behind a source resistance
    amplitude, common = drive
    if upset is None:
        # the loop bench's reset: low from the operating point, released by a 100 ps ramp through 1 kohm
        title = f"* feedback divider count at {frequency / 1e9:.4f} GHz, nsel {nsel}"
        reset = f"vrst rst_drive 0 pwl(0 0 {RESET_RELEASE:.3g} 0 {RESET_RELEASE + 100e-12:.4g} {vdd})"
        start = []
    else:
        title = f"* feedback divider recovery from ring state {upset} at {frequency / 1e9:.4f} GHz, nsel {nsel}"
        reset = f"vrst rst_drive 0 {vdd}"
        start = [".ic " + " ".join(f"v(xcnt.q{stage})={int(bit) * vdd}" for stage, bit in enumerate(upset, 1))]
    return "\n".join([
        title,
        includes(),
        *references(vdd, regulator=False),

        # the prescaler runs on vdd, and the regulator's operating point did not converge at fast in these decks
        "* regulator, oscillator, divide-by-two and output buffer bias lines as in the pump bench",
        *(f"xload{k} ib{k} ib{k} 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1" for k in (0, 1, 3, 4)),

        f"vinp sp 0 sin({common:.4g} {amplitude:.4g} {frequency:.6g} 0 0 0)",
        f"vinn sn 0 sin({common:.4g} {amplitude:.4g} {frequency:.6g} 0 0 180)",
        f"rsp sp inp {SOURCE_OHMS}",
        f"rsn sn inn {SOURCE_OHMS}",
        reset,
        "rrst rst_drive rstb 1k",
        *static("nsel", nsel * vdd),
        "xpre inp inn mc out rstb ib2 vdd 0 prescaler",
        "xcnt out nsel mc fb rstb vdd 0 counters",
        *feedback_loads(vdd),
        *start,
        control(wave, ["v(fb)"], stop, 1 / (POINTS_PER_CYCLE * frequency), paused=upset is not None),
    ])


def counts_right(folder, frequency, nsel, vdd, drive):
    modulus = MODULI[nsel]
    frame = modulus / frequency
    stop = RESET_RELEASE + (SETTLE_FRAMES + COUNTED_FRAMES + 1) * frame
    name = f"count_{frequency / 1e6:.0f}_{nsel}"
    wave = folder / f"{name}.txt"
    run(folder, name, count_deck(frequency, nsel, vdd, drive, wave, stop))
    data = waves.read_wrdata(wave, ["v(fb)"])
    rising = edges.crossings(data["time"], data["v(fb)"], vdd / 2)
    rising = rising[rising > RESET_RELEASE + SETTLE_FRAMES * frame]

    # a divider that stops or skips is a miscount, not a measurement failure
    if rising.size < 3:
        return False, f"{frequency / 1e9:.4f} GHz, N = {modulus}: {rising.size} fb edges, no count"
    cycles = loop.cycles_per_period(rising, frequency)
    line = f"{frequency / 1e9:.4f} GHz, N = {modulus}: " + " ".join(f"{c:.2f}" for c in cycles)
    return loop.counts_exactly(cycles, modulus, SLACK_CYCLES), line


def counts_right_both(pool, folder, frequency, vdd, drive):
    """Both moduli at one frequency, run together; the lines are printed in modulus order."""
    futures = [pool.submit(counts_right, folder, MODULI[nsel] * REFERENCE if frequency is None else frequency,
                           nsel, vdd, drive) for nsel in MODULI]
    results = [future.result() for future in futures]
    for _, line in results:
        print(line)
    return all(ok for ok, _ in results)


def recovery(rising, frequency, modulus):
    """Recovery in output periods, or None while the count has not come right for the confirming periods."""
    if rising.size <= RECOVERY_CONFIRM:
        return None
    return divider.recovery_periods(rising, frequency, modulus, 0.0, SLACK_CYCLES, RECOVERY_CONFIRM)


def upset_pauses(frame):
    first = RECOVERY_CONFIRM * PAUSES_PER_FRAME
    return [index * frame / PAUSES_PER_FRAME for index in range(first, UPSET_FRAMES * PAUSES_PER_FRAME)]


def recovers(folder, frequency, nsel, vdd, drive, upset):
    modulus = MODULI[nsel]
    frame = modulus / frequency
    stop = UPSET_FRAMES * frame
    step = 1 / (UPSET_POINTS_PER_CYCLE * frequency)
    name = f"upset_{upset}_{nsel}"
    wave = folder / f"{name}.txt"

    def rising_edges(data):
        return edges.crossings(data["time"], data["v(fb)"], vdd / 2)

    # the run ends once the count is confirmed, because a ring inside its count stays there
    data = run_paused(folder, name, count_deck(frequency, nsel, vdd, drive, wave, stop, upset), wave, ["v(fb)"],
                      stop, step, upset_pauses(frame),
                      lambda data: recovery(rising_edges(data), frequency, modulus) is not None)
    rising = rising_edges(data)

    # a ring that never counts right scores the whole run
    periods = recovery(rising, frequency, modulus)
    counted = " ".join(f"{c:.2f}" for c in loop.cycles_per_period(rising, frequency)) if rising.size > 1 else "none"
    if periods is None:
        return float(UPSET_FRAMES), f"ring {upset}, N = {modulus}: no recovery in {UPSET_FRAMES} periods, counts {counted}"
    return periods, f"ring {upset}, N = {modulus}: right after {periods:.2f} periods, counts {counted}"


def main():
    folder, vdd = environment()
    if ".subckt vco " not in Path(os.environ["SIGNOFF_NETLIST"]).read_text().lower():
        raise BenchError("the netlist has no vco, so the oscillator's top frequency is unknown")
    ftop, amplitude, common, supply, bias = top_frequency(folder, vdd)
    drive = (amplitude, common)
    report.figure("ftop_ghz", ftop / 1e9)
    report.figure("tank_amplitude_v", amplitude)
    report.figure("tank_common_v", common)
    report.figure("vdda_v", supply)
    report.figure("prescaler_bias_ua", bias * 1e6)

    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        # operating points first, because a margin above a divider that fails there means nothing
        operating = counts_right_both(pool, folder, None, vdd, drive)
        margin = None
        if operating:
            for step in STEPS_PCT:
                if not counts_right_both(pool, folder, ftop * (1 + step / 100), vdd, drive):
                    break
                margin = step

        # upsets strike in lock, so they run at the operating point
        upsets = [pool.submit(recovers, folder, MODULI[0] * REFERENCE, 0, vdd, drive, upset) for upset in UPSET_STATES]
        recovery = [future.result() for future in upsets]

    # a miss at the oscillator's own top reads as one step below zero
    if margin is None:
        margin = -STEPS_PCT[1]
    report.figure("top_margin_pct", margin)
    if margin == STEPS_PCT[-1]:
        print(f"top_margin_pct is the search's last step, so the divider counts right at least {margin} % over the "
              "top frequency")

    for _, line in recovery:
        print(line)
    report.figure("recovery_periods", max(periods for periods, _ in recovery))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"feedback: {error}", file=sys.stderr)
        sys.exit(1)
