import os
import tempfile
import unittest

from doc import plot_datasheet
from doc.plot_datasheet import (draw, hamming_counts, injector_curve, resolution_points, settle_points,
                                uniqueness_runs, wake_traces)
from measure.waves import MeasureError
from tests.cases.synth import write_races, write_wrdata
from tests.cases.test_arbiter import race
from tests.cases.test_injector import sweep as injector_sweep
from tests.cases.test_tau import sweep as tau_sweep
from tests.cases.test_wake import wakeup

PS = 1e-12


def write_pairs(folder, lines, name="hamming.txt"):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


FOUR_SEEDS = ["1 2 32", "1 3 30", "1 4 34", "2 3 0", "2 4 64", "3 4 32"]


# PLOTTING STAND-IN
# Records what is drawn and writes a small file for each saved figure, so the drawing runs
# without matplotlib.
class Anything:
    def __init__(self, log):
        self.log = log

    def __getattr__(self, name):
        def call(*arguments, **options):
            self.log.append((name, arguments))
            if name == "savefig":
                with open(arguments[0], "wb") as handle:
                    handle.write(b"png")
            return Anything(self.log)
        return call

    def __iter__(self):
        return iter([Anything(self.log), Anything(self.log)])


class StandIn:
    def __init__(self):
        self.log = []

    def subplots(self, rows=1, columns=1, **options):
        figure = Anything(self.log)
        return figure, (Anything(self.log) if rows * columns == 1 else [Anything(self.log) for _ in range(rows * columns)])

    def close(self, *arguments):
        pass


class Hamming(unittest.TestCase):
    def test_counts_and_mean(self):
        with tempfile.TemporaryDirectory() as folder:
            counts, mean, pairs = hamming_counts(write_pairs(folder, FOUR_SEEDS))
        self.assertEqual(pairs, 6)
        self.assertEqual(counts[32], 2)
        self.assertEqual((counts[0], counts[30], counts[34], counts[64]), (1, 1, 1, 1))
        self.assertEqual(sum(counts), 6)
        self.assertEqual(len(counts), 65)
        # 192 bits over 6 pairs of 64 bits
        self.assertAlmostEqual(mean, 50.0, places=9)

    def test_low_distances_give_a_low_mean(self):
        lines = ["1 2 8", "1 3 16", "2 3 24"]
        with tempfile.TemporaryDirectory() as folder:
            _, mean, _ = hamming_counts(write_pairs(folder, lines))
        self.assertAlmostEqual(mean, 25.0, places=9)

    def test_seed_order_within_a_pair_does_not_matter(self):
        lines = ["2 1 32", "3 1 30", "1 4 34", "3 2 0", "2 4 64", "4 3 32"]
        with tempfile.TemporaryDirectory() as folder:
            counts, mean, pairs = hamming_counts(write_pairs(folder, lines))
        self.assertEqual((pairs, counts[32], counts[64]), (6, 2, 1))
        self.assertAlmostEqual(mean, 50.0, places=9)

    def test_forty_seeds_give_780_pairs(self):
        lines = [f"{a} {b} {(a * 7 + b * 3) % 65}" for a in range(1, 41) for b in range(a + 1, 41)]
        with tempfile.TemporaryDirectory() as folder:
            counts, _, pairs = hamming_counts(write_pairs(folder, lines))
        self.assertEqual(pairs, 780)
        self.assertEqual(sum(counts), 780)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(MeasureError):
            hamming_counts(os.path.join(folder, "hamming.txt"))

    def test_bad_files_fail(self):
        bad = {
            "unreadable number": FOUR_SEEDS[:5] + ["3 4 3x"],
            "missing field": FOUR_SEEDS[:5] + ["3 4"],
            "extra field": FOUR_SEEDS[:5] + ["3 4 32 1"],
            "over 64 bits": FOUR_SEEDS[:5] + ["3 4 65"],
            "negative distance": FOUR_SEEDS[:5] + ["3 4 -1"],
            "seed paired with itself": FOUR_SEEDS + ["4 4 0"],
            "pair twice": FOUR_SEEDS + ["4 3 30"],
            "pair missing": FOUR_SEEDS[:5],
            "empty": [""],
        }
        with tempfile.TemporaryDirectory() as folder:
            for reason, lines in bad.items():
                path = write_pairs(folder, lines)
                with self.subTest(reason), self.assertRaises(MeasureError):
                    hamming_counts(path)

    def test_typical_runs_only(self):
        with tempfile.TemporaryDirectory() as spec:
            for name in ("tt_sample_1", "tt_sample_2", "slow_sample_1"):
                os.makedirs(os.path.join(spec, "uniqueness", name))
                write_pairs(os.path.join(spec, "uniqueness", name), FOUR_SEEDS)
            runs = uniqueness_runs(spec)
        self.assertEqual([name for name, _ in runs], ["tt_sample_1", "tt_sample_2"])

    def test_run_without_file_fails(self):
        with tempfile.TemporaryDirectory() as spec:
            os.makedirs(os.path.join(spec, "uniqueness", "tt_sample_1"))
            with self.assertRaises(MeasureError):
                uniqueness_runs(spec)
            with self.assertRaises(MeasureError):
                uniqueness_runs(os.path.join(spec, "nothing"))


