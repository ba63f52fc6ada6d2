# ==============================================================================
# test_compression.py -- compression point of a tone staircase
# ==============================================================================
import math
import unittest

import numpy

from measure import MeasureError, compression

FREQUENCY = 100.0
STEP = 0.03


def staircase(amplitudes, law):
    """A staircase of tones through law, sampled 400 times a period."""
    times = numpy.arange(0, len(amplitudes) * STEP, 1 / (400 * FREQUENCY))
    level = numpy.array([amplitudes[min(int(time / STEP), len(amplitudes) - 1)] for time in times])
    source = level * numpy.sin(2 * math.pi * FREQUENCY * times)
    return list(times), list(law(source)), list(source)


def exact_point(law, limit_db=0.1):
    """The amplitude where law's fundamental gain falls or rises limit_db from its slope at zero."""
    angle = numpy.linspace(0, 2 * math.pi, 4000, endpoint=False)
    low, high = 1e-3, 0.99
    for _ in range(60):
        middle = (low + high) / 2
        gain = 2 * numpy.mean(law(middle * numpy.sin(angle)) * numpy.sin(angle)) / middle
        low, high = (middle, high) if abs(20 * math.log10(gain)) < limit_db else (low, middle)
    return middle


class Staircase(unittest.TestCase):
    amplitudes = [0.02 * 1.4 ** index for index in range(10)]

    def test_tanh_compresses_where_expected(self):
        times, output, source = staircase(self.amplitudes, numpy.tanh)
        gains = compression.step_gains(times, output, source, FREQUENCY, STEP, 2)
        amplitude, change = compression.point(self.amplitudes, gains)
        self.assertAlmostEqual(amplitude / exact_point(numpy.tanh), 1.0, delta=0.01)
        self.assertLess(change, 0)

    def test_expansion_counts_with_its_sign(self):
        law = lambda x: numpy.arctanh(0.9 * x) / 0.9
        times, output, source = staircase(self.amplitudes, law)
        gains = compression.step_gains(times, output, source, FREQUENCY, STEP, 2)
        amplitude, change = compression.point(self.amplitudes, gains)
        self.assertAlmostEqual(amplitude / exact_point(law), 1.0, delta=0.01)
        self.assertGreater(change, 0)

    def test_gain_of_each_step(self):
        times, output, source = staircase(self.amplitudes, lambda x: 10 * x)
        gains = compression.step_gains(times, output, source, FREQUENCY, STEP, 2)
        self.assertEqual(len(gains), len(self.amplitudes))
        for gain in gains:
            self.assertAlmostEqual(gain, 20.0, delta=1e-3)


class Point(unittest.TestCase):
    def test_interpolates_as_a_power_law(self):
        amplitude, change = compression.point([1.0, 10.0, 100.0], [0.0, -0.01, -0.4])
        self.assertAlmostEqual(amplitude, 10.0 * 10 ** (math.log(10) / math.log(40)), delta=1e-6)
        self.assertAlmostEqual(change, -0.4)

    def test_interpolates_linearly_from_no_change(self):
        amplitude, _ = compression.point([1.0, 10.0], [0.0, -0.2])
        self.assertAlmostEqual(amplitude, math.sqrt(10.0), delta=1e-6)

    def test_falling_amplitudes_fail(self):
        with self.assertRaises(MeasureError):
            compression.point([100.0, 10.0, 1.0], [0.0, -0.05, -0.15])

    def test_never_compressing_fails(self):
        with self.assertRaises(MeasureError):
            compression.point([1.0, 2.0, 4.0], [0.0, 0.02, -0.03])

    def test_unpaired_input_fails(self):
        with self.assertRaises(MeasureError):
            compression.point([1.0, 2.0], [0.0])

    def test_one_step_record_fails(self):
        times, output, source = staircase([0.1], numpy.tanh)
        with self.assertRaises(MeasureError):
            compression.step_gains(times, output, source, FREQUENCY, STEP, 2)
