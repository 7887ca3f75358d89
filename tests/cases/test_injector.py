import os
import subprocess
import sys
import tempfile
import unittest

from measure.injector import BOTTOM_PINS, TOP_PINS, measure
from measure.waves import MeasureError
from tests.cases.synth import edges, waves, write_wrdata

VDD = 1.2
NS = 1e-9
PS = 1e-12
PERIOD = 0.5 * NS


def sweep(skew_of_step, order=None, top_on_bottom_too=None):
    """A warm-up race 9 ps off, then one race per signed step: codes set 0.1 ns before launch,
    path ends 0.2 ns after it."""
    order = [-31] + (order if order is not None else list(range(-31, 32)))
    launch, top, bottom = [], [], []
    pins = {pin: [] for pin in TOP_PINS + BOTTOM_PINS}
    for index, step in enumerate(order):
        start = 0.2 * NS + index * PERIOD
        launch += [(start, 1), (start + 0.3 * NS, 0)]
        skew = skew_of_step(step) + (9 * PS if index == 0 else 0.0)
        top += [(start + 0.2 * NS - skew / 2, 1), (start + 0.35 * NS, 0)]
        bottom += [(start + 0.2 * NS + skew / 2, 1), (start + 0.35 * NS, 0)]
        top_code = -step if step < 0 else 0
        bottom_code = step if step > 0 else 0
        if top_on_bottom_too == step:
            top_code = 1
        for bit in range(5):
            pins[TOP_PINS[bit]].append((start - 0.1 * NS, (top_code >> bit) & 1))
            pins[BOTTOM_PINS[bit]].append((start - 0.1 * NS, (bottom_code >> bit) & 1))
    stop = 0.2 * NS + len(order) * PERIOD
    named = {
        "v(vgated)": [(0, VDD), (stop, VDD)],
        "v(launch_top)": edges(0, launch, VDD),
        "v(in_top)": edges(0, top, VDD),
        "v(in_bottom)": edges(0, bottom, VDD),
    }
    for pin, changes in pins.items():
        named[pin] = edges(0, changes, VDD)
    return waves(named, stop, step=5 * PS)


class KnownAnswers(unittest.TestCase):
    def test_uniform_steps(self):
        figures = measure(sweep(lambda step: 2.2 * PS * step))
        self.assertAlmostEqual(figures["step_min_ps"], 2.2, delta=0.01)
        self.assertAlmostEqual(figures["step_max_ps"], 2.2, delta=0.01)
        self.assertEqual(figures["reversals"], 0)
        self.assertAlmostEqual(figures["range_ps"], 136.4, delta=0.1)

    def test_extremes_found_in_both_orders(self):
        def uneven(small, large):
            def skew(step):
                value = 2.0 * PS * step
                value += 1.5 * PS if step >= small else 0.0
                value -= 0.8 * PS if step >= large else 0.0
                return value
            return skew
        for small, large in ((-20, 10), (10, -20)):
            figures = measure(sweep(uneven(small, large)))
            low, high = (2.0 - 0.8, 2.0 + 1.5)
            self.assertAlmostEqual(figures["step_min_ps"], low, delta=0.01)
            self.assertAlmostEqual(figures["step_max_ps"], high, delta=0.01)

    def test_reversal_counts(self):
        def bent(step):
            return 2.0 * PS * step - (5.0 * PS if step >= 3 else 0.0)
        figures = measure(sweep(bent))
        self.assertEqual(figures["reversals"], 1)
        self.assertAlmostEqual(figures["step_min_ps"], -3.0, delta=0.01)

    def test_sign_follows_the_bottom_code(self):
        figures = measure(sweep(lambda step: -2.2 * PS * step))
        self.assertEqual(figures["reversals"], 62)

    def test_race_order_does_not_matter(self):
        order = list(range(31, -32, -1))
        figures = measure(sweep(lambda step: 2.2 * PS * step, order=order))
        self.assertEqual(figures["reversals"], 0)


class BadInput(unittest.TestCase):
    def test_warm_up_race_is_not_counted(self):
        figures = measure(sweep(lambda step: 2.2 * PS * step))
        self.assertAlmostEqual(figures["step_min_ps"], 2.2, delta=0.01)

    def test_missing_step_fails(self):
        with self.assertRaises(MeasureError):
            measure(sweep(lambda step: 2.2 * PS * step, order=list(range(-31, 31))))

    def test_codes_on_both_sides_fail(self):
        with self.assertRaises(MeasureError):
            measure(sweep(lambda step: 2.2 * PS * step, top_on_bottom_too=4))

    def test_missing_wave_fails(self):
        data = sweep(lambda step: 2.2 * PS * step, order=[-1, 0, 1])
        del data["v(inj_top3)"]
        with self.assertRaises(MeasureError):
            measure(data)

    def test_post_script_fails_without_file(self):
        with tempfile.TemporaryDirectory() as folder:
            environment = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_VDD="1.2")
            result = subprocess.run([sys.executable, "-m", "measure.injector"], env=environment,
                                    capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            self.assertNotIn("step_min_ps", result.stdout)

    def test_post_script_fails_on_garbled_file(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "injector.txt"), "w") as handle:
                handle.write("time v(vgated) v(in_top)\n0 1.2\n")
            environment = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_VDD="1.2")
            result = subprocess.run([sys.executable, "-m", "measure.injector"], env=environment,
                                    capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
