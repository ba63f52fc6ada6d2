# ==============================================================================
# dac.py -- nonlinearity of the Ib DAC
# ==============================================================================
"""Differential and integral nonlinearity from the output current at every code."""

from . import MeasureError
from .law import figures, number


def nonlinearity(currents):
    """Worst |DNL| and |INL| in LSB, with the LSB taken from the end points."""
    if len(currents) < 3:
        raise MeasureError(f"{len(currents)} codes, at least 3 needed")
    lsb = (currents[-1] - currents[0]) / (len(currents) - 1)
    if not lsb > 0:
        raise MeasureError("the output does not rise from the first code to the last")
    dnl = [(high - low) / lsb - 1 for low, high in zip(currents, currents[1:])]
    inl = [(value - currents[0]) / lsb - code for code, value in enumerate(currents)]
    code = max(range(len(dnl)), key=lambda index: abs(dnl[index])) + 1
    return {"dnl_lsb": abs(dnl[code - 1]), "dnl_code": code, "inl_lsb": max(abs(value) for value in inl),
            "lsb_na": 1e9 * lsb}


def from_log(path, prefix, codes):
    """Nonlinearity of a log whose currents are printed as PREFIX00 to PREFIXnn."""
    found = figures(path)
    return nonlinearity([number(found, f"{prefix}{code:02d}") for code in range(codes)])
