#!/usr/bin/env python3
import argparse
import os
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(1, str(ROOT / "benches"))

import pump  # noqa: E402
import vco  # noqa: E402
from deck import TARGET_GHZ  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.pump import cycle_drift, edge_offset, time_average, zero_offset  # noqa: E402
from measure.report import figure  # noqa: E402
from measure.ripple import peak_to_peak  # noqa: E402
from measure.spur import component, search_band, sideband_dbc  # noqa: E402

SCHEMATIC = ROOT / "build/xschem/cpfilter.spice"
REF_HZ = 1 / pump.REF_PERIOD
# the band search holds vtune at the middle preset, so the loop locks within half a band step of it
TUNE = pump.SWEEP_TUNE
OUTPUT_DIVIDE = 2

# refdiv2 loads ref differently on alternate edges, so the ripple repeats over two reference periods and every
# window holds whole pairs
PAIR = 2 * pump.REF_PERIOD
WINDOW_PAIRS = 5
CYCLES = 30
WINDOW_END = pump.FIRST_EDGE + CYCLES * pump.REF_PERIOD
STOP = WINDOW_END + 0.5e-9
# the last two windows must agree this closely, or the ripple has not settled
SETTLE_DB = 0.5

KVCO_STEP = 0.05
RUNS_AT_ONCE = int(os.environ.get("SPUR_RUNS_AT_ONCE", "2"))


class BenchError(Exception):
    pass


def statements(text):
    """SPICE lines with continuations joined, comments and blank lines dropped, lower case and single-spaced."""
    joined = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return [" ".join(line.lower().split()) for line in joined]


def subckts(lines, name):
    """Statements of every subcircuit name, each from its .subckt line to the line before .ends."""
    found, body = [], None
    for line in lines:
        words = line.split()
        if body is None:
            if words[:2] == [".subckt", name]:
                body = [line]
        elif words[0] == ".ends":
            found.append(body)
            body = None
        else:
            body.append(line)
    if body is not None:
        raise BenchError(f"subcircuit {name} has no .ends")
    return found


def with_includes(path, depth=4):
    """Text of a netlist and of the netlists that it includes, which lie beside it unless given in full."""
    text = path.read_text(errors="replace")
    texts = [text]
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".include" and depth > 0:
            texts += with_includes(path.parent / words[1].strip("'\""), depth - 1)
    return texts


def is_schematic(netlists, schematic, name="cpfilter"):
    """True when subcircuit name in the netlists is statement for statement the one in the schematic's netlist."""
    try:
        texts = [text for path in netlists for text in with_includes(Path(path))]
        own = Path(schematic).read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"cannot read {error.filename}: {error.strerror}") from None
    found = [body for text in texts for body in subckts(statements(text), name)]
    if not found:
        raise BenchError(f"no subcircuit {name} in {' '.join(map(str, netlists))}")
    if len(found) > 1:
        raise BenchError(f"subcircuit {name} is defined {len(found)} times in {' '.join(map(str, netlists))}")
    reference = subckts(statements(own), name)
    if len(reference) != 1:
        raise BenchError(f"{schematic} defines subcircuit {name} {len(reference)} times, so the extraction cannot be "
                         "told from it")
    return found[0] == reference[0]


def oscillator_environment(env, folder):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    return dict(env, SIGNOFF_DIR=str(folder))


def frequency(env, code, tune, stem):
    """Oscillator frequency in Hz of one band at one vtune, from the vco bench's short run, or None."""
    found = vco.simulate(env, [(code, tune)], stem)[code, tune]
    return None if found is None else found * 1e9


def logic_band(env):
    """The band that the logic's search picks at the middle preset, on the vco bench's short runs."""
    return search_band(lambda code: frequency(env, code, TUNE, f"band{code:02d}"), TARGET_GHZ * 1e9, vco.TOP_CODE + 1)


