# ==============================================================================
# expfit.py -- exponential fit of I0 against VD
# ==============================================================================
"""Least-squares fit of ln(I0) against VD over a current range, and the worst deviation from it."""

import numpy

from . import MeasureError


def exponential_fit(volts, amps, low=30e-9, high=3e-6):
    """Return (slope per volt, largest deviation in percent) over low <= I0 <= high.

    The sweep must reach below low and above high, and I0 must rise with VD.
    """
    volts, amps = numpy.asarray(volts, float), numpy.asarray(amps, float)
    if volts.shape != amps.shape or volts.size < 3:
        raise MeasureError("the sweep needs matching VD and I0 columns of three points or more")
    if numpy.any(amps <= 0):
        raise MeasureError("I0 must be positive; check the sign of the measured current")
    if numpy.any(numpy.diff(volts) <= 0) or numpy.any(numpy.diff(amps) <= 0):
        raise MeasureError("VD must rise along the sweep and I0 with it")
    if amps[0] > low or amps[-1] < high:
        raise MeasureError(f"I0 runs from {amps[0]:.3g} A to {amps[-1]:.3g} A, which does not cover {low:g} A to {high:g} A")
    inside = (amps >= low) & (amps <= high)
    if inside.sum() < 5:
        raise MeasureError("fewer than five points lie in the fitted range")
    slope, offset = numpy.polyfit(volts[inside], numpy.log(amps[inside]), 1)
    deviation = amps[inside] / numpy.exp(slope * volts[inside] + offset) - 1
    return float(slope), float(100 * numpy.max(numpy.abs(deviation)))
