import math
import re
from pathlib import Path

import numpy as np

from measure import MeasureError
from measure.waves import read_wrdata
from model import blocks, loop, phase_noise
from model.spice import ROOT, SimulationError, figures, run_decks

OUTPUT_DIVIDER = 2
SCHEMATIC_CPFILTER = ROOT / "build" / "xschem" / "cpfilter.spice"
GRID_POINTS = 241

# kicks on tankp once the tank has its amplitude; the phase goes on moving for some periods after a kick while
# the amplitude settles, so the kicks are ten periods apart, and the odd fraction walks them over the cycle
KICKS = 20
KICK_START_NS = 12.0
KICK_SPACING_PERIODS = 10.382
KICK_CHARGE = 5e-15
KICK_WIDTH = 4e-12
# the phase is read over the last periods before each kick, against a run without kicks
WINDOW_PERIODS = 3
POINTS_PER_CYCLE = 200
ISF_FILES = {"isf_kicked": "tank_kicked.txt", "isf_reference": "tank_reference.txt"}
# nodes frozen at each phase of the noise points: the tank and the gates coupled to it
FROZEN_NODES = ("tankp", "tankn", "xvco.gp1", "xvco.gp2", "xvco.gn1", "xvco.gn2")
NOISE_PHASES = 12
NOISE_SWEEP = "dec 5 1e3 1e10"
FILTER_SWEEP = "dec 5 1e3 1e9"
PUMP_HARMONICS = 5
OVERLAP_STOP_NS = 27.0
# .noise wants an input source with an ac value; this one stands apart from the circuit
NOISE_INPUT = ["vnoise noise_input 0 dc 0 ac 1", "rnoise noise_input 0 1k"]


class JitterError(Exception):
    pass


def frozen_vector(node):
    return f"v({node})"


def schematic_cpfilter(netlists, schematic=None):
    """True when the cpfilter subcircuit in the netlists is the schematic's own, comments and spacing aside."""
    schematic = SCHEMATIC_CPFILTER if schematic is None else schematic

    def bodies(path):
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise JitterError(f"{path}: cannot read ({error.strerror})") from None
        cells = []
        for match in re.finditer(r"^\.subckt\s+cpfilter\b.*?^\.ends\b", text, re.M | re.S | re.I):
            lines = []
            for line in match.group(0).splitlines():
                line = line.strip().lower()
                if line and not line.startswith("*"):
                    lines.append(".ends" if line.startswith(".ends") else " ".join(line.split()))
            cells.append(lines)
        return cells

    reference = bodies(schematic)
    if len(reference) != 1:
        raise JitterError(f"{schematic}: {len(reference)} cpfilter subcircuits, need exactly one")
    found = [cell for path in netlists for cell in bodies(path)]
    if len(found) != 1:
        raise JitterError(f"{len(found)} cpfilter subcircuits in the netlists, need exactly one")
    return found[0] == reference[0]


# impulse sensitivity

def kick_schedule(frequency_hz):
    period = 1 / frequency_hz
    spacing = KICK_SPACING_PERIODS * period
    return KICK_START_NS * 1e-9 + spacing * np.arange(KICKS), spacing


def kick_source(times):
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    points = ["0 0"]
    for start in times:
        points += [f"{start:.6e} 0", f"{start + KICK_WIDTH / 2:.6e} {peak:.6e}", f"{start + KICK_WIDTH:.6e} 0"]
    return "ikick 0 tankp pwl(" + " ".join(points) + ")"


def isf_deck(env, band, tune, frequency_hz, kicked):
    times, spacing = kick_schedule(frequency_hz)
    step = 1 / (frequency_hz * POINTS_PER_CYCLE)
    stop = times[-1] + spacing + step
    save = times[0] - WINDOW_PERIODS / frequency_hz - 2e-9
    name = "isf_kicked" if kicked else "isf_reference"
    text = blocks.oscillator_circuit(env, [])
    source = kick_source(times) if kicked else "ikick 0 tankp 0"
    vectors = " ".join(frozen_vector(node) for node in FROZEN_NODES)
    body = "\n".join(blocks.alter_code("band", band, 6, env.vdd)) + f"""
alter vc_tune dc = {tune:.6f}
tran {step:.4e} {stop:.6e} {save:.6e} {step:.4e}
let tank = v(tankp) - v(tankn)
wrdata {ISF_FILES[name]} tank {vectors}
"""
    text = text.replace(".control", source + "\n.control", 1)
    return text.replace(".endc", body + ".endc")


def isf_decks(env, band, tune, frequency_hz):
    return {name: isf_deck(env, band, tune, frequency_hz, name == "isf_kicked") for name in ISF_FILES}


