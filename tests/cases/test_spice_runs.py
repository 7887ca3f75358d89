import math
import os
import tempfile
import unittest

from measure import spice_runs
from measure.spice_runs import EDGES, SETTINGS, SIDES, STAGES
from measure.waves import MeasureError
from tests.cases.synth import edges, waves

RAIL = 1.2
PS = 1e-12
NS = 1e-9

SAMPLE_HEADER = """* tt sample 1
.lib /kit/models/cornerMOSlv.lib mos_tt_mismatch
.lib /kit/models/cornerMOShv.lib mos_tt_mismatch
.lib /kit/models/cornerRES.lib res_typ_mismatch
.lib /kit/models/cornerCAP.lib cap_typ_mismatch
.lib /kit/models/cornerHBT.lib hbt_typ_mismatch
.lib /kit/models/cornerDIO.lib dio_tt
.include /kit/models/sg13g2_bondpad.lib
.option seed=1 reltol=1e-4
.temp 27
.param vdd=1.2
"""

SLOW = {"process": "ss", "vdd": 1.08, "temp": -40.0, "res": "wcs", "cap": "wcs", "hbt": "wcs"}


class Headers(unittest.TestCase):
    def test_nominal_header_drops_mismatch_and_seed(self):
        text = spice_runs.nominal_header(SAMPLE_HEADER)
        self.assertNotIn("_mismatch", text)
        self.assertNotIn("seed", text)
        self.assertIn("cornerMOSlv.lib mos_tt\n", text)
        self.assertIn(".option reltol=1e-4", text)

    def test_mismatch_header_has_its_seed(self):
        text = spice_runs.mismatch_header(spice_runs.nominal_header(SAMPLE_HEADER), 7)
        self.assertIn("cornerMOSlv.lib mos_tt_mismatch\n", text)
        self.assertIn("cornerDIO.lib dio_tt\n", text)
        self.assertIn(".option seed=7", text)

    def test_corner_header_moves_models_temperature_and_supply(self):
        text = spice_runs.corner_header(SAMPLE_HEADER, SLOW)
        self.assertIn("cornerMOSlv.lib mos_ss\n", text)
        self.assertIn("cornerMOShv.lib mos_ss\n", text)
        self.assertIn("cornerRES.lib res_wcs\n", text)
        self.assertIn("cornerDIO.lib dio_ss\n", text)
        self.assertIn(".temp -40.0\n", text)
        self.assertIn(".param vdd=1.08\n", text)
        self.assertNotIn("mos_tt", text)

    def test_header_without_temperature_fails(self):
        with self.assertRaises(MeasureError):
            spice_runs.corner_header(SAMPLE_HEADER.replace(".temp 27\n", ""), SLOW)

    def test_corners_of_the_limits(self):
        corners = spice_runs.read_corners()
        self.assertEqual(corners["slow"]["process"], "ss")
        self.assertEqual(corners["fast"]["vdd"], 1.32)
        self.assertEqual(corners["tt"]["temp"], 27.0)

    def test_garbled_limits_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "limits.toml")
            for text in ("[[corner]]\nname = \"tt\"\nprocess = \n", "[[corner]]\nname = \"tt\"\nprocess = \"tt\"\n"
                         "vdd = 1.2\ntemp = 27\n"):
                with open(path, "w") as handle:
                    handle.write(text)
                with self.subTest(text=text), self.assertRaises(MeasureError):
                    spice_runs.read_corners(path)

    def test_missing_header_fails(self):
        environment = dict(os.environ)
        os.environ["SIGNOFF_HEADER"] = "/nonexistent/header.spice"
        try:
            with self.assertRaises(MeasureError):
                spice_runs.read_header()
        finally:
            os.environ.clear()
            os.environ.update(environment)


# ONE-STAGE RUNS

LAUNCH_RISE = 0.3 * NS
LAUNCH_FALL = 1.1 * NS
STOP = 2.2 * NS


def node(start, first, second):
    """A node that starts at a level and changes at first, then back at second."""
    return edges(start, [(first, 1 - start), (second, start)], RAIL)


