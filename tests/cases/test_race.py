import os
import subprocess
import sys
import tempfile
import unittest

from measure.race import CODE_PINS, measure
from measure.waves import MeasureError
from tests.cases.synth import edges, waves, write_wrdata

VDD = 1.2
NS = 1e-9
PS = 1e-12


def macro(skews, responses, settle_ns=None, valid_from=0, codes=None, stop_ns=None, mains=None, shadows=None,
          flags=None):
    """Eight cycles of 20 ns: clk rises at 5 + 20k ns, falls 11 ns later; paths arrive 1 ns after.
    main and shadow decide 0.2 and 0.4 ns after the later arrival, done rises 0.5 ns after it, and
    the registered response and flag reach the pins at settle_ns into the cycle."""
    count = len(skews)
    settle_ns = settle_ns or [13.0] * count
    codes = codes or [0] * (count - 2) + [16] * 2
    mains = mains if mains is not None else list(responses)
    shadows = shadows if shadows is not None else list(responses)
    flags = flags if flags is not None else [main ^ shadow for main, shadow in zip(mains, shadows)]
    clk, top, bottom, done, response, flag, main, shadow = [], [], [], [], [], [], [], []
    code_changes = []
    for k in range(count + 1):
        rise = (5 + 20 * k) * NS
        clk += [(rise, 1), (rise + 11 * NS, 0)]
        top.append((rise, 0))
        bottom.append((rise, 0))
        done.append((rise + 0.1 * NS, 0))
        if k == count:
            break
        launch = rise + 11 * NS
        arrival = launch + 1 * NS
        top.append((arrival - skews[k] / 2, 1))
        bottom.append((arrival + skews[k] / 2, 1))
        done.append((arrival + 0.5 * NS, 1))
        main.append((arrival + 0.2 * NS, mains[k]))
        shadow.append((arrival + 0.4 * NS, shadows[k]))
        response.append((rise + settle_ns[k] * NS, responses[k]))
        flag.append((rise + settle_ns[k] * NS, flags[k]))
        code_changes.append((rise, codes[k]))
    stop = (stop_ns or (5 + 20 * count + 1)) * NS
    named = {
        "v(clk)": edges(0, clk, VDD),
        "v(xdut.path_top)": edges(0, top, VDD),
        "v(xdut.path_bottom)": edges(0, bottom, VDD),
        "v(xdut.done)": edges(0, done, VDD),
        "v(response)": edges(0, response, VDD),
        "v(flag)": edges(0, flag, VDD),
        "v(valid)": edges(0, [(valid_from * NS + 1 * NS, 1)], VDD),
        "v(xdut.xcore.main)": edges(0, main, VDD),
        "v(xdut.xcore.shadow)": edges(0, shadow, VDD),
        "v(xdut.vgated)": [(0, VDD), (stop, VDD)],
    }
    for pin in CODE_PINS:
        named[pin] = edges(0, code_changes, VDD) if pin == "v(inj_bottom4)" else [(0, 0), (stop, 0)]
    return waves(named, stop, step=5 * PS)


