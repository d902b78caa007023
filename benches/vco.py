import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.bands import coverage, overlap_pct  # noqa: E402
from measure.edges import period_frequency  # noqa: E402
from measure.report import figure  # noqa: E402
from measure.waves import read_wrdata  # noqa: E402

BITS = 6
TOP_CODE = 2**BITS - 1
WINDOW_LOW, WINDOW_HIGH = 0.50, 0.80
KVCO_LOW, KVCO_HIGH = 0.60, 0.70
TARGET_LOW_GHZ, TARGET_HIGH_GHZ = 6.15, 6.45
CENTRE_GHZ = 6.3
SURVEY_CODES = (0, 21, 42, TOP_CODE)
VDDA = 1.0
STEP_PS = 3
START_NS = 3.0
STOP_NS = 5.0
MAX_EXTENSIONS = 6


class BenchError(Exception):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("environment lacks " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


def deck_text(env, cases, stem):
    netlists = env["SIGNOFF_NETLIST"].split()
    lines = [
        "vco band and tuning sweep",
        f".include {Path(env['SIGNOFF_HEADER']).resolve()}",
        *(f".include {Path(path).resolve()}" for path in netlists),
        f".include {ROOT / 'spice' / 'coil.spice'}",
        "",
        f"vsupa vdda 0 {VDDA}",
        f"vsup vdd 0 {env['SIGNOFF_VDD']}",
        "iref vdd ibias dc 50u",
        f"ven en_drv 0 dc {env['SIGNOFF_VDD']}",
        "ren en_drv en 100",
        f"vtn vtune_drv 0 {WINDOW_LOW}",
        "rtn vtune_drv vtune 5k",
    ]
    for bit in range(BITS):
        lines += [f"vb{bit} b{bit}_drv 0 0", f"rb{bit} b{bit}_drv b{bit} 100"]
    bands = " ".join(f"b{bit}" for bit in reversed(range(BITS)))
    lines += [
        f"xvco en vtune {bands} tankp tankn ibias vdda 0 vco",
        "xcoil tankp tankn 0 coil",
        "",
        "* next stages on the tank",
        "ipre vdd ibias_pre dc 50u",
        "idiv vdd ibias_div dc 50u",
        "xpre tankp tankn 0 pre_out ibias_pre vdd 0 prescaler",
        "xdiv tankp tankn div_outp div_outn ibias_div vdd 0 div2",
        "",
        "* unbalance the tank so that it starts at once",
        ".ic v(tankp)=0.6 v(tankn)=0.4",
        "",
        ".control",
        "set num_threads=1",
        "option method=trap",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for code, tune in cases:
        for bit in range(BITS):
            level = float(env["SIGNOFF_VDD"]) if code >> bit & 1 else 0.0
            lines.append(f"alter vb{bit} dc = {level}")
        lines += [
            f"alter vtn dc = {tune}",
            f"tran {STEP_PS}p {STOP_NS}n {START_NS}n {STEP_PS}p",
            f"wrdata {wave_name(stem, code, tune)} v(tankp) v(tankn)",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def wave_name(stem, code, tune):
    return f"{stem}_code{code:02d}_vt{round(tune * 1000):04d}.txt"


def simulate(env, cases, stem):
    folder = Path(env["SIGNOFF_DIR"])
    for code, tune in cases:
        (folder / wave_name(stem, code, tune)).unlink(missing_ok=True)
    deck = folder / f"{stem}.sp"
    deck.write_text(deck_text(env, cases, stem))
    log = folder / f"{stem}.log"
    child = dict(os.environ, PDK="ihp-sg13g2")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, env=child)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}, see {log}")
    text = log.read_text(errors="replace").lower()
    for sign in ("timestep too small", "simulation(s) aborted", "error:"):
        if sign in text:
            raise BenchError(f"ngspice reported '{sign}', see {log}")

    frequencies = {}
    for code, tune in cases:
        wave = read_wrdata(folder / wave_name(stem, code, tune), ["v(tankp)", "v(tankn)"])
        differential = wave["v(tankp)"] - wave["v(tankn)"]
        swing = np.ptp(differential) / 2
        if swing < 0.1:
            raise BenchError(f"code {code} at vtune {tune} V: {swing:.3f} V peak, not oscillating")
        frequencies[code, tune] = period_frequency(wave["time"], differential, 0.0, skip=1) / 1e9
    return frequencies


def predicted_bands(survey):
    # the bank adds capacitance in proportion to the code, so 1/f^2 is close to a line in code
    codes = np.array(SURVEY_CODES, dtype=float)
    prediction = {}
    for tune in (WINDOW_LOW, WINDOW_HIGH):
        inverse = np.array([survey[code, tune] ** -2 for code in SURVEY_CODES])
        slope, offset = np.polyfit(codes, inverse, 1)
        prediction[tune] = (offset + slope * np.arange(TOP_CODE + 1)) ** -0.5
    return list(zip(prediction[WINDOW_LOW], prediction[WINDOW_HIGH]))


def reaches(band):
    return band[1] >= TARGET_LOW_GHZ and band[0] <= TARGET_HIGH_GHZ


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")

    # survey of the bank at both window ends
    survey_cases = [(code, tune) for code in SURVEY_CODES for tune in (WINDOW_LOW, WINDOW_HIGH)]
    measured = simulate(env, survey_cases, "survey")

    # bands that reach the target range, with one neighbour on each side
    prediction = predicted_bands(measured)
    near = [code for code, band in enumerate(prediction) if reaches(band)]
    if not near:
        raise BenchError(f"no band is predicted to reach {TARGET_LOW_GHZ} to {TARGET_HIGH_GHZ} GHz")
    low_code, high_code = max(near[0] - 1, 0), min(near[-1] + 1, TOP_CODE)

    # extend until a band beyond each end of the target range has been simulated
    bands = {}
    stride = 2
    for _ in range(MAX_EXTENSIONS):
        wanted = [(code, tune) for code in range(low_code, high_code + 1) for tune in (WINDOW_LOW, WINDOW_HIGH)
                  if (code, tune) not in measured]
        if wanted:
            measured.update(simulate(env, wanted, f"bands{low_code:02d}_{high_code:02d}"))
        bands = {code: (measured[code, WINDOW_LOW], measured[code, WINDOW_HIGH])
                 for code in range(low_code, high_code + 1)}
        above = low_code == 0 or bands[low_code][0] > TARGET_HIGH_GHZ
        below = high_code == TOP_CODE or bands[high_code][1] < TARGET_LOW_GHZ
        if above and below:
            break
        # the stride doubles, so a bank far from its prediction is still enclosed
        if not above:
            low_code = max(low_code - stride, 0)
        if not below:
            high_code = min(high_code + stride, TOP_CODE)
        stride *= 2
    else:
        raise BenchError(f"codes {low_code} to {high_code} do not enclose {TARGET_LOW_GHZ} to {TARGET_HIGH_GHZ} GHz")

    overlap = overlap_pct([bands[code] for code in sorted(bands)], TARGET_LOW_GHZ, TARGET_HIGH_GHZ)
    every = sorted({code for code, _ in measured})
    fmin_ghz, fmax_ghz = coverage([(measured[code, WINDOW_LOW], measured[code, WINDOW_HIGH]) for code in every])

    # gain of the band nearest the centre
    centre_code = min(bands, key=lambda code: abs(sum(bands[code]) / 2 - CENTRE_GHZ))
    gain = simulate(env, [(centre_code, KVCO_LOW), (centre_code, KVCO_HIGH)], "kvco")
    kvco = (gain[centre_code, KVCO_HIGH] - gain[centre_code, KVCO_LOW]) * 1e3 / (KVCO_HIGH - KVCO_LOW)

    for code in sorted(bands):
        print(f"band {code:2d}: {bands[code][0]:.4f} to {bands[code][1]:.4f} GHz", file=sys.stderr)
    print(f"kvco from band {centre_code}", file=sys.stderr)

    figure("fmin_ghz", fmin_ghz)
    figure("fmax_ghz", fmax_ghz)
    figure("overlap_min_pct", overlap)
    figure("kvco_mhz_per_v", kvco)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, OSError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
