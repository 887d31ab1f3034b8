"""Tests of benches/stress.py, the stress bench's figures."""
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "stress")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import stress  # noqa: E402

LISTING = os.path.join(CASES, "listing.txt")
# The raw file is written from these signals for each run of the tests, one point a nanosecond
RAW_DIR = tempfile.TemporaryDirectory()
RAW = os.path.join(RAW_DIR.name, "waves.raw")
TIME = [0.0, 1e-9, 2e-9, 3e-9, 4e-9]
WAVES = {
    "vdda": [1.8] * 5,
    "vref": [1.2] * 5,
    "vinp": [0.6] * 5,
    "xcore.topp": [0.6, 0.6, 0.55, -0.1, 0.3],
    "xcore.xswp.g": [2.4, 2.4, 0.0, 0.0, 0.0],
    "xcore.bp8": [1.2, 1.2, -0.25, 0.0, 1.55],
    "xcore.xdrp.xs8.gp": [0.0, 0.0, 1.8, 1.8, 0.0],
    "xcore.xdrp.xs8.gn": [0.0, 0.0, 1.7, 1.8, 0.0],
    "xcore.xcmp.pon": [1.8] * 5,
    "xcore.xcmp.xpa.tail": [0.2] * 5,
    "xcore.xbias.n1": [5.0] * 5,
}


def write_raw(path, time, waves):
    names = ["time"] + list(waves)
    lines = ["Title: stress case", "Date: -", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(time)}",
             "Variables:"]
    for k, name in enumerate(names):
        lines.append(f"\t{k}\t{name if k == 0 else f'v({name})'}\t{'time' if k == 0 else 'voltage'}")
    data = np.column_stack([time] + [waves[n] for n in waves]).astype("<f8")
    with open(path, "wb") as f:
        f.write(("\n".join(lines) + "\nBinary:\n").encode())
        f.write(data.tobytes())


def setUpModule():
    write_raw(RAW, TIME, WAVES)


def tearDownModule():
    RAW_DIR.cleanup()


def figures(time, waves):
    with open(LISTING) as f:
        devices = stress.read_listing(f.read())
    return stress.evaluate(devices, np.array(time), {n: np.array(v) for n, v in waves.items()})


def worst(items, block=None):
    items = [x for x in items if block is None or x[2] == block]
    return stress.ranked(items)[0]


class KnownAnswers(unittest.TestCase):
    def test_case_files(self):
        out = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "stress.py"),
                              LISTING, RAW], capture_output=True, text=True)
        self.assertEqual(out.returncode, 0, out.stderr)
        self.assertIn("device_stress_v = 2.0500", out.stdout)
        self.assertIn("junction_forward_v = 0.3500", out.stdout)
        self.assertIn("stress: 2.050 V gate-drain of xcore.xdrp.xs8.xdp (cdac_drv) at 0.0020 us",
                      out.stdout)
        self.assertIn("forward: 0.350 V drain-bulk of xcore.xdrp.xs8.xdp (cdac_drv) at 0.0040 us",
                      out.stdout)

    def test_each_block(self):
        s, j = figures(TIME, WAVES)
        self.assertAlmostEqual(worst(s, "tgate")[0], 1.8)
        self.assertAlmostEqual(worst(j, "tgate")[0], 0.1)         # plate 0.1 V below its bulk
        self.assertAlmostEqual(worst(s, "cdac_array")[0], 1.25)   # plate to plate at 4 ns
        self.assertAlmostEqual(worst(s, "comparator")[0], 1.9)    # gate -0.1 V, drain 1.8 V
        self.assertEqual(worst(s, "cdac_drv")[3], "gate-drain")

    def test_device_outside_the_blocks_is_left_out(self):
        s, j = figures(TIME, WAVES)
        self.assertFalse([x for x in s + j if "xbias" in x[1]])   # its 5 V would be the worst

    def test_stress_worst_in_both_orders(self):
        s, _ = figures(TIME, WAVES)
        self.assertEqual(worst(s)[1], "xcore.xdrp.xs8.xdp")        # 2.05 V against the NMOS's 1.95
        waves = dict(WAVES, **{"xcore.xdrp.xs8.gp": [0.0, 0.0, 1.6, 1.8, 0.0],
                               "xcore.xdrp.xs8.gn": [0.0, 0.0, 1.9, 1.8, 0.0]})
        s, _ = figures(TIME, waves)
        self.assertEqual(worst(s)[1], "xcore.xdrp.xs8.xdn")
        self.assertAlmostEqual(worst(s)[0], 2.15)

    def test_forward_sign_on_pmos_and_nmos(self):
        # bp8 at -0.25 V forward-biases the NMOS drain (0.25 V) and reverse-biases the PMOS;
        # at 1.55 V the PMOS drain is 0.35 V above its well at VREF and the NMOS is reversed
        _, j = figures(TIME, WAVES)
        drv = {x[1]: x for x in j if x[2] == "cdac_drv" and x[3] in ("drain-bulk", "bulk-drain")}
        self.assertAlmostEqual(drv["xcore.xdrp.xs8.xdn"][0], 0.25)
        self.assertAlmostEqual(drv["xcore.xdrp.xs8.xdn"][4], 2e-9)
        self.assertAlmostEqual(drv["xcore.xdrp.xs8.xdp"][0], 0.35)
        self.assertAlmostEqual(drv["xcore.xdrp.xs8.xdp"][4], 4e-9)

    def test_forward_worst_in_both_orders(self):
        _, j = figures(TIME, WAVES)
        self.assertEqual(worst(j)[1], "xcore.xdrp.xs8.xdp")
        waves = dict(WAVES, **{"xcore.bp8": [1.2, 1.2, -0.4, 0.0, 1.55]})
        _, j = figures(TIME, waves)
        self.assertEqual(worst(j)[1], "xcore.xdrp.xs8.xdn")
        self.assertAlmostEqual(worst(j)[0], 0.4)

    def test_well_below_substrate(self):
        waves = dict(WAVES, vref=[1.2, 1.2, -0.5, 1.2, 1.2])
        _, j = figures(TIME, waves)
        self.assertEqual(worst(j)[3], "substrate-well")
        self.assertAlmostEqual(worst(j)[0], 0.5)

    def test_wire_capacitor_is_no_device(self):
        with open(LISTING) as f:
            devices = stress.read_listing(f.read())
        self.assertEqual(sorted(d[0] for d in devices), ["mim", "nmos", "nmos", "nmos", "pmos"])

    def test_save_lines_name_every_node(self):
        with open(LISTING) as f:
            lines = stress.save_lines(stress.read_listing(f.read()))
        saved = " ".join(lines)
        for node in WAVES:
            if node not in ("xcore.xbias.n1", "vdda"):
                self.assertIn(f"v({node})", saved)


