# ==============================================================================
# law.py -- gain law and worst-case figures from a log
# ==============================================================================
"""Span and steps of the gain law, and the worst of several printed figures."""

import math
import re
from pathlib import Path

from . import MeasureError

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
CODES = 16
TARGET_DB = 56.0


def figures(path):
    """Every "name = value" line of a log, last value of each name, as text."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            found[match[1].lower()] = match[2]
    return found


def number(found, name):
    """The value of one figure, which must be present and finite."""
    if name not in found:
        raise MeasureError(f"no figure {name}")
    try:
        value = float(found[name])
    except ValueError:
        raise MeasureError(f"{name} is not a number: {found[name][:40]}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


def gain_law(gains):
    """Span, smallest and largest step, and code-8 error against 56 dB, from the gains at codes 0 to 15."""
    if len(gains) != CODES:
        raise MeasureError(f"{len(gains)} gains, {CODES} expected")
    steps = [high - low for low, high in zip(gains, gains[1:])]
    return {"span_db": gains[-1] - gains[0], "step_min_db": min(steps), "step_max_db": max(steps),
            "c08_error_db": gains[8] - TARGET_DB}


def span(path):
    """The gain law of a span log, whose gains are printed as gain_c00 to gain_c15."""
    found = figures(path)
    return gain_law([number(found, f"gain_c{code:02d}") for code in range(CODES)])


def worst(path, names, lowest):
    """The lowest (or highest) of the named figures of a log."""
    if not names:
        raise MeasureError("no figures named")
    found = figures(path)
    values = [number(found, name.lower()) for name in names]
    return min(values) if lowest else max(values)
