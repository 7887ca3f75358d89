import unittest

from measure.sequencer_reset import CHECKS, unknown_outputs
from measure.waves import MeasureError


def log(unknown, checks=CHECKS, reports=None):
    count = (1 if unknown else 0) if reports is None else reports
    lines = [f"unknown: normal mode, cycle {cycle}: c 0000000000000000 margin xxxxxx" for cycle in range(count)]
    return "\n".join(lines + [f"checks = {checks}", f"unknown_outputs = {unknown}"]) + "\n"


class KnownAnswers(unittest.TestCase):
    def test_clean_reset(self):
        self.assertEqual(unknown_outputs(log(0)), 0)

    def test_unknown_bits_are_counted(self):
        self.assertEqual(unknown_outputs(log(6)), 6)


class BrokenInput(unittest.TestCase):
    def test_short_run_fails(self):
        with self.assertRaises(MeasureError):
            unknown_outputs(log(0, checks=CHECKS - 1))

    def test_count_without_report_fails(self):
        with self.assertRaises(MeasureError):
            unknown_outputs(log(4, reports=0))

    def test_report_without_count_fails(self):
        with self.assertRaises(MeasureError):
            unknown_outputs(log(0, reports=2))

    def test_missing_summary_fails(self):
        with self.assertRaises(MeasureError):
            unknown_outputs(f"checks = {CHECKS}\n")

    def test_garbled_summary_fails(self):
        with self.assertRaises(MeasureError):
            unknown_outputs(log(0).replace("unknown_outputs = 0", "unknown_outputs = x"))


if __name__ == "__main__":
    unittest.main()
