import math
import tempfile
import unittest

from measure.tau import measure, read_record
from measure.waves import MeasureError, Wave
from tests.cases.synth import assert_records_fail, edges, run_post, waves, write_races

RAIL = 1.07
NS = 1e-9
PS = 1e-12
STOP = 3 * NS
STEP = 0.5 * PS
CLOCK = 1.15 * NS


def latch(skew, tau, gain=1.0, shadow_ps=500.0, sign=None, split_at_clock=None, flip=0.0):
    """One race: q - qb grows from 2 mV per ps of core input skew beyond the flip at the clock, as exp(t / tau)."""
    core_skew = gain * skew * PS
    beyond = gain * (skew - flip) * PS
    named = {
        "v(vgated)": [(0, RAIL), (STOP, RAIL)],
        "v(in_top)": edges(0, [(1 * NS, 1)], RAIL),
        "v(in_bottom)": edges(0, [(1 * NS + core_skew, 1)], RAIL),
        "v(xcore.arbiter_clock)": edges(0, [(CLOCK, 1)], RAIL),
        "v(xcore.xshadow.shadow_clock)": edges(0, [(CLOCK + shadow_ps * PS, 1)], RAIL),
    }
    data = waves(named, STOP, STEP)
    grid = data["v(vgated)"].time
    start = split_at_clock if split_at_clock is not None else 2e-3 * abs(beyond) / PS
    direction = sign if sign is not None else (1 if skew > flip else -1)
    q, qb = [], []
    for when in grid:
        split = 0.0 if when < 1 * NS else min(start * math.exp((when - CLOCK) / tau), RAIL)
        q.append(RAIL / 2 - direction * split / 2)
        qb.append(RAIL / 2 + direction * split / 2)
    data["v(xcore.q)"] = Wave(grid, q, "q")
    data["v(xcore.qb)"] = Wave(grid, qb, "qb")
    return data


def sweep(tau, skews=(0.5, 0.1, 0.02), **options):
    return [(skew, latch(skew, tau, **options)) for skew in skews]


class KnownAnswers(unittest.TestCase):
    def test_slope_is_tau(self):
        for tau in (40 * PS, 95 * PS):
            figures = measure(sweep(tau))
            self.assertAlmostEqual(figures["tau_ps"], tau / PS, delta=0.02 * tau / PS)

    def test_shadow_margin_is_delay_less_five_tau(self):
        figures = measure(sweep(80 * PS, shadow_ps=500.0))
        self.assertAlmostEqual(figures["shadow_delay_ps"], 500.0, delta=1.0)
        self.assertAlmostEqual(figures["shadow_margin_ps"], 100.0, delta=10.0)
        self.assertLess(measure(sweep(110 * PS, shadow_ps=500.0))["shadow_margin_ps"], 0)

    def test_shortest_shadow_delay_in_both_orders(self):
        for first in (420.0, 470.0):
            races = [(0.5, latch(0.5, 50 * PS, shadow_ps=first)), (0.1, latch(0.1, 50 * PS, shadow_ps=450.0)),
                     (0.02, latch(0.02, 50 * PS, shadow_ps=890.0 - first))]
            self.assertAlmostEqual(measure(races)["shadow_delay_ps"], 420.0, delta=1.0)

    def test_gain_from_launch_to_core_inputs(self):
        figures = measure(sweep(60 * PS, gain=0.6))
        self.assertAlmostEqual(figures["skew_gain"], 0.6, delta=0.01)
        self.assertAlmostEqual(figures["input_offset_ps"], 0.0, delta=0.005)
        # the slope is taken against the core input skew, so the gain does not change it
        self.assertAlmostEqual(figures["tau_ps"], 60.0, delta=1.2)

    def test_skews_taken_from_the_flip(self):
        launches = (0.8, 0.4, 0.32)
        races = [(launch, latch(launch, 60 * PS, flip=0.3)) for launch in launches]
        self.assertAlmostEqual(measure(races, 0.3)["tau_ps"], 60.0, delta=1.2)
        self.assertAlmostEqual(measure(races, 0.3)["flip_ps"], 0.3)
        # taken from zero skew the same races lie too close together for a slope
        with self.assertRaises(MeasureError):
            measure(races)

    def test_race_on_the_wrong_side_of_the_flip_fails(self):
        races = [(launch, latch(launch, 60 * PS, flip=0.3)) for launch in (0.8, 0.4, 0.32)]
        races.append((0.1, latch(0.1, 60 * PS, flip=0.3)))
        with self.assertRaises(MeasureError):
            measure(races, 0.35)

    def test_negative_skews_decide_for_the_bottom_path(self):
        figures = measure(sweep(50 * PS, skews=(-0.5, -0.1, -0.02)))
        self.assertAlmostEqual(figures["tau_ps"], 50.0, delta=1.0)


class BadInput(unittest.TestCase):
    def test_decision_against_the_skew_fails(self):
        races = sweep(50 * PS)
        races[1] = (0.1, latch(0.1, 50 * PS, sign=-1))
        with self.assertRaises(MeasureError):
            measure(races)

    def test_latch_resolved_before_the_later_input_fails(self):
        races = sweep(50 * PS)
        races[0] = (0.5, latch(0.5, 50 * PS, split_at_clock=30.0))
        with self.assertRaises(MeasureError):
            measure(races)

    def test_skews_too_close_fail(self):
        with self.assertRaises(MeasureError):
            measure(sweep(50 * PS, skews=(0.5, 0.4, 0.02)))

    def test_resolution_falling_with_the_skew_fails(self):
        races = [(0.5, latch(0.5, 50 * PS, split_at_clock=1e-4)), (0.1, latch(0.1, 50 * PS)),
                 (0.02, latch(0.02, 50 * PS, split_at_clock=0.5))]
        with self.assertRaises(MeasureError):
            measure(races)

    def test_fewer_than_three_races_fail(self):
        with self.assertRaises(MeasureError):
            measure(sweep(50 * PS, skews=(0.5, 0.02)))

    def test_missing_wave_fails(self):
        races = sweep(50 * PS)
        del races[2][1]["v(xcore.qb)"]
        with self.assertRaises(MeasureError):
            measure(races)

    def test_garbled_record_fails(self):
        assert_records_fail(self, read_record, (
            "launch skews in ps\nflip 0 0.01\nrace 0.5 tau_0.5.txt\nrace x tau_x.txt\n",
            "race 0.5 tau_0.5.txt\n", "launch skews in ps\nrace 0.5 tau_0.5.txt\n",
            "launch skews in ps\nflip 0.01 0\nrace 0.5 tau_0.5.txt\n",
            "launch skews in ps\nflip 0 0.01\nflip 0 0.02\nrace 0.5 tau_0.5.txt\n"))

    def test_post_script_fails_without_files(self):
        with tempfile.TemporaryDirectory() as folder:
            result = run_post("measure.tau", folder, "1.08")
            self.assertNotEqual(result.returncode, 0)
            self.assertNotIn("tau_ps", result.stdout)

    def test_post_script_reads_files(self):
        with tempfile.TemporaryDirectory() as folder:
            write_races(folder, "tau.txt", ["launch skews in ps", "flip -0.001 0.001"], sweep(70 * PS))
            result = run_post("measure.tau", folder, "1.08")
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertIn("tau_ps = 70", result.stdout)

if __name__ == "__main__":
    unittest.main()
