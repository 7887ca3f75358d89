import os
import subprocess
import sys
import tempfile
import unittest

from measure.arbiter_offset import measure, read_bisection
from measure.waves import MeasureError
from tests.cases.synth import edges, waves, write_wrdata

VDD = 1.1
NS = 1e-9
PS = 1e-12
STOP = 3 * NS


def bisect(main_flip, shadow_flip, span=8.0, resolution=1e-3):
    """The deck's joint bisection, run against ideal decisions."""
    def race(skew):
        return (skew, int(skew > main_flip), int(skew > shadow_flip))
    races = [race(-span), race(span)]
    low_main, high_main, low_shadow, high_shadow = -span, span, -span, span
    while high_main - low_main > resolution or high_shadow - low_shadow > resolution:
        if high_main - low_main > resolution:
            probe = (low_main + high_main) / 2
        else:
            probe = (low_shadow + high_shadow) / 2
        races.append(race(probe))
        if probe > main_flip:
            high_main = min(high_main, probe)
        else:
            low_main = max(low_main, probe)
        if probe > shadow_flip:
            high_shadow = min(high_shadow, probe)
        else:
            low_shadow = max(low_shadow, probe)
    return races, (low_main + high_main + low_shadow + high_shadow) / 4


def midway_race(skew, main=1, shadow=0, flag=1, response=0):
    named = {
        "v(vgated)": [(0, VDD), (STOP, VDD)],
        "v(in_top)": edges(0, [(1 * NS, 1)], VDD),
        "v(in_bottom)": edges(0, [(1 * NS + skew, 1)], VDD),
        "v(xcore.main)": edges(0, [(1.5 * NS, main)], VDD),
        "v(xcore.shadow)": edges(0, [(1.8 * NS, shadow)], VDD),
        "v(flag_core)": edges(0, [(1.9 * NS, flag)], VDD),
        "v(response_core)": edges(0, [(2.0 * NS, response)], VDD),
    }
    return waves(named, STOP, step=1 * PS)


class KnownAnswers(unittest.TestCase):
    def test_offset_and_flips(self):
        races, midway = bisect(0.3, 0.33)
        # the stages add 0.2 ps between launch and core inputs
        figures = measure(races, midway, midway_race((midway + 0.2) * PS))
        self.assertAlmostEqual(figures["offset_ps"], 0.5, delta=0.002)
        self.assertAlmostEqual(figures["shadow_flip_ps"], 0.53, delta=0.002)
        self.assertAlmostEqual(figures["midway_ps"], 0.515, delta=0.002)
        self.assertEqual(figures["disagree_errors"], 0)

    def test_negative_offset_keeps_its_sign(self):
        races, midway = bisect(-0.42, -0.4)
        figures = measure(races, midway, midway_race(midway * PS))
        self.assertAlmostEqual(figures["offset_ps"], -0.42, delta=0.002)

    def test_flips_found_whatever_the_race_order(self):
        races, midway = bisect(1.234, 1.3)
        for ordered in (races, list(reversed(races))):
            figures = measure(ordered, midway, midway_race(midway * PS))
            self.assertAlmostEqual(figures["offset_ps"], 1.234, delta=0.002)

    def test_coincident_flips_are_a_failure(self):
        races, midway = bisect(0.3, 0.3)
        figures = measure(races, midway, midway_race(midway * PS))
        self.assertGreaterEqual(figures["disagree_errors"], 1)

    def test_each_midway_violation_counts(self):
        races, midway = bisect(0.3, 0.35)
        skew = midway * PS
        self.assertEqual(measure(races, midway, midway_race(skew, main=0))["disagree_errors"], 1)
        self.assertEqual(measure(races, midway, midway_race(skew, flag=0))["disagree_errors"], 1)
        self.assertEqual(measure(races, midway, midway_race(skew, response=1))["disagree_errors"], 1)
        self.assertEqual(measure(races, midway, midway_race(skew, main=0, flag=0, response=1))
                         ["disagree_errors"], 3)


class BadInput(unittest.TestCase):
    def test_no_flip_bracketed_fails(self):
        races = [(-8.0, 1, 1), (8.0, 1, 1)]
        with self.assertRaises(MeasureError):
            measure(races, 0.0, midway_race(0.0))

    def test_loose_bracket_fails(self):
        races = [(-8.0, 0, 0), (8.0, 1, 1), (0.0, 1, 1), (-4.0, 0, 0)]
        with self.assertRaises(MeasureError):
            measure(races, -2.0, midway_race(-2.0 * PS))

    def test_decision_against_skew_order_fails(self):
        races, midway = bisect(0.3, 0.35)
        races.append((5.0, 0, 1))
        with self.assertRaises(MeasureError):
            measure(races, midway, midway_race(midway * PS))

    def test_garbled_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "bisect.txt")
            with open(path, "w") as handle:
                handle.write("span 8 resolution 0.001\nrace -8 0 0\nrace 8 1 nan?\nmidway 0\n")
            with self.assertRaises(MeasureError):
                read_bisection(path)

    def test_post_script_fails_without_files(self):
        with tempfile.TemporaryDirectory() as folder:
            environment = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_VDD="1.1")
            result = subprocess.run([sys.executable, "-m", "measure.arbiter_offset"], env=environment,
                                    capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            self.assertNotIn("offset_ps", result.stdout)

    def test_post_script_reads_files(self):
        races, midway = bisect(0.1, 0.15)
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "bisect.txt"), "w") as handle:
                handle.write("span 20 resolution 0.002\n")
                for skew, main, shadow in races:
                    handle.write(f"race {skew:.6g} {main} {shadow}\n")
                handle.write(f"midway {midway:.6g}\n")
            write_wrdata(os.path.join(folder, "offset.txt"), midway_race(midway * PS))
            environment = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_VDD="1.1")
            result = subprocess.run([sys.executable, "-m", "measure.arbiter_offset"], env=environment,
                                    capture_output=True, text=True)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertIn("disagree_errors = 0", result.stdout)


if __name__ == "__main__":
    unittest.main()