def read_tank(path, names=()):
    try:
        return read_wrdata(path, ["tank", *names])
    except MeasureError as error:
        raise SimulationError(f"impulse sensitivity: {error}") from None


def shift_window(period):
    """Window before each kick: half a period over WINDOW_PERIODS, so that it holds WINDOW_PERIODS crossings
    when the tank runs a little slower than its median period, as it does while the common-mode loop settles."""
    return (WINDOW_PERIODS + 0.5) * period


def isf_parse(env, frequency_hz):
    """ISF of tankp in rad/C at the kicks' phases, its Fourier fit, and node voltages over one late cycle."""
    times, spacing = kick_schedule(frequency_hz)
    vectors = [frozen_vector(node) for node in FROZEN_NODES]
    kicked = read_tank(env.folder / "isf_kicked" / ISF_FILES["isf_kicked"])
    reference = read_tank(env.folder / "isf_reference" / ISF_FILES["isf_reference"], vectors)
    kicked_crossings = phase_noise.rising_crossings(kicked["time"], kicked["tank"])
    reference_crossings = phase_noise.rising_crossings(reference["time"], reference["tank"])
    period = float(np.median(np.diff(reference_crossings)))
    if np.ptp(reference["tank"]) / 2 < 0.1:
        raise SimulationError("impulse sensitivity: the tank is not oscillating")
    centres = times + KICK_WIDTH / 2
    shifts, spread = phase_noise.kick_shifts(centres, shift_window(period), kicked_crossings,
                                             reference_crossings)
    phases = phase_noise.kick_phases(centres, reference_crossings)
    sensitivity = shifts / KICK_CHARGE
    coefficients = phase_noise.fourier_fit(phases, sensitivity)

    # node voltages at evenly spaced phases of the last whole cycle before the first kick
    first = int(np.searchsorted(reference_crossings, times[0])) - 2
    if first < 0:
        raise SimulationError("impulse sensitivity: no whole cycle saved before the first kick")
    start, end = reference_crossings[first], reference_crossings[first + 1]
    noise_phases = 2 * math.pi * np.arange(NOISE_PHASES) / NOISE_PHASES
    instants = start + (end - start) * noise_phases / (2 * math.pi)
    nodes = {node: np.interp(instants, reference["time"], reference[vector])
             for node, vector in zip(FROZEN_NODES, vectors)}
    return {
        "phases": phases, "sensitivity": sensitivity, "coefficients": coefficients, "spread": spread,
        "period": period, "amplitude": float(np.ptp(reference["tank"]) / 2),
        "noise_phases": noise_phases, "nodes": nodes, "shifts": shifts,
    }


# oscillator device noise at frozen phases of the cycle

def oscillator_noise_deck(env, band, tune, nodes):
    """Noise current into tankp with the tank and coupled gates held at each phase's voltages."""
    # its noise analyses keep the default solver, which the KLU comparisons did not cover
    text = blocks.oscillator_circuit(env, [], klu=False)
    # the prescaler's and divider's latches have no single operating point with their inputs frozen, and
    # they reach the tank only through their input gates, so they are left out
    text = re.sub(r"^(\.ic|xpre|rmc|cpre|xdiv|cdivp|cdivn) .*$", "", text, flags=re.M)
    # vtune is held without a source resistance, because the filter's own noise on vtune is counted apart
    text = text.replace("rtune tune_src vtune 5k", "vtune_hold tune_src vtune 0")
    forcing = [f"vf{k} {node} 0 dc {nodes[node][0]:.6f}" for k, node in enumerate(FROZEN_NODES)]
    forcing += ["hsense sense 0 vf0 1", *NOISE_INPUT]
    lines = list(blocks.alter_code("band", band, 6, env.vdd)) + [f"alter vc_tune dc = {tune:.6f}"]
    for j in range(NOISE_PHASES):
        lines += [f"alter vf{k} dc = {nodes[node][j]:.6f}" for k, node in enumerate(FROZEN_NODES)]
        lines += ["op", f"noise v(sense) vnoise {NOISE_SWEEP}", "setplot previous",
                  f"wrdata vco_noise_{j:02d}.txt onoise_spectrum", "destroy all"]
    text = text.replace(".control", "\n".join(forcing) + "\n.control", 1)
    return text.replace(".endc", "\n".join(lines) + "\n.endc")


def read_density(path):
    try:
        data = read_wrdata(path, ["onoise_spectrum"])
    except MeasureError as error:
        raise SimulationError(f"noise: {error}") from None
    density = data["onoise_spectrum"] ** 2
    if data["time"].size < 3 or np.any(density <= 0):
        raise SimulationError(f"{path}: fewer than 3 frequencies or a density that is not positive")
    return data["time"], density