def local_gain(env, band, tune):
    """Magnitude of Kvco in Hz/V over KVCO_STEP centred on tune, from two short runs."""
    low, high = round(tune - KVCO_STEP / 2, 3), round(tune + KVCO_STEP / 2, 3)
    found = vco.simulate(env, [(band, low), (band, high)], "kvco")
    if found[band, low] is None or found[band, high] is None:
        raise BenchError(f"band {band} does not oscillate at vtune {low} or {high} V")
    return abs(found[band, high] - found[band, low]) * 1e9 / (high - low)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--schematic", action="store_true",
                        help="accept the schematic's cpfilter (development only, never in sign-off)")
    args = parser.parse_args()

    # the vdda trim follows the corner, so the corner must be named
    env = vco.environment()
    folder = Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(env["SIGNOFF_VDD"])

    # the row is read on the extracted cpfilter
    schematic = is_schematic(env["SIGNOFF_NETLIST"].split(), SCHEMATIC)
    if schematic and not args.schematic:
        raise BenchError(f"the cpfilter in $SIGNOFF_NETLIST is the schematic's own ({SCHEMATIC}), "
                         "and the reference spur is read on the extracted cpfilter")
    if schematic:
        print("spur bench: cpfilter is the schematic's own (--schematic), so every figure is from the schematic",
              file=sys.stderr)
    figure("cpfilter_extracted", 0 if schematic else 1)

    # band search beside the static offset at the middle preset; every pump deck keeps to cpfilter's ports
    vco.RUNS_AT_ONCE = RUNS_AT_ONCE
    oscillator = oscillator_environment(env, folder / "oscillator")
    pool = ThreadPoolExecutor(max_workers=RUNS_AT_ONCE)
    band_search = pool.submit(logic_band, oscillator)
    locked = pump.Locked(env, folder, inner=False)
    locked.prefetch([(TUNE, target) for target in pump.STATIC_OFFSETS], pool)
    points = [locked(TUNE, target) for target in pump.STATIC_OFFSETS]
    static = zero_offset([point[0] for point in points], [point[1] for point in points])
    figure("static_offset_ps", static * 1e12)
    figure("stage_delay_ps", locked.stage_delay * 1e12)

    # in lock at the static offset
    source = pump.feedback_source(vdd, pump.FIRST_EDGE + static - locked.stage_delay, pump.REF_PERIOD)
    data = pump.run(folder / "lock", pump.deck(env, TUNE, source, pump.RELEASE, STOP, inner=False),
                    pump.OUTER_COLUMNS)
    t, tune = data["time"], data["tune"]
    middle = WINDOW_END - WINDOW_PAIRS * PAIR
    early = middle - WINDOW_PAIRS * PAIR
    figure("offset_ps", edge_offset(t, data["refv"], data["fbv"], vdd / 2, middle, WINDOW_END) * 1e12)
    pairs = [middle + PAIR * k for k in range(WINDOW_PAIRS + 1)]
    figure("drift_uv", cycle_drift(t, tune, pairs) / 2 * 1e6)
    locked_tune = time_average(t, tune, middle, WINDOW_END)
    figure("vtune_v", locked_tune)

    ripple = component(t, tune, REF_HZ, middle, WINDOW_END, PAIR)
    ripple_early = component(t, tune, REF_HZ, early, middle, PAIR)
    half = component(t, tune, REF_HZ / 2, middle, WINDOW_END, PAIR)
    figure("ripple_mv", ripple * 1e3)
    figure("ripple_early_mv", ripple_early * 1e3)
    figure("ripple_100mhz_mv", half * 1e3)
    figure("ripple_pp_mv", peak_to_peak(t, tune, middle, WINDOW_END) * 1e3)

    # oscillator gain at the locked vtune on the logic's band
    band, probed = band_search.result()
    pool.shutdown()
    figure("band", band)
    figure("band_ghz", probed[band] / 1e9)
    figure("vbcode", pump.VBCODE_9MHZ)
    figure("wcode", pump.WCODE)
    kvco = local_gain(oscillator, band, locked_tune)
    figure("kvco_mhz_per_v", kvco / 1e6)

    spur = sideband_dbc(kvco, ripple, REF_HZ, OUTPUT_DIVIDE)
    early_spur = sideband_dbc(kvco, ripple_early, REF_HZ, OUTPUT_DIVIDE)
    figure("spur_early_dbc", early_spur)
    figure("spur_100mhz_dbc", sideband_dbc(kvco, half, REF_HZ / 2, OUTPUT_DIVIDE))
    if abs(spur - early_spur) > SETTLE_DB:
        raise BenchError(f"the ripple has not settled: {early_spur:.2f} dBc over cycles {CYCLES - 4 * WINDOW_PAIRS} "
                         f"to {CYCLES - 2 * WINDOW_PAIRS} against {spur:.2f} dBc over the last {2 * WINDOW_PAIRS}")

    # a figure from the schematic carries its own name, so that the row never reads it
    figure("schematic_spur_dbc" if schematic else "spur_dbc", spur)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, pump.BenchError, vco.BenchError, MeasureError, OSError) as error:
        print(f"spur bench failed: {error}", file=sys.stderr)
        sys.exit(1)
