import unittest

from measure.injector import BOTTOM_PINS, TOP_PINS
from measure.injector_droop import measure
from measure.waves import MeasureError
from tests.cases.synth import edges, waves

VDD = 1.2
NS = 1e-9
PS = 1e-12
PERIOD = 1 * NS
ORDER = [-31, -31, -16, -15, -1, 0, 1, 15, 16, 31]


def bench(quiet_skew, racing_skew, racing_sag=0.03, quiet_sag=0.01, order=ORDER):
    """Races once a period; the quiet core's inputs arrive 0.2 ns after launch, the racing core's 0.6 ns."""
    launch, pins = [], {pin: [] for pin in TOP_PINS + BOTTOM_PINS}
    named = {}
    arrivals = {"quiet": 0.2 * NS, "racing": 0.6 * NS}
    skew_of = {"quiet": quiet_skew, "racing": racing_skew}
    sags = {"quiet": quiet_sag, "racing": racing_sag}
    rails = {core: [(0, VDD)] for core in arrivals}
    inputs = {f"{core}_{side}": [] for core in arrivals for side in ("top", "bottom")}
    for index, step in enumerate(order):
        start = 0.1 * NS + index * PERIOD
        launch += [(start, 1), (start + 0.8 * NS, 0)]
        for core, arrival in arrivals.items():
            skew = skew_of[core](step) + (7 * PS if index == 0 else 0.0)
            inputs[f"{core}_top"] += [(start + arrival - skew / 2, 1), (start + 0.9 * NS, 0)]
            inputs[f"{core}_bottom"] += [(start + arrival + skew / 2, 1), (start + 0.9 * NS, 0)]
            rails[core] += [(start, VDD), (start + arrival, VDD - sags[core]), (start + arrival + 0.1 * NS, VDD)]
        top_code = -step if step < 0 else 0
        bottom_code = step if step > 0 else 0
        for bit in range(5):
            pins[TOP_PINS[bit]].append((start - 0.05 * NS, (top_code >> bit) & 1))
            pins[BOTTOM_PINS[bit]].append((start - 0.05 * NS, (bottom_code >> bit) & 1))
    stop = 0.1 * NS + len(order) * PERIOD
    named["v(launch_source)"] = edges(0, launch, VDD)
    for core in arrivals:
        named[f"v({core}_rail)"] = rails[core] + [(stop, VDD)]
    for name, changes in inputs.items():
        named[f"v({name})"] = edges(0, changes, VDD)
    for pin, changes in pins.items():
        named[pin] = edges(0, changes, VDD)
    return waves(named, stop, step=5 * PS)


def linear(unit, offset=0.0):
    return lambda step: unit * step + offset


class KnownAnswers(unittest.TestCase):
    def test_scaled_steps(self):
        figures = measure(bench(linear(2.0 * PS), linear(2.1 * PS, 3 * PS)))
        self.assertAlmostEqual(figures["step_shift_ps"], 0.1, delta=0.005)
        self.assertAlmostEqual(figures["skew_drift_ps"], 3.1, delta=0.01)
        self.assertAlmostEqual(figures["racing_droop_mv"], 30, delta=1)
        self.assertAlmostEqual(figures["quiet_droop_mv"], 10, delta=1)

    def test_largest_shift_found_in_both_orders(self):
        for large, small in ((-15, 16), (16, -15)):
            def racing(step, large=large, small=small):
                return 2.0 * PS * step + (0.3 * PS if step >= large else 0.0) + (0.1 * PS if step >= small else 0.0)
            figures = measure(bench(linear(2.0 * PS), racing))
            self.assertAlmostEqual(figures["step_shift_ps"], 0.3, delta=0.005)
            self.assertAlmostEqual(figures["racing_step_max_ps"], 2.3, delta=0.005)
            self.assertAlmostEqual(figures["racing_step_min_ps"], 2.0, delta=0.005)

    def test_sign_of_a_shrinking_step(self):
        figures = measure(bench(linear(2.0 * PS), linear(1.8 * PS)))
        self.assertAlmostEqual(figures["step_shift_ps"], 0.2, delta=0.005)


class BrokenRuns(unittest.TestCase):
    def test_chain_that_did_not_race_fails(self):
        with self.assertRaises(MeasureError):
            measure(bench(linear(2.0 * PS), linear(2.0 * PS), racing_sag=0.005))

    def test_missing_code_fails(self):
        order = [code for code in ORDER if code != 15]
        with self.assertRaises(MeasureError):
            measure(bench(linear(2.0 * PS), linear(2.0 * PS), order=order))

    def test_missing_wave_fails(self):
        data = bench(linear(2.0 * PS), linear(2.0 * PS))
        del data["v(racing_top)"]
        with self.assertRaises(MeasureError):
            measure(data)


if __name__ == "__main__":
    unittest.main()
