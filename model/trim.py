import os

# vdda trim of the part at each corner, picked by the ldo sizing bench (ldo_tb) at 6 mA; 4 is the register's reset code
CODES = {"typical": 4, "slow": 7, "fast": 0}


class TrimError(Exception):
    pass


def code(corner=None):
    corner = corner or os.environ.get("SIGNOFF_CORNER", "typical")
    if corner not in CODES:
        raise TrimError(f"no vdda trim code for corner {corner!r}")
    return CODES[corner]


def pins(corner=None):
    """Rails on vref_trim[2], vref_trim[1], vref_trim[0] for a static bench."""
    value = code(corner)
    return " ".join("vdd" if value >> bit & 1 else "0" for bit in (2, 1, 0))
