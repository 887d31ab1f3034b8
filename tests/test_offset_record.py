"""Tests of benches/offset_record.py, the offset record from mismatch samples."""
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "offset_record")
SCRIPT = os.path.join(ROOT, "benches", "offset_record.py")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import offset_record  # noqa: E402


class KnownAnswers(unittest.TestCase):
    def test_mean_and_sigma(self):
        mean, sigma = offset_record.statistics([1.5, 2.5, 3.5])
        self.assertAlmostEqual(mean, 2.5)
        self.assertAlmostEqual(sigma, 1.0)           # n - 1 in the denominator

    def test_sign_of_the_mean(self):
        mean, _ = offset_record.statistics([-0.5, -1.5, -2.5])
        self.assertAlmostEqual(mean, -1.5)

    def test_samples_read_by_seed(self):
        corner, samples = offset_record.read_samples(os.path.join(CASES, "good"))
        self.assertEqual(corner, "tt")
        self.assertEqual(sorted(samples), [1, 2, 3])
        self.assertEqual(samples[2], {"vos_mv": 2.5, "vos_cm06_mv": -1.5})

    def test_record_rows(self):
        corner, samples = offset_record.read_samples(os.path.join(CASES, "good"))
        text = offset_record.record(corner, samples, "make offset-record", "2000-01-01")
        first = text.splitlines()[0]
        for part in ("Generated", "benches/offset_record.py", "`make offset-record`",
                     "corner tt", "2000-01-01"):
            self.assertIn(part, first)
        self.assertIn("| 1-3 | 3 | +2.500 | 1.000 | -1.500 | 1.000 |", text)
        self.assertIn("between 0.02 and 1.98 mV", text)     # 1.96 / sqrt(2 (n - 1)) = 0.98

    def test_groups_of_thirty_and_all(self):
        samples = {s: {"vos_mv": float(s % 2), "vos_cm06_mv": 0.0} for s in range(1, 62)}
        text = offset_record.record("tt", samples, "x", "2000-01-01")
        self.assertIn("| 1-30 | 30 |", text)
        self.assertIn("| 31-60 | 30 |", text)
        self.assertIn("| 1-61 | 61 |", text)
        self.assertNotIn("| 61-61 |", text)


class Inputs(unittest.TestCase):
    def run_script(self, case):
        with tempfile.TemporaryDirectory() as tmp:
            out = os.path.join(tmp, "record.md")
            result = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, case), out],
                                    capture_output=True, text=True)
            return result, os.path.exists(out)

    def test_good_run(self):
        result, written = self.run_script("good")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertTrue(written)

    def test_missing_figure_fails(self):
        result, written = self.run_script("missing")
        self.assertNotEqual(result.returncode, 0)
        self.assertFalse(written)

    def test_garbled_figure_fails(self):
        result, written = self.run_script("garbled")
        self.assertNotEqual(result.returncode, 0)
        self.assertFalse(written)

    def test_sample_without_log_fails(self):
        with tempfile.TemporaryDirectory() as tmp:
            run = os.path.join(tmp, "offset")
            shutil.copytree(os.path.join(CASES, "good"), run)
            os.remove(os.path.join(run, "tt_sample_2", "run.log"))
            result = subprocess.run([sys.executable, SCRIPT, run, os.path.join(tmp, "r.md")],
                                    capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)

    def test_sample_count_checked(self):
        with tempfile.TemporaryDirectory() as tmp:
            out = os.path.join(tmp, "r.md")
            short = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, "good"), out,
                                    "--samples", "4"], capture_output=True, text=True)
            full = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, "good"), out,
                                   "--samples", "3"], capture_output=True, text=True)
        self.assertNotEqual(short.returncode, 0)
        self.assertEqual(full.returncode, 0, full.stderr)

    def test_no_samples_fails(self):
        with tempfile.TemporaryDirectory() as tmp:
            result = subprocess.run([sys.executable, SCRIPT, tmp, os.path.join(tmp, "r.md")],
                                    capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
