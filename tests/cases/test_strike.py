import tempfile
import unittest

from measure.strike import measure, read_record
from measure.waves import MeasureError
from tests.cases.synth import assert_records_fail, edges, run_post, waves, write_races

VDD = 1.2
RAIL = 1.19
NS = 1e-9
PS = 1e-12
STOP = 3.2 * NS
PEAK = 6.67e-3


def struck(skew_ps=20.0, decided_ns=1.3, main_ns=1.3, strike_ns=1.32, shadow_clock_ns=1.45, flips=True, flag_pin=1,
           response_pin=None, valid_pin=1, spared_ma=0.0):
    """One race: the main sampler decides at decided_ns and main follows at main_ns; the strike is 5 ps
    up, 10 ps flat and 5 ps down, and the latch flips 20 ps after it starts."""
    natural = 1 if skew_ps > 0 else 0
    flipped = 1 - natural if flips else natural
    response_pin = flipped if response_pin is None else response_pin
    winner_low, winner_high = ("v(xcore.q)", "v(xcore.qb)") if natural else ("v(xcore.qb)", "v(xcore.q)")
    sense_falling, sense_staying = (("v(xcore.xarbiter.sense_top)", "v(xcore.xarbiter.sense_bottom)") if natural
                                    else ("v(xcore.xarbiter.sense_bottom)", "v(xcore.xarbiter.sense_top)"))
    start = strike_ns * NS
    pulse = [(0, 0), (start, 0), (start + 5 * PS, PEAK), (start + 15 * PS, PEAK), (start + 20 * PS, 0), (STOP, 0)]
    quiet = [(0, 0), (STOP, spared_ma * 1e-3)]
    named = {
        "v(vgated)": [(0, RAIL), (STOP, RAIL)],
        "v(clk)": edges(0, [(0.1 * NS, 1), (0.9 * NS, 0), (3.0 * NS, 1)], VDD),
        "v(in_top)": edges(0, [(1 * NS, 1)], RAIL),
        "v(in_bottom)": edges(0, [(1 * NS + skew_ps * PS, 1)], RAIL),
        "v(xcore.arbiter_clock)": edges(0, [(1.1 * NS, 1)], RAIL),
        "v(xcore.xshadow.shadow_clock)": edges(0, [(shadow_clock_ns * NS, 1)], RAIL),
        "v(xcore.main)": edges(1 - natural, [(main_ns * NS, natural)], RAIL),
        sense_falling: edges(1, [(decided_ns * NS, 0)], RAIL),
        sense_staying: edges(1, [], RAIL),
        "v(xcore.shadow)": edges(natural, [(1.5 * NS, flipped)], RAIL),
        winner_low: edges(1, [(1.05 * NS, 0)] + [(start + 20 * PS, 1)] * flips, RAIL),
        winner_high: edges(1, [(start + 10 * PS, 0)] * flips, RAIL),
        "v(done)": edges(0, [(1.8 * NS, 1)], RAIL),
        "v(response)": edges(natural, [(2.0 * NS, response_pin)], VDD),
        "v(flag)": edges(0, [(2.0 * NS, flag_pin)], VDD),
        "v(valid)": edges(0, [(2.0 * NS, valid_pin)], VDD),
        "i(vmeter_qb)": pulse if natural else quiet,
        "i(vmeter_q)": quiet if natural else pulse,
    }
    return waves(named, STOP, step=1 * PS)


def pair(**options):
    return [(20.0, struck(20.0, **options)), (-20.0, struck(-20.0, **options))]


