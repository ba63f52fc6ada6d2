# ==============================================================================
# runlog.py -- refuses runs whose operating point was not solved
# ==============================================================================
"""Finds ngspice's fallback to a transient operating point in a run's log."""

import re
from pathlib import Path

from . import MeasureError

# ngspice prints "Note: Transient op started" when gmin and source stepping
# have failed, then goes on from the end of a short transient as if solved.
FALLBACK = re.compile(r"(?im)^.*\btransient op\b.*$")


def fallbacks(text):
    """The lines of a log that report a transient operating point."""
    return [line.strip() for line in FALLBACK.findall(text)]


def check(path):
    """Raise MeasureError unless the log exists and every operating point in it was solved."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    found = fallbacks(path.read_text(errors="replace"))
    if found:
        raise MeasureError(f"{path}: an operating point fell back to a transient ({found[0]})")
