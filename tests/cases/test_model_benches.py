import os
import subprocess
import sys
import tempfile
import unittest

from measure import model_runs
from measure.model_delay import worst_error
from measure.model_skew import FITTING, further_challenges, worst_ratio
from measure.stability import count_flips
from measure.uniqueness import challenges, hamming, hd_pct, write_pairs
from measure.waves import MeasureError


class PathDelayError(unittest.TestCase):
    def test_known_error(self):
        # 1100 against 1000 ps is 10%, 1210 against 1200 ps under 1%
        error, challenge = worst_error({0x0000: 1100.0, 0xFFFF: 1210.0}, {0x0000: 1000.0, 0xFFFF: 1200.0})
        self.assertAlmostEqual(error, 10.0, places=6)
        self.assertEqual(challenge, 0x0000)

    def test_worst_in_either_order(self):
        model = {0x0000: 1000.0, 0xFFFF: 1150.0}
        transistor = {0x0000: 1010.0, 0xFFFF: 1000.0}
        self.assertEqual(worst_error(model, transistor)[1], 0xFFFF)
        model = {0x0000: 1150.0, 0xFFFF: 1000.0}
        transistor = {0x0000: 1000.0, 0xFFFF: 1010.0}
        self.assertEqual(worst_error(model, transistor)[1], 0x0000)

    def test_short_model_counts_too(self):
        self.assertAlmostEqual(worst_error({1: 900.0}, {1: 1000.0})[0], 10.0, places=6)

    def test_different_challenges_fail(self):
        with self.assertRaises(MeasureError):
            worst_error({0x0000: 1.0}, {0xFFFF: 1.0})

    def test_non_positive_delay_fails(self):
        with self.assertRaises(MeasureError):
            worst_error({0x0000: 1.0}, {0x0000: 0.0})


class SkewRatio(unittest.TestCase):
    def test_small_skew_against_two_ps(self):
        # 1 ps off a 3 ps skew: 2 ps is larger than 15% of 3 ps
        self.assertAlmostEqual(worst_ratio({1: 4.0}, {1: 3.0})[0], 0.5, places=6)

    def test_large_skew_against_fifteen_percent(self):
        # 6 ps off -20 ps: 15% of 20 ps is 3 ps
        self.assertAlmostEqual(worst_ratio({1: -26.0}, {1: -20.0})[0], 2.0, places=6)

    def test_swapped_sign_shows(self):
        self.assertAlmostEqual(worst_ratio({1: -10.0}, {1: 10.0})[0], 20.0 / 2.0, places=6)

    def test_worst_in_either_order(self):
        self.assertEqual(worst_ratio({1: 1.0, 2: 5.0}, {1: 0.0, 2: 0.0})[1], 2)
        self.assertEqual(worst_ratio({1: 5.0, 2: 1.0}, {1: 0.0, 2: 0.0})[1], 1)

    def test_challenges_fixed_and_apart(self):
        further = further_challenges()
        self.assertEqual(further, further_challenges())
        self.assertEqual(len(set(further)), 16)
        self.assertFalse(set(further) & set(FITTING))


class Uniqueness(unittest.TestCase):
    def test_known_distances(self):
        pairs = hamming({1: [0, 0, 0, 0], 2: [1, 1, 0, 0], 3: [1, 1, 1, 1]})
        self.assertEqual(pairs, [(1, 2, 2), (1, 3, 4), (2, 3, 2)])
        self.assertAlmostEqual(hd_pct(pairs, 4), 100.0 * 8 / 3 / 4, places=6)

    def test_every_pair_once(self):
        pairs = hamming({chip: [chip % 2] for chip in range(1, 41)})
        self.assertEqual(len(pairs), 780)

    def test_unequal_lengths_fail(self):
        with self.assertRaises(MeasureError):
            hamming({1: [0, 1], 2: [0]})

    def test_one_chip_fails(self):
        with self.assertRaises(MeasureError):
            hamming({1: [0, 1]})

    def test_pair_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "hamming.txt")
            write_pairs(path, [(1, 2, 30), (1, 3, 34)])
            with open(path) as handle:
                self.assertEqual(handle.read(), "1 2 30\n1 3 34\n")

    def test_challenges_fixed_and_distinct(self):
        self.assertEqual(challenges(), challenges())
        self.assertEqual(len(set(challenges())), 64)


def races(skews, responses):
    return [{"challenge": index, "skew": skew, "response": response}
            for index, (skew, response) in enumerate(zip(skews, responses))]


