# ==============================================================================
# noise.py -- integrated noise from a .noise spectrum
# ==============================================================================
"""Root of the integrated power of a noise density over a band."""

import math
import re
from pathlib import Path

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


PART = re.compile(r"(?m)^\s*inoise_total[._](\S+)\s*=\s*(\S+)\s*$")
TOTAL = re.compile(r"(?m)^\s*inoise_total\s*=\s*(\S+)\s*$")


def parts(path):
    """The total and the per-element input-referred noise that ngspice prints from its integrated-noise plot.

    ngspice also prints each element's components (name.thermal, name.1overf and the like), which
    are dropped: a name is a component when another printed name followed by a dot or an underscore
    begins it.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    totals = TOTAL.findall(text)
    if not totals:
        raise MeasureError(f"{path}: no inoise_total line")
    values = {}
    for name, value in PART.findall(text):
        try:
            values[name.lower()] = float(value)
        except ValueError:
            raise MeasureError(f"{path}: the noise of {name} is not a number") from None
    names = sorted(values)
    elements = {name: value for name, value in values.items()
                if not any(name.startswith((other + ".", other + "_")) for other in names if other != name)}
    if not elements:
        raise MeasureError(f"{path}: no per-element noise lines")
    if not all(math.isfinite(value) and value >= 0 for value in elements.values()):
        raise MeasureError(f"{path}: an element's noise is negative or not finite")
    return float(totals[-1]), elements


def breakdown(total, elements, groups):
    """The rms of each group of elements and of the rest, for groups given as (name, [substrings]).

    An element joins the first group one of whose substrings its name contains. A group that
    takes no element fails, and so do parts whose sum is not the total.
    """
    power = {name: 0.0 for name, _ in groups}
    power["rest"] = 0.0
    taken = {name: 0 for name, _ in groups}
    for element, value in elements.items():
        group = next((name for name, patterns in groups if any(pattern.lower() in element for pattern in patterns)), "rest")
        power[group] += value ** 2
        if group != "rest":
            taken[group] += 1
    empty = [name for name, count in taken.items() if count == 0]
    if empty:
        raise MeasureError(f"no element belongs to group {', '.join(empty)}")
    summed = math.sqrt(sum(power.values()))
    if abs(summed / total - 1) > 0.01:
        raise MeasureError(f"the elements add up to {summed:.4g} V where the total is {total:.4g} V")
    return {name: math.sqrt(value) for name, value in power.items()}
