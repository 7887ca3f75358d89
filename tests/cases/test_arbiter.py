import os
import subprocess
import sys
import tempfile
import unittest

from measure.arbiter import measure
from measure.waves import MeasureError, Wave
from tests.cases.synth import edges, waves, write_wrdata

VDD = 1.1
NS = 1e-9
PS = 1e-12
STOP = 4 * NS
STEP = 1 * PS


def race(skew=2 * PS, main=1, shadow=1, flag=0, response_changes=None, flag_level=None, done_ns=1.0):
    clock = 1.2 * NS
    response_changes = response_changes or [(clock + 0.3 * NS, 1)]
    named = {
        "v(vgated)": [(0, VDD), (STOP, VDD)],
        "v(in_top)": edges(0, [(1 * NS, 1)], VDD),
        "v(in_bottom)": edges(0, [(1 * NS + skew, 1)], VDD),
        "v(xcore.arbiter_clock)": edges(0, [(clock, 1)], VDD),
        "v(xcore.xshadow.shadow_clock)": edges(0, [(clock + 0.35 * NS, 1)], VDD),
        "v(done)": edges(0, [(clock + done_ns * NS, 1)], VDD),
        "v(xcore.main)": edges(0, [(clock + 0.2 * NS, main)], VDD),
        "v(xcore.shadow)": edges(0, [(clock + 0.5 * NS, shadow)], VDD),
        "v(response_core)": edges(0, response_changes, VDD),
        "v(flag_core)": edges(0, [(clock + 0.6 * NS, flag)], VDD),
    }
    if flag_level is not None:
        named["v(flag_core)"] = [(0, 0), (STOP, flag_level)]
    return waves(named, STOP, STEP)


class KnownAnswers(unittest.TestCase):
    def test_skew_is_bottom_minus_top(self):
        self.assertAlmostEqual(measure(race(skew=3 * PS))["skew_measured_ps"], 3.0, delta=0.05)
        self.assertAlmostEqual(measure(race(skew=-7 * PS))["skew_measured_ps"], -7.0, delta=0.05)

    def test_settle_is_the_last_entry(self):
        clock = 1.2 * NS
        glitch = [(clock + 0.3 * NS, 1), (clock + 0.5 * NS, 0), (clock + 0.9 * NS, 1)]
        figures = measure(race(response_changes=glitch))
        # the 90% level of a 20 ps ramp is passed 8 ps after its centre
        self.assertAlmostEqual(figures["settle_ns"], 0.908, delta=0.003)
        early = [(clock + 0.9 * NS, 1), (clock + 1.0 * NS, 0), (clock + 1.1 * NS, 1)]
        self.assertAlmostEqual(measure(race(response_changes=early))["settle_ns"], 1.108, delta=0.003)

    def test_shadow_delay_and_done_margin(self):
        figures = measure(race(done_ns=0.6))
        self.assertAlmostEqual(figures["shadow_delay_ps"], 350.0, delta=1.0)
        # response settles 0.308 ns after the clock, done rises at 0.6 ns
        self.assertAlmostEqual(figures["done_margin_ns"], 0.292, delta=0.003)
        self.assertLess(measure(race(done_ns=0.2))["done_margin_ns"], 0)

    def test_flag_against_main_xor_shadow(self):
        self.assertEqual(measure(race(main=1, shadow=1, flag=0))["flag_errors"], 0)
        self.assertEqual(measure(race(main=1, shadow=0, flag=1))["flag_errors"], 0)
        self.assertEqual(measure(race(main=0, shadow=1, flag=0))["flag_errors"], 1)
        self.assertEqual(measure(race(main=1, shadow=1, flag=1))["flag_errors"], 1)

    def test_flag_at_half_level_is_an_error(self):
        self.assertEqual(measure(race(flag_level=VDD / 2))["flag_errors"], 1)

    def test_decisions_are_reported(self):
        figures = measure(race(main=0, shadow=1, flag=1))
        self.assertEqual((figures["main"], figures["shadow"]), (0, 1))


class BadInput(unittest.TestCase):
    def test_missing_wave_fails(self):
        data = race()
        del data["v(xcore.xshadow.shadow_clock)"]
        with self.assertRaises(MeasureError):
            measure(data)

    def test_response_left_at_its_preset_level_fails(self):
        with self.assertRaises(MeasureError):
            measure(race(response_changes=[(0.1 * NS, 1)]))
        with self.assertRaises(MeasureError):
            measure(race(response_changes=[(0.1 * NS, 0)]))

    def test_response_mid_rail_at_the_clock_fails(self):
        with self.assertRaises(MeasureError):
            measure(race(response_changes=[(1.2 * NS, 1)]))

    def test_response_not_at_a_full_level_fails(self):
        data = race()
        data["v(response_core)"] = Wave(data["v(vgated)"].time, [VDD / 2] * len(data["v(vgated)"].time))
        with self.assertRaises(MeasureError):
            measure(data)

    def test_post_script_fails_without_file(self):
        with tempfile.TemporaryDirectory() as folder:
            environment = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_VDD="1.1")
            result = subprocess.run([sys.executable, "-m", "measure.arbiter"], env=environment,
                                    capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            self.assertNotIn("settle_ns", result.stdout)

    def test_post_script_fails_on_garbled_file(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "arbiter.txt"), "w") as handle:
                handle.write("time v(vgated)\n0 1.1\n1e-9 oops\n")
            environment = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_VDD="1.1")
            result = subprocess.run([sys.executable, "-m", "measure.arbiter"], env=environment,
                                    capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)

    def test_post_script_reads_file(self):
        with tempfile.TemporaryDirectory() as folder:
            write_wrdata(os.path.join(folder, "arbiter.txt"), race())
            environment = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_VDD="1.1")
            result = subprocess.run([sys.executable, "-m", "measure.arbiter"], env=environment,
                                    capture_output=True, text=True)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertIn("flag_errors = 0", result.stdout)


if __name__ == "__main__":
    unittest.main()
