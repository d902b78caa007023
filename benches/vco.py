import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.bands import bank_overlap_pct, coverage  # noqa: E402
from measure.report import figure  # noqa: E402
from measure.start import least, start_ratio  # noqa: E402
from measure.tuning import gain_range, gain_ratio, local_gain, tank_frequency  # noqa: E402
from measure.waves import read_wrdata  # noqa: E402
from model import trim  # noqa: E402
from sim import cores  # noqa: E402

BITS = 6
TOP_CODE = 2**BITS - 1
WINDOW_LOW, WINDOW_HIGH = 0.50, 0.80
TUNE_STEPS = 6
KVCO_LOW, KVCO_HIGH = 0.60, 0.70
TARGET_LOW_GHZ, TARGET_HIGH_GHZ = 6.15, 6.45
CENTRE_GHZ = 6.3
SURVEY_CODES = (0, 21, 42, TOP_CODE)
VBCODE = 47
STEP_PS = 3
START_NS = 1.0
STOP_NS = 2.0
SWING_MIN = 0.1
MAX_EXTENSIONS = 6
# four decks at once, so that the bench hands its slot to the lock runs early in sign-off; VCO_RUNS_AT_ONCE
# lowers it on a shared machine
RUNS_AT_ONCE = int(os.environ.get("VCO_RUNS_AT_ONCE", "4"))

SWEEP_LOW_GHZ, SWEEP_HIGH_GHZ, SWEEP_POINTS = 5.0, 7.6, 131
START_RUNS = 2
HOLD_NS = 4.0
SETTLED_NS = 2.0

TUNES = [round(WINDOW_LOW + step * (WINDOW_HIGH - WINDOW_LOW) / TUNE_STEPS, 3) for step in range(TUNE_STEPS + 1)]


