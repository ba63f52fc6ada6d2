# ==============================================================================
# data.py -- reads the columns that ngspice's wrdata writes
# ==============================================================================
"""Reads wrdata files into columns, refusing anything garbled."""

import math
from pathlib import Path

from . import MeasureError


def columns(path, count=None):
    """The numeric columns of a wrdata file, as lists, with wrdata's repeated scale columns kept."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        if rows and len(values) != len(rows[0]):
            raise MeasureError(f"{path}:{number}: {len(values)} columns where the first row had {len(rows[0])}")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows of data")
    if count is not None and len(rows[0]) != count:
        raise MeasureError(f"{path}: {len(rows[0])} columns, {count} expected")
    return [list(column) for column in zip(*rows)]
