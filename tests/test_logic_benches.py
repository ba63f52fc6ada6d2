# ==============================================================================
# test_logic_benches.py -- Icarus runner, counts and the logic bench's draws
# ==============================================================================
import tempfile
import unittest
from pathlib import Path

from bench import icarus, logic

CASES = Path(__file__).parent / "cases"


class Counts(unittest.TestCase):
    def test_known_counts(self):
        text = "FAIL search state 3\nfailures = 2\n checks = 140 \nsamples = 9\n"
        self.assertEqual(icarus.counts(text, ["failures", "checks"]), {"failures": 2, "checks": 140})

    def test_missing_count(self):
        with self.assertRaises(icarus.BenchError):
            icarus.counts("failures = 0\n", ["failures", "checks"])
        with self.assertRaises(icarus.BenchError):
            icarus.counts("", ["unknowns"])

    def test_garbled_count(self):
        for text in ("unknowns = x\n", "unknowns = 1.5\n", "unknowns = \n"):
            with self.subTest(text=text), self.assertRaises(icarus.BenchError):
                icarus.counts(text, ["unknowns"])

    def test_repeated_count(self):
        with self.assertRaises(icarus.BenchError):
            icarus.counts("unknowns = 0\nunknowns = 4\n", ["unknowns"])


class Simulate(unittest.TestCase):
    def test_counts_from_icarus(self):
        with tempfile.TemporaryDirectory() as folder:
            text = icarus.simulate(folder, "counts", [CASES / "counts_tb.sv"])
            self.assertTrue((Path(folder) / "counts.log").is_file())
        self.assertEqual(icarus.counts(text, ["failures", "checks"]), {"failures": 3, "checks": 120})

    def test_compile_error(self):
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(icarus.BenchError):
            icarus.simulate(folder, "broken", [CASES / "broken_tb.sv"])

    def test_missing_source(self):
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(icarus.BenchError):
            icarus.simulate(folder, "missing", [CASES / "no_such_tb.sv"])


class Draws(unittest.TestCase):
    def test_one_draw_a_slice(self):
        draws = logic.offsets()
        width = (logic.HIGH_DB - logic.LOW_DB) / logic.DRAWS
        self.assertEqual([seed for seed, _ in draws], list(range(1, logic.DRAWS + 1)))
        for index, (_, offset) in enumerate(draws):
            self.assertGreaterEqual(offset, logic.LOW_DB + index * width)
            self.assertLess(offset, logic.LOW_DB + (index + 1) * width)
        self.assertEqual(draws, logic.offsets())

    def test_draws_reach_past_the_dac(self):
        offsets = [offset for _, offset in logic.offsets()]
        self.assertLess(min(offsets), -4.2 - 1.0)
        self.assertGreater(max(offsets), 2.4 + 1.0)

    def test_span_met(self):
        missed, made = logic.span_failures([0, 5, 20, 33, 50, 63])
        self.assertEqual((missed, made), ([], 6))

    def test_span_rails(self):
        missed, _ = logic.span_failures([0, 5, 20, 33, 50, 62])
        self.assertEqual(missed, ["a draw past the high end (code 63)"])
        missed, _ = logic.span_failures([1, 5, 20, 33, 50, 63])
        self.assertEqual(missed, ["a draw past the low end (code 0)"])

    def test_span_quarters(self):
        missed, _ = logic.span_failures([0, 20, 33, 50, 63])
        self.assertEqual(missed, ["an inner code in 0 to 15"])
        missed, _ = logic.span_failures([0, 5, 20, 33, 63])
        self.assertEqual(missed, ["an inner code in 48 to 63"])


if __name__ == "__main__":
    unittest.main()