class Injector(unittest.TestCase):
    def test_skews_by_signed_step(self):
        with tempfile.TemporaryDirectory() as folder:
            write_wrdata(os.path.join(folder, "injector.txt"), injector_sweep(lambda step: 2.2 * PS * step))
            curve = injector_curve(folder)
        self.assertEqual([step for step, _ in curve], list(range(-31, 32)))
        self.assertAlmostEqual(dict(curve)[31], 68.2, delta=0.05)
        self.assertAlmostEqual(dict(curve)[-31], -68.2, delta=0.05)
        self.assertAlmostEqual(dict(curve)[0], 0.0, delta=0.05)

    def test_missing_step_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_wrdata(os.path.join(folder, "injector.txt"),
                         injector_sweep(lambda step: 2.2 * PS * step, order=list(range(-31, 31))))
            with self.assertRaises(MeasureError):
                injector_curve(folder)

    def test_missing_or_garbled_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                injector_curve(folder)
            with open(os.path.join(folder, "injector.txt"), "w") as handle:
                handle.write("time v(vgated) v(in_top)\n0 1.2\n")
            with self.assertRaises(MeasureError):
                injector_curve(folder)


class Arbiter(unittest.TestCase):
    def test_settle_points_of_one_corner(self):
        with tempfile.TemporaryDirectory() as spec:
            runs = {"tt_skew_ps_5": 5, "tt_skew_ps_-20": -20, "slow_skew_ps_5": 9, "tt_skew_ps_0.5_vdd_1.32": 3}
            for name, skew in runs.items():
                os.makedirs(os.path.join(spec, "arbiter", name))
                write_wrdata(os.path.join(spec, "arbiter", name, "arbiter.txt"), race(skew=skew * PS))
            points = settle_points(spec, "tt")
        self.assertEqual(len(points), 2)
        self.assertAlmostEqual(points[0][0], -20.0, delta=0.05)
        self.assertAlmostEqual(points[1][0], 5.0, delta=0.05)
        # the response reaches 90% 8 ps after the centre of its ramp, 0.3 ns after the clock
        self.assertAlmostEqual(points[1][1], 0.308, delta=0.003)

    def test_no_runs_at_the_corner_fail(self):
        with tempfile.TemporaryDirectory() as spec:
            with self.assertRaises(MeasureError):
                settle_points(spec, "tt")
            os.makedirs(os.path.join(spec, "arbiter", "slow_skew_ps_5"))
            with self.assertRaises(MeasureError):
                settle_points(spec, "tt")

    def test_missing_record_fails(self):
        with tempfile.TemporaryDirectory() as spec:
            os.makedirs(os.path.join(spec, "arbiter", "tt_skew_ps_5"))
            with self.assertRaises(MeasureError):
                settle_points(spec, "tt")

    def test_resolution_against_the_distance_from_the_flip(self):
        with tempfile.TemporaryDirectory() as folder:
            write_races(folder, "tau.txt", ["launch skews in ps", "flip -0.001 0.001"], tau_sweep(70 * PS))
            points, tau_ps = resolution_points(folder)
        self.assertAlmostEqual(tau_ps, 70.0, delta=2.0)
        self.assertEqual([round(distance, 3) for distance, _ in points], [0.02, 0.1, 0.5])
        # each fivefold step towards the flip takes tau * ln 5 longer
        self.assertAlmostEqual(points[0][1] - points[1][1], 70.0 * 1.609, delta=4.0)
        self.assertGreater(points[1][1], points[2][1])

    def test_missing_tau_record_fails(self):
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(MeasureError):
            resolution_points(folder)


