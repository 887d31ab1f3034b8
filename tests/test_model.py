import copy
import json
import math
import os
import subprocess
import sys
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import sar_model as model  # noqa: E402

IDEAL = os.path.join(ROOT, "model", "params_ideal.json")
CASES = os.path.join(ROOT, "tests", "cases", "model")
DC8 = os.path.join(ROOT, "tests", "cases", "dc8", "inputs.spice")
SCRIPT = os.path.join(ROOT, "model", "sar_model.py")
VREF = 1.2
LSB = 2 * VREF / 1024
UNIT = 23e-15
PLATE_LSB = VREF / 528       # one LSB at the plates: Cu VREF / Ct, Ct = 528 units


def ideal_tree():
    with open(IDEAL) as handle:
        return json.load(handle)


def params(change=None):
    tree = ideal_tree()
    if change:
        change(tree)
    return model.check_parameters(tree)


def sndr(p, terms=model.TERMS):
    stimulus = model.sine_record(p, 4096, 2007, -0.5)
    return model.figures(model.convert(p, stimulus, terms), 2007, p["vref"])["sndr_db"]


def dc_codes(p, vd, terms=model.TERMS):
    return model.convert(p, model.Steps(vd), terms)


def mid_code(code):
    """Differential input at the middle of a code."""
    return (code - 512 + 0.5) * LSB


def side_table(tree, key, value):
    for s in model.SIDES:
        tree[key][s] = [value] * len(tree[key][s])


class IdealConverter(unittest.TestCase):
    def test_sndr_at_minus_half_dbfs(self):
        self.assertAlmostEqual(sndr(params()), 61.46, delta=0.1)

    def test_dc8_inputs_give_the_ideal_codes(self):
        with open(os.path.join(ROOT, "tests", "cases", "dc8", "run_ideal.log")) as handle:
            expected = [int(line.split("=")[1]) for line in handle if line.startswith("code_")]
        codes = dc_codes(params(), model.read_inputs(DC8))
        self.assertEqual(list(codes), expected)

    def test_every_code_is_floor_of_the_input(self):
        p = params()
        stimulus = model.sine_record(p, 4096, 2007, -0.5)
        vd = stimulus.diff(np.arange(4096), 0.0)
        expected = np.floor(vd / LSB) + 512
        self.assertTrue(np.array_equal(model.convert(p, stimulus), expected))

    def test_terms_off_give_the_same_as_ideal_parameters(self):
        p = params(lambda t: side_table(t, "injection_v", 1e-3))
        self.assertAlmostEqual(sndr(p, ()), sndr(params()), places=6)


class FactorOfTwoAndSigns(unittest.TestCase):
    def test_msb_group_twice_its_capacitance(self):
        def double(tree):
            tree["groups"]["c_f"]["p"][0] *= 2
        self.assertLess(sndr(params(double)), 45)

    def test_offset_raises_the_threshold(self):
        def offset(tree):
            tree["offset_v"]["v"] = [10 * PLATE_LSB] * 2
        codes = dc_codes(params(offset), [mid_code(c) for c in (300, 512, 700)])
        self.assertEqual(list(codes), [290, 502, 690])

    def test_injection_raises_its_side(self):
        def inject(tree):
            tree["injection_v"]["p"] = [5 * PLATE_LSB] * 2
        codes = dc_codes(params(inject), [mid_code(c) for c in (300, 512, 700)])
        self.assertEqual(list(codes), [305, 517, 705])

    def test_comparator_sign(self):
        codes = dc_codes(params(), [mid_code(c) for c in (100, 400, 900)])
        self.assertEqual(list(codes), [100, 400, 900])

    def test_leakage_into_the_plate_raises_it(self):
        def leak(tree):
            tree["leak_a"]["p"] = [[2e-6] * 3] * 3
        vd = [mid_code(c) for c in (200, 512, 800)]
        codes = dc_codes(params(leak), vd)
        ideal = dc_codes(params(), vd)
        self.assertTrue(np.all(codes > ideal + 3), (codes, ideal))

    def test_parasitic_sets_the_gain(self):
        # Cp of 11 units: one LSB is VREF / (512 + 11 - 16) at the input
        def cp(tree):
            side_table(tree, "cp_f", 11 * UNIT)
        codes = dc_codes(params(cp), [0.9, -0.9])
        self.assertEqual(list(codes), [math.floor(512 + 0.9 * 507 / VREF),
                                       math.floor(512 - 0.9 * 507 / VREF)])


