import os
import subprocess
import tempfile
import unittest

from measure import model_runs
from measure.spice_runs import EDGES, KINDS, ROOT, SETTINGS, SIDES, STAGES
from measure.waves import MeasureError

SCALARS = dict(model_runs.TYPICAL, offset_ps=0.0, jitter_ps=0.0)
NO_PULL = {(edge, setting): 0.0 for edge in EDGES for setting in SETTINGS}


def given_delays(straight_top=70.0, straight_bottom=71.0, crossed_top=80.0, crossed_bottom=78.0, last_crossed_top=90.0):
    delays = {}
    for position in range(STAGES):
        delays[(position, "straight", "top")] = straight_top
        delays[(position, "straight", "bottom")] = straight_bottom
        delays[(position, "crossed", "top")] = last_crossed_top if position == STAGES - 1 else crossed_top
        delays[(position, "crossed", "bottom")] = crossed_bottom
    return delays


class ModelCase(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.binary = model_runs.build(self.folder.name)

    def path(self, name):
        return os.path.join(self.folder.name, name)

    def race(self, races, chip=0, jitter_seed=1, name="run", **parameters):
        path = self.path(f"{name}_parameters.txt")
        values = dict(SCALARS, **parameters.pop("values", {}))
        model_runs.write_parameters(path, values, parameters.pop("pull", NO_PULL), **parameters)
        return model_runs.run(self.binary, path, races, chip, jitter_seed, name)

    def vvp(self, text, *arguments):
        path = self.path("parameters.txt")
        with open(path, "w") as handle:
            handle.write(text)
        with open(self.path("races.txt"), "w") as handle:
            handle.write("0000 0\n")
        return subprocess.run(["vvp", "-n", self.binary, f"+params={path}", f"+races={self.path('races.txt')}",
                               f"+responses={self.path('out.txt')}", *arguments], capture_output=True, text=True)

    def parameter_text(self, **parameters):
        path = self.path("whole.txt")
        model_runs.write_parameters(path, SCALARS, NO_PULL, delays=given_delays(), **parameters)
        with open(path) as handle:
            return handle.read()


class KnownSkews(ModelCase):
    def test_all_straight(self):
        # 16 stages of 70 ps on top and 71 ps on the bottom
        race = self.race([(0x0000, 0)], delays=given_delays())[0]
        self.assertAlmostEqual(race["top"], 1120.0, places=3)
        self.assertAlmostEqual(race["bottom"], 1136.0, places=3)
        self.assertAlmostEqual(race["skew"], 16.0, places=3)
        self.assertEqual(race["response"], 1)

    def test_all_crossed(self):
        # After 14 crossed stages both sides sit at 7 * (80 + 78) ps. Stage 14 leaves top at +80 and
        # bottom at +78, and stage 15 crosses them with 90 ps on top, so the bottom wins by 10 ps.
        race = self.race([(0xFFFF, 0)], delays=given_delays())[0]
        self.assertAlmostEqual(race["top"], 7 * 158.0 + 78.0 + 90.0, places=3)
        self.assertAlmostEqual(race["bottom"], 7 * 158.0 + 80.0 + 78.0, places=3)
        self.assertAlmostEqual(race["skew"], -10.0, places=3)
        self.assertEqual(race["response"], 0)

    def test_injector_step_adds_to_the_bottom(self):
        races = self.race([(0x0000, 3), (0x0000, -10)], delays=given_delays())
        self.assertAlmostEqual(races[0]["skew"], 16.0 + 3 * SCALARS["step_ps"], places=3)
        self.assertAlmostEqual(races[1]["skew"], 16.0 - 10 * SCALARS["step_ps"], places=3)
        self.assertEqual([race["response"] for race in races], [1, 0])

    def test_pull_halves_the_skew_at_each_stage(self):
        # With a pull of 0.25 each straight stage keeps half its input skew and adds 1 ps, so the
        # skew settles at 2 ps; a pull of the wrong sign would grow it past 1000 ps.
        pull = {key: 0.25 for key in NO_PULL}
        race = self.race([(0x0000, 0)], delays=given_delays(), pull=pull)[0]
        self.assertAlmostEqual(race["skew"], 2.0, places=3)
        self.assertAlmostEqual((race["top"] + race["bottom"]) / 2, 1128.0, places=3)

    def test_offset_sets_the_decision(self):
        races = self.race([(0x0000, 0)], delays=given_delays(), values={"offset_ps": 16.5})
        self.assertEqual(races[0]["response"], 0)


class ChipDraws(ModelCase):
    def nominal(self, value=75.0):
        return {(kind, setting, side): value for kind in KINDS for setting in SETTINGS for side in SIDES}

    def sigma(self, value):
        return {(edge, setting, side): value for edge in EDGES for setting in SETTINGS for side in SIDES}

    def test_chip_zero_is_nominal(self):
        race = self.race([(0x1234, 0)], nominal=self.nominal(), sigma=self.sigma(1.0))[0]
        self.assertAlmostEqual(race["skew"], 0.0, places=6)
        self.assertAlmostEqual(race["top"], 1200.0, places=3)

    def test_draw_scales_with_sigma_and_repeats(self):
        races = [(0x1234, 0), (0xBEEF, 0)]
        once = self.race(races, chip=7, nominal=self.nominal(), sigma=self.sigma(1.0), name="once")
        again = self.race(races, chip=7, nominal=self.nominal(), sigma=self.sigma(1.0), name="again")
        double = self.race(races, chip=7, nominal=self.nominal(), sigma=self.sigma(2.0), name="double")
        for first, second, third in zip(once, again, double):
            self.assertEqual(first["skew"], second["skew"])
            self.assertNotEqual(first["skew"], 0.0)
            self.assertAlmostEqual(third["skew"], 2 * first["skew"], places=2)

    def test_chips_differ(self):
        skews = [self.race([(0x1234, 0)], chip=chip, nominal=self.nominal(), sigma=self.sigma(1.0),
                           name=f"chip{chip}")[0]["skew"] for chip in (1, 2, 3)]
        self.assertEqual(len(set(skews)), 3)

    def test_jitter_follows_its_seed(self):
        values = {"jitter_ps": 1.0}
        first = self.race([(0x0000, 0)], jitter_seed=5, delays=given_delays(), values=values, name="first")
        second = self.race([(0x0000, 0)], jitter_seed=5, delays=given_delays(), values=values, name="second")
        other = self.race([(0x0000, 0)], jitter_seed=6, delays=given_delays(), values=values, name="other")
        self.assertEqual(first[0]["skew"], second[0]["skew"])
        self.assertNotEqual(first[0]["skew"], other[0]["skew"])
        self.assertLess(abs(first[0]["skew"] - 16.0), 6.0)


FORCED_BENCH = """`timescale 1ps/1fs
module forced;
  logic clk = 0, sleep = 1;
  logic [15:0] c = 16'h1234;
  logic [4:0] inj_top = 0, inj_bottom = 0;
  wire response, flag, valid;
  kazrace_model dut (.*);
  always #10000 clk = ~clk;
  initial begin
    dut.force_skew(16'h1234, dut.offset_ps() - 2.5 * dut.step_ps());
    dut.force_skew_at(16'h1234, -3, dut.offset_ps() + 1.0);
    #5000 sleep = 0;
    for (int step = -4; step <= 4; step++) begin
      @(posedge clk);
      inj_top = (step < 0) ? -step : 0;
      inj_bottom = (step > 0) ? step : 0;
      repeat (2) @(posedge clk);
      $display("step %0d response %b valid %b", step, response, valid);
    end
    $finish(0);
  end
endmodule
"""


class ForcedSkews(unittest.TestCase):
    def test_flip_placed_at_a_step(self):
        with tempfile.TemporaryDirectory() as folder:
            bench = os.path.join(folder, "forced.sv")
            with open(bench, "w") as handle:
                handle.write(FORCED_BENCH)
            binary = os.path.join(folder, "forced.vvp")
            compiled = subprocess.run(["iverilog", "-g2012", "-o", binary, model_runs.MODEL, bench],
                                      capture_output=True, text=True)
            self.assertEqual(compiled.returncode, 0, compiled.stderr)
            result = subprocess.run(["vvp", "-n", binary], capture_output=True, text=True)
            self.assertEqual(result.returncode, 0, result.stderr)
            responses = {int(line.split()[1]): line.split()[3] for line in result.stdout.splitlines()
                         if line.startswith("step ")}
            # 1 from step 3 up, and at step -3 alone the pinned skew
            self.assertEqual(responses, {-4: "0", -3: "1", -2: "0", -1: "0", 0: "0", 1: "0", 2: "0", 3: "1", 4: "1"})
            self.assertNotIn("valid 0", result.stdout)


class BadParameters(ModelCase):
    def assert_refused(self, text, words):
        result = self.vvp(text)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn(words, result.stdout + result.stderr)

    def test_complete_file_runs(self):
        result = self.vvp(self.parameter_text())
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)

    def test_missing_scalar_fails(self):
        text = "".join(line + "\n" for line in self.parameter_text().splitlines() if not line.startswith("tau_ps"))
        self.assert_refused(text, "scalar parameter is missing")

    def test_missing_pull_fails(self):
        text = "".join(line + "\n" for line in self.parameter_text().splitlines() if not line.startswith("pull rise"))
        self.assert_refused(text, "pull is missing")

    def test_some_stage_delays_fail(self):
        text = "".join(line + "\n" for line in self.parameter_text().splitlines() if not line.startswith("delay 15"))
        self.assert_refused(text, "60 of 64 stage delays")

    def test_missing_sigma_fails(self):
        text = "".join(line + "\n" for line in self.parameter_text().splitlines() if not line.startswith("delay"))
        self.assert_refused(text, "missing")

    def test_garbled_number_fails(self):
        self.assert_refused(self.parameter_text().replace("tau_ps 22.5", "tau_ps twenty"), "no number")

    def test_unknown_name_fails(self):
        self.assert_refused(self.parameter_text() + "gain_ps 3\n", "unknown parameter")

    def test_bad_position_fails(self):
        self.assert_refused(self.parameter_text().replace("delay 3 straight top", "delay x straight top"),
                            "unreadable delay line")

    def test_missing_file_fails(self):
        result = subprocess.run(["vvp", "-n", self.binary, f"+params={self.path('none.txt')}"],
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)

    def test_missing_trace_fails_the_run(self):
        with self.assertRaises(MeasureError):
            model_runs.read_trace(self.path("none.txt"))


if __name__ == "__main__":
    unittest.main()
