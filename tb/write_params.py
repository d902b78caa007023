#!/usr/bin/env python3
# usage: python3 tb/write_params.py [OUTPUT_FOLDER]   (default tests/cases)
# The pump, filter core, replica oscillator, divider delay and Kvco of the typical part follow the typical model
# bench (model/gain_typical.csv and model/zero_typical.csv). The bank, the third pole, the limits and the
# temperature and fault variants are round figures of the plan.
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import gain_table, zero_target  # noqa: E402

CODES = 64
REF_HZ = 200e6
ZERO_SECONDS = 16384 / 100e6
# brings the chord Kvco counted at the middle bands from 238.8 to the 195 MHz/V of the typical model bench
KVCO_FIT = 195 / 238.8


def measured(zero_path=zero_target.CSV_PATH):
    """Typical pump and filter tables at wcode 0 and range 0, fitted to the two range-0 rows of the zero table."""
    gains = gain_table.read_csv(gain_table.CSV_PATH)[0]
    rows = zero_target.read_csv(zero_path)
    low, high = rows[6], rows[9]
    low_code, high_code = int(low["vbcode"]), int(high["vbcode"])
    # the table's loop delay is the feedback divider's alone
    if not 0 < low["delay_s"] < 2e-9:
        raise zero_target.TargetError(f"the divider delay {low['delay_s']:g} s is outside 0 to 2 ns")
    # pump current against Icp R_eff, a power law through the 6 and 9 MHz codes
    exponent = math.log(high["icp_a"] / low["icp_a"]) / math.log(gains[high_code] / gains[low_code])
    icp = [low["icp_a"] * 3 / 7 * (gains[code] / gains[low_code]) ** exponent for code in range(CODES)]
    return {
        "gains": gains,
        "icp": icp,
        # the replica runs at I_D over its ramp capacitance, so it follows the pump current rather than gm
        "zclk_per_amp": low["zclk_count"] / ZERO_SECONDS / low["icp_a"],
        "c1": low["c1_f"],
        "c2": low["c2_f"],
        "a_ratio": low["a_ratio"],
        "div_delay": low["delay_s"],
        "cvctl": low["cvctl_f"],
    }


def tank_capacitance(frequency, inductance):
    return 1 / ((2 * math.pi * frequency) ** 2 * inductance)


def base(beta=1.0, cfixed_shift=0.0, kvco_scale=1.0, temp=27.0, bank_shift=0.0, kvco_sign=1):
    fitted = measured()
    inductance = 0.9e-9
    c1, c2, a_ratio = fitted["c1"], fitted["c2"], fitted["a_ratio"]

    # varactor: frequency rises with vtune, Kvco falling slowly toward the top of the window
    slopes = [KVCO_FIT * slope for slope in (2.8e-15, 2.7e-15, 2.6e-15, 2.5e-15, 2.4e-15, 2.3e-15)]
    cvar = [30e-15]
    for slope in slopes:
        cvar.append(cvar[-1] - slope * kvco_scale)
    # a varactor turned round mirrors the table, so the capacitance rises with vtune
    if kvco_sign < 0:
        cvar.reverse()
    middle = cvar[3]

    # bank from 6.65 GHz at code 0 to 6.0 GHz at code 63, both at 0.65 V
    top = tank_capacitance(6.65e9, inductance)
    bottom = tank_capacitance(6.0e9, inductance)
    cunit = (bottom - top) / 63
    cfixed = top - middle + cfixed_shift + bank_shift

    share = (c1 + c2) / (c1 * (1 + a_ratio))
    values = {
        "ref_hz": REF_HZ,
        "osc_l_h": inductance,
        "osc_cfixed_f": cfixed,
        "osc_cunit_f": cunit,
        "div_delay_s": fitted["div_delay"],
    }
    for index, capacitance in enumerate(cvar):
        values[f"osc_cvar_f_{index}"] = capacitance
    for code in range(CODES):
        values[f"icp_a_{code}"] = beta * fitted["icp"][code]
    for code in range(CODES):
        values[f"gm_s_{code}"] = values[f"icp_a_{code}"] * share / fitted["gains"][code]
    for code in range(CODES):
        values[f"zclk_hz_{code}"] = fitted["zclk_per_amp"] * values[f"icp_a_{code}"]
    values.update({
        "c1_f": c1,
        "c2_f": c2,
        "a_ratio": a_ratio,
        "r2_ohm": 5e3,
        "c3_f": 0.15e-12,
        "cvar_f": 0.15e-12,
        "cvctl_f": fitted["cvctl"],
        "vctl_min_v": 0.2,
        "vctl_max_v": 0.9,
        "vtune_min_v": 0.15,
        "vtune_max_v": 0.92,
        "preset_v_0": 0.55,
        "preset_v_1": 0.65,
        "preset_v_2": 0.75,
        "win_lo_v": 0.53,
        "win_hi_v": 0.77,
        "temp_c": temp,
        "pump_sign": 1,
    })
    return values


PARTS = {
    "logic_typical": ("typical part", {}),
    "logic_cold": ("part at -40 C", {"beta": 1.46, "cfixed_shift": -4e-15, "temp": -40.0}),
    "logic_hot": ("part at 105 C", {"beta": 0.707, "cfixed_shift": 4e-15, "temp": 105.0}),
    "logic_kvco_low": ("varactor too weak, Kvco near 115 MHz/V", {"kvco_scale": 0.55}),
    "logic_kvco_high": ("varactor too strong, Kvco near 300 MHz/V", {"kvco_scale": 1.45}),
    "logic_bank_slow": ("bank below 6.4 GHz at every code", {"bank_shift": 80e-15}),
    "logic_bank_fast": ("bank above 6.2 GHz at every code", {"bank_shift": -90e-15}),
    "logic_inverted": ("varactor turned round, frequency falling as vtune rises", {"kvco_sign": -1}),
}


def write_all(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, (title, options) in PARTS.items():
        lines = [f"# {title}", "# generated by tb/write_params.py, do not edit"]
        lines += [f"{key} {value:.8g}" for key, value in base(**options).items()]
        (folder / f"{name}.params").write_text("\n".join(lines) + "\n")

    # broken copies of the typical part, which the model reader must refuse
    typical = (folder / "logic_typical.params").read_text().splitlines()
    broken = {
        "logic_params_unknown": typical + ["osc_q 10"],
        "logic_params_missing": [line for line in typical if not line.startswith("pump_sign ")],
        "logic_params_garbled": [line.replace("0.15", "0.15V") if line.startswith("vtune_min_v") else line
                                 for line in typical],
    }
    for name, lines in broken.items():
        (folder / f"{name}.params").write_text("\n".join(lines) + "\n")


def main():
    try:
        write_all(sys.argv[1] if len(sys.argv) > 1 else ROOT / "tests" / "cases")
    except (zero_target.TargetError, gain_table.TableError) as error:
        print(f"write_params: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
