import math
import os
import subprocess
import sys
import tempfile
import unittest

from measure.sleep import measure
from measure.waves import MeasureError
from tests.cases.synth import waves, write_wrdata

VDD = 1.32
US = 1e-6
NA = 1e-9


def sleeping(supply_na=12.0, input_na=3.0, rail_v=0.006, collapse_us=0.5, stop_us=4.0, tau_us=None):
    """Supply current high while the rail collapses, then flat; drawn from vdd, so i(vdd) is negative."""
    if tau_us is None:
        supply = [(0, -2000 * NA), (collapse_us * US, -2000 * NA), (collapse_us * US + 0.01 * US, -supply_na * NA),
                  (stop_us * US, -supply_na * NA)]
    else:
        count = 40
        supply = [(k * stop_us / count * US,
                   -supply_na * NA * (1 + 4 * math.exp(-k * stop_us / count / tau_us))) for k in range(count + 1)]
    named = {
        "i(vdd)": supply,
        "input_current": [(0, input_na * NA), (stop_us * US, input_na * NA)],
        "v(xdut.vgated)": [(0, VDD), (collapse_us * US, rail_v), (stop_us * US, rail_v)],
    }
    return waves(named, stop_us * US, step=0.01 * US)


class KnownAnswers(unittest.TestCase):
    def test_flat_late_window(self):
        figures = measure(sleeping(), VDD)
        self.assertAlmostEqual(figures["leakage_na"], 12.0, delta=0.01)
        self.assertAlmostEqual(figures["input_leakage_na"], 3.0, delta=0.01)
        self.assertAlmostEqual(figures["vgated_v"], 0.006, delta=1e-6)

    def test_collapse_is_outside_the_window(self):
        # a whole-run average would give about 260 nA here
        figures = measure(sleeping(supply_na=7.0, collapse_us=1.5), VDD)
        self.assertAlmostEqual(figures["leakage_na"], 7.0, delta=0.01)

    def test_current_into_vdd_is_negative_leakage(self):
        data = sleeping()
        data["i(vdd)"].value = [-value for value in data["i(vdd)"].value]
        self.assertLess(measure(data, VDD)["leakage_na"], -11.0)


class BadInput(unittest.TestCase):
    def test_current_still_falling_fails(self):
        with self.assertRaises(MeasureError):
            measure(sleeping(tau_us=1.5), VDD)

    def test_rail_not_collapsed_fails(self):
        with self.assertRaises(MeasureError):
            measure(sleeping(rail_v=0.9), VDD)

    def test_missing_wave_fails(self):
        data = sleeping()
        del data["input_current"]
        with self.assertRaises(MeasureError):
            measure(data, VDD)

    def test_post_script_fails_without_file(self):
        with tempfile.TemporaryDirectory() as folder:
            environment = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_VDD="1.32")
            result = subprocess.run([sys.executable, "-m", "measure.sleep"], env=environment,
                                    capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            self.assertNotIn("leakage_na", result.stdout)

    def test_post_script_fails_on_garbled_file(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "sleep.txt"), "w") as handle:
                handle.write("time i(vdd) input_current v(xdut.vgated)\n0 -1e-8 3e-9\n1e-6 x 3e-9 0.01\n")
            environment = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_VDD="1.32")
            result = subprocess.run([sys.executable, "-m", "measure.sleep"], env=environment,
                                    capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            self.assertNotIn("leakage_na", result.stdout)

    def test_post_script_reads_file(self):
        with tempfile.TemporaryDirectory() as folder:
            write_wrdata(os.path.join(folder, "sleep.txt"), sleeping(supply_na=21.0))
            environment = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_VDD="1.32")
            result = subprocess.run([sys.executable, "-m", "measure.sleep"], env=environment,
                                    capture_output=True, text=True)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertIn("leakage_na = 21", result.stdout)


if __name__ == "__main__":
    unittest.main()