def stage_run(setting, launch=55.0, rise=78.0, fall=61.0, end=131.0, pull=0.1, skew=8.0, stretch=1.0):
    """Synthetic waves of the corner deck; delays in ps, every stage answers exactly as given."""
    named = {"v(vgated)": [(0, RAIL), (STOP, RAIL)]}
    launch, rise, fall, end = launch * stretch, rise * stretch, fall * stretch, end * stretch
    named["v(launch)"] = node(0, LAUNCH_RISE, LAUNCH_FALL)
    named["v(launch_end)"] = node(0, LAUNCH_RISE + 5 * PS, LAUNCH_FALL + 5 * PS)

    # driver outputs fall on the rising launch; the inner stage's answer follows its feed
    inputs = {"top": (LAUNCH_RISE + launch * PS, LAUNCH_FALL + 50 * PS),
              "bottom": (LAUNCH_RISE + launch * PS, LAUNCH_FALL + 50 * PS)}
    for side in SIDES:
        named[f"v(in_{side})"] = node(1, *inputs[side])
        feed = inputs[spice_runs.source(setting, side, "top", "bottom")]
        named[f"v(out_{side})"] = node(0, feed[0] + rise * PS, feed[1] + fall * PS)
        named[f"v(end_in_{side})"] = node(1, LAUNCH_RISE + 60 * PS, LAUNCH_FALL + 60 * PS)
        named[f"v(end_{side})"] = node(0, LAUNCH_RISE + (60 + end) * PS, LAUNCH_FALL + (60 + fall) * PS)

    # skewed blocks: the bottom input late by skew in plus, the top in minus
    for block, late in (("plus", "bottom"), ("minus", "top")):
        arrive = {side: (LAUNCH_RISE + launch * PS + (skew * PS if side == late else 0),
                         LAUNCH_FALL + 50 * PS + (skew * PS if side == late else 0)) for side in SIDES}
        for side in SIDES:
            named[f"v({block}_in_{side})"] = node(1, *arrive[side])
        for side in SIDES:
            own = arrive[spice_runs.source(setting, side, "top", "bottom")]
            other = arrive[spice_runs.source(setting, "bottom" if side == "top" else "top", "top", "bottom")]
            named[f"v({block}_out_{side})"] = node(0, own[0] + (rise + pull * (other[0] - own[0]) / PS) * PS,
                                                   own[1] + (fall + pull * (other[1] - own[1]) / PS) * PS)
    return waves(named, STOP, step=1 * PS)


class StageDelays(unittest.TestCase):
    def test_known_delays_and_pull(self):
        found = spice_runs.stage_delays({0: stage_run("straight"), 1: stage_run("crossed", rise=59.0, fall=80.0)})
        nominal = found["nominal"]
        for side in SIDES:
            self.assertAlmostEqual(nominal[("launch", "straight", side)], 55.0, delta=0.05)
            self.assertAlmostEqual(nominal[("rise", "straight", side)], 78.0, delta=0.05)
            self.assertAlmostEqual(nominal[("fall", "straight", side)], 61.0, delta=0.05)
            self.assertAlmostEqual(nominal[("rise", "crossed", side)], 59.0, delta=0.05)
            self.assertAlmostEqual(nominal[("fall", "crossed", side)], 80.0, delta=0.05)
            self.assertAlmostEqual(nominal[("end", "straight", side)], 131.0, delta=0.05)
        for key, value in found["pull"].items():
            self.assertAlmostEqual(value, 0.1, delta=0.005, msg=str(key))

    def test_pull_sign(self):
        found = spice_runs.stage_delays({0: stage_run("straight", pull=-0.05), 1: stage_run("crossed", pull=-0.05)})
        for value in found["pull"].values():
            self.assertAlmostEqual(value, -0.05, delta=0.005)

    def test_doubled_delays_are_read_doubled(self):
        found = spice_runs.stage_delays({0: stage_run("straight", stretch=2.0), 1: stage_run("crossed", stretch=2.0)})
        self.assertAlmostEqual(found["nominal"][("rise", "straight", "top")], 156.0, delta=0.1)

    def test_output_before_input_fails(self):
        with self.assertRaises(MeasureError):
            spice_runs.stage_delays({0: stage_run("straight", rise=-20.0), 1: stage_run("crossed")})

    def test_missing_node_fails(self):
        broken = stage_run("straight")
        del broken["v(end_top)"]
        with self.assertRaises(MeasureError):
            spice_runs.stage_delays({0: broken, 1: stage_run("crossed")})

    def test_glitch_fails(self):
        broken = stage_run("straight")
        broken["v(out_top)"] = waves({"glitch": edges(0, [(0.5 * NS, 1), (0.6 * NS, 0), (0.7 * NS, 1),
                                                            (1.3 * NS, 0)], RAIL)}, STOP, step=1 * PS)["glitch"]
        with self.assertRaises(MeasureError):
            spice_runs.stage_delays({0: broken, 1: stage_run("crossed")})