class KnownAnswers(unittest.TestCase):
    def test_right_races(self):
        figures = measure(pair(), VDD)
        self.assertEqual(figures["strike_errors"], 0)
        # 6.67 mA over 15 ps of flat top and two 5 ps edges
        self.assertAlmostEqual(figures["strike_fc"], 100.0, delta=1.0)
        self.assertAlmostEqual(figures["main_to_strike_ps"], 12.0, delta=1.5)
        self.assertAlmostEqual(figures["strike_to_shadow_ps"], 110.0, delta=1.5)

    def test_flag_pin_stuck_low_counts(self):
        self.assertEqual(measure(pair(flag_pin=0), VDD)["strike_errors"], 2)

    def test_response_following_main_counts(self):
        races = [(20.0, struck(20.0, response_pin=1)), (-20.0, struck(-20.0))]
        self.assertEqual(measure(races, VDD)["strike_errors"], 1)

    def test_valid_low_at_the_sample_counts(self):
        self.assertEqual(measure(pair(valid_pin=0), VDD)["strike_errors"], 2)

    def test_strike_before_main_decided_counts(self):
        races = [(20.0, struck(20.0)), (-20.0, struck(-20.0, decided_ns=1.33))]
        self.assertEqual(measure(races, VDD)["strike_errors"], 1)

    def test_main_output_after_the_strike_is_right(self):
        # the sampler has decided before the strike, and its hold latch brings main out later
        figures = measure(pair(main_ns=1.5), VDD)
        self.assertEqual(figures["strike_errors"], 0)
        self.assertAlmostEqual(figures["main_to_strike_ps"], 12.0, delta=1.5)

    def test_main_disturbed_by_the_strike_counts(self):
        races = pair()
        races[0][1]["v(xcore.main)"] = waves({"m": edges(0, [(1.3 * NS, 1), (1.4 * NS, 0)], RAIL)}, STOP, 1 * PS)["m"]
        self.assertEqual(measure(races, VDD)["strike_errors"], 1)

    def test_strike_ending_after_the_shadow_clock_counts(self):
        self.assertEqual(measure(pair(shadow_clock_ns=1.335), VDD)["strike_errors"], 2)

    def test_latch_not_flipped_counts(self):
        self.assertEqual(measure(pair(flips=False, response_pin=None), VDD)["strike_errors"], 2)

    def test_done_after_the_last_host_sample_counts(self):
        races = pair()
        races[1][1]["v(done)"] = waves({"d": edges(0, [(3.1 * NS, 1)], RAIL)}, STOP, 1 * PS)["d"]
        self.assertEqual(measure(races, VDD)["strike_errors"], 1)

    def test_earliest_timing_in_both_orders(self):
        for late in (0, 1):
            races = pair()
            races[late] = (races[late][0], struck(races[late][0], strike_ns=1.35))
            figures = measure(races, VDD)
            self.assertAlmostEqual(figures["main_to_strike_ps"], 12.0, delta=1.5)
            self.assertAlmostEqual(figures["strike_to_shadow_ps"], 80.0, delta=1.5)


class BadInput(unittest.TestCase):
    def test_one_sign_only_fails(self):
        with self.assertRaises(MeasureError):
            measure([(20.0, struck(20.0)), (21.0, struck(21.0))], VDD)

    def test_strike_on_the_wrong_node_fails(self):
        with self.assertRaises(MeasureError):
            measure(pair(spared_ma=2.0), VDD)

    def test_race_without_a_winner_fails(self):
        with self.assertRaises(MeasureError):
            measure([(0.0, struck(0.5)), (-20.0, struck(-20.0))], VDD)

    def test_missing_wave_fails(self):
        races = pair()
        del races[1][1]["v(flag)"]
        with self.assertRaises(MeasureError):
            measure(races, VDD)

    def test_no_race_fails(self):
        with self.assertRaises(MeasureError):
            measure([], VDD)

    def test_garbled_record_fails(self):
        assert_records_fail(self, read_record, ("races at launch skews in ps\nrace 20\n", "race 20 strike_20.txt\n",
                                                "races at launch skews in ps\nrace inf strike_inf.txt\n"))

    def test_post_script_fails_without_files(self):
        with tempfile.TemporaryDirectory() as folder:
            result = run_post("measure.strike", folder, "1.2")
            self.assertNotEqual(result.returncode, 0)
            self.assertNotIn("strike_errors", result.stdout)

    def test_post_script_reads_files(self):
        with tempfile.TemporaryDirectory() as folder:
            write_races(folder, "strike.txt", ["races at launch skews in ps"],
                        [(f"{skew:g}", data) for skew, data in pair(flag_pin=0)])
            result = run_post("measure.strike", folder, "1.2")
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertIn("strike_errors = 2", result.stdout)

if __name__ == "__main__":
    unittest.main()