class BadInput(unittest.TestCase):
    def run_script(self, listing, raw):
        return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "stress.py"),
                               listing, raw], capture_output=True, text=True)

    def test_missing_files(self):
        with tempfile.TemporaryDirectory() as d:
            out = self.run_script(os.path.join(d, "none.txt"), RAW)
            self.assertNotEqual(out.returncode, 0)
            self.assertNotIn("device_stress_v", out.stdout)
            out = self.run_script(LISTING, os.path.join(d, "none.raw"))
            self.assertNotEqual(out.returncode, 0)
            out = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "stress.py")],
                                 capture_output=True, text=True, cwd=d,
                                 env=dict(os.environ, SIGNOFF_DIR=d))
            self.assertNotEqual(out.returncode, 0)

    def test_truncated_raw(self):
        with open(RAW, "rb") as f:
            data = f.read()
        with tempfile.TemporaryDirectory() as d:
            path = os.path.join(d, "short.raw")
            with open(path, "wb") as f:
                f.write(data[:-12])
            out = self.run_script(LISTING, path)
            self.assertNotEqual(out.returncode, 0)
            self.assertNotIn("device_stress_v", out.stdout)

    def test_node_not_saved(self):
        waves = {n: v for n, v in WAVES.items() if n != "xcore.xdrp.xs8.gn"}
        with tempfile.TemporaryDirectory() as d:
            path = os.path.join(d, "waves.raw")
            write_raw(path, TIME, waves)
            out = self.run_script(LISTING, path)
            self.assertNotEqual(out.returncode, 0)
            self.assertIn("xcore.xdrp.xs8.gn", out.stderr)

    def test_not_finite(self):
        waves = dict(WAVES, vdda=[1.8, float("nan"), 1.8, 1.8, 1.8])
        with tempfile.TemporaryDirectory() as d:
            path = os.path.join(d, "waves.raw")
            write_raw(path, TIME, waves)
            self.assertNotEqual(self.run_script(LISTING, path).returncode, 0)

    def test_garbled_listing(self):
        with open(LISTING) as f:
            text = f.read()
        for bad in (text.replace(" vref vref xcore.xdrp.xs8.xdp:plowvt_model", ""),  # nodes lost
                    text.replace("pmos level=54", "qmos level=54"),                   # no polarity
                    text.replace("m.xcore.xcmp.xpa.x1", "m.xcore.xother.x1"),         # a block gone
                    "garbage\n"):
            with self.assertRaises(stress.BadInput):
                stress.read_listing(bad)

    def test_garbled_raw(self):
        with open(RAW, "rb") as f:
            data = f.read()
        for bad in (data.replace(b"Binary:\n", b"Values:\n"),
                    data.replace(b"Flags: real", b"Flags: complex"),
                    data.replace(b"No. Points: 5", b"No. Points: 6"),
                    b""):
            with self.assertRaises(stress.BadInput):
                stress.read_raw(bad)


if __name__ == "__main__":
    unittest.main()