def mismatch_run(setting, delays):
    """Synthetic chain of stage 0 and stages 1 to 25; delays[(stage, side)] in ps for every edge."""
    named = {"v(vgated)": [(0, RAIL), (STOP * 3, RAIL)], "v(launch)": node(0, LAUNCH_RISE, LAUNCH_FALL)}
    times = {"top": (LAUNCH_RISE + 50 * PS, LAUNCH_FALL + 50 * PS)}
    times["bottom"] = times["top"]
    named["v(top1)"] = node(1, *times["top"])
    named["v(bottom1)"] = node(1, *times["bottom"])
    for stage in range(1, spice_runs.MISMATCH_STAGES + 1):
        new = {}
        for side in SIDES:
            feed = times[spice_runs.source(setting, side, "top", "bottom")]
            new[side] = tuple(when + delays[(stage, side)] * PS for when in feed)
            named[f"v({side}{stage + 1})"] = node(0 if stage % 2 else 1, *new[side])
        times = new
    return waves(named, STOP * 3, step=1 * PS)


class MismatchSigmas(unittest.TestCase):
    def test_known_sigma(self):
        # alternating 70 and 74 ps: a spread of 2 ps about 72 (sample standard deviation 2.04)
        delays = {(stage, side): 70.0 + 4 * (stage % 2) for stage in range(1, 26) for side in SIDES}
        samples = spice_runs.mismatch_samples({0: mismatch_run("straight", delays), 1: mismatch_run("crossed", delays)})
        sigmas = spice_runs.sigmas(samples)
        expected = math.sqrt(24 * 4 / 23)
        for key, value in sigmas.items():
            self.assertAlmostEqual(value, expected, delta=0.02, msg=str(key))

    def test_no_spread_fails(self):
        delays = {(stage, side): 72.0 for stage in range(1, 26) for side in SIDES}
        samples = spice_runs.mismatch_samples({0: mismatch_run("straight", delays), 1: mismatch_run("crossed", delays)})
        with self.assertRaises(MeasureError):
            spice_runs.sigmas(samples)

    def test_short_sample_fails(self):
        with self.assertRaises(MeasureError):
            spice_runs.sigmas({("fall", "straight", "top"): [1.0, 2.0]})


class Noise(unittest.TestCase):
    def test_jitter_of_32_outputs(self):
        # 2 mV over 40 mV/ps is 0.05 ps an output, sqrt(32) of them a race
        self.assertAlmostEqual(spice_runs.race_jitter(0.002, 0.04), 0.05 * math.sqrt(32), places=6)

    def test_noise_record(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "noise.txt")
            for text, good in (("trip 0.6\nonoise 0.0019\n", True), ("trip 0.6\nonoise \n", False),
                               ("trip 0.6\n", False), ("trip 0.6\nonoise nan\n", False)):
                with open(path, "w") as handle:
                    handle.write(text)
                with self.subTest(text=text):
                    if good:
                        self.assertEqual(spice_runs.read_noise(path), (0.6, 0.0019))
                    else:
                        with self.assertRaises(MeasureError):
                            spice_runs.read_noise(path)


# WHOLE-PATH RUN

