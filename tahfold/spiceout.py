# ============================================================================
# spiceout.py: read ngspice wrdata tables
# ============================================================================
"""Tables written by ngspice's wrdata with wr_singlescale and wr_vecnames set."""

import math
from pathlib import Path

import numpy as np


class SpiceOutputError(RuntimeError):
    """An ngspice output file that is missing, cut short or garbled."""


def read_wrdata(path, names=None, min_rows=2):
    """Columns of a wrdata file by vector name, the scale first.

    Every row must hold one number a column. A missing file, a short row, a
    word that is no number, a NaN or fewer than min_rows rows raise
    SpiceOutputError, so that a broken run can never pass as data.
    """
    path = Path(path)
    if not path.is_file():
        raise SpiceOutputError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise SpiceOutputError(f"{path}: empty")

    header = [word.lower() for word in lines[0]]
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise SpiceOutputError(f"{path}:{number}: {len(words)} columns, the header has {len(header)}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise SpiceOutputError(f"{path}:{number}: not a number in {' '.join(words)!r}") from None
        if any(math.isnan(value) or math.isinf(value) for value in row):
            raise SpiceOutputError(f"{path}:{number}: NaN or infinity")
        rows.append(row)
    if len(rows) < min_rows:
        raise SpiceOutputError(f"{path}: {len(rows)} rows, at least {min_rows} expected")

    table = np.array(rows)
    columns = {name: table[:, index] for index, name in enumerate(header)}
    columns["scale"] = table[:, 0]
    if names is not None:
        absent = [name for name in names if name.lower() not in columns]
        if absent:
            raise SpiceOutputError(f"{path}: no column {', '.join(absent)}; there are {', '.join(header)}")
    return columns
