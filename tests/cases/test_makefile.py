import os
import subprocess
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))


def make(*arguments):
    return subprocess.run(["make", "-s", "-C", ROOT, "bench", *arguments],
                          capture_output=True, text=True, timeout=60)


class BenchTargetTest(unittest.TestCase):
    def test_unknown_bench_is_refused(self):
        result = make("BENCH=nobench")
        self.assertEqual(result.returncode, 2)
        self.assertIn("unknown bench 'nobench'", result.stdout + result.stderr)

    def test_unknown_corner_is_refused(self):
        result = make("BENCH=race", "CORNER=nokit_hot")
        self.assertEqual(result.returncode, 2)
        self.assertIn("unknown corner 'nokit_hot'", result.stdout + result.stderr)

    def test_sample_count_must_be_a_number(self):
        result = make("BENCH=race", "SAMPLES=two")
        self.assertEqual(result.returncode, 2)
        self.assertIn("SAMPLES must be a count", result.stdout + result.stderr)


if __name__ == "__main__":
    unittest.main()
