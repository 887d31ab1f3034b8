import os
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases", "tables")
sys.path.insert(0, os.path.join(ROOT, "doc"))
import tables  # noqa: E402


def run(*args):
    return subprocess.run([sys.executable, os.path.join(ROOT, "doc", "tables.py"), *args],
                          capture_output=True, text=True)


class Tables(unittest.TestCase):
    def lines(self, values="values.csv"):
        rows = tables.read_config(os.path.join(CASES, "config.toml"), CASES)
        return tables.table(rows, tables.read_values(os.path.join(CASES, values)), values)

    def line_of(self, name):
        return next(line for line in self.lines() if line.startswith(f"| {name}"))

    def test_rows_in_order_include_first(self):
        names = [line.split("|")[1].strip().split(",")[0] for line in self.lines()[2:]]
        self.assertEqual(names, ["wake_up", "sndr", "device_stress_v"])

    def test_worst_of_a_max_row_either_order(self):
        # ss holds 1.5 then 1.3; ff holds 1.7 then 1.8
        self.assertIn("| 1.5 us |", self.line_of("wake_up"))
        self.assertIn("| 1.8 V |", self.line_of("device_stress_v"))

    def test_worst_of_a_min_row_is_the_least(self):
        line = self.line_of("sndr")
        self.assertIn("| 58 dB |", line)
        self.assertIn("10 samples", line)

    def test_unmet_value_is_marked(self):
        self.assertIn("**2.5 us, unmet**", self.line_of("wake_up"))
        self.assertNotIn("unmet", self.line_of("device_stress_v"))

    def test_limits_and_blank_corners(self):
        self.assertIn("| <= 2 us |", self.line_of("wake_up"))
        self.assertIn("| >= 56 dB |", self.line_of("sndr"))
        cells = [cell.strip() for cell in self.line_of("sndr").split("|")]
        self.assertEqual(cells[4:6], ["", ""])
        self.assertTrue(self.line_of("device_stress_v").endswith("| stress, extracted |"))

    def test_block_replaced_in_target(self):
        with tempfile.TemporaryDirectory() as tmp:
            target = os.path.join(tmp, "target.md")
            shutil.copy(os.path.join(CASES, "target.md"), target)
            result = run("--root", CASES, "--run", f"config.toml={os.path.join(CASES, 'values.csv')}",
                         target)
            self.assertEqual(result.returncode, 0, result.stderr)
            with open(target) as f:
                text = f.read()
            self.assertNotIn("\nold\n", text)
            self.assertIn("`signoff run config.toml`", text)
            self.assertTrue(text.startswith("# Results\n\n" + tables.BEGIN))
            self.assertTrue(text.endswith(tables.END + "\n\nAfter.\n"))

    def test_missing_values_fail(self):
        result = run("--root", CASES, "--run", "config.toml=/nonexistent/values.csv",
                     os.path.join(CASES, "target.md"))
        self.assertNotEqual(result.returncode, 0)

    def test_garbled_value_fails(self):
        with self.assertRaises(tables.BadInput):
            tables.read_values(os.path.join(CASES, "garbled.csv"))

    def test_row_outside_the_configuration_fails(self):
        with self.assertRaises(tables.BadInput):
            self.lines("unknown_row.csv")

    def test_target_without_markers_fails(self):
        with self.assertRaises(tables.BadInput):
            tables.replace_block("no markers here\n", "x", "target")

    def test_bench_without_netlist_label_fails(self):
        rows = [{"name": "x", "figure": "nobench.x", "max": 1}]
        with self.assertRaises(tables.BadInput):
            tables.table(rows, {"x": {"tt": [0.5]}}, "values")


if __name__ == "__main__":
    unittest.main()
