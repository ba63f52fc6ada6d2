# ==============================================================================
# noise.py -- integrated noise from a .noise spectrum
# ==============================================================================
"""Root of the integrated power of a noise density over a band."""

import numpy

from . import MeasureError


def integrated_rms(frequencies, density, low=1.0, high=1e3):
    """Return the rms value over low to high of a density given in units per root hertz.

    The power density is integrated piecewise as a power law between points, which is exact for
    white and 1/f noise on a logarithmic sweep.
    """
    frequencies, density = numpy.asarray(frequencies, float), numpy.asarray(density, float)
    if frequencies.shape != density.shape or frequencies.size < 2:
        raise MeasureError("the spectrum needs matching frequency and density columns")
    if numpy.any(numpy.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise MeasureError("frequencies must be positive and rise")
    if numpy.any(density < 0):
        raise MeasureError("a noise density is negative")
    if frequencies[0] > low * (1 + 1e-9) or frequencies[-1] < high * (1 - 1e-9):
        raise MeasureError(f"the spectrum runs from {frequencies[0]:g} Hz to {frequencies[-1]:g} Hz, not over {low:g} to {high:g} Hz")
    power = density ** 2
    grid = numpy.unique(numpy.concatenate([[low, high], frequencies[(frequencies > low) & (frequencies < high)]]))
    level = numpy.exp(numpy.interp(numpy.log(grid), numpy.log(frequencies), numpy.log(numpy.maximum(power, 1e-300))))
    total = 0.0
    for f1, f2, p1, p2 in zip(grid[:-1], grid[1:], level[:-1], level[1:]):
        exponent = numpy.log(p2 / p1) / numpy.log(f2 / f1)
        if abs(exponent + 1) < 1e-9:
            total += p1 * f1 * numpy.log(f2 / f1)
        else:
            total += p1 * f1 / (exponent + 1) * ((f2 / f1) ** (exponent + 1) - 1)
    return float(numpy.sqrt(total))
