import math
import re
from pathlib import Path

import numpy as np

from measure import MeasureError
from measure.tuning import step_capacitance
from measure.waves import read_wrdata
from model import trim
from model.spice import ROOT, SimulationError, figures, run_deck, run_decks

CODES = 64
WCODES = 8
HOLD_V = 0.65
LOW_HZ = 10e3
HIGH_HZ = 10e6
VTUNE_HZ = 1e6
WCODE_CHECK_CODES = (3, 24, 46, 63)
COMPLIANCE_CODE, COMPLIANCE_WCODE = 46, 4
LOAD_CODE = 46
VTUNE_POINTS = tuple(round(0.50 + 0.05 * k, 2) for k in range(7))
TANK_STEP_PS = 3
CASES_PER_DECK = 2
# the varactor's coupling nodes follow their taps through 55 kohm with about 4 ns after start-up, and the tank
# is still 20 MHz low at 3 to 5 ns at fast, so the frequency is read once it is within about 1 MHz
TANK_START_NS, TANK_STOP_NS = 10.0, 14.0
# the common-mode loop on the pmos gates and the bias taps settle over about a microsecond, and by then the tank
# runs about 0.3 % above its 10 to 14 ns read at typical; one run at the middle of the bank gives the factor
# that every tuning point takes
SETTLE_BAND = 21
SETTLE_LIMIT = 0.02
# the slow part of that drift is one exponential of 120 to 330 ns from 150 ns on, so its end is fitted on a
# 300 ns run rather than read on a run that would need several microseconds
SETTLE_STOP_NS = 300.0
SETTLE_FIT_NS = 150.0
SETTLE_WINDOW_NS = 10.0
SETTLE_TAU_NS = (10.0, 1000.0)
# a drift smaller than this over the fit needs no end fitted
SETTLE_FLAT = 20e-6
GMC_FIT_CODES = (16, 40, 63)
GMC_CHECK_CODES = ((8, 0), (24, 4))
# the ramp reset is a sub-nanosecond pulse, and longer steps move the frequency by up to 40 %
GMC_MAX_STEP = "200p"
GMC_PERIODS = 4.5
# well below the top of the divider at every corner
DIVIDER_HZ = (5.0e9, 4.7e9, 4.4e9, 4.0e9)
DIVIDER_NSEL = 1
WINDOW_SWEEP_V = (0.45, 0.85)
WINDOW_STEP_V = 0.0005
WINDOW_FILES = {"up": "window_up.txt", "down": "window_down.txt"}


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def control(name, level, impedance=1000):
    """A CMOS control input of the vdd domain, driven through a source impedance."""
    return f"vc_{name} c_{name} 0 {level}\nrc_{name} c_{name} {name} {impedance}"


def alter_code(prefix, value, width, vdd):
    return [f"alter vc_{prefix}{k} dc = {vdd if bit else 0}" for k, bit in enumerate(bits(value, width))]


def references(vdd, code=0):
    """Bias cell and regulator, as in the top level."""
    lines = [control("en", vdd)]
    lines += [control(f"vbcode{k}", vdd * bit) for k, bit in enumerate(bits(code, 6))]
    lines += [
        "xbias en vbcode5 vbcode4 vbcode3 vbcode2 vbcode1 vbcode0 vb vref ib4 ib3 ib2 ib1 ib0 vdd 0 bias",
        f"xldo en vref ib0 {trim.pins()} vdda vdd 0 ldo",
    ]
    return lines


def diode_loads(lines):
    """Diode-connected inputs of consumers that a deck leaves out."""
    return [f"xload_{line} {line} {line} 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1" for line in lines]


def nodeset(log_folder):
    """Node voltages of a first operating point, so that every later op starts near its solution."""
    path = Path(log_folder) / "nodes.txt"
    if not path.exists():
        raise SimulationError(f"{path}: no node voltages from the first operating point")
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if match and "#" not in match.group(1) and not match.group(1).startswith(("i(", "@")):
            lines.append(f".nodeset v({match.group(1)})={match.group(2)}")
    if not lines:
        raise SimulationError(f"{path}: no node voltages in it")
    return "\n".join(lines)


def control_head():
    return [".control", "set num_threads=1", "set numdgt=8", "set wr_singlescale", "set wr_vecnames"]


# pump and filter core

def filter_circuit(env):
    vdd = env.vdd
    return [
        "* pump and filter core against the bandwidth code, vtune held at the window middle",
        env.includes(),
        "",
        f"vsup vdd 0 {vdd}",
        *references(vdd),
        *diode_loads(["ib1", "ib2", "ib3", "ib4"]),
        "xgmcosc gmc_en vb wcode2 wcode1 wcode0 range zclk vdda 0 gmcosc",
        control("gmc_en", 0),
        "",
        "* pump inputs through the detector's source impedance",
        *[control(name, level, 200) for name, level in (("up", 0), ("upb", vdd), ("dn", 0), ("dnb", vdd))],
        *[control(f"wcode{k}", 0) for k in range(3)],
        control("range", 0),
        control("pump_en", vdd),
        control("preset_en", 0),
        control("sel1", 0),
        control("sel0", 0),
        "xdut vb wcode2 wcode1 wcode0 range up upb dn dnb pump_en preset_en sel1 sel0 vtune vdda 0 cpfilter",
        "",
        "* vctl held, so vtune sits at the same level through R2",
        f"vhold hold 0 {HOLD_V}",
        "rhold hold hold_r 1m",
        "lhold hold_r xdut.vctl 1n",
        "",
        "* ac probes and shorts",
        "iinx 0 xdut.x dc 0 ac 0",
        "iinc 0 xdut.vctl dc 0 ac 0",
        "iint 0 vtune dc 0 ac 0",
        "cshx xdut.x 0 1e-21",
        "csht vtune 0 1e-21",
    ]


