# ============================================================================
# test_drift.py                tests of the drift script
# ============================================================================

import pathlib
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "sweeps"))
import drift
from sweep import SweepError

CASES = pathlib.Path("tests/cases/drift")


class Trims(unittest.TestCase):
    def test_first_sample_is_read(self):
        sample, values = drift.first_sample(CASES / "good", "cold", "slice_sample")
        self.assertEqual(sample, 70001)
        self.assertEqual(drift.trims(values), [30, 41, 32, 20])

    def test_missing_or_garbled_trim_fails(self):
        _, values = drift.first_sample(CASES / "garbled", "cold", "slice_sample")
        with self.assertRaisesRegex(SweepError, "trim2"):
            drift.trims(values)
        for printed in [[64], [-1], [3, 3]]:
            with self.assertRaises(SweepError):
                drift.trims({"trim0": printed, "trim1": [1], "trim2": [1], "trim3": [1]})

    def test_missing_run_fails(self):
        with self.assertRaisesRegex(SweepError, "no sample run log"):
            drift.first_sample(CASES / "good", "none", "slice_sample")


class Table(unittest.TestCase):
    def test_table_rows_and_verdict(self):
        text = drift.table(CASES / "good", 7)
        self.assertIn("sample 70001 of seed 7", text)
        self.assertIn("   * - -40 C\n     - 105 C\n     - -2.5, -2.5, -2.5, 1\n     - 30, 41, 32, 20\n"
                      "     - 6.2\n     - 4.1\n     - abc1234 2026-12-20T23:50Z, signoff exit 0", text)
        self.assertIn("the deviation at 105 C is 6.2 mV, which misses the limit of 5 mV", text)
        self.assertIn("differ by at most 0 mV", text)

    def test_log_without_exit_line_fails(self):
        for name in ["hot", "none"]:
            with self.assertRaisesRegex(SweepError, "not a drift log"):
                drift.stamp(CASES / "garbled", name)

    def test_different_samples_fail(self):
        with self.assertRaisesRegex(SweepError, "different samples"):
            drift.table(CASES / "mixed", 7)

    def test_bad_seed_stops(self):
        for seed in ["", "0", "x", "2.5"]:
            with self.assertRaises(SweepError):
                drift.main(["run", "--check", "--seed", seed])

    def test_generated_part_is_replaced(self):
        with tempfile.TemporaryDirectory() as folder:
            document = pathlib.Path(folder) / "drift.rst"
            shutil.copy(CASES / "document.rst", document)
            drift.write(document, f"{drift.BEGIN}\nnew\n{drift.END}")
            drift.write(document, f"{drift.BEGIN}\nnewer\n{drift.END}")
            self.assertEqual(document.read_text(), f"Title\n\n{drift.BEGIN}\nnewer\n{drift.END}\n\nAfter.\n")

    def test_document_without_generated_part_fails(self):
        with self.assertRaisesRegex(SweepError, "one generated part"):
            drift.split(CASES / "plain.rst")


if __name__ == "__main__":
    unittest.main()
