# ==============================================================================
# test_bench_record.py -- figures of a records bench as a table
# ==============================================================================
import importlib.util
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("bench_record", ROOT / "tools" / "bench_record.py")
bench_record = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench_record)


def runs(root, logs):
    folders = []
    for corner, text in logs.items():
        folder = Path(root) / corner
        folder.mkdir()
        if text is not None:
            (folder / "command.log").write_text(text)
        folders.append(folder)
    return folders


class Table(unittest.TestCase):
    def test_columns_follow_the_runs(self):
        with tempfile.TemporaryDirectory() as root:
            folders = runs(root, {"tt": "total_uw = 14.6\nccia_uw = 9.07\n", "ss_cold": "total_uw = 12.5\nccia_uw = 8.1\n"})
            lines = bench_record.table("power_split", folders, "power", "run x").splitlines()
            self.assertEqual(lines[3].split(), ["figure", "tt", "ss_cold"])
            self.assertEqual(lines[4].split(), ["total_uw", "14.6", "12.5"])
            self.assertEqual(lines[5].split(), ["ccia_uw", "9.07", "8.1"])

    def test_missing_log_fails(self):
        with tempfile.TemporaryDirectory() as root:
            folders = runs(root, {"tt": "total_uw = 14.6\n", "ff_hot": None})
            with self.assertRaises(bench_record.RecordError):
                bench_record.table("power_split", folders, "power", "run x")

    def test_unequal_figures_fail(self):
        with tempfile.TemporaryDirectory() as root:
            folders = runs(root, {"tt": "total_uw = 14.6\nccia_uw = 9.07\n", "ff_hot": "total_uw = 15.0\n"})
            with self.assertRaises(bench_record.RecordError):
                bench_record.table("power_split", folders, "power", "run x")

    def test_log_without_figures_fails(self):
        with tempfile.TemporaryDirectory() as root:
            folders = runs(root, {"tt": "error: ngspice failed\n"})
            with self.assertRaises(bench_record.RecordError):
                bench_record.table("power_split", folders, "power", "run x")
