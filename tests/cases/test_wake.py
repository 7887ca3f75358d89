import os
import subprocess
import sys
import tempfile
import unittest

from measure.wake import measure
from measure.waves import MeasureError
from tests.cases.synth import edges, waves, write_wrdata

VDD = 1.08
NS = 1e-9


def wakeup(release_ns=2.3, valid_changes=None, done_changes=None, rail_start=0.003, rail_full_ns=8.3,
           ready_ns=22.3, stop_ns=60.0, response_changes=None, top_code=0, bottom_code=8):
    """clk rises at 2 + 20k ns and falls 11 ns later; the rail ramps linearly from release to full.
    The response pin rises with valid unless response_changes says otherwise."""
    clk = []
    for k in range(3):
        clk += [((2 + 20 * k) * NS, 1), ((13 + 20 * k) * NS, 0)]
    done_changes = done_changes if done_changes is not None else [(35 * NS, 1), (42.2 * NS, 0)]
    valid_changes = valid_changes if valid_changes is not None else [(35.5 * NS, 1)]
    response_changes = response_changes if response_changes is not None else [(35.45 * NS, 1)]
    rail = [(0, rail_start), (release_ns * NS, rail_start), (rail_full_ns * NS, VDD),
            (33.2 * NS, VDD), (34 * NS, VDD - 0.02), (35 * NS, VDD), (stop_ns * NS, VDD)]
    named = {
        "v(sleep)": edges(1, [(release_ns * NS, 0)], VDD),
        "v(clk)": edges(0, clk, VDD),
        "v(valid)": edges(0, valid_changes, VDD),
        "v(xdut.vgated)": rail,
        "v(xdut.ready)": edges(0, [(ready_ns * NS, 1)], VDD),
        "v(xdut.done)": edges(0, done_changes, VDD),
        "v(response)": edges(0, response_changes, VDD),
    }
    stop = stop_ns * NS
    for bit in range(5):
        named[f"v(inj_top{bit})"] = [(0, VDD * ((top_code >> bit) & 1)), (stop, VDD * ((top_code >> bit) & 1))]
        named[f"v(inj_bottom{bit})"] = [(0, VDD * ((bottom_code >> bit) & 1)), (stop, VDD * ((bottom_code >> bit) & 1))]
    return waves(named, stop, step=10e-12)


class KnownAnswers(unittest.TestCase):
    def test_wake_from_release_to_valid(self):
        figures = measure(wakeup(), VDD)
        self.assertAlmostEqual(figures["wake_ns"], 33.2, delta=0.02)
        self.assertAlmostEqual(figures["rail_at_release_v"], 0.003, delta=1e-4)
        # the rail ramps over 6 ns from 3 mV, so 95% comes 5.70 ns after release
        self.assertAlmostEqual(figures["rail_95_ns"], 5.70, delta=0.02)
        self.assertAlmostEqual(figures["droop_mv"], 20.0, delta=0.5)
        self.assertEqual(figures["early_valid"], 0)

    def test_later_release_is_shorter(self):
        figures = measure(wakeup(release_ns=8.3, rail_full_ns=14.3), VDD)
        self.assertAlmostEqual(figures["wake_ns"], 27.2, delta=0.02)

    def test_valid_before_the_first_race_is_early(self):
        figures = measure(wakeup(valid_changes=[(10 * NS, 1), (12 * NS, 0), (35.5 * NS, 1)]), VDD)
        self.assertEqual(figures["early_valid"], 1)
        self.assertAlmostEqual(figures["wake_ns"], 33.2, delta=0.02)

    def test_valid_high_in_sleep_is_early(self):
        data = wakeup()
        high_until = 1 * NS
        data["v(valid)"].value = [VDD if when < high_until else value
                                  for when, value in zip(data["v(valid)"].time, data["v(valid)"].value)]
        self.assertEqual(measure(data, VDD)["early_valid"], 1)

    def test_done_before_ready_does_not_count(self):
        done = [(5 * NS, 1), (6 * NS, 0), (35 * NS, 1), (42.2 * NS, 0)]
        figures = measure(wakeup(done_changes=done, valid_changes=[(5.5 * NS, 1)],
                                 response_changes=[(5.45 * NS, 1)]), VDD)
        self.assertEqual(figures["early_valid"], 1)