def filter_first_op(env):
    return "\n".join(filter_circuit(env) + control_head() + ["op", "print all > nodes.txt", ".endc", ".end", ""])


def measure_code(tag, vdd):
    return [
        "alter vc_up dc = 0", f"alter vc_upb dc = {vdd}", "alter vc_dn dc = 0", f"alter vc_dnb dc = {vdd}",
        "op", "set ioff = \"$&i(vhold)\"", "set vbv = \"$&v(vb)\"",
        f"alter vc_up dc = {vdd}", "alter vc_upb dc = 0",
        "op", "let iup = i(vhold) - $ioff", "set iup = \"$&iup\"",
        "alter vc_up dc = 0", f"alter vc_upb dc = {vdd}", f"alter vc_dn dc = {vdd}", "alter vc_dnb dc = 0",
        "op", "let idn = $ioff - i(vhold)", "set idn = \"$&idn\"",
        "alter vc_dn dc = 0", f"alter vc_dnb dc = {vdd}",
        "alter @iinx[acmag] = 1",
        f"ac dec 1 {LOW_HZ} {HIGH_HZ}",
        "let yx = 1/v(xdut.x)",
        "let y21 = i(vhold)/v(xdut.x)",
        "let last = length(yx) - 1",
        "let gmx = real(yx[0])",
        "let agm = -real(y21[0])",
        f"let cx = imag(yx[last])/(2*pi*{HIGH_HZ})",
        f"let c1 = imag(y21[last])/(2*pi*{HIGH_HZ})",
        "set gmx = \"$&gmx\"", "set agm = \"$&agm\"",
        "alter @iinx[acmag] = 0",
        f"echo \"vb_{tag} = $vbv\"",
        f"echo \"iup_{tag} = $iup\"",
        f"echo \"idn_{tag} = $idn\"",
        f"echo \"gm_{tag} = $gmx\"",
        f"echo \"agm_{tag} = $agm\"",
        f"echo \"cx_{tag} = $&cx\"",
        f"echo \"c1_{tag} = $&c1\"",
        "destroy all",
    ]


def filter_deck(env, codes, check_codes, loads, start_nodes):
    vdd = env.vdd
    lines = filter_circuit(env) + [start_nodes] + control_head()
    for code in codes:
        lines += alter_code("vbcode", code, 6, vdd)
        lines += measure_code(f"{code}_0", vdd)
    for code in check_codes:
        lines += alter_code("vbcode", code, 6, vdd)
        for wcode in range(1, WCODES):
            lines += alter_code("wcode", wcode, 3, vdd)
            lines += measure_code(f"{code}_{wcode}", vdd)
        lines += alter_code("wcode", 0, 3, vdd)
        lines += [f"alter vc_range dc = {vdd}"] + measure_code(f"{code}_r1", vdd) + ["alter vc_range dc = 0"]
    if loads:
        lines += filter_loads(vdd)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def filter_loads(vdd):
    lines = alter_code("vbcode", LOAD_CODE, 6, vdd)
    lines += [
        "op",
        "echo \"vdda = $&v(vdda)\"",
        "alter @iint[acmag] = 1",
        f"ac lin 1 {VTUNE_HZ} {VTUNE_HZ}",
        "let r2 = 1/real(1/v(vtune))",
        f"let cvt = imag(1/v(vtune))/(2*pi*{VTUNE_HZ})",
        "echo \"r2 = $&r2\"",
        "echo \"c_vtune = $&cvt\"",
        "alter @iint[acmag] = 0",
        "destroy all",
        "alter lhold = 1e9",
        "alter cshx = 1",
        "alter csht = 1",
        "alter @iinc[acmag] = 1",
        f"ac lin 1 {HIGH_HZ} {HIGH_HZ}",
        f"let cvc = imag(1/v(xdut.vctl))/(2*pi*{HIGH_HZ})",
        "echo \"c_vctl_total = $&cvc\"",
        "alter @iinc[acmag] = 0",
        "alter lhold = 1n",
        "alter cshx = 1e-21",
        "alter csht = 1e-21",
        "destroy all",
    ]

    # pump compliance with vctl swept
    lines += alter_code("vbcode", COMPLIANCE_CODE, 6, vdd)
    lines += alter_code("wcode", COMPLIANCE_WCODE, 3, vdd)
    for state, levels in (("off", (0, vdd, 0, vdd)), ("up", (vdd, 0, 0, vdd)), ("dn", (0, vdd, vdd, 0))):
        lines += [f"alter vc_{name} dc = {level}" for name, level in zip(("up", "upb", "dn", "dnb"), levels)]
        lines += ["dc vhold 0 1.0 0.01", "let ihold = i(vhold)", f"wrdata compliance_{state}.txt ihold",
                  "destroy all"]
    lines += [f"alter vc_{name} dc = {level}" for name, level in zip(("up", "upb", "dn", "dnb"), (0, vdd, 0, vdd))]
    lines += alter_code("wcode", 0, 3, vdd)

    # presets with the hold lifted and the pump off
    lines += ["alter rhold = 1e12", "alter vc_pump_en dc = 0", f"alter vc_preset_en dc = {vdd}"]
    for index in range(3):
        lines += alter_code("sel", index, 2, vdd)
        lines += ["op", f"echo \"preset_{index} = $&v(vtune)\"", "destroy all"]
    return lines


