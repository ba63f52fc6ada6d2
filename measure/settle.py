# ==============================================================================
# settle.py -- settling time of a transient record
# ==============================================================================
"""Time after a start until a signal stays within a band about its final value."""

import numpy

from . import MeasureError

TAIL_SHARE = 0.05


def settling_time(times, values, start, band):
    """Return the time from start after which values stay within band of their final value.

    The final value is the mean of the last 5 % of the record, and the signal must already be
    inside the band before that stretch begins, or the record is too short to tell.
    """
    times, values = numpy.asarray(times, float), numpy.asarray(values, float)
    if times.shape != values.shape or times.size < 10:
        raise MeasureError("the record needs matching time and value columns")
    if numpy.any(numpy.diff(times) <= 0):
        raise MeasureError("time must rise along the record")
    if band <= 0:
        raise MeasureError("the settling band must be positive")
    if not times[0] <= start < times[-1]:
        raise MeasureError(f"the start {start:g} s lies outside the record")
    tail_start = times[-1] - TAIL_SHARE * (times[-1] - times[0])
    final = values[times >= tail_start].mean()
    outside = numpy.nonzero((times >= start) & (numpy.abs(values - final) > band))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= times.size or times[last + 1] >= tail_start:
        raise MeasureError("the signal has not settled before the end of the record")
    return float(times[last + 1] - start)
