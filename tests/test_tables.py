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
        self.assertEqual(names, ["wake_up", "sndr", "device_stress_v", "offset_sigma"])

    def test_worst_of_a_max_row_either_order(self):
        # ss holds 1.5 then 1.3; ff holds 1.7 then 1.8
        self.assertIn("| 1.5 us |", self.line_of("wake_up"))
        self.assertIn("| 1.8 V |", self.line_of("device_stress_v"))

    def test_worst_of_a_min_row_is_the_least(self):
        line = self.line_of("sndr")
        self.assertIn("| 58 dB |", line)
        self.assertIn("10 samples", line)

    def test_statistic_row_takes_its_corner_before_the_comma(self):
        line = self.line_of("offset_sigma")
        self.assertIn("30 samples (sigma)", line)
        self.assertIn("| 1.8 mV |", line)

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


class ModelTables(unittest.TestCase):
    def text(self):
        return tables.model_tables(tables.read_model_runs(os.path.join(CASES, "model")), "model")

    def line_of(self, label):
        return next(line for line in self.text().splitlines() if line.startswith(f"| {label}"))

    def test_span_least_and_largest_in_either_order(self):
        # tt: sample 1 has the higher SNDR and lower SFDR; ff: sample 1 the lower SNDR
        self.assertEqual(self.line_of("SNDR"), "| SNDR, least and most | 59.50-61.00 dB | 58.00-60.00 dB |")
        self.assertEqual(self.line_of("SFDR"), "| SFDR, least | 70.0 dB | 65.0 dB |")
        self.assertEqual(self.line_of("INL"), "| INL, largest | 0.30 LSB | 0.60 LSB |")
        self.assertEqual(self.line_of("switch"), "| switch on-resistance, largest | 70 ohm | 94 ohm |")

    def test_shares_of_the_sample_with_least_sndr(self):
        self.assertIn("| term | tt (sample 2) | ff (sample 1) |", self.text())
        self.assertEqual(self.line_of("comparator input capacitance"),
                         "| comparator input capacitance against both plates | 0.22 | 0.44 |")

    def test_corners_in_order_and_markers(self):
        text = self.text()
        self.assertTrue(text.startswith(tables.MODEL_BEGIN))
        self.assertTrue(text.endswith(tables.MODEL_END))
        self.assertIn("2 samples at tt, 2 samples at ff", text)

    def test_garbled_figure_fails(self):
        with self.assertRaises(tables.BadInput):
            tables.read_model_runs(os.path.join(CASES, "model_garbled"))

    def test_missing_figure_fails(self):
        with self.assertRaises(tables.BadInput):
            tables.read_model_runs(os.path.join(CASES, "model_short"))

    def test_folder_without_samples_fails(self):
        with self.assertRaises(tables.BadInput):
            tables.read_model_runs(CASES)
        with self.assertRaises(tables.BadInput):
            tables.read_model_runs("/nonexistent/model")


class BenchTimes(unittest.TestCase):
    def make_run(self, root, bench, corner, seconds, log="run.log"):
        folder = os.path.join(root, "spec", bench, corner)
        os.makedirs(folder)
        for name, offset in (("run.sp", 0), (log, seconds)):
            path = os.path.join(folder, name)
            open(path, "w").close()
            os.utime(path, (1000 + offset, 1000 + offset))

    def test_minutes_summed_per_bench(self):
        with tempfile.TemporaryDirectory() as tmp:
            self.make_run(tmp, "wake", "tt", 120)
            self.make_run(tmp, "wake", "ss", 60)
            self.make_run(tmp, "logic", "tt", 30, "command.log")
            self.make_run(os.path.join(tmp, "faults", "one", "run"), "wake", "tt", 60)
            with open(os.path.join(tmp, "faults", "one", "run.log"), "w"):
                pass
            text = tables.times_table([("converter", tmp)])
        self.assertIn("| converter | wake | 3 | 4.00 |", text)
        self.assertIn("| converter | logic | 1 | 0.50 |", text)
        self.assertIn("in all 4.5 core-minutes", text)
        self.assertNotIn("| faults |", text)

    def test_folder_without_runs_fails(self):
        with tempfile.TemporaryDirectory() as tmp:
            os.makedirs(os.path.join(tmp, "spec", "wake", "tt"))
            with self.assertRaises(tables.BadInput):
                tables.run_minutes(tmp)
        with self.assertRaises(tables.BadInput):
            tables.run_minutes("/nonexistent/spec")


if __name__ == "__main__":
    unittest.main()
