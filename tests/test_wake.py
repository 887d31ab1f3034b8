"""Tests of benches/wake.py, the wake bench's measurement."""
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import wake  # noqa: E402

T = [1.2195, 2.2195, 3.2195, 4.2195, 5.2195]
VIN = -0.36          # ideal line 358.4: code 358 has its bin centre 0.1 LSB above it


class KnownAnswers(unittest.TestCase):
    def test_first_code_wrong(self):
        t, steady, err = wake.wake(VIN, list(zip([1023, 357, 358, 358, 359], T)))
        self.assertEqual(steady, 358)
        self.assertAlmostEqual(t, 2.2195)            # 357 is within 1 LSB of 358
        self.assertAlmostEqual(err, 0.1)

    def test_first_code_right(self):
        t, _, _ = wake.wake(VIN, list(zip([358, 0, 358, 358, 358], T)))
        self.assertAlmostEqual(t, 1.2195)

    def test_two_off_is_not_settled(self):
        t, _, _ = wake.wake(VIN, list(zip([356, 360, 358, 358, 358], T)))
        self.assertAlmostEqual(t, 3.2195)

    def test_median_of_unequal_values_in_both_orders(self):
        for tail in ([357, 358, 361], [361, 358, 357], [358, 361, 357]):
            _, steady, _ = wake.wake(VIN, list(zip([0, 0] + tail, T)))
            self.assertEqual(steady, 358)

    def test_steady_but_wrong_code_has_no_wake_time(self):
        with self.assertRaises(wake.BadInput):
            wake.wake(VIN, list(zip([512] * 5, T)))      # a dead converter, settled at mid-scale
        with self.assertRaises(wake.BadInput):
            wake.wake(VIN, list(zip([382] * 5, T)))      # 24.1 LSB above ideal
        with self.assertRaises(wake.BadInput):
            wake.wake(VIN, list(zip([333] * 5, T)))      # 24.9 LSB below ideal
        t, _, err = wake.wake(VIN, list(zip([381] * 5, T)))   # 23.1 LSB above: still a code
        self.assertAlmostEqual(err, 23.1)


LOG_OK = '''vin_v = -0.36
code_1 = 1023
t_drdy_1 = 1.2195
code_2 = 357
t_drdy_2 = 2.2195
code_3 = 358
t_drdy_3 = 3.2195
code_4 = 358
t_drdy_4 = 4.2195
'''


class Log(unittest.TestCase):
    def run_log(self, text):
        with tempfile.NamedTemporaryFile("w", suffix=".log", delete=False) as f:
            f.write(text)
        try:
            return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "wake.py"), f.name],
                                  capture_output=True, text=True)
        finally:
            os.unlink(f.name)

    def test_good_log(self):
        r = self.run_log(LOG_OK)
        self.assertEqual(r.returncode, 0)
        self.assertIn("t_wake_us = 2.2195", r.stdout)

    def test_garbled_code(self):
        r = self.run_log(LOG_OK.replace("code_3 = 358", "code_3 = 35B"))
        self.assertNotEqual(r.returncode, 0)
        self.assertNotIn("=", r.stdout)

    def test_missing_time(self):
        r = self.run_log(LOG_OK.replace("t_drdy_2 = 2.2195\n", ""))
        self.assertNotEqual(r.returncode, 0)

    def test_too_few_codes(self):
        r = self.run_log(LOG_OK.split("code_4")[0])
        self.assertNotEqual(r.returncode, 0)

    def test_missing_input_line(self):
        r = self.run_log(LOG_OK.replace("vin_v = -0.36\n", ""))
        self.assertNotEqual(r.returncode, 0)

    def test_missing_log(self):
        r = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "wake.py"), "/nonexistent/run.log"],
                           capture_output=True, text=True)
        self.assertNotEqual(r.returncode, 0)
        self.assertNotIn("=", r.stdout)


if __name__ == "__main__":
    unittest.main()
