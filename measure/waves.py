import io
import re
from pathlib import Path

import numpy as np

from measure import MeasureError

_NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
_NUMERIC_BYTES = b"0123456789eE+-. \t\r\n"


def read_wrdata(path, names):
    """Read the named columns of an ngspice wrdata file.

    The file must be written with wr_singlescale and wr_vecnames set. The
    first column is returned as "time" whatever its header says, and names
    are matched without regard to case, as ngspice lowers them.
    """
    path = Path(path)
    try:
        raw = path.read_bytes()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read waveform ({error.strerror})") from None

    # header line
    text = raw.lstrip()
    if not text:
        raise MeasureError(f"{path}: empty waveform file")
    header_line, _, body = text.partition(b"\n")
    header = header_line.decode("ascii", errors="replace").lower().split()
    if _NUMBER.fullmatch(header[0]):
        raise MeasureError(f"{path}: no header line of vector names (set wr_vecnames before wrdata)")
    if not body.strip():
        raise MeasureError(f"{path}: header but no data rows")
    first_row = raw[: len(raw) - len(text)].count(b"\n") + 2

    # requested columns
    columns = {}
    for name in names:
        key = name.lower()
        if key == "time":
            continue
        if key not in header[1:]:
            raise MeasureError(f"{path}: no column {name!r} (columns: {' '.join(header)})")
        columns[name] = header.index(key, 1)

    data = _parse_rows(path, body, first_row, len(header))

    time = data[:, 0]
    late = np.flatnonzero(np.diff(time) <= 0)
    if late.size:
        row = int(late[0]) + 1
        number = _row_lines(body, first_row)[row][0]
        raise MeasureError(f"{path}: line {number}: time {time[row]:g} does not follow {time[row - 1]:g}")

    result = {"time": time.copy()}
    for name, index in columns.items():
        result[name] = data[:, index].copy()
    return result


def _parse_rows(path, body, first_row, width):
    # loadtxt alone would accept "nan", "inf" and "1_0", so the bytes are screened first
    data = None
    if not body.translate(None, _NUMERIC_BYTES):
        try:
            data = np.loadtxt(io.BytesIO(body), dtype=float, ndmin=2)
        except ValueError:
            data = None

    if data is None or data.shape[1] != width:
        for number, line in _row_lines(body, first_row):
            tokens = line.split()
            if len(tokens) != width:
                raise MeasureError(f"{path}: line {number}: {len(tokens)} values, header has {width}")
            for token in tokens:
                if not _NUMBER.fullmatch(token):
                    raise MeasureError(f"{path}: line {number}: {token!r} is not a number")
        raise MeasureError(f"{path}: data rows cannot be read as numbers")

    finite = np.isfinite(data).all(axis=1)
    if not finite.all():
        number = _row_lines(body, first_row)[int(np.flatnonzero(~finite)[0])][0]
        raise MeasureError(f"{path}: line {number}: value out of range")
    return data


def _row_lines(body, first_row):
    """Non-blank data lines with their line numbers in the file, for messages."""
    lines = body.decode("ascii", errors="replace").split("\n")
    return [(number, line) for number, line in enumerate(lines, first_row) if line.strip()]
