# ==============================================================================
# modelfit.py -- fits of the real-number model's parameters
# ==============================================================================
"""Least-squares fits that turn block simulations into the model's parameters."""

import math

import numpy

from . import MeasureError

DROP_DB = 10 * math.log10(2)


def _arrays(x, y, least, what):
    x, y = numpy.asarray(x, float), numpy.asarray(y, float)
    if x.ndim != 1 or x.shape != y.shape:
        raise MeasureError(f"{what}: the two columns differ in length")
    if x.size < least:
        raise MeasureError(f"{what}: {x.size} points, at least {least} needed")
    if not (numpy.all(numpy.isfinite(x)) and numpy.all(numpy.isfinite(y))):
        raise MeasureError(f"{what}: a value is not finite")
    return x, y


def _line(x, y, what):
    """Slope and intercept of y against x, refusing a fit that the points cannot fix."""
    matrix = numpy.column_stack([x, numpy.ones_like(x)])
    solution, _, rank, _ = numpy.linalg.lstsq(matrix, y, rcond=None)
    if rank < 2 or numpy.ptp(x) <= 1e-9 * max(1.0, numpy.max(numpy.abs(x))):
        raise MeasureError(f"{what}: the points do not fix a line")
    return float(solution[0]), float(solution[1])


def _grid_minimum(residue, grid):
    """The point of least residue: the best grid point, refined by ternary search between its neighbours."""
    best = int(numpy.argmin([residue(point) for point in grid]))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)]
    for _ in range(60):
        third = (high - low) / 3
        if residue(low + third) < residue(high - third):
            high = high - third
        else:
            low = low + third
    return (low + high) / 2


# ------------------------------------------------------------------------------
# Laws
# ------------------------------------------------------------------------------
def linear_law(x, y, what="linear law"):
    """(scale, offset) of y = scale x + offset, from three points or more."""
    x, y = _arrays(x, y, 3, what)
    return _line(x, y, what)


def exponential_law(volts, amps, what="exponential law"):
    """(slope per volt, bend per volt, ln of the current at 0 V) of I = exp(intercept + slope V / (1 + bend V)).

    Needs five points or more. The bend is searched on a grid from -3 to 3 per volt and refined around
    the best point; the slope and intercept follow by least squares for each bend.
    """
    volts, amps = _arrays(volts, amps, 5, what)
    if numpy.any(amps <= 0):
        raise MeasureError(f"{what}: a current is not positive")
    if numpy.any(numpy.diff(volts) <= 0):
        raise MeasureError(f"{what}: the voltages must rise")
    if numpy.max(numpy.abs(volts)) * 3 >= 1:
        raise MeasureError(f"{what}: the sweep must stay within 0.33 V of 0 V")
    logs = numpy.log(amps)

    def fitted(bend):
        shaped = volts / (1 + bend * volts)
        slope, intercept = _line(shaped, logs, what)
        return float(numpy.sum((logs - intercept - slope * shaped) ** 2)), slope, intercept

    bend = _grid_minimum(lambda point: fitted(point)[0], numpy.linspace(-3, 3, 601))
    _, slope, intercept = fitted(bend)
    return slope, bend, intercept


def power_law(x, y, what="power law"):
    """Exponent p and factor a of y = a x^p, from three points or more, all positive."""
    x, y = _arrays(x, y, 3, what)
    if numpy.any(x <= 0) or numpy.any(y <= 0):
        raise MeasureError(f"{what}: every value must be positive")
    exponent, intercept = _line(numpy.log(x), numpy.log(y), what)
    return exponent, math.exp(intercept)


def slope_factor(slope_per_volt, thermal_voltage):
    """n of exp(V / (n^2 UT)) from the fitted slope."""
    if slope_per_volt <= 0 or thermal_voltage <= 0:
        raise MeasureError("the exponential slope and UT must be positive")
    return math.sqrt(1 / (slope_per_volt * thermal_voltage))


# ------------------------------------------------------------------------------
# Gain stage
# ------------------------------------------------------------------------------
def inversion_factor(current, specific):
    """EKV's gm/ID against its weak-inversion value, at current against the specific current."""
    return 2 / (1 + numpy.sqrt(1 + 4 * numpy.asarray(current, float) / specific))


