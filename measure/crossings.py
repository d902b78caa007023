import fnmatch
import math
import re

from measure import MeasureError

_FIGURE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*(\S*)")
_CASE = re.compile(r"^case code (\d+) vtune ([0-9.]+): (.*)$")
_PAIR = re.compile(r"([a-z][a-z0-9_]*) = (\S+)")
_NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


def _value(text):
    return float(text) if _NUMBER.fullmatch(text) else None


def read_figures(text):
    """Figures printed by a sizing bench, as a dict of name to value.

    Lines "name = number" give one figure each, and anything after the number is ignored. Lines "case code C vtune V: a = x b = y"
    give a_cC_vV and so on. A figure printed with no number (a failed measure) is kept
    as None, and one printed twice keeps its last value.
    """
    figures = {}
    for line in text.splitlines():
        line = line.strip()
        case = _CASE.match(line)
        if case:
            code, tune, rest = case.groups()
            pairs = _PAIR.findall(rest)
            if not pairs:
                raise MeasureError(f"case line without figures: {line!r}")
            for name, value in pairs:
                figures[f"{name}_c{int(code)}_v{float(tune):g}"] = _value(value)
            continue
        match = _FIGURE.match(line)
        if match:
            figures[match.group(1)] = _value(match.group(2))
    return figures


def judge(figures, checks):
    """Hold figures to checks and return one (text, value, passed) row for each check.

    A check is (pattern, low, high), with low or high None where there is no bound. The
    pattern is a figure name or a glob, and every figure that it matches must lie within
    the bounds; "min:" or "max:" before it judges only the least or greatest of them.
    A pattern that matches nothing, or a figure without a number, fails.
    """
    rows = []
    for pattern, low, high in checks:
        if low is None and high is None:
            raise MeasureError(f"check {pattern!r} has no bound")
        how, _, glob = pattern.rpartition(":")
        if how not in ("", "min", "max"):
            raise MeasureError(f"check {pattern!r}: unknown reduction {how!r}")
        names = sorted(name for name in figures if fnmatch.fnmatchcase(name, glob))
        bounds = f"{'' if low is None else f'{low:g} <= '}{pattern}{'' if high is None else f' <= {high:g}'}"
        if not names:
            rows.append((bounds, "not printed", False))
            continue
        values = [figures[name] for name in names]
        missing = [name for name, value in zip(names, values) if value is None or not math.isfinite(value)]
        if missing:
            found = [value for value in values if value is not None and math.isfinite(value)]
            shown = "".join(f"{value:.4g}, " for value in found)
            rows.append((bounds, f"{shown}no number for {', '.join(missing)}", False))
            continue
        if how == "min":
            values = [min(values)]
        elif how == "max":
            values = [max(values)]
        passed = all((low is None or value >= low) and (high is None or value <= high) for value in values)
        shown = f"{values[0]:.4g}" if len(values) == 1 else f"{min(values):.4g} to {max(values):.4g}"
        rows.append((bounds, shown, passed))
    return rows
