import math
import os
import tempfile
import unittest

from measure.waves import MeasureError, Wave, final_rail, finite, read_races, read_wrdata, regeneration_tau
from tests.cases.synth import write_wrdata


class Crossings(unittest.TestCase):
    def setUp(self):
        self.ramp = Wave([0, 1e-9, 2e-9, 3e-9], [0, 1.2, 1.2, 0], "ramp")

    def test_rise_and_fall_at_half_supply(self):
        self.assertAlmostEqual(self.ramp.first_crossing(0.6, "rise"), 0.5e-9, delta=1e-15)
        self.assertAlmostEqual(self.ramp.first_crossing(0.6, "fall"), 2.5e-9, delta=1e-15)

    def test_window_excludes_earlier_edge(self):
        self.assertAlmostEqual(self.ramp.first_crossing(0.6, "either", start=1e-9), 2.5e-9, delta=1e-15)

    def test_no_crossing_fails(self):
        with self.assertRaises(MeasureError):
            self.ramp.first_crossing(1.5, "rise")

    def test_levels(self):
        self.assertEqual(self.ramp.level(1.5e-9, 1.2), 1)
        self.assertEqual(self.ramp.level(2.95e-9, 1.2), 0)
        self.assertIsNone(self.ramp.level(0.5e-9, 1.2))

    def test_outside_run_fails(self):
        with self.assertRaises(MeasureError):
            self.ramp.at(4e-9)


class Settled(unittest.TestCase):
    def test_last_entry_into_full_level(self):
        # rings back out of the band once, then enters for good at 2.9 ns
        wave = Wave([0, 1e-9, 2e-9, 2.5e-9, 3e-9, 5e-9], [0, 1.2, 1.0, 1.0, 1.2, 1.2], "ring")
        entered = wave.settled(1.2, 0, 5e-9)
        self.assertAlmostEqual(entered, 2.5e-9 + 0.5e-9 * (1.08 - 1.0) / 0.2, delta=1e-15)

    def test_low_level(self):
        wave = Wave([0, 1e-9, 2e-9], [1.2, 0, 0], "fall")
        self.assertAlmostEqual(wave.settled(1.2, 0, 2e-9), 0.9e-9, delta=1e-15)

    def test_not_settled_fails(self):
        wave = Wave([0, 1e-9], [0, 0.6], "half")
        with self.assertRaises(MeasureError):
            wave.settled(1.2, 0, 1e-9)


class Tau(unittest.TestCase):
    def exponential(self, tau, sign):
        grid = [index * 1e-12 for index in range(2000)]
        return Wave(grid, [sign * 1e-3 * math.exp(t / tau) for t in grid], "dv")

    def test_known_time_constant(self):
        for tau in (30e-12, 100e-12):
            self.assertAlmostEqual(regeneration_tau(self.exponential(tau, 1), 0.02, 0.2, 0), tau,
                                   delta=0.01 * tau)

    def test_sign_of_difference_does_not_matter(self):
        self.assertAlmostEqual(regeneration_tau(self.exponential(50e-12, -1), 0.02, 0.2, 0), 50e-12,
                               delta=0.5e-12)

    def test_bad_levels_fail(self):
        with self.assertRaises(MeasureError):
            regeneration_tau(self.exponential(50e-12, 1), 0.2, 0.02, 0)


class Files(unittest.TestCase):
    def test_round_trip(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "w.txt")
            write_wrdata(path, {"v(a)": Wave([0, 1e-9], [0, 1.2]), "v(b)": Wave([0, 1e-9], [1.2, 0])})
            waves = read_wrdata(path)
            self.assertEqual(waves["v(b)"].value, [1.2, 0])

    def test_extracted_core_nets_keep_their_schematic_names(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "w.txt")
            write_wrdata(path, {"v(xcore.xshadow_shadow_clock)": Wave([0, 1e-9], [0, 1.2]),
                                "v(xdut.xcore.xinjector_top_cap0)": Wave([0, 1e-9], [0.3, 0.3]),
                                "v(xcore.q)": Wave([0, 1e-9], [1.2, 0])})
            waves = read_wrdata(path)
        self.assertEqual(waves["v(xcore.xshadow.shadow_clock)"].value, [0, 1.2])
        self.assertEqual(waves["v(xdut.xcore.xinjector_top.cap0)"].value, [0.3, 0.3])
        self.assertNotIn("v(xcore.xshadow.shadow.clock)", waves)
        self.assertEqual(waves["v(xcore.q)"].value, [1.2, 0])

    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            read_wrdata("/nonexistent/wave.txt")

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "w.txt")
            for text in ("time v(a)\n0 0\n1e-9 x\n", "time v(a)\n0 0\n1e-9\n", "0 0\n1 1\n",
                         "time v(a)\n0 0\n1e-9 nan\n", "time v(a)\n"):
                with open(path, "w") as handle:
                    handle.write(text)
                with self.assertRaises(MeasureError):
                    read_wrdata(path)



class Records(unittest.TestCase):
    def write(self, folder, text):
        path = os.path.join(folder, "record.txt")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def test_races_and_other_lines(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.write(folder, "header\nrace -2.5 a.txt\nmark 7\nrace 4 b.txt\n")
            races, others = read_races(path, "header", finite, {"mark": lambda fields: int(fields[1])})
            self.assertEqual(races, [(-2.5, "a.txt"), (4.0, "b.txt")])
            self.assertEqual(others, {"mark": [7]})

    def test_unknown_word_and_missing_file_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.write(folder, "header\nrace 1 a.txt\nmark 7\n")
            with self.assertRaises(MeasureError):
                read_races(path, "header", finite)
            with self.assertRaises(MeasureError):
                read_races(os.path.join(folder, "none.txt"), "header", finite)


class Rail(unittest.TestCase):
    def test_rail_at_the_end(self):
        waves = {"v(vgated)": Wave([0.0, 1e-9], [1.2, 1.1]), "v(x)": Wave([0.0, 1e-9], [0.0, 0.0])}
        self.assertAlmostEqual(final_rail(waves, ["v(vgated)", "v(x)"]), 1.1)

    def test_missing_wave_or_collapsed_rail_fails(self):
        waves = {"v(vgated)": Wave([0.0, 1e-9], [1.2, 0.0])}
        with self.assertRaises(MeasureError):
            final_rail(waves, ["v(vgated)", "v(x)"])
        with self.assertRaises(MeasureError):
            final_rail(waves, ["v(vgated)"])

if __name__ == "__main__":
    unittest.main()