def stage_law(tails, gains, bench_il, what="stage law"):
    """(K, power, I_spec) of gain = K (I0/(2 IL))^power 2/(1 + sqrt(1 + 4 (I0/2)/I_spec)), from five points or more.

    K and power follow by least squares in the logarithm for each I_spec, which is searched on a log
    grid from 10 nA to 1 A and refined around the best point. A best point at the grid's top means
    weak inversion throughout, and I_spec stays there.
    """
    tails, gains = _arrays(tails, gains, 5, what)
    if numpy.any(tails <= 0) or numpy.any(gains <= 0) or bench_il <= 0:
        raise MeasureError(f"{what}: tail currents, gains and IL must be positive")
    if numpy.ptp(numpy.log(tails)) < math.log(4):
        raise MeasureError(f"{what}: the tail currents must span a factor of four or more")
    ratio = numpy.log(tails / (2 * bench_il))

    def fitted(log_spec):
        corrected = numpy.log(gains / inversion_factor(tails / 2, math.exp(log_spec)))
        power, log_scale = _line(ratio, corrected, what)
        residue = float(numpy.sum((corrected - log_scale - power * ratio) ** 2))
        return residue, math.exp(log_scale), power

    log_spec = _grid_minimum(lambda point: fitted(point)[0], numpy.linspace(math.log(10e-9), math.log(1.0), 401))
    _, scale, power = fitted(log_spec)
    return scale, power, math.exp(log_spec)


# ------------------------------------------------------------------------------
# Band
# ------------------------------------------------------------------------------
def _sweep(frequencies, gains_db, reference_hz, what):
    frequencies, gains_db = _arrays(frequencies, gains_db, 5, what)
    if frequencies[0] <= 0 or numpy.any(numpy.diff(frequencies) <= 0):
        raise MeasureError(f"{what}: the frequencies must be positive and rising")
    if not frequencies[0] < reference_hz < frequencies[-1]:
        raise MeasureError(f"{what}: the reference {reference_hz:g} Hz lies outside the sweep")
    logs = numpy.log(frequencies)
    level = float(numpy.interp(math.log(reference_hz), logs, gains_db)) - DROP_DB
    return frequencies, gains_db, logs, level


def _crossing(gains_db, logs, level, indices, what, side):
    """The first crossing of level between neighbours along indices, interpolated in log frequency."""
    for index, other in indices:
        near, far = gains_db[index], gains_db[other]
        if (near - level) * (far - level) <= 0 and near != far:
            share = (near - level) / (near - far)
            return float(math.exp(logs[index] + share * (logs[other] - logs[index])))
    raise MeasureError(f"{what}: the gain does not fall 3 dB {side} the reference")


def upper_edge(frequencies, gains_db, reference_hz, what="band"):
    """The frequency above reference_hz where the gain is 3 dB under its value there."""
    frequencies, gains_db, logs, level = _sweep(frequencies, gains_db, reference_hz, what)
    top = int(numpy.searchsorted(frequencies, reference_hz))
    return _crossing(gains_db, logs, level, [(index, index + 1) for index in range(top - 1, frequencies.size - 1)],
                     what, "above")


def band_edges(frequencies, gains_db, reference_hz, what="band"):
    """(lower, upper) frequencies where the gain is 3 dB under its value at reference_hz.

    The crossing nearest the reference on each side is interpolated in gain against log frequency.
    The sweep must rise in frequency and cross on both sides.
    """
    frequencies, gains_db, logs, level = _sweep(frequencies, gains_db, reference_hz, what)
    top = int(numpy.searchsorted(frequencies, reference_hz))
    lower = _crossing(gains_db, logs, level, [(index, index - 1) for index in range(top, 0, -1)], what, "below")
    return lower, upper_edge(frequencies, gains_db, reference_hz, what)


def servo_law(ratios, sweeps, reference_hz, what="servo"):
    """(share, filter pole in Hz) of a servo whose loop gain is share * I0/(2 IL) / (1 + j f/pole).

    Each sweep is (frequencies, gains in dB) at one tail ratio I0/(2 IL). The closed loop scales the
    gain by (1 + j f/pole) / (1 + T0 + j f/pole), which is fitted in dB to every point below a tenth of
    the reference on a log grid of both values, refined twice around the best pair.
    """
    if len(ratios) != len(sweeps) or len(ratios) < 2:
        raise MeasureError(f"{what}: two sweeps or more are needed, one for each tail ratio")
    points = []
    for ratio, (frequencies, gains_db) in zip(ratios, sweeps):
        frequencies, gains_db, logs, _ = _sweep(frequencies, gains_db, reference_hz, what)
        reference = float(numpy.interp(math.log(reference_hz), logs, gains_db))
        low = frequencies <= reference_hz / 10
        points += [(ratio, f, g - reference) for f, g in zip(frequencies[low], gains_db[low])]
    ratio, frequency, relative = (numpy.array(column) for column in zip(*points))
    if numpy.max(numpy.abs(relative)) < DROP_DB:
        raise MeasureError(f"{what}: no sweep falls 3 dB below the reference, so the servo is not seen")

    def residue(log_share, log_pole):
        ratio_loop = math.exp(log_share) * ratio
        normal = frequency / math.exp(log_pole)
        shaped = 10 * numpy.log10((1 + normal ** 2) / ((1 + ratio_loop) ** 2 + normal ** 2))
        return float(numpy.sum((shaped - relative) ** 2))

    shares, poles = numpy.linspace(math.log(1e-2), math.log(1e2), 93), numpy.linspace(math.log(1e-7), math.log(1e1), 185)
    for _ in range(3):
        grid = [(residue(share, pole), share, pole) for share in shares for pole in poles]
        _, best_share, best_pole = min(grid)
        step_share, step_pole = shares[1] - shares[0], poles[1] - poles[0]
        shares = numpy.linspace(best_share - step_share, best_share + step_share, 21)
        poles = numpy.linspace(best_pole - step_pole, best_pole + step_pole, 21)
    return math.exp(best_share), math.exp(best_pole)