class KnownAnswers(unittest.TestCase):
    skews = [5 * PS, -7 * PS, 12 * PS, -2 * PS, 0.5 * PS, 3 * PS, 40 * PS, -40 * PS]
    right = [1, 0, 1, 0, 0, 1, 1, 0]

    def test_all_right(self):
        figures = measure(macro(self.skews, self.right), VDD, 8)
        self.assertEqual(figures["wrong_responses"], 0)
        # code-0 cycles are the first six here: +12 to -7 ps
        self.assertAlmostEqual(figures["skew_spread_ps"], 19.0, delta=0.2)
        self.assertAlmostEqual(figures["response_time_ns"], 13.0, delta=0.05)

    def test_response_against_skew_sign_counts(self):
        wrong = list(self.right)
        wrong[0] = 0
        wrong[3] = 1
        self.assertEqual(measure(macro(self.skews, wrong), VDD, 8)["wrong_responses"], 2)

    def test_tie_inside_deadband_is_not_judged(self):
        either = list(self.right)
        either[4] = 1
        self.assertEqual(measure(macro(self.skews, either), VDD, 8)["wrong_responses"], 0)

    def test_skew_sign_is_bottom_minus_top(self):
        swapped = [-skew for skew in self.skews]
        self.assertEqual(measure(macro(swapped, self.right), VDD, 8)["wrong_responses"], 7)

    def test_slowest_response_wins_in_both_orders(self):
        for slow in (1, 5):
            settle = [12.0] * 8
            settle[slow] = 14.5
            figures = measure(macro(self.skews, self.right, settle_ns=settle), VDD, 8)
            self.assertAlmostEqual(figures["response_time_ns"], 14.5, delta=0.05)

    def test_spread_uses_code_zero_only(self):
        codes = [0, 0, 0, 0, 0, 0, 16, 16]
        figures = measure(macro(self.skews, self.right, codes=codes), VDD, 8)
        self.assertAlmostEqual(figures["skew_spread_ps"], 19.0, delta=0.2)
        codes = [16, 0, 0, 0, 0, 0, 0, 0]
        figures = measure(macro(self.skews, self.right, codes=codes), VDD, 8)
        self.assertAlmostEqual(figures["skew_spread_ps"], 80.0, delta=0.2)

    def test_valid_low_at_sample_counts(self):
        figures = measure(macro(self.skews, self.right, valid_from=30), VDD, 8)
        self.assertEqual(figures["wrong_responses"], 1)

    def test_late_response_is_wrong_and_slow(self):
        settle = [13.0] * 8
        settle[2] = 20.1
        figures = measure(macro(self.skews, self.right, settle_ns=settle), VDD, 8)
        self.assertEqual(figures["wrong_responses"], 1)
        self.assertGreater(figures["response_time_ns"], 20.0)


    def test_flag_stuck_low_with_a_disagreement_counts(self):
        # race 5 is a tie inside the deadband: main 1, shadow 0, response 0 is right only with flag 1
        mains = list(self.right)
        mains[4] = 1
        figures = measure(macro(self.skews, self.right, mains=mains, flags=[0] * 8), VDD, 8)
        self.assertEqual(figures["wrong_responses"], 1)
        self.assertEqual(measure(macro(self.skews, self.right, flags=[0] * 8), VDD, 8)["wrong_responses"], 0)

    def test_flag_stuck_high_with_agreement_counts(self):
        figures = measure(macro(self.skews, self.right, flags=[1] * 8), VDD, 8)
        self.assertEqual(figures["wrong_responses"], 8)

    def test_flagged_race_with_the_shadow_response_is_right(self):
        # main wrong at the tie inside the deadband, shadow right: flag 1 and the shadow's response
        mains = list(self.right)
        mains[4] = 1
        figures = measure(macro(self.skews, self.right, mains=mains), VDD, 8)
        self.assertEqual(figures["wrong_responses"], 0)

    def test_response_following_main_when_flagged_counts(self):
        mains = list(self.right)
        mains[4] = 1
        responses = list(self.right)
        responses[4] = 1
        figures = measure(macro(self.skews, responses, mains=mains, flags=[0, 0, 0, 0, 1, 0, 0, 0]), VDD, 8)
        self.assertEqual(figures["wrong_responses"], 1)

    def test_flag_mid_rail_counts(self):
        data = macro(self.skews, self.right)
        data["v(flag)"].value = [VDD / 2] * len(data["v(flag)"].value)
        self.assertEqual(measure(data, VDD, 8)["wrong_responses"], 8)

    def test_core_undecided_at_done_counts(self):
        data = macro(self.skews, self.right)
        data["v(xdut.xcore.shadow)"].value = [VDD / 2] * len(data["v(xdut.xcore.shadow)"].value)
        self.assertEqual(measure(data, VDD, 8)["wrong_responses"], 8)


class BadInput(unittest.TestCase):
    def test_too_few_cycles_fail(self):
        with self.assertRaises(MeasureError):
            measure(macro([5 * PS] * 4, [1] * 4), VDD, 8)

    def test_missing_wave_fails(self):
        for name in ("v(valid)", "v(flag)", "v(xdut.xcore.main)", "v(xdut.xcore.shadow)"):
            data = macro([5 * PS] * 8, [1] * 8)
            del data[name]
            with self.assertRaises(MeasureError):
                measure(data, VDD, 8)

    def test_post_script_fails_without_file(self):
        with tempfile.TemporaryDirectory() as folder:
            environment = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_VDD="1.2")
            result = subprocess.run([sys.executable, "-m", "measure.race"], env=environment,
                                    capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            self.assertNotIn("wrong_responses", result.stdout)

    def test_post_script_reads_file(self):
        with tempfile.TemporaryDirectory() as folder:
            skews = KnownAnswers.skews
            write_wrdata(os.path.join(folder, "race.txt"), macro(skews, KnownAnswers.right))
            environment = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_VDD="1.2")
            result = subprocess.run([sys.executable, "-m", "measure.race"], env=environment,
                                    capture_output=True, text=True)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertIn("wrong_responses = 0", result.stdout)


if __name__ == "__main__":
    unittest.main()