def path_run(challenges, delays, pull=0.0, glitch=None):
    """Synthetic path waves: delays[(stage, setting, side)] in ps, each output pulled by pull of its input skew."""
    stop = len(challenges) * spice_runs.PERIOD
    names = {side: spice_runs.path_nodes(side) for side in SIDES}
    points = {node: [] for side in SIDES for node in names[side]}
    for race, challenge in enumerate(challenges):
        rise = race * spice_runs.PERIOD + spice_runs.LAUNCH_AT + spice_runs.EDGE / 2
        fall = rise + spice_runs.LAUNCH_HIGH
        times = {"top": rise, "bottom": rise}
        points["launch"] += [(rise, 1), (fall, 0)]
        for stage in range(STAGES):
            crossed = (challenge >> stage) & 1
            setting = SETTINGS[crossed]
            feed = {"top": times["bottom"] if crossed else times["top"],
                    "bottom": times["top"] if crossed else times["bottom"]}
            times = {"top": feed["top"] + delays[(stage, setting, "top")] * PS + pull * (feed["bottom"] - feed["top"]),
                     "bottom": feed["bottom"] + delays[(stage, setting, "bottom")] * PS
                     + pull * (feed["top"] - feed["bottom"])}
            level = 0 if stage % 2 == 0 else 1
            for side in SIDES:
                points[names[side][stage + 1]] += [(times[side], level), (fall + 0.5 * NS + stage * 20 * PS, 1 - level)]
    named = {"v(vgated)": [(0, RAIL), (stop, RAIL)]}
    for name, changes in points.items():
        # launch starts low, so the outputs of stages 0, 2, 4 and so on start high
        position = names["top"].index(name) if name in names["top"] else names["bottom"].index(name)
        start = position % 2
        if glitch == name:
            changes = changes + [(changes[0][0] - 40 * PS, 1 - start), (changes[0][0] - 30 * PS, start)]
        named[f"v({name})"] = edges(start, changes, RAIL, ramp=10 * PS)
    return waves(named, stop, step=1 * PS)


def chip_delays(seed=3):
    delays = {}
    for stage in range(STAGES):
        for index, (setting, side) in enumerate((s, d) for s in SETTINGS for d in SIDES):
            delays[(stage, setting, side)] = 70.0 + ((stage * 7 + index * 3 + seed) % 5) - 2.0
    return delays


class PathRaces(unittest.TestCase):
    def test_path_delay_and_skew(self):
        delays = {(stage, setting, side): 75.0 + (1.0 if side == "bottom" else 0.0)
                  for stage in range(STAGES) for setting in SETTINGS for side in SIDES}
        races = spice_runs.path_races(path_run([0x0000], delays), [0x0000])
        self.assertAlmostEqual(spice_runs.path_delay(races[0]), 16 * 75.5, delta=0.05)
        self.assertAlmostEqual(spice_runs.path_skew(races[0]), 16.0, delta=0.05)

    def test_fitted_delays_and_pull_predict(self):
        fitting = [0x0000, 0xFFFF, 0x5555, 0xAAAA]
        delays = chip_delays()
        waves_found = path_run(fitting, delays, pull=0.08)
        races = list(zip(fitting, spice_runs.path_races(waves_found, fitting)))
        pulls = spice_runs.fitted_pulls(races)
        for value in pulls.values():
            self.assertAlmostEqual(value, 0.08, delta=0.005)
        fitted = spice_runs.fitted_delays(races, pulls)
        for key, value in delays.items():
            self.assertAlmostEqual(fitted[key], value, delta=0.05, msg=str(key))

    def test_missing_setting_fails(self):
        fitting = [0x0000, 0x5555]
        races = list(zip(fitting, spice_runs.path_races(path_run(fitting, chip_delays()), fitting)))
        with self.assertRaises(MeasureError):
            spice_runs.fitted_delays(races, {(edge, setting): 0.0 for edge in EDGES for setting in SETTINGS})

    def test_glitch_fails(self):
        with self.assertRaises(MeasureError):
            spice_runs.path_races(path_run([0x0000], chip_delays(), glitch="xchain.top7"), [0x0000])

    def test_out_of_stage_order_fails(self):
        delays = chip_delays()
        delays[(5, "straight", "top")] = -200.0
        with self.assertRaises(MeasureError):
            spice_runs.path_races(path_run([0x0000], delays), [0x0000])

    def test_stimulus_holds_every_race(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "stimulus.spice")
            spice_runs.write_path_stimulus(path, [0x0000, 0x0001, 0x8000], 1.2)
            with open(path) as handle:
                text = handle.read()
        self.assertEqual(text.count("\nrc"), 16)
        self.assertIn(".tran 1p 1.8000e-08 0 5p", text)
        launch = text.splitlines()[0]
        self.assertEqual(launch.count(" 1.2 "), 6)
        with self.assertRaises(MeasureError):
            spice_runs.write_path_stimulus(path, [], 1.2)


if __name__ == "__main__":
    unittest.main()
