import math
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import agree  # noqa: E402
import model_params as mp  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "model_bench"


def array_text(counts):
    lines = [".subckt cdac_array TOP B8 B7 B6 B5 B4 B3 B2 B1 B0 BD"]
    for name, count in zip(mp.GROUPS, counts):
        for i in range(count):
            lines.append(f"xc{name.lower()}_{i} TOP {name} sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4")
    lines.append(".ends cdac_array")
    return "\n".join(lines) + "\n"


def dac_log(scale=1.0, drop=None):
    """Groups at 0.6 V, and the parasitic at every grid point with both plates in 0-1.2 V."""
    lines = []
    for side in "pn":
        for k, g in enumerate("876543210d"):
            c = 25e-15 * (2 ** (8 - k) if g != "d" else 1) * scale
            if (side, g) != drop:
                lines.append(f"cap {side} {g} 0.6 0 {c:.6e}")
    for cm in mp.CIN_CM:
        for d in mp.CIN_DIFF:
            if not (0 <= cm + d / 2 <= 1.2 and 0 <= cm - d / 2 <= 1.2):
                continue
            for side in "pn":
                own = (0.35e-12 - 0.05e-12 * abs(d)) * scale
                if (side, cm, d) != drop:
                    lines.append(f"cin {side} {cm} {d} {own:.6e} {7e-14 - 5e-14 * abs(d):.6e}")
    return "\n".join(lines) + "\n"


class NetlistTest(unittest.TestCase):
    def test_unit_counts(self):
        counts = [256, 128, 64, 32, 16, 8, 4, 2, 1, 1]
        self.assertEqual(mp.group_units(array_text(counts)), counts)
        counts[1] = 127
        self.assertEqual(mp.group_units(array_text(counts))[1], 127)

    def test_unit_on_wrong_node_fails(self):
        text = array_text([2, 1, 1, 1, 1, 1, 1, 1, 1, 1]).replace("TOP B7", "B8 B7", 1)
        with self.assertRaises(mp.BlockRunError):
            mp.group_units(text)

    def test_missing_array_fails(self):
        with self.assertRaises(mp.BlockRunError):
            mp.group_units(".subckt other A B\n.ends other\n")
        with self.assertRaises(mp.BlockRunError):
            mp.group_units(array_text([1] * 10).replace(".ends cdac_array", ""))

    def test_flatten(self):
        text = (CASES / "core.spice").read_text()
        flat = mp.flatten_core(text)
        self.assertIn("vm_bp8 BP8_m BP8 0", flat)
        self.assertIn("xarp TOPP BP8_m BP7_m BP6_m BP5_m BP4_m BP3_m BP2_m BP1_m BP0_m BPD_m cdac_array",
                      flat)
        self.assertIn("xdrp dlow dlow", flat)
        self.assertIn("cwtp TOPP 0 60f", flat)
        self.assertNotIn("eqgen", flat)
        self.assertNotIn(".subckt", flat)

    def test_flatten_needs_two_arrays(self):
        text = (CASES / "core.spice").read_text()
        one = "\n".join(line for line in text.splitlines() if not line.startswith("xarn"))
        with self.assertRaises(mp.BlockRunError):
            mp.flatten_core(one)


