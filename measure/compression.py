# ==============================================================================
# compression.py -- 0.1 dB compression point of a tone staircase
# ==============================================================================
"""Gain of each step of a tone whose amplitude rises in steps, and where it leaves its small-signal value."""

import math

from . import MeasureError, sinefit


def step_gains(times, output, source, frequency, step, periods):
    """Gain in dB over the last periods of each step of length step, from the record's start."""
    steps = int(round((times[-1] - times[0]) / step))
    if steps < 2:
        raise MeasureError("the staircase needs at least two steps")
    gains = []
    for index in range(steps):
        end = times[0] + (index + 1) * step
        window = [position for position, time in enumerate(times) if end - step <= time <= end]
        if len(window) < 4:
            raise MeasureError(f"step {index} holds too few points")
        pick = lambda column: [column[position] for position in window]
        gains.append(sinefit.gain_db(pick(times), pick(output), pick(source), frequency, periods))
    return gains


def point(amplitudes, gains, limit_db=0.1):
    """Amplitude at which the gain first differs from the first step's by limit_db, either way.

    The change is interpolated as a power of the amplitude, which a third-order law follows exactly,
    so the steps may be far apart. Amplitudes must rise, and a staircase
    that never leaves the limit fails, because its top step is only a lower bound.
    """
    if len(amplitudes) != len(gains) or len(amplitudes) < 2:
        raise MeasureError("amplitudes and gains must pair up, two at least")
    if any(later <= earlier for earlier, later in zip(amplitudes, amplitudes[1:])):
        raise MeasureError("amplitudes must rise")
    reference = gains[0]
    for index in range(1, len(gains)):
        change = abs(gains[index] - reference)
        if change >= limit_db:
            before = abs(gains[index - 1] - reference)
            low, high = math.log(amplitudes[index - 1]), math.log(amplitudes[index])
            if before > 0:
                share = math.log(limit_db / before) / math.log(change / before)
            else:
                share = (limit_db - before) / (change - before)
            return math.exp(low + share * (high - low)), gains[index] - reference
    raise MeasureError(f"the gain stays within {limit_db} dB up to {amplitudes[-1]:.3g}")
