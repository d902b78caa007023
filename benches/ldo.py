import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import oscillator  # noqa: E402
from oscillator import BenchError, SOURCE_OHMS  # noqa: E402
from measure import MeasureError, report, supply  # noqa: E402
from measure.waves import read_wrdata  # noqa: E402

RIPPLE_VOLTS = 0.01
RIPPLE_HZ = 1e6
# the middle band; the regulator sees the tank's current, which hardly moves across the bank
BAND = 32
STEP = 10e-12
# the tank starts within a few nanoseconds, and the fit's drift term takes up the slower common-mode settling
FIT_START = 0.1e-6
FIT_PERIODS = 1
SWING_MIN = 0.1
WAVES = "ldo.txt"


def circuit(vdd, trim_code):
    lines = oscillator.includes("regulator rejection at 1 MHz with the oscillator as load")
    lines += [
        "* supply ripple through the source impedance of the package",
        f"vsupply vdd_src 0 dc {vdd} sin({vdd} {RIPPLE_VOLTS} {RIPPLE_HZ:g} 0 0 0)",
        f"rsupply vdd_src vdd {SOURCE_OHMS}",
        "",
    ]
    lines += oscillator.references(vdd, trim_code)

    lines += oscillator.filter_load()
    lines += [
        "* the output buffer's bias input",
        "xbuf ib4 ib4 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1",
        "* the prescaler's input load moves the tank's current too little to matter here, so it is left out",
    ]
    lines += oscillator.tank(vdd, BAND, prescaler=False)
    return lines


def transient(vdd, trim_code):
    stop = FIT_START + FIT_PERIODS / RIPPLE_HZ
    lines = circuit(vdd, trim_code)
    lines += [
        ".control",
        "set num_threads=1",
        # KLU takes 13 % off the first 150 ns of the rejection deck at slow and -40 C (run klu-ldo)
        "option method=trap klu",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        "save v(vdd) v(vdda) v(tankp) v(tankn)",
        # saved from a little ahead of the fit, because ngspice puts no point exactly at the start of saving
        f"tran {STEP:.3e} {stop:.4e} {FIT_START - 1e-9:.4e} {STEP:.3e}",
        "let tank = v(tankp) - v(tankn)",
        f"wrdata {WAVES} v(vdd) v(vdda) tank",
        "rusage time",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def main():
    folder, vdd = oscillator.environment()
    (folder / WAVES).unlink(missing_ok=True)

    trim_code, level = oscillator.trim_search(folder, vdd, lambda code: circuit(vdd, code))
    report.figure("trim_code", trim_code)
    report.figure("vdda_trimmed_v", level)

    oscillator.run(folder, "ldo", transient(vdd, trim_code))
    wave = read_wrdata(folder / WAVES, ["v(vdd)", "v(vdda)", "tank"])

    # a tank that never started leaves the regulator a lighter, static load
    late = wave["time"] > wave["time"][-1] - 10e-9
    swing = float(np.ptp(wave["tank"][late])) / 2
    report.figure("tank_swing_v", swing)
    if swing < SWING_MIN:
        raise BenchError(f"tank swing of {swing:.3f} V, the oscillator did not start")

    supply_ripple = supply.sine_amplitude(wave["time"], wave["v(vdd)"], RIPPLE_HZ, FIT_START, FIT_PERIODS)
    rail_ripple = supply.sine_amplitude(wave["time"], wave["v(vdda)"], RIPPLE_HZ, FIT_START, FIT_PERIODS)
    report.figure("vdd_ripple_mv", supply_ripple * 1e3)
    report.figure("vdda_ripple_uv", rail_ripple * 1e6)
    report.figure("vdda_mean_v", float(np.mean(wave["v(vdda)"])))
    report.figure("psrr_db", supply.rejection_db(supply_ripple, rail_ripple))

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    report.figure("cpu_minutes", (children.ru_utime + children.ru_stime) / 60)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, OSError) as error:
        print(f"ldo bench failed: {error}", file=sys.stderr)
        sys.exit(1)
