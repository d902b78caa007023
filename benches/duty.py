import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import oscillator  # noqa: E402
from oscillator import BenchError, SOURCE_OHMS  # noqa: E402
from measure import MeasureError, duty, report  # noqa: E402
from measure.waves import read_wrdata  # noqa: E402

# near 6.4 GHz at vtune 0.65 V at typical (vco bench); the tank's frequency is printed at every corner
BAND = 8
STEP = 2e-12
STOP = 7e-9
# the tank reaches its swing and the divider its phase within 3 ns of the kick
SETTLED = 3e-9
PERIODS = 8
WAVES = "duty.txt"


def circuit(vdd, trim_code, midpoint=0.5):
    lines = oscillator.includes("output clock duty cycle, divide-by-two and buffer driven by the oscillator")
    lines += [
        f"vsupply vdd_src 0 {vdd}",
        f"rsupply vdd_src vdd {SOURCE_OHMS}",
        "",
    ]
    lines += oscillator.references(vdd, trim_code)
    lines += oscillator.filter_load()
    lines += oscillator.tank(vdd, BAND, midpoint=midpoint)
    lines += [
        "xbuf halfp halfn clkp clkn ib4 vdd 0 outbuf",
        "* converter load, 0.25 pF a side",
        "xloadp clkp 0 cap_cmim w=12.85u l=12.85u m=1",
        "xloadn clkn 0 cap_cmim w=12.85u l=12.85u m=1",
    ]
    return lines


def transient(vdd, trim_code, midpoint):
    lines = circuit(vdd, trim_code, midpoint)
    lines += [
        ".control",
        "set num_threads=1",
        "option method=trap klu",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        "save v(tankp) v(tankn) v(clkp) v(clkn)",
        f"tran {STEP:.3e} {STOP:.4e} 0 {STEP:.3e}",
        "let tank = v(tankp) - v(tankn)",
        "let clock = v(clkp) - v(clkn)",
        f"wrdata {WAVES} tank clock",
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
    midpoint = oscillator.midpoint((folder / "trim.log").read_text(errors="replace"), trim_code)
    report.figure("tank_midpoint_v", midpoint)

    oscillator.run(folder, "duty", transient(vdd, trim_code, midpoint))
    wave = read_wrdata(folder / WAVES, ["tank", "clock"])
    tank_period = duty.period(wave["time"], wave["tank"], SETTLED)
    clock_period = duty.period(wave["time"], wave["clock"], SETTLED)
    report.figure("tank_ghz", 1e-9 / tank_period)
    report.figure("tank_swing_v", duty.swing(wave["time"], wave["tank"], SETTLED) / 2)
    report.figure("ratio", clock_period / tank_period)
    if abs(clock_period / tank_period - 2) > 0.01:
        raise BenchError(f"the output runs at {tank_period / clock_period:.3f} of the tank, not half")

    from_rise, from_fall = duty.duty_cycles(wave["time"], wave["clock"], SETTLED, PERIODS)
    report.figure("duty_rise_pct", from_rise)
    report.figure("duty_fall_pct", from_fall)
    report.figure("duty_pct", duty.furthest_from_half([from_rise, from_fall]))

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    report.figure("cpu_minutes", (children.ru_utime + children.ru_stime) / 60)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, OSError) as error:
        print(f"duty bench failed: {error}", file=sys.stderr)
        sys.exit(1)