class LogTest(unittest.TestCase):
    def test_dac(self):
        groups, cp = mp.read_dac(dac_log())
        self.assertAlmostEqual(groups["p"][0], 256 * 25e-15)
        self.assertAlmostEqual(groups["n"][9], 25e-15)
        row = cp["self"]["p"][mp.CIN_CM.index(0.6)]
        self.assertAlmostEqual(row[mp.CIN_DIFF.index(0.0)], 0.35e-12)
        self.assertAlmostEqual(row[mp.CIN_DIFF.index(1.2)], 0.29e-12)
        self.assertAlmostEqual(cp["mutual"]["n"][0][mp.CIN_DIFF.index(0.03)], 7e-14 - 1.5e-15)

    def test_dac_fills_the_grid_from_the_nearest_difference(self):
        _, cp = mp.read_dac(dac_log())
        low = cp["self"]["p"][mp.CIN_CM.index(0.05)]
        # at 0.05 V only |d| <= 0.07 has both plates in range; the outer points repeat it
        self.assertEqual(low[0], low[mp.CIN_DIFF.index(-0.07)])
        self.assertEqual(low[-1], low[mp.CIN_DIFF.index(0.07)])
        self.assertNotEqual(low[mp.CIN_DIFF.index(0.0)], low[mp.CIN_DIFF.index(0.07)])

    def test_dac_missing_group_or_centre_fails(self):
        with self.assertRaises(mp.BlockRunError):
            mp.read_dac(dac_log(drop=("n", "3")))
        with self.assertRaises(mp.BlockRunError):
            mp.read_dac(dac_log(drop=("p", 0.4, 0.0)))

    def test_dac_negative_fails(self):
        with self.assertRaises(mp.BlockRunError):
            mp.read_dac(dac_log(scale=-1.0))

    def test_settle_known_tau(self):
        # a 1 V step down that has 1 uV left at the decision: tau = T / ln(1e6)
        lines = [f"settle {g} -1.0 1e-06" for g in "876543210"]
        taus = mp.read_settle("\n".join(lines))
        self.assertAlmostEqual(taus[0], mp.T_DECIDE / math.log(1e6), delta=1e-15)
        lines[1] = "settle 7 -1.0 4.539993e-05"
        self.assertAlmostEqual(mp.read_settle("\n".join(lines))[1], mp.T_DECIDE / 10, delta=1e-12)

    def test_settle_no_step_fails(self):
        lines = [f"settle {g} -1.0 1e-06" for g in "876543210"]
        lines[4] = "settle 4 -0.1 0.2"
        with self.assertRaises(mp.BlockRunError):
            mp.read_settle("\n".join(lines))
        with self.assertRaises(mp.BlockRunError):
            mp.read_settle("\n".join(lines[:-1]))

    def test_switch(self):
        text = (CASES / "switch.log").read_text()
        ron, pedestal, leak = mp.read_switch(text, text)
        self.assertEqual(ron, [57.0, 60.0, 63.0, 66.0, 69.0])
        self.assertAlmostEqual(pedestal[0], -0.002)
        self.assertAlmostEqual(pedestal[4], 1.1975 - 1.2)
        self.assertAlmostEqual(leak[0][1], -1.0e-11)
        self.assertAlmostEqual(leak[2][0], 1.5e-11)

    def test_switch_garbled_fails(self):
        text = (CASES / "switch.log").read_text()
        with self.assertRaises(mp.BlockRunError):
            mp.read_switch(text.replace("ron_600 = 63", "ron_600 = sixty"), text)
        with self.assertRaises(mp.BlockRunError):
            mp.read_switch(text, text.replace("leak_600_1200", "leak_600_1201"))

    def test_comparator(self):
        text = "\n".join(["trip 0 -0.001", "trip 0.2 -0.0011", "trip 0.4 -0.0012",
                          "trip 0.65 -0.0013", "noise 0.3 1E+07 2e-08", "noise 0.6 1E+07 3e-08"])
        offset, noise = mp.read_comparator(text)
        self.assertEqual(offset, [-0.001, -0.0011, -0.0012, -0.0013])
        self.assertAlmostEqual(noise, 3e-08 / math.sqrt(2 * mp.T_INTEGRATE))

    def test_comparator_failures(self):
        good = ["trip 0 -0.001", "trip 0.2 -0.0011", "trip 0.4 -0.0012", "trip 0.65 -0.0013",
                "noise 0.3 1E+07 2e-08", "noise 0.6 1E+07 3e-08"]
        failed = good[:1] + ["trip 0.2 failed: the ends of the search do not decide opposite ways"] + good[2:]
        wrong_point = good[:4] + ["noise 0.3 1E+06 2e-08", good[5]]
        for text in (failed, good[1:], wrong_point, good[:5]):
            with self.assertRaises(mp.BlockRunError):
                mp.read_comparator("\n".join(text))


class AgreeTest(unittest.TestCase):
    def test_codes(self):
        text = "\n".join(f"code_{k} = {100 * k}" for k in range(1, 9))
        self.assertEqual(agree.read_codes(text, "x"), [100 * k for k in range(1, 9)])

    def test_codes_missing_or_garbled_fail(self):
        lines = [f"code_{k} = {100 * k}" for k in range(1, 9)]
        for bad in (lines[:-1], lines + ["code_3 = 300"], lines[:2] + ["code_3 = x"] + lines[3:],
                    lines[:2] + ["code_3 = 1024"] + lines[3:]):
            with self.assertRaises(mp.BlockRunError):
                agree.read_codes("\n".join(bad), "x")

    def test_max_difference_both_orders(self):
        self.assertEqual(agree.max_difference([10, 20, 30], [11, 18, 30]), 2)
        self.assertEqual(agree.max_difference([11, 18, 30], [10, 20, 30]), 2)
        with self.assertRaises(ValueError):
            agree.max_difference([1, 2], [1])


if __name__ == "__main__":
    unittest.main()
