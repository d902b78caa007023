import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import supply  # noqa: E402
from sim import cores  # noqa: E402

BAND_BITS = 6
VBCODE_BITS = 6
TRIM_BITS = 3
TRIM_CODES = 2**TRIM_BITS
VDDA_TARGET = 1.0
# the 9 MHz bandwidth code, which sets the pump current and the bias cell's vb
VBCODE_9MHZ = 47
SOURCE_OHMS = 0.1
# the start kick sits on the tank's own operating midpoint: held anywhere else, the initial operating point
# opens the common-mode loop, which parks vbp at one end and needs far longer than a run to return
KICK = 0.1


class BenchError(Exception):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("environment lacks " + ", ".join(missing))
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    return folder, float(os.environ["SIGNOFF_VDD"])


def includes(title):
    netlists = os.environ["SIGNOFF_NETLIST"].split()
    return [
        title,
        f".include {Path(os.environ['SIGNOFF_HEADER']).resolve()}",
        *(f".include {Path(path).resolve()}" for path in netlists),
        f".include {ROOT / 'spice' / 'coil.spice'}",
        "",
    ]


def static(name, level):
    """A control input held at a rail through the register block's 1k."""
    return [f"v{name} {name}_drv 0 {level}", f"r{name} {name}_drv {name} 1k"]


def word(prefix, value, width, vdd):
    lines = []
    for bit in range(width):
        lines += static(f"{prefix}{bit}", vdd if value >> bit & 1 else 0.0)
    return lines, " ".join(f"{prefix}{bit}" for bit in reversed(range(width)))


def references(vdd, trim_code):
    """Bias cell at the 9 MHz code feeding the regulator, vdda at the given trim code."""
    lines = static("en", vdd)
    vbcode_lines, vbcode = word("vbc", VBCODE_9MHZ, VBCODE_BITS, vdd)
    trim_lines, trim = word("trim", trim_code, TRIM_BITS, vdd)
    lines += vbcode_lines + trim_lines
    lines += [
        f"xbias en {vbcode} vb vref ib4 ib3 ib2 ib1 ib0 vdd 0 bias",
        f"xldo en vref ib0 {trim} vdda vdd 0 ldo",
    ]
    return lines


def filter_load():
    """Equivalent load of kit devices for the parked pump and filter at the 9 MHz code, with vtune at the preset.

    The parked filter would double a deck's time, so an nmos mirrored from vb stands in for its draw. It takes
    1.53 / 2.01 / 2.42 mA at slow / typical / fast against the parked filter's 1.38 / 2.01 / 2.65 mA at the 9 MHz
    code (operating point, trim code 7). The preset divider's own resistors hold vtune at 0.65 of vdda through
    the filter's output resistor and C3.
    """
    return [
        f"* vbcode {VBCODE_9MHZ} sets the pump current through vb",
        "xfilter vdda vb 0 0 sg13_lv_nmos w=10u l=2u ng=1 m=18",
        "xpreset_top vdda tap 0 rppd w=1u l=12.95u m=1 b=0",
        "xpreset_bottom tap 0 0 rppd w=1u l=24.75u m=1 b=0",
        "xoutput tap vtune 0 rppd w=1u l=19u m=1 b=0",
        "xc3 vtune 0 cap_cmim w=5.6u l=5.6u m=1",
    ]


def tank(vdd, band, prescaler=True, midpoint=0.5):
    """Oscillator and coil on vdda, with the divide-by-two on the tank and the prescaler held in reset."""
    band_lines, bands = word("band", band, BAND_BITS, vdd)
    lines = band_lines + [
        f"xvco en vtune {bands} tankp tankn ib1 vdda 0 vco",
        "xcoil tankp tankn 0 coil",
        "xdiv tankp tankn halfp halfn ib3 vdd 0 div2",
    ]
    if prescaler:
        lines += static("rstb", 0.0) + ["xpre tankp tankn 0 prescaled rstb ib2 vdd 0 prescaler"]
    return lines + [
        "* unbalance the tank so that it starts at once",
        f".ic v(tankp)={midpoint + KICK:.4f} v(tankn)={midpoint - KICK:.4f}",
    ]


def trim_deck(body, vdd):
    """Operating point at every trim code, vdda printed for each."""
    lines = body + [".control", "set num_threads=1"]
    for code in range(TRIM_CODES):
        for bit in range(TRIM_BITS):
            lines.append(f"alter vtrim{bit} dc = {vdd if code >> bit & 1 else 0.0}")
        lines += ["op", "let level = v(vdda)", f"echo \"vdda_code{code} = $&level\"",
                  "let middle = (v(tankp) + v(tankn)) / 2", f"echo \"tank_code{code} = $&middle\"", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def trim_search(folder, vdd, body_at):
    """Trim code that puts vdda nearest its target at the operating point, from the bench's own circuit."""
    log = run(folder, "trim", trim_deck(body_at(0), vdd))
    levels = {}
    for code in range(TRIM_CODES):
        found = re.findall(rf"^vdda_code{code} = (\S+)", log, re.M)
        if len(found) != 1:
            raise BenchError(f"trim search printed no vdda for code {code}, see trim.log")
        levels[code] = float(found[0])
    code = supply.nearest_code(levels, VDDA_TARGET)
    return code, levels[code]


def midpoint(log, code):
    """Tank midpoint at the operating point of one trim code, from the trim search's log."""
    found = re.findall(rf"^tank_code{code} = (\S+)", log, re.M)
    if len(found) != 1:
        raise BenchError(f"trim search printed no tank midpoint for code {code}, see trim.log")
    try:
        level = float(found[0])
    except ValueError:
        raise BenchError(f"tank midpoint for code {code} is not a number: {found[0]}") from None
    if not 0 < level < 2 * VDDA_TARGET:
        raise BenchError(f"tank midpoint for code {code} is {level} V, outside the supply")
    return level


def run(folder, stem, text):
    (folder / f"{stem}.sp").write_text(text)
    log = folder / f"{stem}.log"
    with cores.slot(), open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                env=dict(os.environ, PDK="ihp-sg13g2")).returncode
    body = log.read_text(errors="replace")
    if status != 0 or re.search(r"^\s*error|simulation interrupted|timestep too small|aborted", body, re.I | re.M):
        raise BenchError(f"ngspice failed on {stem}.sp, see {log}")
    return body
