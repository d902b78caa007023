import math
import re

from measure import MeasureError

# the bench runner only picks up lines whose name is lower case
_NAME = re.compile(r"[a-z0-9_]+")


def figure(name, value):
    """Print a figure as "name = value" with 6 significant digits."""
    if not isinstance(name, str) or not _NAME.fullmatch(name):
        raise MeasureError(f"figure name {name!r} must use only lower case letters, digits and underscores")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"figure {name}: {value!r} is not a number") from None
    if not math.isfinite(number):
        raise MeasureError(f"figure {name} is {number}, not a finite number")
    print(f"{name} = {number:.6g}", flush=True)