class KnownAnswers(unittest.TestCase):
    def test_ktc_against_its_formula(self):
        p = params(lambda t: t.update(temp_c=27.0))
        plates = model.Plates(p["c_f"], model.ComparatorInput.from_parameters(p, p["c_f"], model.TERMS))
        draw = np.random.default_rng(5).standard_normal(200000)
        c_total = plates.c_total("p", np.full(draw.size, 0.6), np.full(draw.size, 0.6))
        noise = model.ktc(p, c_total, draw, {"ktc"})
        expected = math.sqrt(model.BOLTZMANN * 300.15 / (528 * UNIT))
        self.assertAlmostEqual(noise.std() / expected, 1.0, delta=0.01)

    def test_msb_settling_leaves_ten_plate_lsb_at_the_second_decision(self):
        # B8's step is 256 plate LSB; exp(-t/tau) = 10/256 at the decision. The P plate, still
        # above its final value, reads 10 LSB high: inputs from 246 to 256 LSB read 768.
        def slow_msb(tree):
            tree["settle"]["tau_s"][0] = tree["settle"]["t_decide_s"] / math.log(25.6)
        codes = dc_codes(params(slow_msb), [mid_code(512 + k) for k in (244, 250, 260)])
        self.assertEqual(list(codes), [756, 768, 772])

    def test_tracking_lags_by_tau(self):
        # constant 150 ohm: e = (1 - C_B4/Ct) tau / (1 + (w tau)^2) (slope - tau dslope/dt)
        def resistive(tree):
            tree["r_source_ohm"] = 50.0
            side_table(tree, "ron_ohm", 100.0)
        p = params(resistive)
        stimulus = model.sine_record(p, 64, 31, -0.5)
        n = np.arange(64)
        vin = {"p": lambda n, t: 0.6 + 0.5 * stimulus.diff(n, t),
               "n": lambda n, t: 0.6 - 0.5 * stimulus.diff(n, t)}
        slope = {"p": lambda n, t: 0.5 * stimulus.slope(n, t),
                 "n": lambda n, t: -0.5 * stimulus.slope(n, t)}
        plates = model.Plates(p["c_f"], model.ComparatorInput.from_parameters(p, p["c_f"], model.TERMS))
        phi, lag = model.tracking_lag(p, "p", plates, vin, slope, n, model.TERMS)
        tau = 150.0 * 528 * UNIT
        wt = stimulus.omega * tau
        bend = (slope["p"](n, 1e-12) - slope["p"](n, -1e-12)) / 2e-12
        expected = (1 - 16 / 528) * tau / (1 + wt ** 2) * (slope["p"](n, 0.0) - tau * bend)
        self.assertLess(np.max(np.abs(lag - expected)), 1e-3 * np.max(np.abs(expected)))
        self.assertLess(np.max(phi), 1e-30)

    def test_noise_is_reproducible_and_follows_the_seed(self):
        def noisy(tree, seed):
            tree["noise_v_rms"] = 2e-3
            tree["seed"] = seed
        vd = [mid_code(512 + k) for k in range(-40, 40)]
        first = dc_codes(params(lambda t: noisy(t, 3)), vd)
        again = dc_codes(params(lambda t: noisy(t, 3)), vd)
        other = dc_codes(params(lambda t: noisy(t, 4)), vd)
        self.assertTrue(np.array_equal(first, again))
        self.assertFalse(np.array_equal(first, other))

    def test_memory_repeats_the_last_decision(self):
        # input half a plate LSB below the second threshold (code 767): the MSB's 0.58 V
        # overdrive pulls the next threshold down by 3 mV x 0.58/0.6, so the second decision
        # repeats the first and the code reads 768; 0.25 mV is within 1/8 LSB and is ignored.
        def memory(value):
            return params(lambda tree: tree.update(memory_v=value))
        vd = [mid_code(767)]
        self.assertEqual(list(dc_codes(memory(3e-3), vd)), [768])
        self.assertEqual(list(dc_codes(memory(0.25e-3), vd)), [767])
        self.assertEqual(list(dc_codes(memory(-3e-3), vd)), [767])


