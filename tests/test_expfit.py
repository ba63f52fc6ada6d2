# ==============================================================================
# test_expfit.py -- exponential fit of the expo bench
# ==============================================================================
import math
import unittest
from pathlib import Path

from measure import MeasureError, data, expfit
from measure.__main__ import main

CASES = Path(__file__).parent / "cases"


class ExponentialFit(unittest.TestCase):
    def fit(self, name):
        return expfit.exponential_fit(*data.columns(CASES / name, 2))

    def test_exact_exponential(self):
        slope, error = self.fit("expo_exact.txt")
        self.assertAlmostEqual(slope, 20.0, places=4)
        self.assertLess(error, 1e-3)

    def test_bump_is_found(self):
        # An 8 % bump on one point pulls the fit by well under a percent.
        slope, error = self.fit("expo_bump.txt")
        self.assertAlmostEqual(slope, 20.0, delta=0.05)
        self.assertGreater(error, 7)
        self.assertLess(error, 8.5)

    def test_range_not_covered(self):
        with self.assertRaises(MeasureError):
            self.fit("expo_short.txt")

    def test_falling_current(self):
        volts, amps = data.columns(CASES / "expo_exact.txt", 2)
        with self.assertRaises(MeasureError):
            expfit.exponential_fit(volts, amps[::-1])

    def test_negative_current(self):
        volts, amps = data.columns(CASES / "expo_exact.txt", 2)
        with self.assertRaises(MeasureError):
            expfit.exponential_fit(volts, [-amp for amp in amps])

    def test_garbled_and_missing(self):
        with self.assertRaises(MeasureError):
            self.fit("expo_garbled.txt")
        with self.assertRaises(MeasureError):
            self.fit("no_such_file.txt")

    def test_command_line(self):
        self.assertEqual(main(["expo", str(CASES / "expo_exact.txt")]), 0)
        self.assertEqual(main(["expo", str(CASES / "expo_garbled.txt")]), 1)


if __name__ == "__main__":
    unittest.main()