def oscillator_noise_parse(env, frequency_hz, grid):
    """Density of the noise current into tankp at each phase, over the offsets of grid and at the carrier."""
    baseband, carrier = [], []
    for j in range(NOISE_PHASES):
        frequency, density = read_density(env.folder / "vco_noise" / f"vco_noise_{j:02d}.txt")
        if frequency[0] > grid[0] * (1 + 1e-9) or frequency[-1] < frequency_hz:
            raise SimulationError("vco noise: the sweep does not span the offsets and the carrier")
        baseband.append(log_interp(grid, frequency, density))
        carrier.append(float(log_interp(frequency_hz, frequency, density)))
    return np.array(baseband), np.array(carrier)


# pump and filter noise at the locked operating point

def filter_noise_deck(env, codes, tune):
    """vtune noise with vctl free (pump off) and the current into a held vctl (pump off and on)."""
    vdd = env.vdd
    lines = blocks.filter_circuit(env)
    lines = [line for line in lines if not line.startswith(("cshx", "csht"))]
    lines = [line.replace(f"vhold hold 0 {blocks.HOLD_V}", f"vhold hold 0 {tune:.6f}") for line in lines]
    lines += [
        "* the varactor's load on vtune",
        f"xcvar vtune 0 cap_cmim w={VARACTOR_SIDE} l={VARACTOR_SIDE} m=1",
        "hsense sense 0 vhold 1",
        *NOISE_INPUT,
    ]
    lines += blocks.control_head()
    lines += blocks.alter_code("vbcode", codes["vbcode"], 6, vdd)
    lines += blocks.alter_code("wcode", codes["wcode"], 3, vdd)
    lines += [f"alter vc_range dc = {vdd * codes['range']}"]
    lines += [
        "alter lhold = 1e9",
        "op",
        f"noise v(vtune) vnoise {FILTER_SWEEP}", "setplot previous", "wrdata filter_vtune.txt onoise_spectrum",
        "destroy all",
        "alter lhold = 1n",
        "op",
        f"noise v(sense) vnoise {FILTER_SWEEP}", "setplot previous", "wrdata filter_off.txt onoise_spectrum",
        "destroy all",
        f"alter vc_up dc = {vdd}", "alter vc_upb dc = 0", f"alter vc_dn dc = {vdd}", "alter vc_dnb dc = 0",
        "op",
        f"noise v(sense) vnoise {FILTER_SWEEP}", "setplot previous", "wrdata filter_on.txt onoise_spectrum",
        "destroy all",
        ".endc", ".end", "",
    ]
    return "\n".join(lines)


VARACTOR_SIDE = "12.3u"


def overlap_deck(env, codes, tune):
    """Detector pulses with the reference and feedback aligned, on the pump held at the lock voltage."""
    vdd = env.vdd
    lines = blocks.filter_circuit(env)
    lines = [line.replace(f"vhold hold 0 {blocks.HOLD_V}", f"vhold hold 0 {tune:.6f}") for line in lines]
    lines = [line for line in lines if not line.startswith(tuple(f"{kind}_{name}" for kind in ("vc", "rc")
                                                                     for name in ("up", "upb", "dn", "dnb")))]
    lines += [
        "* aligned reference and feedback through inverting drivers, as the detector sees them",
        ".subckt overlap_driver a y vdd vss",
        "xp y a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1",
        "xn y a vss vss sg13_lv_nmos w=2u l=0.13u ng=2 m=1",
        ".ends",
        f"vref_src ref_src 0 pulse({vdd} 0 2n 50p 50p 2.45n 5n)",
        f"vfb_src fb_src 0 pulse({vdd} 0 2n 50p 50p 2.45n 5n)",
        "xdref ref_src ref vdd 0 overlap_driver",
        "xdfb fb_src fb vdd 0 overlap_driver",
        "xpfd ref fb pump_en up upb dn dnb vdd 0 pfd",
    ]
    lines += blocks.control_head() + ["option method=trap"]
    lines += blocks.alter_code("vbcode", codes["vbcode"], 6, vdd)
    lines += blocks.alter_code("wcode", codes["wcode"], 3, vdd)
    lines += [f"alter vc_range dc = {vdd * codes['range']}"]
    half = vdd / 2
    lines += [
        f"tran 2p {OVERLAP_STOP_NS}n 0 2p",
        f"meas tran up_rise when v(up)={half} rise=4",
        f"meas tran up_fall when v(up)={half} fall=4",
        f"meas tran dn_rise when v(dn)={half} rise=4",
        f"meas tran dn_fall when v(dn)={half} fall=4",
        "let up_width = up_fall - up_rise",
        "let dn_width = dn_fall - dn_rise",
        "echo \"up_width = $&up_width\"",
        "echo \"dn_width = $&dn_width\"",
        ".endc", ".end", "",
    ]
    return "\n".join(lines)


