# ==============================================================================
# band.py -- lower band edge from a gain sweep
# ==============================================================================
"""The frequency below a reference where the gain has fallen 3 dB."""

import math

from . import MeasureError

DROP_DB = 10 * math.log10(2)


def lower_edge(frequencies, gains_db, reference_hz, least_db=None):
    """The highest frequency below reference_hz at which the gain is DROP_DB under its value there.

    The crossing is interpolated linearly in gain against log frequency. The sweep must rise in
    frequency, reach reference_hz and fall far enough below it, and where least_db is given the
    gain at the reference must reach it, so that a channel that is not working gives no edge.
    """
    if len(frequencies) != len(gains_db) or len(frequencies) < 2:
        raise MeasureError("the sweep needs two or more points, with one gain for each frequency")
    if any(low >= high for low, high in zip(frequencies, frequencies[1:])) or frequencies[0] <= 0:
        raise MeasureError("the sweep's frequencies must be positive and rising")
    if not frequencies[0] < reference_hz <= frequencies[-1]:
        raise MeasureError(f"the reference {reference_hz:g} Hz lies outside the sweep")
    top = max(index for index, frequency in enumerate(frequencies) if frequency <= reference_hz)
    if least_db is not None and gains_db[top] < least_db:
        raise MeasureError(f"the gain at {frequencies[top]:g} Hz is {gains_db[top]:.2f} dB, below {least_db:g} dB")
    target = gains_db[top] - DROP_DB
    for index in range(top, 0, -1):
        high, low = gains_db[index], gains_db[index - 1]
        if low <= target < high:
            share = (high - target) / (high - low)
            log_low, log_high = math.log(frequencies[index - 1]), math.log(frequencies[index])
            return math.exp(log_high - share * (log_high - log_low))
    raise MeasureError(f"the gain never falls {DROP_DB:.2f} dB below its value at {frequencies[top]:g} Hz")
