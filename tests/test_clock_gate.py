"""Tests of benches/clock_gate.py on made-up waveforms with known answers."""
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import clock_gate  # noqa: E402

VDD = 1.8
PERIOD = 62.5e-9
STEP = 0.05e-9


def square(time, rises, falls):
    """VDD between each rise and its fall, with 1 ns linear edges."""
    wave = np.zeros_like(time)
    for r, f in zip(rises, falls):
        up = np.clip((time - r) / 1e-9 + 0.5, 0, 1)
        down = np.clip((time - f) / 1e-9 + 0.5, 0, 1)
        wave += VDD * (up - down)
    return wave


def waves(en_pulses, release_edges=2, end=1.2e-6):
    """An ideal gate: CLK's high halves pass once EN was high through the low half before."""
    time = np.arange(0, end, STEP)
    clk_up = np.arange(31.75e-9, end, PERIOD)
    clk_down = clk_up + PERIOD / 2
    clk = square(time, clk_up, clk_down)
    en = square(time, [a for a, _ in en_pulses], [b for _, b in en_pulses])
    passed_up, passed_down, run_up, run_down = [], [], [], []
    for a, b in en_pulses:
        edges = [t for t in clk_up if t > a and t < b]
        passed_up += edges
        passed_down += [t + PERIOD / 2 for t in edges]
        if len(edges) >= release_edges:
            run_up.append(edges[release_edges - 1] + 0.5e-9)
            run_down.append(b + 0.5e-9)
    gclk = square(time, passed_up, passed_down)
    run = square(time, run_up, run_down)
    return {"time": time, "clk": clk, "en": en, "gclk": gclk, "run": run, "sample": run}


def write(path, w):
    cols = []
    for name in clock_gate.COLUMNS:
        cols += [w["time"], w[name]]
    np.savetxt(path, np.column_stack(cols))


PULSES = [(127.5e-9, 422.35e-9), (641.15e-9, 936.0e-9)]


class KnownAnswers(unittest.TestCase):
    def test_ideal_gate(self):
        figures, releases = clock_gate.analyse(waves(PULSES))
        self.assertEqual(figures, {"runt_pulses": 0, "gated_edges": 0, "release_edges_off": 0})
        self.assertEqual([n for _, n in releases], [2, 2])
        self.assertAlmostEqual(releases[0][0], 127.5e-9, delta=0.1e-9)

    def test_release_one_edge_late(self):
        figures, _ = clock_gate.analyse(waves(PULSES, release_edges=3))
        self.assertEqual(figures["release_edges_off"], 1)

    def test_release_four_edges_late_is_two_off(self):
        figures, _ = clock_gate.analyse(waves(PULSES, release_edges=4))
        self.assertEqual(figures["release_edges_off"], 2)

    def test_worst_release_in_either_order(self):
        for late in (0, 1):
            w = waves(PULSES)
            slow = waves(PULSES, release_edges=3)
            t = w["time"]
            cut = t > 540e-9 if late else t < 540e-9
            w["run"] = np.where(cut, slow["run"], w["run"])
            figures, _ = clock_gate.analyse(w)
            self.assertEqual(figures["release_edges_off"], 1)

    def test_no_release(self):
        w = waves(PULSES)
        w["run"] = np.zeros_like(w["run"])
        figures, releases = clock_gate.analyse(w)
        self.assertEqual(figures["release_edges_off"], clock_gate.NO_RELEASE)
        self.assertIsNone(releases[0][1])

    def test_partial_pulse_is_a_runt(self):
        w = waves(PULSES)
        t = w["time"]
        bump = (t > 500e-9) & (t < 510e-9)
        w["gclk"] = np.where(bump, 0.6, w["gclk"])
        figures, _ = clock_gate.analyse(w)
        self.assertEqual(figures["runt_pulses"], 1)
        self.assertEqual(figures["gated_edges"], 0)   # below half VDDD: no edge

    def test_narrow_full_pulse_is_a_runt(self):
        w = waves(PULSES)
        w["gclk"] = w["gclk"] + square(w["time"], [470e-9], [480e-9])
        figures, _ = clock_gate.analyse(w)
        self.assertEqual(figures["runt_pulses"], 1)
        self.assertEqual(figures["gated_edges"], 1)

    def test_clock_through_closed_gate(self):
        w = waves(PULSES)
        w["gclk"] = w["clk"]
        figures, _ = clock_gate.analyse(w)
        self.assertGreater(figures["gated_edges"], 5)
        self.assertEqual(figures["runt_pulses"], 0)


class BadInputs(unittest.TestCase):
    def run_cli(self, text):
        with tempfile.TemporaryDirectory() as d:
            path = os.path.join(d, "gate_waves.txt")
            if text is not None:
                with open(path, "w") as f:
                    f.write(text)
            return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "clock_gate.py"),
                                   path], capture_output=True, text=True)

    def test_missing_file(self):
        r = self.run_cli(None)
        self.assertNotEqual(r.returncode, 0)
        self.assertNotIn("=", r.stdout)

    def test_garbled_file(self):
        r = self.run_cli("0 1.8 0 0 0\nnot numbers here\n")
        self.assertNotEqual(r.returncode, 0)
        self.assertNotIn("=", r.stdout)

    def test_too_few_columns(self):
        r = self.run_cli("\n".join(f"{k}e-9 1.8 {k}e-9 0" for k in range(20)) + "\n")
        self.assertNotEqual(r.returncode, 0)

    def test_cli_prints_figures(self):
        with tempfile.TemporaryDirectory() as d:
            path = os.path.join(d, "gate_waves.txt")
            write(path, waves(PULSES))
            r = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "clock_gate.py"),
                                path], capture_output=True, text=True)
        self.assertEqual(r.returncode, 0, r.stderr)
        self.assertIn("runt_pulses = 0", r.stdout)
        self.assertIn("release_edges_off = 0", r.stdout)


if __name__ == "__main__":
    unittest.main()