class Wake(unittest.TestCase):
    def test_traces_in_ns_and_wake_time(self):
        with tempfile.TemporaryDirectory() as folder:
            write_wrdata(os.path.join(folder, "wake.txt"), wakeup())
            traces, wake_ns = wake_traces(folder)
        self.assertEqual(set(traces), {"sleep", "gated rail", "ready", "valid"})
        self.assertAlmostEqual(wake_ns, 33.2, delta=0.02)
        time, value = traces["ready"]
        self.assertAlmostEqual(time[-1], 60.0, delta=1e-6)
        self.assertAlmostEqual(value[-1], 1.08, delta=1e-6)

    def test_run_not_started_in_sleep_fails(self):
        data = wakeup()
        data["v(sleep)"].value = [0.0] * len(data["v(sleep)"].value)
        with tempfile.TemporaryDirectory() as folder:
            write_wrdata(os.path.join(folder, "wake.txt"), data)
            with self.assertRaises(MeasureError):
                wake_traces(folder)

    def test_missing_wave_fails(self):
        data = wakeup()
        del data["v(xdut.ready)"]
        with tempfile.TemporaryDirectory() as folder:
            write_wrdata(os.path.join(folder, "wake.txt"), data)
            with self.assertRaises(MeasureError):
                wake_traces(folder)


class Drawing(unittest.TestCase):
    def test_missing_runs_fail_each_plot_and_leave_no_file(self):
        with tempfile.TemporaryDirectory() as spec, tempfile.TemporaryDirectory() as out:
            stale = os.path.join(out, "datasheet_hamming.png")
            with open(stale, "wb") as handle:
                handle.write(b"old")
            failed = draw(StandIn(), spec, out)
            self.assertEqual(failed, [name for name, _ in plot_datasheet.PLOTS])
            self.assertEqual(os.listdir(out), [])

    def test_missing_hamming_file_fails_alone(self):
        with tempfile.TemporaryDirectory() as spec, tempfile.TemporaryDirectory() as out:
            os.makedirs(os.path.join(spec, "wake", "slow"))
            write_wrdata(os.path.join(spec, "wake", "slow", "wake.txt"), wakeup())
            os.makedirs(os.path.join(spec, "uniqueness", "tt_sample_1"))
            failed = draw(StandIn(), spec, out)
            self.assertIn("datasheet_hamming.png", failed)
            self.assertNotIn("datasheet_wake.png", failed)
            self.assertEqual(os.listdir(out), ["datasheet_wake.png"])

    def test_hamming_plot_drawn_from_its_file(self):
        with tempfile.TemporaryDirectory() as spec, tempfile.TemporaryDirectory() as out:
            os.makedirs(os.path.join(spec, "uniqueness", "tt_sample_1"))
            write_pairs(os.path.join(spec, "uniqueness", "tt_sample_1"), FOUR_SEEDS)
            stand_in = StandIn()
            failed = draw(stand_in, spec, out)
            self.assertNotIn("datasheet_hamming.png", failed)
            steps = [arguments for name, arguments in stand_in.log if name == "step"]
            self.assertEqual(len(steps), 1)
            self.assertEqual(list(steps[0][1])[32], 2)


if __name__ == "__main__":
    unittest.main()