class Stability(unittest.TestCase):
    def test_flip_of_a_stable_bit_counts(self):
        # step 2 ps: margins of 10 and 20 ps are stable, 4 ps is not
        results = {"tt": {1: races([10.0, -20.0, 4.0], [1, 0, 1])},
                   "slow": {1: races([9.0, -19.0, -1.0], [1, 1, 0])},
                   "fast": {1: races([11.0, -21.0, 5.0], [1, 0, 1])}}
        self.assertEqual(count_flips(results, 0.0, 2.0), (2, 1))

    def test_flip_at_either_corner(self):
        for corner in ("slow", "fast"):
            results = {"tt": {1: races([10.0], [1])}, "slow": {1: races([10.0], [1])}, "fast": {1: races([10.0], [1])}}
            results[corner][1][0]["response"] = 0
            with self.subTest(corner=corner):
                self.assertEqual(count_flips(results, 0.0, 2.0), (1, 1))

    def test_margin_from_the_offset(self):
        # 10 ps is 4.5 steps from an offset of 1 ps, and 3.5 steps from one of 3 ps
        results = {"tt": {1: races([10.0], [1])}, "slow": {1: races([10.0], [0])}}
        self.assertEqual(count_flips(results, 1.0, 2.0), (1, 1))
        with self.assertRaises(MeasureError):
            count_flips(results, 3.0, 2.0)

    def test_missing_corner_race_fails(self):
        results = {"tt": {1: races([10.0, 12.0], [1, 1])}, "slow": {1: races([10.0], [1])}}
        with self.assertRaises(MeasureError):
            count_flips(results, 0.0, 2.0)

    def test_no_stable_bit_fails(self):
        results = {"tt": {1: races([1.0], [1])}, "slow": {1: races([1.0], [1])}}
        with self.assertRaises(MeasureError):
            count_flips(results, 0.0, 2.0)


class ModelRecords(unittest.TestCase):
    def write(self, folder, name, text):
        path = os.path.join(folder, name)
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def test_garbled_trace_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            for text in ("race 0 0000 0 1.0 2.0 1.0 1\n", "race 0 0000 0 1.0 2.0 x 1 0\n",
                         "race 0 0000 0 1.0 2.0 1.0 2 0\n", "lap 0 0000 0 1.0 2.0 1.0 1 0\n"):
                with self.subTest(text=text), self.assertRaises(MeasureError):
                    model_runs.read_trace(self.write(folder, "trace.txt", text))

    def test_unfinished_responses_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            for text in ("response 0 0000 0 1 0 1\n", "response 0 0000 0 1 0 1\ndone 2\n", ""):
                with self.subTest(text=text), self.assertRaises(MeasureError):
                    model_runs.read_responses(self.write(folder, "responses.txt", text))

    def test_checks(self):
        trace = [{"index": 0, "challenge": 0x1234, "step": 0, "response": 1, "flag": 0}]
        good = [{"index": 0, "challenge": 0x1234, "step": 0, "response": "1", "flag": "0", "valid": "1"}]
        self.assertEqual(model_runs.check([(0x1234, 0)], trace, good), trace)
        for change in ({"valid": "0"}, {"response": "0"}, {"response": "x"}, {"flag": "1"}, {"challenge": 0x1235}):
            seen = [dict(good[0], **change)]
            with self.subTest(change=change), self.assertRaises(MeasureError):
                model_runs.check([(0x1234, 0)], trace, seen)
        with self.assertRaises(MeasureError):
            model_runs.check([(0x1234, 0), (0x1234, 1)], trace, good)


class Scripts(unittest.TestCase):
    def test_scripts_fail_outside_a_run(self):
        for module in ("measure.uniqueness", "measure.model_delay", "measure.model_skew", "measure.stability"):
            environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
            result = subprocess.run([sys.executable, "-m", module], env=environment, capture_output=True, text=True)
            with self.subTest(module=module):
                self.assertNotEqual(result.returncode, 0)
                self.assertNotIn(" = ", result.stdout)

    def test_uniqueness_refuses_a_nominal_header(self):
        with tempfile.TemporaryDirectory() as folder:
            header = os.path.join(folder, "header.spice")
            with open(header, "w") as handle:
                handle.write(".lib /kit/cornerMOSlv.lib mos_tt\n.temp 27\n.param vdd=1.2\n")
            environment = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_HEADER=header, SIGNOFF_CORNER="tt",
                               SIGNOFF_VDD="1.2", SIGNOFF_SEED="")
            result = subprocess.run([sys.executable, "-m", "measure.uniqueness"], env=environment,
                                    capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("mismatch", result.stderr)


if __name__ == "__main__":
    unittest.main()
