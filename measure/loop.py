# ==============================================================================
# loop.py -- loop gain by double injection, and phase margin
# ==============================================================================
"""Loop gain from a voltage and a current injection at one break point, and its phase margin.

The probe is a voltage source from the return node x to the forward node y, v(y) - v(x) = vt, and a
current source into x. With the voltage injected, Tv = -v(x)/v(y). With the current injected, Ti is
the current into the return side over the current into the forward side. The loop gain is then
T = (Tv Ti - 1)/(Tv + Ti + 2), which is exact for a bilateral loop.
"""

import math

import numpy

from . import MeasureError


def double_injection(v_return, v_forward, i_forward, i_injected=1.0):
    """Loop gain from the voltage run (v_return, v_forward) and the current run (i_forward)."""
    v_return, v_forward, i_forward = (numpy.asarray(x, complex) for x in (v_return, v_forward, i_forward))
    if not v_return.shape == v_forward.shape == i_forward.shape:
        raise MeasureError("the two injection runs need the same points")
    if numpy.any(v_forward == 0) or numpy.any(i_forward == 0):
        raise MeasureError("an injection reached nothing on the forward side")
    voltage_ratio = -v_return / v_forward
    current_ratio = (i_injected - i_forward) / i_forward
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


NO_CROSSING_DEG = 180.0


def phase_margin(frequencies, loop_gain, below_one=False):
    """Worst phase margin in degrees over every downward unity crossing of |T|.

    T is taken as positive at low frequency for negative feedback, so the margin is 180 degrees plus
    the unwrapped phase at the crossing. A loop that is expected to stay below one at some setting
    (below_one) and does so at every frequency cannot oscillate, and reads NO_CROSSING_DEG.
    """
    frequencies, loop_gain = numpy.asarray(frequencies, float), numpy.asarray(loop_gain, complex)
    if frequencies.shape != loop_gain.shape or frequencies.size < 3:
        raise MeasureError("the loop gain needs matching frequency and value columns")
    if numpy.any(numpy.diff(frequencies) <= 0):
        raise MeasureError("frequencies must rise")
    magnitude = numpy.abs(loop_gain)
    if below_one and numpy.all(magnitude < 1):
        return NO_CROSSING_DEG
    if magnitude[0] <= 1:
        raise MeasureError(f"the loop gain is {magnitude[0]:.3g} at {frequencies[0]:g} Hz, so the loop has no unity crossing to judge")
    if abs(numpy.angle(loop_gain[0], deg=True)) > 90:
        raise MeasureError("the loop gain is not positive at low frequency; the loop is positive feedback or the probe is reversed")
    phase = numpy.degrees(numpy.unwrap(numpy.angle(loop_gain)))
    level = numpy.log(magnitude)
    margins = []
    for index in numpy.nonzero((level[:-1] > 0) & (level[1:] <= 0))[0]:
        share = level[index] / (level[index] - level[index + 1])
        margins.append(180 + phase[index] + share * (phase[index + 1] - phase[index]))
    if not margins:
        raise MeasureError(f"|T| stays above one up to {frequencies[-1]:g} Hz")
    return float(min(margins))


def unity_frequency(frequencies, loop_gain):
    """Frequency of the first downward unity crossing, interpolated on log scales."""
    frequencies, level = numpy.asarray(frequencies, float), numpy.log(numpy.abs(numpy.asarray(loop_gain, complex)))
    for index in numpy.nonzero((level[:-1] > 0) & (level[1:] <= 0))[0]:
        share = level[index] / (level[index] - level[index + 1])
        return float(math.exp(math.log(frequencies[index]) + share * math.log(frequencies[index + 1] / frequencies[index])))
    raise MeasureError("|T| never crosses one")


def worst(margins):
    """The smallest of several phase margins."""
    margins = list(margins)
    if not margins:
        raise MeasureError("no loop was measured")
    return min(margins)
