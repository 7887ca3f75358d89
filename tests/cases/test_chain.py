import os
import subprocess
import sys
import tempfile
import unittest

from measure.chain import measure, read_record
from measure.waves import MeasureError
from tests.cases.synth import assert_records_fail, edges, run_post, waves, write_races

RAIL = 1.19
NS = 1e-9
PS = 1e-12
STOP = 3.2 * NS
LAUNCH = 0.43 * NS


def path(delay_ns=1.0, skew_ps=0.0, first_ps=70.0, glitch=False):
    """Launch rises at 0.43 ns, stage 0 answers with a fall first_ps later, and the path ends rise
    delay_ns after launch, skew_ps apart."""
    end = LAUNCH + delay_ns * NS
    top = [(end - skew_ps * PS / 2, 1)]
    if glitch:
        top = [(end - 0.3 * NS, 1), (end - 0.2 * NS, 0)] + top
    named = {
        "v(vgated)": [(0, RAIL), (STOP, RAIL)],
        "v(launch)": edges(0, [(LAUNCH, 1)], RAIL),
        "v(xchain.top1)": edges(1, [(LAUNCH + first_ps * PS, 0)], RAIL),
        "v(xchain.bottom1)": edges(1, [(LAUNCH + first_ps * PS, 0)], RAIL),
        "v(path_top)": edges(0, top, RAIL),
        "v(path_bottom)": edges(0, [(end + skew_ps * PS / 2, 1)], RAIL),
    }
    return waves(named, STOP, step=0.5 * PS)


def races(skews=(4.0, -7.5, 1.0), delays=(1.0, 1.02, 0.98)):
    return [(challenge, path(delay, skew)) for challenge, delay, skew in zip((6213, 19489, 16260), delays, skews)]


class KnownAnswers(unittest.TestCase):
    def test_delays_and_skews_of_each_challenge(self):
        figures = measure(races(), nominal=True)
        for found, wanted in zip(figures["path_delay_ns"], (1.0, 1.02, 0.98)):
            self.assertAlmostEqual(found, wanted, delta=0.001)
        for found, wanted in zip(figures["skew_ps"], (4.0, -7.5, 1.0)):
            self.assertAlmostEqual(found, wanted, delta=0.05)

    def test_stage_delay_over_fifteen_stages(self):
        # 1000 ps less the 70 ps of stage 0, over 15 stages
        figures = measure(races(delays=(1.0, 1.0, 1.0)), nominal=True)
        for found in figures["stage_delay_ps"]:
            self.assertAlmostEqual(found, 62.0, delta=0.1)

    def test_stage_delay_only_on_a_nominal_run(self):
        self.assertNotIn("stage_delay_ps", measure(races(), nominal=False))

    def test_skew_sign_is_bottom_minus_top(self):
        figures = measure(races(skews=(-4.0, 7.5, -1.0)), nominal=False)
        self.assertLess(figures["skew_ps"][0], 0)
        self.assertGreater(figures["skew_ps"][1], 0)


class BadInput(unittest.TestCase):
    def test_fewer_than_three_challenges_fail(self):
        with self.assertRaises(MeasureError):
            measure(races()[:2], nominal=True)

    def test_repeated_challenge_fails(self):
        repeated = races()
        repeated[2] = (6213, repeated[2][1])
        with self.assertRaises(MeasureError):
            measure(repeated, nominal=True)

    def test_glitch_at_a_path_end_fails(self):
        broken = races()
        broken[1] = (19489, path(glitch=True))
        with self.assertRaises(MeasureError):
            measure(broken, nominal=True)

    def test_edges_out_of_stage_order_fail(self):
        broken = races()
        broken[0] = (6213, path(delay_ns=0.05, first_ps=70.0))
        with self.assertRaises(MeasureError):
            measure(broken, nominal=True)

    def test_missing_wave_fails(self):
        broken = races()
        del broken[0][1]["v(xchain.bottom1)"]
        with self.assertRaises(MeasureError):
            measure(broken, nominal=True)

    def test_garbled_record_fails(self):
        assert_records_fail(self, read_record, ("races at challenges\nrace 6213\n", "race 6213 chain_6213.txt\n",
                                                "races at challenges\nrace 70000 chain_70000.txt\n"))

    def run_post(self, seed):
        with tempfile.TemporaryDirectory() as folder:
            write_races(folder, "chain.txt", ["races at challenges"], races())
            return run_post("measure.chain", folder, "1.2", seed)

    def test_post_script_reads_files(self):
        nominal = self.run_post("")
        self.assertEqual(nominal.returncode, 0, nominal.stderr)
        self.assertEqual(nominal.stdout.count("skew_ps = "), 3)
        self.assertIn("stage_delay_ps", nominal.stdout)
        sample = self.run_post("10001")
        self.assertEqual(sample.returncode, 0, sample.stderr)
        self.assertNotIn("stage_delay_ps", sample.stdout)

    def test_post_script_fails_without_seed_variable(self):
        result = self.run_post(None)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("path_delay_ns", result.stdout)

    def test_post_script_fails_without_files(self):
        with tempfile.TemporaryDirectory() as folder:
            environment = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_VDD="1.2", SIGNOFF_SEED="")
            result = subprocess.run([sys.executable, "-m", "measure.chain"], env=environment,
                                    capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            self.assertNotIn("path_delay_ns", result.stdout)


if __name__ == "__main__":
    unittest.main()
