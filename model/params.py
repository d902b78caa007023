import math
from pathlib import Path

CODES = 64
NAMES = (
    ["ref_hz", "osc_l_h", "osc_cfixed_f", "osc_cunit_f"]
    + [f"osc_cvar_f_{k}" for k in range(7)]
    + ["div_delay_s"]
    + [f"icp_a_{k}" for k in range(CODES)]
    + [f"gm_s_{k}" for k in range(CODES)]
    + [f"zclk_hz_{k}" for k in range(CODES)]
    + ["c1_f", "c2_f", "a_ratio", "r2_ohm", "c3_f", "cvar_f", "cvctl_f", "vctl_min_v", "vctl_max_v",
       "vtune_min_v", "vtune_max_v", "preset_v_0", "preset_v_1", "preset_v_2", "win_lo_v", "win_hi_v",
       "temp_c", "pump_sign"]
)


class ParameterError(Exception):
    pass


def write(path, values, comments=()):
    unknown = sorted(set(values) - set(NAMES))
    missing = [name for name in NAMES if name not in values]
    if unknown:
        raise ParameterError("unknown parameter " + ", ".join(unknown))
    if missing:
        raise ParameterError("no value for " + ", ".join(missing[:5]) + (" ..." if len(missing) > 5 else ""))
    lines = [f"# {line}" for line in comments]
    for name in NAMES:
        value = float(values[name])
        if not math.isfinite(value):
            raise ParameterError(f"{name} is {value}")
        lines.append(f"{name} {value:.9g}")
    Path(path).write_text("\n".join(lines) + "\n")


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParameterError(f"{path}: cannot read ({error.strerror})") from None
    values = {}
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 2:
            raise ParameterError(f"{path}: line {number}: expected a name and a value")
        name, token = fields
        if name not in NAMES:
            raise ParameterError(f"{path}: line {number}: unknown name {name}")
        if name in values:
            raise ParameterError(f"{path}: line {number}: {name} given twice")
        try:
            value = float(token)
        except ValueError:
            raise ParameterError(f"{path}: line {number}: {token!r} is not a number") from None
        if not math.isfinite(value):
            raise ParameterError(f"{path}: line {number}: {name} is {token}")
        values[name] = value
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ParameterError(f"{path}: no value for " + ", ".join(missing[:5]))
    return values