def loop_decks(env, codes, tune):
    return {"filter_noise": filter_noise_deck(env, codes, tune), "overlap": overlap_deck(env, codes, tune)}


def loop_parse(env, logs):
    found = figures(logs["overlap"], ["up_width", "dn_width"], "overlap log")
    widths = {name: found[name] for name in ("up_width", "dn_width")}
    for name, width in widths.items():
        if not 10e-12 < width < 1e-9:
            raise SimulationError(f"overlap: {name} is {width * 1e12:.1f} ps")
    folder = env.folder / "filter_noise"
    frequency, vtune = read_density(folder / "filter_vtune.txt")
    _, off = read_density(folder / "filter_off.txt")
    _, on = read_density(folder / "filter_on.txt")
    return {"frequency": frequency, "vtune": vtune, "pump": np.maximum(on - off, 0.0),
            "pump_on": on, "pump_off": off, "width": (widths["up_width"] + widths["dn_width"]) / 2}


# the estimate

def log_interp(grid, frequency, density):
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density)))


def spectra(model, ref_hz, oscillator, loop_noise, grid):
    """Phase density of each source on the oscillator (rad^2/Hz), shaped by the loop."""
    gain = loop.open_loop(model, grid)
    low_pass, high_pass = phase_noise.shaped(grid, gain)
    duty = loop_noise["width"] * ref_hz
    # the pulses sample the pump's noise: what is slow against the reference passes at the duty squared, and
    # the broadband part folds down from around each harmonic of the reference, at the duty less its square
    harmonics = ref_hz * np.arange(1, PUMP_HARMONICS + 1)
    broadband = float(np.mean(log_interp(harmonics, loop_noise["frequency"], loop_noise["pump"])))
    slow = log_interp(grid, loop_noise["frequency"], loop_noise["pump"])
    pump_current = duty**2 * slow + (duty - duty**2) * broadband
    vtune = log_interp(grid, loop_noise["frequency"], loop_noise["vtune"])
    return {
        "vco": oscillator * high_pass,
        "filter": vtune * (model.kvco / grid) ** 2 * high_pass,
        "pump": pump_current * (2 * math.pi / model.icp) ** 2 * model.n**2 * low_pass,
        "reference": phase_noise.dbc_to_rad2(phase_noise.reference_dbc(grid)) * model.n**2 * low_pass,
    }


def measure(env, band, tune, frequency_hz, codes):
    """The noise decks at the locked codes and vtune: the ISF, the loop's sources and the oscillator's sources.

    None of them takes the loop's gain, so they run while the near-lock pump gain is measured.
    """
    decks = isf_decks(env, band, tune, frequency_hz)
    decks.update(loop_decks(env, codes, tune))
    logs = run_decks(env, decks)
    isf = isf_parse(env, frequency_hz)
    loop_noise = loop_parse(env, logs)
    run_decks(env, {"vco_noise": oscillator_noise_deck(env, band, tune, isf["nodes"])})
    grid = np.geomspace(*phase_noise.BAND_HZ, GRID_POINTS)
    baseband, carrier = oscillator_noise_parse(env, frequency_hz, grid)
    return {"frequency_hz": frequency_hz, "isf": isf, "loop_noise": loop_noise, "grid": grid,
            "baseband": baseband, "carrier": carrier}


def estimate(measured, model, ref_hz):
    """Output phase noise by source and the jitter on the divided output, as an estimate, from the noise decks
    (measure) and the linear loop."""
    isf, loop_noise, grid = measured["isf"], measured["loop_noise"], measured["grid"]
    sensitivity = phase_noise.fourier_value(isf["coefficients"], isf["noise_phases"])
    oscillator = phase_noise.oscillator_noise(sensitivity, measured["baseband"], measured["carrier"],
                                              isf["noise_phases"], grid)
    sources = spectra(model, ref_hz, oscillator, loop_noise, grid)
    output = {name: density / OUTPUT_DIVIDER**2 for name, density in sources.items()}
    output_hz = measured["frequency_hz"] / OUTPUT_DIVIDER
    shares = {name: phase_noise.jitter_seconds(grid, density, output_hz) for name, density in output.items()}
    total = phase_noise.jitter_seconds(grid, sum(output.values()), output_hz)
    rms, mean = phase_noise.isf_terms(isf["coefficients"])
    return {"grid": grid, "output": output, "shares": shares, "total": total, "isf": isf, "isf_rms": rms,
            "isf_dc": mean, "oscillator": oscillator, "loop_noise": loop_noise, "carrier": output_hz}
