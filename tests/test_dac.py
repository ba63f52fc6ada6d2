# ==============================================================================
# test_dac.py -- DNL and INL of the Ib DAC
# ==============================================================================
import io
import unittest
import unittest.mock
from pathlib import Path

from measure import MeasureError, dac
from measure.__main__ import main

CASES = Path(__file__).parent / "cases"


class Nonlinearity(unittest.TestCase):
    def test_worst_step(self):
        figures = dac.from_log(CASES / "dac_steps.txt", "ib_c", 64)
        self.assertAlmostEqual(figures["dnl_lsb"], 0.45, delta=1e-6)
        self.assertEqual(figures["dnl_code"], 8)
        self.assertAlmostEqual(figures["inl_lsb"], 0.45, delta=1e-6)
        self.assertAlmostEqual(figures["lsb_na"], 3.3, delta=1e-6)

    def test_worst_in_both_orders(self):
        figures = dac.from_log(CASES / "dac_swapped.txt", "ib_c", 64)
        self.assertAlmostEqual(figures["dnl_lsb"], 0.45, delta=1e-6)
        self.assertEqual(figures["dnl_code"], 32)

    def test_ideal_law(self):
        figures = dac.nonlinearity([1.0 + 0.5 * code for code in range(64)])
        self.assertAlmostEqual(figures["dnl_lsb"], 0.0, delta=1e-9)

    def test_falling_law(self):
        with self.assertRaises(MeasureError):
            dac.from_log(CASES / "dac_falling.txt", "ib_c", 64)

    def test_missing_and_garbled_code(self):
        for name in ("dac_missing.txt", "dac_garbled.txt", "no_such_log.txt"):
            with self.subTest(name=name), self.assertRaises(MeasureError):
                dac.from_log(CASES / name, "ib_c", 64)

    def test_command_line(self):
        with unittest.mock.patch("sys.stdout", new_callable=io.StringIO) as out:
            self.assertEqual(main(["dnl", str(CASES / "dac_steps.txt")]), 0)
        figures = dict(line.split(" = ") for line in out.getvalue().splitlines())
        self.assertAlmostEqual(float(figures["dnl_lsb"]), 0.45, delta=1e-5)
        self.assertEqual(main(["dnl", str(CASES / "dac_missing.txt")]), 1)


if __name__ == "__main__":
    unittest.main()