class FirstResponse(unittest.TestCase):
    def test_response_with_the_bottom_path_delayed_is_one(self):
        figures = measure(wakeup(), VDD)
        self.assertEqual(figures["response_errors"], 0)
        self.assertEqual(figures["early_valid"], 0)

    def test_response_against_the_code_counts(self):
        figures = measure(wakeup(response_changes=[]), VDD)
        self.assertEqual(figures["response_errors"], 1)
        self.assertAlmostEqual(figures["wake_ns"], 33.2, delta=0.02)

    def test_top_path_delayed_expects_zero(self):
        self.assertEqual(measure(wakeup(top_code=8, bottom_code=0, response_changes=[]), VDD)["response_errors"], 0)
        self.assertEqual(measure(wakeup(top_code=8, bottom_code=0), VDD)["response_errors"], 1)

    def test_response_settling_after_valid_counts(self):
        self.assertEqual(measure(wakeup(response_changes=[(35.6 * NS, 1)]), VDD)["response_errors"], 1)

    def test_response_mid_rail_counts(self):
        data = wakeup()
        data["v(response)"].value = [VDD / 2] * len(data["v(response)"].value)
        self.assertEqual(measure(data, VDD)["response_errors"], 1)

    def test_codes_at_zero_fail(self):
        with self.assertRaises(MeasureError):
            measure(wakeup(bottom_code=0), VDD)

    def test_codes_on_both_paths_fail(self):
        with self.assertRaises(MeasureError):
            measure(wakeup(top_code=1, bottom_code=8), VDD)


class BadInput(unittest.TestCase):
    def test_rail_not_collapsed_fails(self):
        with self.assertRaises(MeasureError):
            measure(wakeup(rail_start=0.5), VDD)

    def test_valid_never_rising_fails(self):
        with self.assertRaises(MeasureError):
            measure(wakeup(valid_changes=[]), VDD)

    def test_no_done_after_ready_fails(self):
        with self.assertRaises(MeasureError):
            measure(wakeup(done_changes=[(5 * NS, 1), (6 * NS, 0)]), VDD)

    def test_sleep_never_released_fails(self):
        data = wakeup()
        data["v(sleep)"].value = [VDD] * len(data["v(sleep)"].value)
        with self.assertRaises(MeasureError):
            measure(data, VDD)

    def test_missing_wave_fails(self):
        for name in ("v(xdut.ready)", "v(response)", "v(inj_bottom3)"):
            data = wakeup()
            del data[name]
            with self.assertRaises(MeasureError):
                measure(data, VDD)

    def test_post_script_fails_without_file(self):
        with tempfile.TemporaryDirectory() as folder:
            environment = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_VDD="1.08")
            result = subprocess.run([sys.executable, "-m", "measure.wake"], env=environment,
                                    capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            self.assertNotIn("wake_ns", result.stdout)

    def test_post_script_fails_on_garbled_file(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "wake.txt"), "w") as handle:
                handle.write("time v(sleep) v(clk)\n0 1.08\n")
            environment = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_VDD="1.08")
            result = subprocess.run([sys.executable, "-m", "measure.wake"], env=environment,
                                    capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            self.assertNotIn("wake_ns", result.stdout)

    def test_post_script_reads_file(self):
        with tempfile.TemporaryDirectory() as folder:
            write_wrdata(os.path.join(folder, "wake.txt"), wakeup())
            environment = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_VDD="1.08")
            result = subprocess.run([sys.executable, "-m", "measure.wake"], env=environment,
                                    capture_output=True, text=True)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertIn("wake_ns = 33.2", result.stdout)


if __name__ == "__main__":
    unittest.main()