def code_names(codes, check_codes):
    tags = [f"{code}_0" for code in codes] + [f"{code}_{w}" for code in check_codes for w in range(1, WCODES)]
    tags += [f"{code}_r1" for code in check_codes]
    return [f"{kind}_{tag}" for tag in tags for kind in ("vb", "iup", "idn", "gm", "agm", "cx", "c1")]


LOAD_NAMES = ["vdda", "r2", "c_vtune", "c_vtune", "c_vctl_total", "preset_0", "preset_1", "preset_2"]


FILTER_SPLIT = (
    ("filter_low", range(CODES // 2), WCODE_CHECK_CODES[:2], False),
    ("filter_high", range(CODES // 2, CODES), WCODE_CHECK_CODES[2:], True),
)


def filter_decks(env):
    """The two filter decks, started from the nodes of one operating point; run with the other first decks."""
    run_deck(env, "filter_op", filter_first_op(env))
    start = nodeset(env.folder / "filter_op")
    return {name: filter_deck(env, codes, checks, loads, start) for name, codes, checks, loads in FILTER_SPLIT}


def filter_parse(env, logs):
    values = {}
    for name, codes, checks, loads in FILTER_SPLIT:
        expected = code_names(codes, checks) + (sorted(set(LOAD_NAMES)) if loads else [])
        values.update(figures(logs[name], expected, f"{name} log"))
    folder = env.folder / "filter_high"
    for state in ("off", "up", "dn"):
        values[f"compliance_{state}"] = read_columns(folder / f"compliance_{state}.txt", 2)
    return values


def measure_filter(env):
    return filter_parse(env, run_decks(env, filter_decks(env)))


def read_columns(path, count):
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines()[1:] if line.strip()]
        data = np.array(rows, dtype=float)
    except (OSError, ValueError) as error:
        raise SimulationError(f"{path}: cannot read ({error})") from None
    if data.ndim != 2 or data.shape[1] != count or len(data) < 3 or not np.isfinite(data).all():
        raise SimulationError(f"{path}: expected {count} finite columns and at least 3 rows")
    return data


# oscillator tuning

def oscillator_circuit(env, cases, step=None, stop_ns=TANK_STOP_NS, klu=True):
    vdd = env.vdd
    if step is None:
        step_source = "vstep tune_src tune_dc 0"
    else:
        at, size = step
        step_source = f"vstep tune_src tune_dc pwl(0 0 {at:.4e} 0 {at + 20e-12:.4e} {size})"
    lines = [
        "* oscillator tuning with its coil, prescaler and div2 on the tank, fed from the bias cell and regulator",
        env.includes(coil=True),
        "",
        f"vsup vdd 0 {vdd}",
        *references(vdd),
        *diode_loads(["ib4"]),
        *[control(f"band{k}", 0) for k in range(6)],
        "* vtune through the filter's output resistance",
        f"vc_tune tune_dc 0 {VTUNE_POINTS[0]}",
        step_source,
        "rtune tune_src vtune 5k",
        "xvco en vtune band5 band4 band3 band2 band1 band0 tankp tankn ib1 vdda 0 vco",
        "xcoil tankp tankn 0 coil",
        "xpre tankp tankn mc pre_out 0 ib2 vdd 0 prescaler",
        "rmc mc 0 10k",
        "cpre pre_out 0 10f",
        "xdiv tankp tankn div_p div_n ib3 vdd 0 div2",
        "cdivp div_p 0 20f",
        "cdivn div_n 0 20f",
        "* unbalance the tank so that it starts at once",
        ".ic v(tankp)=0.6 v(tankn)=0.4",
    ]
    # the KLU solver takes 19 % off a two-case oscillator survey deck, its frequencies within 40 ppm (run klu-vco);
    # the filter decks keep the default solver, since KLU cannot take their .nodeset lines (run model-klu-typ)
    lines += control_head() + ["option method=trap klu" if klu else "option method=trap"]
    for band, tune in cases:
        lines += alter_code("band", band, 6, vdd)
        lines += [
            f"alter vc_tune dc = {tune}",
            f"tran {TANK_STEP_PS}p {stop_ns}n {TANK_START_NS}n {TANK_STEP_PS}p",
            "let tank = v(tankp) - v(tankn)",
            f"wrdata {tank_file(band, tune)} tank",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def tank_file(band, tune):
    return f"tank_b{band:02d}_v{round(tune * 1000):04d}.txt"


def tank_frequency(path, start=None, stop=None):
    data = read_columns(path, 2)
    t, v = data[:, 0], data[:, 1]
    if start is not None:
        keep = (t >= start) & (t <= stop)
        t, v = t[keep], v[keep]
        if t.size < 3:
            raise SimulationError(f"{path}: no samples between {start:g} and {stop:g} s")
    if np.ptp(v) / 2 < 0.1:
        raise SimulationError(f"{path}: {np.ptp(v) / 2:.3f} V peak, the oscillator is not running")
    below = v < 0
    index = np.flatnonzero(below[:-1] & ~below[1:])
    if index.size < 4:
        raise SimulationError(f"{path}: {index.size} rising zero crossings, need at least 4")
    crossing = t[index] - v[index] * (t[index + 1] - t[index]) / (v[index + 1] - v[index])
    crossing = crossing[1:]
    return float((crossing.size - 1) / (crossing[-1] - crossing[0]))


def tuning_cases(bands, stem, points=VTUNE_POINTS):
    """The cases two to a deck, so that the near bands' fourteen runs do not hold up the calibration."""
    cases = [(band, tune) for band in bands for tune in points]
    return {f"{stem}_{chr(ord('a') + index)}": cases[start:start + CASES_PER_DECK]
            for index, start in enumerate(range(0, len(cases), CASES_PER_DECK))}


def tuning_decks(env, bands, stem, points=VTUNE_POINTS):
    return {name: oscillator_circuit(env, part) for name, part in tuning_cases(bands, stem, points).items()}


def tuning_parse(env, bands, stem, points=VTUNE_POINTS):
    result = {}
    for name, part in tuning_cases(bands, stem, points).items():
        for band, tune in part:
            result[band, tune] = tank_frequency(env.folder / name / tank_file(band, tune))
    return result


def settle_decks(env):
    return {"settle": oscillator_circuit(env, [(SETTLE_BAND, HOLD_V)], stop_ns=SETTLE_STOP_NS)}


def exponential_end(times, values):
    """End value and time constant of values = end - a exp(-t / tau), tau searched over SETTLE_TAU_NS."""
    best = None
    for tau in np.geomspace(*SETTLE_TAU_NS, 400):
        basis = np.column_stack([np.ones_like(times), -np.exp(-times / tau)])
        coefficients = np.linalg.lstsq(basis, values, rcond=None)[0]
        residual = float(np.sum((basis @ coefficients - values) ** 2))
        if best is None or residual < best[0]:
            best = (residual, float(coefficients[0]), float(tau))
    return best[1], best[2]


def settle_parse(env):
    """Settled over early tank frequency, the settled one fitted to the tail of the run.

    Returns the ratio and the fitted time constant in seconds (0 when the tail is flat).
    """
    path = env.folder / "settle" / tank_file(SETTLE_BAND, HOLD_V)
    early = tank_frequency(path, TANK_START_NS * 1e-9, TANK_STOP_NS * 1e-9)
    starts = np.arange(SETTLE_FIT_NS, SETTLE_STOP_NS - SETTLE_WINDOW_NS / 2, SETTLE_WINDOW_NS)
    late = np.array([tank_frequency(path, start * 1e-9, (start + SETTLE_WINDOW_NS) * 1e-9) for start in starts])
    ratios = late / early
    if abs(ratios[-1] - ratios[0]) < SETTLE_FLAT:
        ratio, tau = float(np.mean(ratios[-2:])), 0.0
    else:
        ratio, tau = exponential_end(starts + SETTLE_WINDOW_NS / 2, ratios)
        if not SETTLE_TAU_NS[0] < tau < SETTLE_TAU_NS[1]:
            raise SimulationError(f"{path}: the tank drifts by {(ratios[-1] - ratios[0]) * 1e6:.0f} ppm from "
                                  f"{SETTLE_FIT_NS:g} to {SETTLE_STOP_NS:g} ns with no settling in sight")
    if abs(ratio - 1) > SETTLE_LIMIT:
        raise SimulationError(f"{path}: the tank moved by {(ratio - 1) * 100:.2f} % while settling, "
                              f"more than {SETTLE_LIMIT * 100:g} %")
    return ratio, tau * 1e-9


# varactor load on vtune

VARACTOR_STEP_V = 0.01
VARACTOR_STEP_NS = 2.0
VARACTOR_STOP_NS = 42.0
VARACTOR_SETTLE_NS = 1.0
VARACTOR_SOURCE_OHM = 500
VARACTOR_FILE = "varactor.txt"


def varactor_deck(env, band, step_volts):
    """vtune source current with the tank running, with or without a small step on vtune.

    The coupling nodes of the varactor follow their taps through 55 kohm for about 8 ns after start-up, so
    the charge of the step is read 40 ns on, against a run without it that carries the same drift.
    """
    text = oscillator_circuit(env, [], step=(VARACTOR_STEP_NS * 1e-9, step_volts))
    text = text.replace("rtune tune_src vtune 5k", f"rtune tune_src vtune {VARACTOR_SOURCE_OHM}")
    body = "\n".join(alter_code("band", band, 6, env.vdd)) + f"""
alter vc_tune dc = {HOLD_V}
tran {TANK_STEP_PS}p {VARACTOR_STOP_NS}n 0 {TANK_STEP_PS}p
let source = -i(vstep)
wrdata {VARACTOR_FILE} source
"""
    return text.replace(".endc", body + ".endc")


def varactor_decks(env, band):
    return {"varactor": varactor_deck(env, band, VARACTOR_STEP_V), "varactor_reference": varactor_deck(env, band, 0.0)}


def varactor_parse(env):
    """Capacitance on vtune from the step's charge, averaged over the last nanosecond of both runs."""
    runs = {}
    for name in ("varactor", "varactor_reference"):
        path = env.folder / name / VARACTOR_FILE
        if not path.exists():
            raise SimulationError(f"missing {path}")
        try:
            wave = read_wrdata(path, ["source"])
        except MeasureError as error:
            raise SimulationError(f"varactor load: {error}") from None
        runs[name] = (wave["time"], wave["source"])
    try:
        return step_capacitance(*runs["varactor"], *runs["varactor_reference"], VARACTOR_STEP_V,
                                VARACTOR_SETTLE_NS * 1e-9)
    except MeasureError as error:
        raise SimulationError(f"varactor load: {error}") from None


# vtune window comparators

def window_deck(env):
    """vtune swept up and then back down in dc steps, each started from the step before, so the hysteresis shows."""
    vdd = env.vdd
    low, high = WINDOW_SWEEP_V
    lines = [
        "* vtune window comparators on the corner's regulator",
        env.includes(),
        "",
        f"vsup vdd 0 {vdd}",
        *references(vdd),
        *diode_loads(["ib1", "ib2", "ib3", "ib4"]),
        "* oscillator, pump and filter in lock, the load at which the trim was picked",
        "rload vdda 0 166.7",
        control("pump_en", vdd),
        control("tune", HOLD_V, 5000),
        "xwindow pump_en tune win_lo win_hi vdda vdd 0 vwindow",
        "* synchroniser inputs of the logic",
        "xlo_p lo_b win_lo vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1",
        "xlo_n lo_b win_lo 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1",
        "xhi_p hi_b win_hi vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1",
        "xhi_n hi_b win_hi 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1",
    ]
    lines += control_head() + [
        f"dc vc_tune {low} {high} {WINDOW_STEP_V}",
        f"wrdata {WINDOW_FILES['up']} v(tune) v(win_lo) v(win_hi) v(vdda)",
        f"dc vc_tune {high} {low} {-WINDOW_STEP_V}",
        f"wrdata {WINDOW_FILES['down']} v(tune) v(win_lo) v(win_hi) v(vdda)",
        ".endc", ".end", "",
    ]
    return "\n".join(lines)


def window_decks(env):
    return {"window": window_deck(env)}


def crossing(tune, output, level, rising):
    """vtune where an output crosses level once in the given direction; none or several is an error."""
    above = output > level
    edges = np.flatnonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))
    back = np.flatnonzero((above[:-1] & ~above[1:]) if rising else (~above[:-1] & above[1:]))
    if edges.size != 1 or back.size:
        return None, edges.size + back.size
    k = edges[0]
    fraction = (level - output[k]) / (output[k + 1] - output[k])
    return float(tune[k] + fraction * (tune[k + 1] - tune[k])), 1


def window_thresholds(up, down, vdd):
    """Thresholds of both comparators from a sweep up and a sweep back down.

    up and down hold rows of vtune, win_lo and win_hi. win_lo_falling and win_hi_rising are where vtune
    leaving the window raises a flag, win_lo_rising and win_hi_falling where it clears on the way back.
    """
    sweeps = {}
    for direction, sweep in (("up", up), ("down", down)):
        sweep = np.asarray(sweep, dtype=float)
        if sweep.ndim != 2 or sweep.shape[1] != 3 or len(sweep) < 3 or not np.isfinite(sweep).all():
            raise SimulationError(f"window sweep {direction}: expected finite rows of vtune, win_lo and win_hi")
        steps = np.diff(sweep[:, 0])
        if not ((steps > 0) if direction == "up" else (steps < 0)).all():
            raise SimulationError(f"window sweep {direction}: vtune does not run {direction} throughout")
        sweeps[direction] = sweep
    cases = {
        "win_lo_rising": ("up", 1, False),
        "win_hi_rising": ("up", 2, True),
        "win_hi_falling": ("down", 2, False),
        "win_lo_falling": ("down", 1, True),
    }
    result = {}
    for name, (direction, column, rising) in cases.items():
        sweep = sweeps[direction]
        value, count = crossing(sweep[:, 0], sweep[:, column], vdd / 2, rising)
        if value is None:
            found = "no threshold" if count == 0 else f"{count} crossings"
            raise SimulationError(f"{name}: {found} between {sweep[0, 0]:.3f} and {sweep[-1, 0]:.3f} V")
        result[name] = value
    if not (result["win_lo_falling"] <= result["win_lo_rising"] < result["win_hi_falling"] <= result["win_hi_rising"]):
        shown = ", ".join(f"{name} {value:.4f} V" for name, value in result.items())
        raise SimulationError(f"window thresholds out of order or with negative hysteresis: {shown}")
    return result


def window_parse(env):
    """Thresholds of both comparators and the mean vdda over the sweeps."""
    sweeps, rail = {}, []
    for direction, name in WINDOW_FILES.items():
        data = read_columns(env.folder / "window" / name, 5)
        sweeps[direction] = data[:, 1:4]
        rail.append(data[:, 4])
    return window_thresholds(sweeps["up"], sweeps["down"], env.vdd), float(np.mean(np.concatenate(rail)))


# replica oscillator

def gmcosc_deck(env, cases):
    vdd = env.vdd
    lines = [
        "* gm-C replica oscillator against the bandwidth and width codes",
        env.includes(),
        "",
        f"vsup vdd 0 {vdd}",
        *references(vdd),
        *diode_loads(["ib1", "ib2", "ib3", "ib4"]),
        *[control(f"wcode{k}", 0) for k in range(3)],
        control("range", 0),
        control("gmc_en", vdd),
        "xgmcosc gmc_en vb wcode2 wcode1 wcode0 range zclk vdda 0 gmcosc",
        "* counter input",
        "xlp zb zclk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1",
        "xln zb zclk 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1",
        "* filter's reservoir on vb",
        "xcvb vb 0 cap_cmim w=58u l=58u m=2",
    ]
    lines += control_head() + ["option method=trap"]
    for code, wcode, periods_s in cases:
        lines += alter_code("vbcode", code, 6, vdd) + alter_code("wcode", wcode, 3, vdd)
        lines += [
            f"tran 50p {periods_s:.4e} 0 {GMC_MAX_STEP}",
            "meas tran t_a when v(zclk)=0.5 rise=2",
            "meas tran t_b when v(zclk)=0.5 rise=4",
            "let fz = 2/(t_b - t_a)",
            f"echo \"zclk_{code}_{wcode} = $&fz\"",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def gmcosc_cases(expected_hz):
    cases = [(code, 0) for code in GMC_FIT_CODES] + list(GMC_CHECK_CODES)
    timed = [(code, wcode, GMC_PERIODS / expected_hz(code, wcode)) for code, wcode in cases]
    return {"gmcosc_a": timed[0::2], "gmcosc_b": timed[1::2]}


def gmcosc_decks(env, expected_hz):
    return {name: gmcosc_deck(env, part) for name, part in gmcosc_cases(expected_hz).items()}


def gmcosc_parse(logs, expected_hz):
    result = {}
    for name, part in gmcosc_cases(expected_hz).items():
        names = [f"zclk_{code}_{wcode}" for code, wcode, _ in part]
        found = figures(logs[name], names, f"{name} log")
        for code, wcode, _ in part:
            result[code, wcode] = found[f"zclk_{code}_{wcode}"]
    return result


# feedback divider delay

def divider_deck(env, frequency):
    vdd = env.vdd
    period = 1 / frequency
    release = 10.5 * period
    stop = release + 100 * period
    lines = [
        "* feedback divider delay from a tank-like clock",
        env.includes(),
        "",
        f"vsup vdd 0 {vdd}",
        *references(vdd),
        *diode_loads(["ib1", "ib3", "ib4"]),
        "* differential clock with the tank's swing through a source impedance, rising through zero at k/f",
        f"vinp inp_src 0 sin(0.5 0.45 {frequency} 0 0 0)",
        f"vinn inn_src 0 sin(0.5 0.45 {frequency} 0 0 180)",
        "rinp inp_src inp 50",
        "rinn inn_src inn 50",
        "xpre inp inn mc pre_out rstb ib2 vdd 0 prescaler",
        control("nsel", vdd * DIVIDER_NSEL),
        f"vc_rstb c_rstb 0 pwl(0 0 {release:.6e} 0 {release + 20e-12:.6e} {vdd})",
        "rc_rstb c_rstb rstb 1k",
        "xcnt pre_out nsel mc fb rstb vdd 0 counters",
        "* detector and divide-by-four on fb",
        "xpfd ref fb vdd up upb dn dnb vdd 0 pfd",
        "vref ref 0 0",
        "xfb4 fb fbq vdd 0 fbdiv4",
    ]
    lines += control_head() + [
        "option method=trap",
        f"tran 3p {stop:.6e} 0 3p",
        "let fbv = v(fb)",
        "wrdata fb.txt fbv",
        ".endc", ".end", "",
    ]
    return "\n".join(lines)


def divider_decks(env):
    return {f"divider_{index}": divider_deck(env, frequency) for index, frequency in enumerate(DIVIDER_HZ)}


def divider_parse(env):
    """Last fb edge of each run, checked to follow the one before by N input periods."""
    ratio = 31 + DIVIDER_NSEL
    edges = []
    for index, frequency in enumerate(DIVIDER_HZ):
        data = read_columns(env.folder / f"divider_{index}" / "fb.txt", 2)
        t, v = data[:, 0], data[:, 1] - env.vdd / 2
        below = v < 0
        rising = np.flatnonzero(below[:-1] & ~below[1:])
        times = t[rising] - v[rising] * (t[rising + 1] - t[rising]) / (v[rising + 1] - v[rising])
        if times.size < 2 or abs((times[-1] - times[-2]) * frequency - ratio) > 0.25:
            raise SimulationError(f"divider at {frequency / 1e9:.2f} GHz does not divide by {ratio}")
        edges.append(times[-1])
    return divider_delay(edges, DIVIDER_HZ)


def divider_delay(fb_times, frequencies, longest=1.5e-9, tolerance=12e-12):
    """Delay from the counted clock edge to fb from last fb edges at several clock frequencies.

    Clock edges fall at k/f, so each run fixes the delay only modulo its period. The delay taken is the
    one below longest that every run agrees on within tolerance; a second such value is an error.
    """
    periods = [1 / f for f in frequencies]
    residues = [t % period for t, period in zip(fb_times, periods)]
    candidates = np.arange(0, longest, 0.1e-12)
    worst = np.zeros_like(candidates)
    for residue, period in zip(residues, periods):
        offset = (candidates - residue) % period
        worst = np.maximum(worst, np.minimum(offset, period - offset))
    fits = worst <= tolerance
    if not fits.any():
        raise SimulationError(f"no divider delay below {longest * 1e12:.0f} ps fits every clock frequency")
    groups = np.split(np.flatnonzero(fits), np.flatnonzero(np.diff(np.flatnonzero(fits)) > 1) + 1)
    if len(groups) > 1:
        found = ", ".join(f"{candidates[g[np.argmin(worst[g])]] * 1e12:.0f}" for g in groups)
        raise SimulationError(f"divider delay is ambiguous ({found} ps)")
    best = groups[0][np.argmin(worst[groups[0]])]
    return float(candidates[best]), float(worst[best])



# near-lock pump gain

GAIN_PERIOD = 5e-9
GAIN_EDGE = 50e-12
GAIN_SOURCE_OHM = 100
GAIN_HOLD_OHM = 20
GAIN_FIRST_EDGE = 1e-9
# the pump bench's static offsets on the extraction reach about 22 ps, so the sweep reaches 30 ps either side
GAIN_SKEWS_PS = tuple(range(-30, 31, 5))
GAIN_FIT_PS = 10.0
GAIN_MIN_POINTS = 3
# the regulator rings and the pump's source nodes drift for about ten cycles after the pulses start, while a 5 ps
# step of the skew settles within a cycle, so the skews follow one another in one run, a cycle each
GAIN_SETTLE_CYCLES = 10
GAIN_CYCLES = 1
# at typical, a 20 ps step limit reads the slope 15 % low and 100 ps at the default tolerances 20 % low against a 5 ps limit;
# the tighter truncation and relative tolerances come within 1.5 % of it at under half its cost
GAIN_STEP = "2p"
GAIN_MAX_STEP = "100p"
GAIN_OPTIONS = "trtol=1 reltol=2e-4"


def gain_schedule(skews_ps=GAIN_SKEWS_PS, settle=GAIN_SETTLE_CYCLES, cycles=GAIN_CYCLES):
    """Skew of each feedback cycle, and the averaged window of each skew in seconds."""
    schedule = [skews_ps[0]] * settle + [skew for skew in skews_ps for _ in range(cycles)]
    windows = []
    for index in range(len(skews_ps)):
        # a quarter period before the reference's rising edge, away from every edge of either clock
        start = GAIN_FIRST_EDGE + (settle + index * cycles - 0.25) * GAIN_PERIOD
        windows.append((start, start + cycles * GAIN_PERIOD))
    return schedule, windows


def feedback_pwl(vdd, schedule):
    points = ["0 0"]
    for cycle, skew_ps in enumerate(schedule):
        edge = GAIN_FIRST_EDGE + cycle * GAIN_PERIOD + skew_ps * 1e-12
        for time, level in ((edge, 0), (edge + GAIN_EDGE, vdd), (edge + GAIN_PERIOD / 2, vdd),
                            (edge + GAIN_PERIOD / 2 + GAIN_EDGE, 0)):
            points.append(f"{time:.6e} {level}")
    rows = [" ".join(points[k:k + 8]) for k in range(0, len(points), 8)]
    return "vfb_src fb_src 0 pwl(" + "\n+ ".join(rows) + ")"


def gain_deck(env, codes, tune, skews_ps=GAIN_SKEWS_PS):
    """Net charge into the held vctl per reference cycle at each skew of the feedback behind the reference."""
    vdd = env.vdd
    high = GAIN_PERIOD / 2 - GAIN_EDGE
    schedule, windows = gain_schedule(skews_ps)
    lines = [
        "* detector, pump and filter near lock, with vctl held at the lock vtune",
        env.includes(),
        "",
        f"vsup vdd 0 {vdd}",
        *references(vdd, codes["vbcode"]),
        *diode_loads(["ib1", "ib2", "ib3", "ib4"]),
        "xgmcosc gmc_en vb wcode2 wcode1 wcode0 range zclk vdda 0 gmcosc",
        control("gmc_en", 0),
        *[control(f"wcode{k}", vdd * bit) for k, bit in enumerate(bits(codes["wcode"], 3))],
        control("range", vdd * codes["range"]),
        control("pump_en", vdd),
        control("preset_en", 0),
        control("sel1", 0),
        control("sel0", 0),
        "",
        "* reference and feedback through the loop's source impedance",
        f"vref_src ref_src 0 pulse(0 {vdd} {GAIN_FIRST_EDGE:.6e} {GAIN_EDGE:.3e} {GAIN_EDGE:.3e} {high:.6e} "
        f"{GAIN_PERIOD:.6e})",
        feedback_pwl(vdd, schedule),
        f"rref ref_src ref {GAIN_SOURCE_OHM}",
        f"rfb fb_src fb {GAIN_SOURCE_OHM}",
        "xpfd ref fb pump_en up upb dn dnb vdd 0 pfd",
        "* as in the top level, the detector's up drives the pump's dn",
        "xdut vb wcode2 wcode1 wcode0 range dn dnb up upb pump_en preset_en sel1 sel0 vtune vdda 0 cpfilter",
        "",
        f"vhold hold 0 {tune:.6f}",
        f"rhold hold xdut.vctl {GAIN_HOLD_OHM}",
    ]
    lines += control_head() + [
        # KLU takes 10 % off the deck at typical (146 to 131 CPU seconds, run klu-pump)
        f"option method=trap klu {GAIN_OPTIONS}",
        f"tran {GAIN_STEP} {windows[-1][1]:.6e} 0 {GAIN_MAX_STEP}",
    ]
    for index, (start, stop) in enumerate(windows):
        lines += [
            f"meas tran hold_{index} avg i(vhold) from={start:.6e} to={stop:.6e}",
            f"let charge_{index} = hold_{index} * {GAIN_PERIOD:.6e}",
            f"echo \"charge_{index} = $&charge_{index}\"",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def gain_parse(log, skews_ps=GAIN_SKEWS_PS, source="pump gain log"):
    """Charges in coulomb at each skew, positive where the pump charges vctl up."""
    found = figures(log, [f"charge_{index}" for index in range(len(skews_ps))], source)
    return [found[f"charge_{index}"] for index in range(len(skews_ps))]


def near_lock_gain(skews, charges, span=GAIN_FIT_PS * 1e-12, least=GAIN_MIN_POINTS):
    """Skew at zero net charge and the slope of charge against skew around it.

    skews in seconds (feedback behind the reference) and charges in coulomb per cycle. The offset is
    interpolated at the one sign change of the charge, and the slope, in amperes, is the least-squares
    line through the points within span of the offset.
    """
    try:
        skew = np.asarray(skews, dtype=float)
        charge = np.asarray(charges, dtype=float)
    except (TypeError, ValueError) as error:
        raise SimulationError(f"pump gain: unreadable skews or charges ({error})") from None
    if skew.ndim != 1 or charge.shape != skew.shape:
        raise SimulationError(f"pump gain: {skew.size} skews against {charge.size} charges")
    if skew.size < least:
        raise SimulationError(f"pump gain: {skew.size} points, need at least {least}")
    if not (np.isfinite(skew).all() and np.isfinite(charge).all()):
        raise SimulationError("pump gain: a skew or charge is not finite")
    order = np.argsort(skew)
    skew, charge = skew[order], charge[order]
    if np.any(np.diff(skew) <= 0):
        raise SimulationError("pump gain: a skew is given twice")
    sign = np.sign(charge)
    changes = np.flatnonzero(sign[:-1] * sign[1:] < 0)
    zeros = np.flatnonzero(sign == 0)
    if changes.size + zeros.size == 0:
        raise SimulationError(f"pump gain: the charge keeps one sign from {skew[0] * 1e12:.1f} to "
                              f"{skew[-1] * 1e12:.1f} ps")
    if changes.size + zeros.size > 1:
        raise SimulationError("pump gain: the charge changes sign more than once")
    if zeros.size:
        offset = float(skew[zeros[0]])
    else:
        k = changes[0]
        offset = float(skew[k] - charge[k] * (skew[k + 1] - skew[k]) / (charge[k + 1] - charge[k]))
    near = np.abs(skew - offset) <= span * (1 + 1e-9)
    if near.sum() < least:
        raise SimulationError(f"pump gain: {near.sum()} points within {span * 1e12:g} ps of the "
                              f"{offset * 1e12:.1f} ps offset, need at least {least}")
    slope = float(np.polyfit(skew[near], charge[near], 1)[0])
    return offset, slope
