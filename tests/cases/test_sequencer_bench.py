import unittest

from measure.sequencer_bench import DIRECTED_SWEEPS, RANDOM_CASES, counts
from measure.waves import MeasureError

SWEEPS = DIRECTED_SWEEPS + RANDOM_CASES


def log(failures, sweeps=SWEEPS, reported=None):
    lines = [f"sweep {number}, random case {number}: challenge 1234, margin -2, noisy 0" for number in range(3)]
    lines += [f"failure at {10.0 * number:.1f} ns: flip at -30: margin -32 noisy 0, expected -30 noisy 0"
              for number in range(failures if reported is None else reported)]
    return "\n".join(lines + [f"sweeps = {sweeps}", f"failures = {failures}"]) + "\n"


class KnownAnswers(unittest.TestCase):
    def test_clean_run(self):
        self.assertEqual(counts(log(0)), (0, SWEEPS))

    def test_failures_are_counted(self):
        self.assertEqual(counts(log(3)), (3, SWEEPS))

    def test_failing_run_that_lost_sweeps_still_fails(self):
        self.assertEqual(counts(log(2, sweeps=5)), (2, 5))


class BrokenInput(unittest.TestCase):
    def test_clean_run_with_sweeps_missing_fails(self):
        with self.assertRaises(MeasureError):
            counts(log(0, sweeps=SWEEPS - 1))

    def test_failures_not_reported_fail(self):
        with self.assertRaises(MeasureError):
            counts(log(2, reported=1))

    def test_missing_summary_fails(self):
        with self.assertRaises(MeasureError):
            counts(log(0).replace(f"failures = 0\n", ""))

    def test_garbled_summary_fails(self):
        with self.assertRaises(MeasureError):
            counts(log(0).replace("failures = 0", "failures = none"))


if __name__ == "__main__":
    unittest.main()
