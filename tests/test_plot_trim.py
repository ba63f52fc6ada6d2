# ==============================================================================
# test_plot_trim.py -- trim runs read for the datasheet
# ==============================================================================
import importlib.util
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("plot_trim", ROOT / "tools" / "plot_trim.py")
plot_trim = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plot_trim)


def folder(root, runs):
    for name, text in runs.items():
        (root / name).mkdir()
        (root / name / "command.log").write_text(text)
    return root


LOG = "gain_db = {trimmed}\nuntrimmed_gain_db = {untrimmed}\ncal_cycles = 59\nib_code = {code}\n"


class Samples(unittest.TestCase):
    def runs(self, **changed):
        runs = {f"{corner}_sample_{sample}": LOG.format(trimmed=56.1, untrimmed=54.0 + sample, code=20 + sample)
                for corner in plot_trim.CORNERS for sample in (2, 1)}
        runs.update(changed)
        return runs

    def test_errors_against_56_db(self):
        with tempfile.TemporaryDirectory() as root:
            found = plot_trim.samples(folder(Path(root), self.runs()))
            self.assertEqual([sample for sample, *_ in found["ss_cold"]], [1, 2])
            text = plot_trim.table(found, "run x")
            self.assertIn("tt              1        -1.000       0.100       21", text)
            self.assertIn("ff_hot          2         0.000       0.100       22", text)

    def test_missing_untrimmed_gain_fails(self):
        with tempfile.TemporaryDirectory() as root:
            runs = self.runs(tt_sample_1="gain_db = 56.1\nib_code = 20\n")
            with self.assertRaises(plot_trim.TrimError):
                plot_trim.samples(folder(Path(root), runs))

    def test_missing_corner_fails(self):
        with tempfile.TemporaryDirectory() as root:
            runs = {name: text for name, text in self.runs().items() if not name.startswith("ff_hot")}
            with self.assertRaises(plot_trim.TrimError):
                plot_trim.samples(folder(Path(root), runs))
