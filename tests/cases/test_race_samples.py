import os
import tempfile
import unittest

from measure.race_samples import main, read_sample, summary
from measure.waves import MeasureError


def log(folder, name, skews, wrong=0, extra=""):
    path = os.path.join(folder, "spec", "race", name)
    os.makedirs(path, exist_ok=True)
    lines = [f"response {number}: step {step:+d}, skew {skew:+.2f} ps, main 1, shadow 1, response 1, flag 0, "
             f"valid 1, time 14.00 ns" for number, (step, skew) in enumerate(skews, start=1)]
    with open(os.path.join(path, "post.log"), "w") as handle:
        handle.write("\n".join(lines + [extra, f"wrong_responses = {wrong}", "response_time_ns = 14.1"]) + "\n")
    return os.path.join(path, "post.log")


class KnownAnswers(unittest.TestCase):
    def test_sigma_of_known_skews(self):
        # code-0 skews -2, +2, -2, +2 ps: mean 0, sample sigma 2.31 ps; the +16 race is left out
        with tempfile.TemporaryDirectory() as folder:
            log(folder, "tt_sample_1", [(0, -2.0), (0, 2.0), (16, 50.0)])
            log(folder, "tt_sample_2", [(0, -2.0), (0, 2.0), (-16, -40.0)], wrong=1)
            samples = [read_sample(os.path.join(folder, "spec", "race", name, "post.log"))
                       for name in ("tt_sample_1", "tt_sample_2")]
        figures = summary(samples)
        self.assertAlmostEqual(figures["skew_sigma_ps"], 2.309, delta=0.001)
        self.assertAlmostEqual(figures["skew_mean_ps"], 0.0, delta=1e-9)
        self.assertEqual(figures["wrong_responses"], 1)
        self.assertEqual(figures["samples"], 2)

    def test_largest_skew_in_both_orders(self):
        for skews in ([(0, -9.0), (0, 3.0)], [(0, 3.0), (0, -9.0)]):
            with tempfile.TemporaryDirectory() as folder:
                path = log(folder, "tt_sample_1", skews)
                figures = summary([read_sample(path), ([1.0, 2.0], 0)])
            self.assertAlmostEqual(figures["largest_skew_ps"], 9.0)


class BrokenInput(unittest.TestCase):
    def test_missing_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                main(folder)

    def test_garbled_response_line_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = log(folder, "tt_sample_1", [(0, 1.0), (0, 2.0)], extra="response 9: skew lost")
            with self.assertRaises(MeasureError):
                read_sample(path)

    def test_missing_wrong_count_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = log(folder, "tt_sample_1", [(0, 1.0), (0, 2.0)])
            with open(path) as handle:
                text = handle.read().replace("wrong_responses = 0", "")
            with open(path, "w") as handle:
                handle.write(text)
            with self.assertRaises(MeasureError):
                read_sample(path)


if __name__ == "__main__":
    unittest.main()