class Shares(unittest.TestCase):
    def test_shares_add_up_to_the_excess_error(self):
        p = model.load_parameters(os.path.join(CASES, "params_terms.json"))
        stimulus = model.sine_record(p, 4096, 2007, -0.5)
        total = model.figures(model.convert(p, stimulus), 2007, p["vref"])["error_mv"]
        parts = model.shares(p, stimulus, 2007)
        excess = math.sqrt(total ** 2 - parts["error_ideal_mv"] ** 2)
        self.assertAlmostEqual(parts["share_rss_mv"] / excess, 1.0, delta=0.25)
        self.assertGreater(parts["share_noise_mv"], 0.2)

    def test_plate_charge_round_trip_with_a_varying_parasitic(self):
        for name in ("params_terms.json", "params_both_plates.json"):
            p = model.load_parameters(os.path.join(CASES, name))
            plates = model.Plates(p["c_f"], model.ComparatorInput.from_parameters(p, p["c_f"], model.TERMS))
            v = {"p": np.linspace(-0.2, 1.4, 50), "n": np.linspace(1.3, 0.0, 50)}
            bottoms = {s: np.full((50, 10), VREF) for s in model.SIDES}
            bottoms["p"][:, 0] = 0.0
            back = plates.voltages(plates.charges(v, bottoms), bottoms)
            for s in model.SIDES:
                self.assertLess(np.max(np.abs(back[s] - v[s])), 1e-9, name)

    def test_mutual_capacitance_pulls_the_other_plate(self):
        # self 16 units and mutual 4 units on both sides: a B8 step of -VREF on P gives
        # 528 dvp - 4 dvn = -256 VREF and 528 dvn - 4 dvp = 0
        def both(tree):
            size = {"cm_v": [0.0, 1.2], "diff_v": [-1.2, 1.2]}
            tree["cp_f"] = {**size, "self": {s: [[16 * UNIT] * 2] * 2 for s in model.SIDES},
                            "mutual": {s: [[4 * UNIT] * 2] * 2 for s in model.SIDES}}
        p = params(both)
        plates = model.Plates(p["c_f"], model.ComparatorInput.from_parameters(p, p["c_f"], model.TERMS))
        start = {"p": np.array([0.9]), "n": np.array([0.3])}
        bottoms = {s: np.full((1, 10), VREF) for s in model.SIDES}
        charge = plates.charges(start, bottoms)
        bottoms["p"][:, 0] = 0.0
        after = plates.voltages(charge, bottoms)
        dvp = -256 * VREF / (528 - 16 / 528)
        self.assertAlmostEqual(after["p"][0] - 0.9, dvp, delta=1e-9)
        self.assertAlmostEqual(after["n"][0] - 0.3, 4 / 528 * dvp, delta=1e-9)


class BadInputs(unittest.TestCase):
    def run_model(self, *args):
        return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True,
                              timeout=120)

    def assert_fails(self, result, words):
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn(words, result.stderr)

    def test_missing_file(self):
        self.assert_fails(self.run_model(os.path.join(CASES, "absent.json")), "cannot read")

    def test_missing_key(self):
        self.assert_fails(self.run_model(os.path.join(CASES, "missing_key.json")),
                          "missing key 'offset_v'")

    def test_garbled_value(self):
        self.assert_fails(self.run_model(os.path.join(CASES, "garbled_value.json")),
                          "groups.c_f.n")

    def test_short_table(self):
        self.assert_fails(self.run_model(os.path.join(CASES, "short_table.json")),
                          "settle.tau_s")

    def test_truncated_json(self):
        self.assert_fails(self.run_model(os.path.join(CASES, "truncated.json")),
                          "not valid JSON")

    def test_garbled_inputs(self):
        self.assert_fails(self.run_model(IDEAL, "--codes-in",
                                         os.path.join(CASES, "inputs_garbled.txt")),
                          "not a number")

    def test_unknown_keys_are_ignored(self):
        tree = ideal_tree()
        tree["bench_version"] = "any"
        self.assertEqual(model.check_parameters(tree)["vref"], VREF)

    def test_command_line_prints_the_figures(self):
        result = self.run_model(IDEAL, "--no-shares")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertRegex(result.stdout, r"(?m)^sndr_db = 61\.\d+$")
        self.assertRegex(result.stdout, r"(?m)^dnl_max_lsb = 0\.0\d+$")


if __name__ == "__main__":
    unittest.main()
