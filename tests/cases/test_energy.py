import os
import subprocess
import sys
import tempfile
import unittest

from measure.energy import measure
from measure.waves import MeasureError
from tests.cases.synth import edges, waves, write_wrdata

VDD = 1.2
NS = 1e-9


def clock(count):
    changes = []
    for k in range(count):
        changes += [((5 + 20 * k) * NS, 1), ((16 + 20 * k) * NS, 0)]
    return edges(0, changes, VDD)


def responses(count, skip=None, extra=None, valid_low_from=None):
    """done rises 13 ns into each cycle and falls at the next clk rise; valid high from the first done."""
    done, valid = [], [(18 * NS, 1)]
    for k in range(count):
        if k == extra:
            done += [((18 + 20 * k) * NS, 1), ((19 + 20 * k) * NS, 0), ((21 + 20 * k) * NS, 1),
                     ((25 + 20 * k) * NS, 0)]
        elif k != skip:
            done += [((18 + 20 * k) * NS, 1), ((25 + 20 * k) * NS, 0)]
    if valid_low_from is not None:
        valid.append((valid_low_from * NS, 0))
    return edges(0, done, VDD), edges(0, valid, VDD)


def bench(supply_ma, input_pulse_ma, stop_ns=126, skip=None, extra=None, valid_low_from=None):
    """Constant supply draw; each input meter carries +pulse then -pulse for 1 ns each cycle."""
    stop = stop_ns * NS
    done, valid = responses(7, skip, extra, valid_low_from)
    pulses = []
    for k in range(7):
        base = (6 + 20 * k) * NS
        pulses += [(base - 0.001 * NS, 0), (base, input_pulse_ma * 1e-3), (base + 1 * NS, input_pulse_ma * 1e-3),
                   (base + 1.001 * NS, -input_pulse_ma * 1e-3), (base + 2 * NS, -input_pulse_ma * 1e-3),
                   (base + 2.001 * NS, 0)]
    named = {
        "v(clk)": clock(7),
        "i(vdd)": [(0, -supply_ma * 1e-3), (stop, -supply_ma * 1e-3)],
        "i(vmeter_clk)": [(0, 0)] + pulses + [(stop, 0)],
        "v(xdut.done)": done,
        "v(valid)": valid,
    }
    return waves(named, stop, step=0.01 * NS)


class KnownAnswers(unittest.TestCase):
    def test_supply_energy_per_cycle(self):
        # 1 mA at 1.2 V for 20 ns is 24 pJ a response
        figures = measure(bench(1.0, 0.0), VDD)
        self.assertAlmostEqual(figures["supply_pj"], 24.0, delta=0.1)
        self.assertAlmostEqual(figures["energy_pj"], 24.0, delta=0.1)

    def test_supply_sign(self):
        self.assertLess(measure(bench(-1.0, 0.0), VDD)["supply_pj"], 0)

    def test_input_counts_charging_only(self):
        # 1 mA for 1 ns at 1.2 V is 1.2 pJ; the returning half is not counted
        figures = measure(bench(0.0, 1.0), VDD)
        self.assertAlmostEqual(figures["input_pj"], 1.2, delta=0.05)
        self.assertAlmostEqual(figures["energy_pj"], 1.2, delta=0.05)


class Responses(unittest.TestCase):
    def test_missing_done_fails(self):
        with self.assertRaises(MeasureError):
            measure(bench(1.0, 0.0, skip=4), VDD)

    def test_two_dones_in_a_cycle_fail(self):
        with self.assertRaises(MeasureError):
            measure(bench(1.0, 0.0, extra=3), VDD)

    def test_valid_low_at_a_closing_rise_fails(self):
        with self.assertRaises(MeasureError):
            measure(bench(1.0, 0.0, valid_low_from=100), VDD)

    def test_warm_up_cycles_are_not_judged(self):
        # a missing done and valid low during the warm-up are allowed
        figures = measure(bench(1.0, 0.0, skip=0), VDD)
        self.assertAlmostEqual(figures["supply_pj"], 24.0, delta=0.1)


class BadInput(unittest.TestCase):
    def test_no_whole_cycle_fails(self):
        with self.assertRaises(MeasureError):
            measure(bench(1.0, 0.0, stop_ns=40), VDD)

    def test_missing_supply_fails(self):
        data = bench(1.0, 0.0)
        del data["i(vdd)"]
        with self.assertRaises(MeasureError):
            measure(data, VDD)

    def test_missing_done_or_valid_fails(self):
        for name in ("v(xdut.done)", "v(valid)"):
            data = bench(1.0, 0.0)
            del data[name]
            with self.assertRaises(MeasureError):
                measure(data, VDD)

    def test_missing_meters_fail(self):
        data = bench(1.0, 0.0)
        del data["i(vmeter_clk)"]
        with self.assertRaises(MeasureError):
            measure(data, VDD)

    def test_post_script_fails_on_garbled_file(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "energy.txt"), "w") as handle:
                handle.write("time v(clk) i(vdd)\n0 0 0\n1e-9 garbage 0\n")
            environment = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_VDD="1.2")
            result = subprocess.run([sys.executable, "-m", "measure.energy"], env=environment,
                                    capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            self.assertNotIn("energy_pj", result.stdout)

    def test_post_script_reads_file(self):
        with tempfile.TemporaryDirectory() as folder:
            write_wrdata(os.path.join(folder, "energy.txt"), bench(1.0, 0.0))
            environment = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_VDD="1.2")
            result = subprocess.run([sys.executable, "-m", "measure.energy"], env=environment,
                                    capture_output=True, text=True)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertIn("energy_pj = 24", result.stdout)


if __name__ == "__main__":
    unittest.main()