def single_pole(frequency, real, imaginary, what="open-loop gain"):
    """(DC gain, pole in Hz) of A0 / (1 + j f/pole) from its value at one frequency."""
    if frequency <= 0 or real <= 0 or imaginary >= 0:
        raise MeasureError(f"{what}: a single pole needs a positive real part and a lagging phase")
    return math.hypot(real, imaginary) ** 2 / real, frequency * real / -imaginary


def noise_gain(closed, ideal, real, imaginary, what="feedback"):
    """1/beta of a loop whose closed gain is ideal / (1 + (1/beta)/A), from |closed| and the complex A."""
    if not 0 < closed < ideal:
        raise MeasureError(f"{what}: the closed gain {closed:.6g} must lie between 0 and {ideal:.6g}")
    magnitude = math.hypot(real, imaginary)
    if magnitude <= 0:
        raise MeasureError(f"{what}: the open-loop gain is zero")
    return -real + math.sqrt((magnitude * ideal / closed) ** 2 - imaginary ** 2)


def rejection_zero(low_hz, low_db, high_hz, high_db, what="supply rejection"):
    """The zero F of a rejection that falls as 1/sqrt(1 + (f/F)^2), from its values at two frequencies.

    A rejection that does not fall gives 1e12 Hz. One that falls by the whole ratio of the two
    frequencies or more cannot come from one zero, and fails.
    """
    if not 0 < low_hz < high_hz:
        raise MeasureError(f"{what}: the two frequencies must be positive and rising")
    ratio = 10 ** ((low_db - high_db) / 10)
    span = (high_hz / low_hz) ** 2
    if ratio <= 1 + 1e-6:
        return 1e12
    if ratio >= span:
        raise MeasureError(f"{what}: falls {low_db - high_db:.3g} dB from {low_hz:g} to {high_hz:g} Hz, "
                           "more than one zero gives")
    return low_hz * math.sqrt((span - ratio) / (ratio - 1))


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------
def noise_law(frequencies, densities, what="noise"):
    """(white density, 1/f corner) of density^2 = white^2 (1 + corner/f), from five points or more."""
    frequencies, densities = _arrays(frequencies, densities, 5, what)
    if numpy.any(frequencies <= 0) or numpy.any(densities <= 0):
        raise MeasureError(f"{what}: frequencies and densities must be positive")
    if frequencies[-1] < 4 * frequencies[0]:
        raise MeasureError(f"{what}: the spectrum must span a factor of four or more")
    # Each point weighs by its own power, so the white floor is not lost under the flicker.
    power = densities ** 2
    matrix = numpy.column_stack([numpy.ones_like(frequencies), 1 / frequencies]) / power[:, None]
    solution, _, rank, _ = numpy.linalg.lstsq(matrix, numpy.ones_like(power), rcond=None)
    white, flicker = (float(value) for value in solution)
    if rank < 2 or white <= 0:
        raise MeasureError(f"{what}: no positive white floor fits the spectrum")
    return math.sqrt(white), max(flicker, 0.0) / white


# ------------------------------------------------------------------------------
# Model against transistors
# ------------------------------------------------------------------------------
def worst_error(model_db, transistors_db):
    """(index, model less transistors) at the code where the two gains differ most."""
    if len(model_db) != len(transistors_db) or not model_db:
        raise MeasureError("the model and the transistors need one gain each for the same codes")
    errors = [m - t for m, t in zip(model_db, transistors_db)]
    if not all(math.isfinite(error) for error in errors):
        raise MeasureError("a gain is not finite")
    worst = max(range(len(errors)), key=lambda index: abs(errors[index]))
    return worst, errors[worst]
