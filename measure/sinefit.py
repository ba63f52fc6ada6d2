# ==============================================================================
# sinefit.py -- least-squares fit of a tone's fundamental
# ==============================================================================
"""Amplitude and phase of a known-frequency tone over whole periods."""

import math

import numpy

from . import MeasureError

POINTS_PER_PERIOD = 200


def fundamental(times, values, frequency, periods=None):
    """Return (amplitude, phase in radians) of the tone at frequency, fitted with an offset and a drift.

    The fit takes the last whole periods of the record (all of them, or the given count), resampled
    onto an even grid, because a transient's steps are uneven.
    """
    times, values = numpy.asarray(times, float), numpy.asarray(values, float)
    if times.shape != values.shape or times.size < 4:
        raise MeasureError("the tone needs matching time and value columns")
    if numpy.any(numpy.diff(times) <= 0):
        raise MeasureError("time must rise along the record")
    if frequency <= 0:
        raise MeasureError("the tone's frequency must be positive")
    period = 1.0 / frequency
    whole = math.floor((times[-1] - times[0]) / period * (1 + 1e-9))
    if periods is not None:
        if periods > whole:
            raise MeasureError(f"the record holds {whole} whole periods, {periods} asked for")
        whole = periods
    if whole < 1:
        raise MeasureError("the record is shorter than one period of the tone")
    grid = times[-1] - whole * period + (numpy.arange(whole * POINTS_PER_PERIOD) + 0.5) * period / POINTS_PER_PERIOD
    sampled = numpy.interp(grid, times, values)
    angle = 2 * math.pi * frequency * grid
    basis = numpy.column_stack([numpy.sin(angle), numpy.cos(angle), numpy.ones_like(grid), grid - grid.mean()])
    (sine, cosine, _, _), *_ = numpy.linalg.lstsq(basis, sampled, rcond=None)
    return float(math.hypot(sine, cosine)), float(math.atan2(cosine, sine))


def gain_db(times, output, source, frequency, periods=None):
    """Gain in dB of output over source at the tone's frequency, over the same whole periods."""
    out, _ = fundamental(times, output, frequency, periods)
    into, _ = fundamental(times, source, frequency, periods)
    if into <= 0 or out <= 0:
        raise MeasureError("a fitted amplitude is zero")
    return 20 * math.log10(out / into)
