"""Tests of benches/dc8.py, the dc8 bench's measurement: known answers and inputs that must fail."""
import os
import subprocess
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import dc8  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "dc8")
V3 = [-0.6, 0.0, 0.6]


def read(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()           # ideal codes 256, 512, 768 exactly


class KnownAnswers(unittest.TestCase):
    def test_ideal_codes(self):
        f = dc8.figures(V3, [256, 512, 768])
        self.assertAlmostEqual(f["tue_lsb"], 0.5)        # the bin centre is half an LSB up
        self.assertAlmostEqual(f["fit_err_lsb"], 0.0)
        self.assertAlmostEqual(f["gain_err_pct"], 0.0)
        self.assertAlmostEqual(f["offset_lsb"], 0.5)

    def test_one_code_off(self):
        # points (-0.6, 256.5), (0, 515.5), (0.6, 768.5): slope unchanged, residuals -1, +2, -1
        f = dc8.figures(V3, [256, 515, 768])
        self.assertAlmostEqual(f["fit_err_lsb"], 2.0)
        self.assertAlmostEqual(f["tue_lsb"], 3.5)

    def test_gain_error(self):
        # slope (724 - 300) / 1.2 against 512 / 1.2: -17.1875 %
        f = dc8.figures(V3, [300, 512, 724])
        self.assertAlmostEqual(f["gain_err_pct"], -17.1875)
        self.assertAlmostEqual(f["tue_lsb"], 44.5)
        self.assertAlmostEqual(f["fit_err_lsb"], 0.0)

    def test_worst_taken_in_either_order(self):
        first = dc8.figures(V3, [266, 512, 768])      # error +10.5 at the first input
        last = dc8.figures(V3, [256, 512, 778])       # error +10.5 at the last
        low = dc8.figures(V3, [246, 512, 768])        # error -9.5 at the first
        self.assertAlmostEqual(first["tue_lsb"], 10.5)
        self.assertAlmostEqual(last["tue_lsb"], 10.5)
        self.assertAlmostEqual(low["tue_lsb"], 9.5)

    def test_constant_codes_fail_the_ideal_line(self):
        vds = dc8.read_inputs(read("inputs.spice"))
        f = dc8.figures(vds, [512] * 8)
        self.assertAlmostEqual(f["fit_err_lsb"], 0.0)   # a flat line fits a dead converter...
        self.assertGreater(f["tue_lsb"], 400)           # ...which the ideal line catches

    def test_reversed_codes_fail(self):
        vds = dc8.read_inputs(read("inputs.spice"))
        good = [8, 157, 311, 460, 601, 746, 896, 1015]
        f = dc8.figures(vds, list(reversed(good)))
        self.assertGreater(f["tue_lsb"], 900)
        self.assertLess(f["gain_err_pct"], -150)

    def test_product_inputs_and_ideal_log(self):
        vds = dc8.read_inputs(read("inputs.spice"))
        self.assertEqual(vds, [-1.18, -0.83, -0.47, -0.12, 0.21, 0.55, 0.9, 1.18])
        codes = dc8.read_codes(read("run_ideal.log"))
        f = dc8.figures(vds, codes)
        self.assertLessEqual(f["tue_lsb"], 0.5 + 1e-9)
        self.assertLess(f["fit_err_lsb"], 0.6)


class MustFail(unittest.TestCase):
    def test_garbled_code(self):
        with self.assertRaises(dc8.BadInput):
            dc8.read_codes(read("run_garbled.log"))

    def test_missing_codes(self):
        with self.assertRaises(dc8.BadInput):
            dc8.read_codes(read("run_short.log"))

    def test_code_out_of_range(self):
        text = "\n".join(f"code_{k} = {100 * k}" for k in range(1, 8)) + "\ncode_8 = 1024\n"
        with self.assertRaises(dc8.BadInput):
            dc8.read_codes(text)

    def test_inputs_garbled(self):
        with self.assertRaises(dc8.BadInput):
            dc8.read_inputs(".param vd1 = -1.18\n.param vd2 = x\n")
        with self.assertRaises(dc8.BadInput):
            dc8.read_inputs(".param vd1 = -1.18\n")

    def cli(self, *args):
        return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "dc8.py"), *args],
                              capture_output=True, text=True)

    def test_cli_good_log(self):
        r = self.cli(os.path.join(CASES, "run_ideal.log"))
        self.assertEqual(r.returncode, 0)
        self.assertIn("tue_lsb = 0.5000", r.stdout)

    def test_words_give_each_code_and_its_error(self):
        codes = [256, 510, 768]
        lines = dc8.words(V3, codes, dc8.figures(V3, codes))
        self.assertEqual(lines[0], "Input -0.600 V: code 256, 255.50 on the ideal line, error +0.50 LSB.")
        self.assertEqual(lines[1], "Input +0.000 V: code 510, 511.50 on the ideal line, error -1.50 LSB.")
        self.assertIn("ideal line is 1.50 LSB", lines[3])
        self.assertFalse(any("=" in line for line in lines))

    def test_cli_garbled_log_prints_no_figure(self):
        r = self.cli(os.path.join(CASES, "run_garbled.log"))
        self.assertNotEqual(r.returncode, 0)
        self.assertNotIn("=", r.stdout)

    def test_cli_missing_log(self):
        r = self.cli(os.path.join(CASES, "no_such.log"))
        self.assertNotEqual(r.returncode, 0)
        self.assertNotIn("=", r.stdout)


if __name__ == "__main__":
    unittest.main()
