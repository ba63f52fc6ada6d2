# ==============================================================================
# test_records.py -- tables of the model records
# ==============================================================================
import importlib.util
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
SPEC = importlib.util.spec_from_file_location("records", ROOT / "tools" / "records.py")
records = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(records)


class Tables(unittest.TestCase):
    def test_measured_corner(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(records.main(["tt", "--build", str(CASES / "records"), "--records", folder]), 0)
            text = (Path(folder) / "gain_tt.txt").read_text()
            self.assertIn("signoff's schematic blocks: vd_string, bias;", text)
            self.assertIn("--corner tt", text)
            names, columns, source = records.read_record(folder, "gain", "tt")
            self.assertEqual(names, ["code", "model_db", "transistors_db"])
            self.assertEqual(columns[2], [40.0, 42.2, 44.0])
            self.assertIn("expo_gm", source)

    def test_failed_corner_is_written_and_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(records.main(["tt", "ss_cold", "--build", str(CASES / "records"), "--records", folder]), 1)
            text = (Path(folder) / "noise_ss_cold.txt").read_text()
            self.assertIn("Not measured: records ss_cold: the command of bench records exited with 1", text)
            with self.assertRaises(records.RecordError):
                records.read_record(folder, "noise", "ss_cold")
            self.assertEqual(records.read_record(folder, "noise", "tt")[0][0], "frequency_hz")

    def test_missing_log(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(records.main(["ff_hot", "--build", str(CASES / "records"), "--records", folder]), 1)
            self.assertIn("Not measured: no run log", (Path(folder) / "psrr_ff_hot.txt").read_text())

    def test_garbled_or_missing_table(self):
        with self.assertRaises(records.RecordError):
            records.read_record(CASES / "records_garbled", "gain", "tt")
        with self.assertRaises(records.RecordError):
            records.read_record(CASES / "records_garbled", "band", "tt")


if __name__ == "__main__":
    unittest.main()