class BenchError(Exception):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("environment lacks " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


def circuit(env, title):
    vdd = float(env["SIGNOFF_VDD"])
    netlists = env["SIGNOFF_NETLIST"].split()
    lines = [
        title,
        f".include {Path(env['SIGNOFF_HEADER']).resolve()}",
        *(f".include {Path(path).resolve()}" for path in netlists),
        f".include {ROOT / 'spice' / 'coil.spice'}",
        "",
        f"vsup vdd 0 {vdd}",
        f"ven en_drv 0 {vdd}",
        "ren en_drv en 100",
    ]

    # references and regulator
    for bit in range(BITS):
        level = vdd if VBCODE >> bit & 1 else 0.0
        lines += [f"vc{bit} c{bit}_drv 0 {level}", f"rc{bit} c{bit}_drv c{bit} 1k"]
    codes = " ".join(f"c{bit}" for bit in reversed(range(BITS)))
    lines += [
        f"xbias en {codes} vb vref ib4 ib3 ib2 ib1 ib0 vdd 0 bias",
        f"xldo en vref ib0 {trim.pins()} vdda vdd 0 ldo",
        "* pump, filter and replica oscillator draw about 1.5 mA from vdda",
        "xpump vdda 0 0 rppd w=1u l=2.56u m=1 b=0",
        "* the output buffer's bias input",
        "xbuf ib4 ib4 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1",
        "",
    ]

    # a stiff tune source, so that the charge that the varactors pump into vtune at start-up
    # drains within the first nanosecond; through the filter's 5k it takes over 10 ns
    lines += [f"vtn vtune_drv 0 {WINDOW_LOW}", "rtn vtune_drv vtune 500"]
    for bit in range(BITS):
        lines += [f"vb{bit} b{bit}_drv 0 0", f"rb{bit} b{bit}_drv b{bit} 100"]
    bands = " ".join(f"b{bit}" for bit in reversed(range(BITS)))
    lines += [
        f"xvco en vtune {bands} tankp tankn ib1 vdda 0 vco",
        "xcoil tankp tankn 0 coil",
        "",
        "* next stages on the tank",
        "xpre tankp tankn 0 pre_out 0 ib2 vdd 0 prescaler",
        "xdiv tankp tankn div_outp div_outn ib3 vdd 0 div2",
        "",
        "* unbalance the tank so that it starts at once",
        ".ic v(tankp)=0.6 v(tankn)=0.4",
        "",
    ]
    return lines


def band_levels(vdd, code):
    return [f"alter vb{bit} dc = {vdd if code >> bit & 1 else 0.0}" for bit in range(BITS)]


def deck_text(env, cases, stem):
    vdd = float(env["SIGNOFF_VDD"])
    lines = circuit(env, "vco band and tuning sweep on the bias and regulator cells")
    lines += [
        ".control",
        "set num_threads=1",
        # KLU takes 19 % off a two-case survey deck, its frequencies within 40 ppm of the default solver's (run klu-vco)
        "option method=trap klu",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for code, tune in cases:
        lines += band_levels(vdd, code)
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
    """Frequency in GHz of each (code, tune) case, or None where the tank does not oscillate."""
    folder = Path(env["SIGNOFF_DIR"])
    cases = list(dict.fromkeys(cases))
    for code, tune in cases:
        (folder / wave_name(stem, code, tune)).unlink(missing_ok=True)

    # decks side by side, each with its share of the cases
    decks = {}
    for part in range(min(RUNS_AT_ONCE, len(cases))):
        decks[f"{stem}_{part}"] = deck_text(env, cases[part::RUNS_AT_ONCE], stem)
    run_decks(folder, decks)

    frequencies = {}
    for code, tune in cases:
        wave = read_wrdata(folder / wave_name(stem, code, tune), ["v(tankp)", "v(tankn)"])
        frequency = tank_frequency(wave["time"], wave["v(tankp)"] - wave["v(tankn)"], START_NS * 1e-9, SWING_MIN)
        frequencies[code, tune] = None if frequency is None else frequency / 1e9
    return frequencies


def run_deck(folder, name, text, child):
    """One deck in a slot of the machine's pool; the reason it failed, or None."""
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    with cores.slot(), open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, env=child).returncode
    if status != 0:
        return f"ngspice exited with {status}, see {log}"
    text = log.read_text(errors="replace").lower()
    for sign in ("timestep too small", "simulation(s) aborted", "error:"):
        if sign in text:
            return f"ngspice reported '{sign}', see {log}"
    return None


def run_decks(folder, decks):
    child = dict(os.environ, PDK="ihp-sg13g2")
    with ThreadPoolExecutor(max_workers=max(len(decks), 1)) as pool:
        futures = [pool.submit(run_deck, folder, name, text, child) for name, text in decks.items()]
        failures = [failure for failure in (future.result() for future in futures) if failure]
    if failures:
        raise BenchError("; ".join(failures))


def band_of(measured, code):
    """(fmin, fmax) of one band over the window, whichever end of the window gives which."""
    ends = measured.get((code, WINDOW_LOW)), measured.get((code, WINDOW_HIGH))
    if None in ends:
        return None
    return min(ends), max(ends)


def predicted_bands(measured):
    # the bank adds capacitance in proportion to the code, so 1/f^2 is close to a line in code
    prediction = {}
    for tune in (WINDOW_LOW, WINDOW_HIGH):
        codes = [code for code in SURVEY_CODES if measured[code, tune] is not None]
        if len(codes) < 2:
            raise BenchError(f"only {len(codes)} of the survey bands oscillate at vtune {tune} V")
        inverse = [measured[code, tune] ** -2 for code in codes]
        slope, offset = np.polyfit(codes, inverse, 1)
        prediction[tune] = np.clip(offset + slope * np.arange(TOP_CODE + 1), 1e-6, None) ** -0.5
    return [(min(pair), max(pair)) for pair in zip(prediction[WINDOW_LOW], prediction[WINDOW_HIGH])]


def reaches(band):
    return band is not None and band[1] >= TARGET_LOW_GHZ and band[0] <= TARGET_HIGH_GHZ


def enclosing_bands(env, measured):
    """Simulate both window ends of every band from one above to one below the target range."""
    prediction = predicted_bands(measured)
    near = [code for code, band in enumerate(prediction) if reaches(band)]
    if not near:
        raise BenchError(f"no band is predicted to reach {TARGET_LOW_GHZ} to {TARGET_HIGH_GHZ} GHz")
    low_code, high_code = max(near[0] - 1, 0), min(near[-1] + 1, TOP_CODE)

    # a dead end band encloses nothing, so the search goes on past it
    stride = 2
    for _ in range(MAX_EXTENSIONS):
        wanted = [(code, tune) for code in range(low_code, high_code + 1) for tune in (WINDOW_LOW, WINDOW_HIGH)
                  if (code, tune) not in measured]
        if wanted:
            measured.update(simulate(env, wanted, f"bands{low_code:02d}_{high_code:02d}"))
        top, bottom = band_of(measured, low_code), band_of(measured, high_code)
        above = low_code == 0 or (top is not None and top[0] > TARGET_HIGH_GHZ)
        below = high_code == TOP_CODE or (bottom is not None and bottom[1] < TARGET_LOW_GHZ)
        if above and below:
            return {code: band_of(measured, code) for code in range(low_code, high_code + 1)}
        if not above:
            low_code = max(low_code - stride, 0)
        if not below:
            high_code = min(high_code + stride, TOP_CODE)
        stride *= 2
    raise BenchError(f"codes {low_code} to {high_code} do not enclose {TARGET_LOW_GHZ} to {TARGET_HIGH_GHZ} GHz")


def main(tuning=False):
    """Range and overlap of the bank; with tuning, the tuning curves' Kvco figures instead.

    The two run as separate benches, so that a planted fault on the bank reruns only the shorter range part;
    each simulates its own survey and band ends.
    """
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")

    # survey of the bank at both window ends, then every band near the target range
    measured = simulate(env, [(code, tune) for code in SURVEY_CODES for tune in (WINDOW_LOW, WINDOW_HIGH)], "survey")
    bands = enclosing_bands(env, measured)
    if not tuning:
        range_figures(measured, bands)
        return

    # tuning curves of the bands that reach the target range
    used = [code for code, band in bands.items() if reaches(band)]
    inner = [(code, tune) for code in used for tune in TUNES[1:-1]]
    if inner:
        measured.update(simulate(env, inner, "tuning"))
    curves = {}
    for code in used:
        frequencies = [measured[code, tune] for tune in TUNES]
        if None in frequencies:
            bands[code] = None
            continue
        curves[code] = (np.array(TUNES), np.array(frequencies) * 1e3)

    for code in sorted(bands):
        text = "does not oscillate over the window" if bands[code] is None else \
            f"{bands[code][0]:.4f} to {bands[code][1]:.4f} GHz"
        if code in curves:
            gains = -local_gain(*curves[code])
            text += f", Kvco {gains.min():.0f} to {gains.max():.0f} MHz/V"
        print(f"band {code:2d}: {text}", file=sys.stderr)
    # a band that oscillates at both window ends but stops inside is a hole in the range as well
    figure("bands_stopped", len([code for code in used if code not in curves]))
    if not curves:
        raise BenchError(f"no working band reaches {TARGET_LOW_GHZ} to {TARGET_HIGH_GHZ} GHz, so no Kvco is measured")

    # every Kvco figure is a magnitude, because the frequency falls as vtune rises
    centre = min(curves, key=lambda code: abs(sum(bands[code]) / 2 - CENTRE_GHZ))
    tunes, frequencies = curves[centre]
    chord = (np.interp(KVCO_LOW, tunes, frequencies) - np.interp(KVCO_HIGH, tunes, frequencies)) / (KVCO_HIGH - KVCO_LOW)
    least, least_code, greatest, greatest_code = gain_range(curves, falling=True)
    print(f"kvco from band {centre}, least in band {least_code}, greatest in band {greatest_code}", file=sys.stderr)
    figure("kvco_mhz_per_v", chord)
    figure("kvco_bands", len(curves))
    figure("kvco_min_mhz_per_v", least)
    figure("kvco_max_mhz_per_v", greatest)
    figure("kvco_ratio", gain_ratio(least, greatest))


def range_figures(measured, bands):
    dead = sorted(code for code, band in bands.items() if band is None)
    every = sorted({code for code, _ in measured if band_of(measured, code) is not None and code not in dead})
    silent = sorted({code for code, _ in measured if code not in every})
    for code in sorted(bands):
        text = "does not oscillate over the window" if bands[code] is None else \
            f"{bands[code][0]:.4f} to {bands[code][1]:.4f} GHz"
        print(f"band {code:2d}: {text}", file=sys.stderr)
    fmin_ghz, fmax_ghz = coverage([band_of(measured, code) for code in every])
    figure("fmin_ghz", fmin_ghz)
    figure("fmax_ghz", fmax_ghz)
    figure("overlap_min_pct", bank_overlap_pct(bands, TARGET_LOW_GHZ, TARGET_HIGH_GHZ))
    figure("bands_dead", len(silent))


def start_deck(env, cases, stem):
    vdd = float(env["SIGNOFF_VDD"])
    lines = circuit(env, "vco start ratio from the small-signal admittance across the tank")
    lines += [
        "* a current probe into the tank, and a lone copy of the coil driven differentially",
        "iprobe tankn tankp dc 0 ac 1",
        "vcoilp coilp 0 dc 0 ac 0.5",
        "vcoiln coiln 0 dc 0 ac 0.5 180",
        "xcoilref coilp coiln 0 coil",
        "",
        ".control",
        "set num_threads=1",
        "option klu",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for code, tune in cases:
        lines += band_levels(vdd, code)
        lines += [
            f"alter vtn dc = {tune}",
            f"ac lin {SWEEP_POINTS} {SWEEP_LOW_GHZ}g {SWEEP_HIGH_GHZ}g",
            "let tank = 1/(v(tankp) - v(tankn))",
            "let coil = -i(vcoilp)",
            "let tank_re = real(tank)",
            "let tank_im = imag(tank)",
            "let coil_re = real(coil)",
            "let coil_im = imag(coil)",
            f"wrdata {wave_name(stem, code, tune)} tank_re tank_im coil_re coil_im",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def hold_deck(env, code, tune, name):
    vdd = float(env["SIGNOFF_VDD"])
    lines = circuit(env, "vco common mode and tail while oscillating")
    lines += [".control", "set num_threads=1", "option method=trap klu", "set wr_singlescale",
              "set wr_vecnames"]
    lines += band_levels(vdd, code)
    lines += [
        f"alter vtn dc = {tune}",
        f"tran {STEP_PS}p {HOLD_NS}n {SETTLED_NS}n {STEP_PS}p",
        f"wrdata {name} v(tankp) v(tankn) v(xvco.tail) v(xvco.vbn) v(xvco.vbp)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def start_ratios(env, cases, stem):
    """Start ratio and small-signal resonance in GHz of each (code, tune) case."""
    folder = Path(env["SIGNOFF_DIR"])
    for code, tune in cases:
        (folder / wave_name(stem, code, tune)).unlink(missing_ok=True)
    runs = min(START_RUNS, RUNS_AT_ONCE, len(cases))
    run_decks(folder, {f"{stem}_{part}": start_deck(env, cases[part::runs], stem) for part in range(runs)})

    results = {}
    for code, tune in cases:
        names = ["tank_re", "tank_im", "coil_re", "coil_im"]
        sweep = read_wrdata(folder / wave_name(stem, code, tune), names)
        tank = sweep["tank_re"] + 1j * sweep["tank_im"]
        coil = sweep["coil_re"] + 1j * sweep["coil_im"]
        ratio, where = start_ratio(sweep["time"], tank, coil)
        results[code, tune] = ratio, where / 1e9
    return results


def start_main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")

    # every band at both window ends
    ends = (WINDOW_LOW, WINDOW_HIGH)
    results = start_ratios(env, [(code, tune) for code in range(TOP_CODE + 1) for tune in ends], "start")
    used = []
    for code in range(TOP_CODE + 1):
        band = sorted(results[code, tune][1] for tune in ends)
        print(f"band {code:2d}: resonance {band[0]:.4f} to {band[1]:.4f} GHz, start ratio "
              f"{results[code, WINDOW_LOW][0]:.2f} / {results[code, WINDOW_HIGH][0]:.2f}", file=sys.stderr)
        if reaches(band):
            used.append(code)
    if not used:
        raise BenchError(f"no band resonates within {TARGET_LOW_GHZ} to {TARGET_HIGH_GHZ} GHz")

    worst_used, ratio_used = least({case: results[case][0] for case in results if case[0] in used})
    _, ratio_all = least({case: results[case][0] for case in results})
    figure("start_ratio_min", ratio_used)
    figure("start_ratio_band", worst_used[0])
    figure("start_ratio_all_min", ratio_all)
    figure("start_bands", len(used))

    # the worst case used, oscillating, before the common-mode loop has moved vbp
    name = "hold.txt"
    (folder / name).unlink(missing_ok=True)
    run_decks(folder, {"hold": hold_deck(env, *worst_used, name)})
    wave = read_wrdata(folder / name, ["v(tankp)", "v(tankn)", "v(xvco.tail)", "v(xvco.vbn)", "v(xvco.vbp)"])
    figure("tank_swing_v", np.ptp(wave["v(tankp)"] - wave["v(tankn)"]) / 2)
    figure("tank_cm_v", np.mean(wave["v(tankp)"] + wave["v(tankn)"]) / 2)
    figure("tail_v", np.mean(wave["v(xvco.tail)"]))
    figure("vbn_v", np.mean(wave["v(xvco.vbn)"]))
    figure("vbp_v", np.mean(wave["v(xvco.vbp)"]))


def every_band_main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")

    measured = simulate(env, [(code, tune) for code in range(TOP_CODE + 1) for tune in (WINDOW_LOW, WINDOW_HIGH)],
                        "every")
    dead = [code for code in range(TOP_CODE + 1) if band_of(measured, code) is None]
    for code in range(TOP_CODE + 1):
        band = band_of(measured, code)
        text = "does not oscillate at a window end" if band is None else f"{band[0]:.4f} to {band[1]:.4f} GHz"
        print(f"band {code:2d}: {text}", file=sys.stderr)
    figure("bands_dead", len(dead))


if __name__ == "__main__":
    try:
        if "--start" in sys.argv[1:]:
            start_main()
        elif "--every-band" in sys.argv[1:]:
            every_band_main()
        else:
            main(tuning="--tuning" in sys.argv[1:])
    except (BenchError, MeasureError, OSError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
