import os
import subprocess
import sys
import tempfile
import unittest

from measure.sequencer_flow import route_violations, worst_slacks
from measure.waves import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))


def route_log(folder, counts, extra=""):
    path = os.path.join(folder, "5_2_route.log")
    lines = ["[INFO DRT-0195] Start 0th optimization iteration."]
    for number, count in enumerate(counts):
        lines += [f"[INFO DRT-0195] Start {number + 1}th optimization iteration.",
                  f"[INFO DRT-0199]   Number of violations = {count}."]
    with open(path, "w") as handle:
        handle.write("\n".join(lines + [extra]) + "\n")
    return path


def slack_text(setup_slow=2.1, setup_fast=2.0, hold_slow=0.22, hold_fast=0.14, clocks=1, extra=""):
    return "\n".join([
        "[INFO RCX-0443] 305 nets finished",
        f"clocks = {clocks}",
        f"setup_slow = {setup_slow}",
        f"hold_slow = {hold_slow}",
        f"setup_fast = {setup_fast}",
        f"hold_fast = {hold_fast}",
        extra]) + "\n"


class RouteViolations(unittest.TestCase):
    def test_last_count_is_taken(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(route_violations(route_log(folder, [12, 3, 0])), 0)
            self.assertEqual(route_violations(route_log(folder, [0, 3])), 3)

    def test_missing_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                route_violations(os.path.join(folder, "5_2_route.log"))

    def test_log_without_count_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                route_violations(route_log(folder, []))

    def test_garbled_count_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = route_log(folder, [0], extra="[INFO DRT-0199]   Number of violations = many.")
            with self.assertRaises(MeasureError):
                route_violations(path)


class WorstSlack(unittest.TestCase):
    def test_known_answer(self):
        setup, hold = worst_slacks(slack_text())
        self.assertAlmostEqual(setup, 2.0)
        self.assertAlmostEqual(hold, 0.14)

    def test_worst_in_both_orders(self):
        setup, hold = worst_slacks(slack_text(setup_slow=-0.3, setup_fast=1.5, hold_slow=0.02, hold_fast=0.4))
        self.assertAlmostEqual(setup, -0.3)
        self.assertAlmostEqual(hold, 0.02)
        setup, hold = worst_slacks(slack_text(setup_slow=1.5, setup_fast=-0.3, hold_slow=0.4, hold_fast=0.02))
        self.assertAlmostEqual(setup, -0.3)
        self.assertAlmostEqual(hold, 0.02)

    def test_missing_corner_fails(self):
        with self.assertRaises(MeasureError):
            worst_slacks(slack_text().replace("hold_fast = 0.14\n", ""))

    def test_garbled_slack_fails(self):
        with self.assertRaises(MeasureError):
            worst_slacks(slack_text(setup_fast="nan"))
        with self.assertRaises(MeasureError):
            worst_slacks(slack_text(hold_slow="0.2 ns"))

    def test_unconstrained_design_fails(self):
        with self.assertRaises(MeasureError):
            worst_slacks(slack_text(setup_slow=1e30))
        with self.assertRaises(MeasureError):
            worst_slacks(slack_text(clocks=0))

    def test_slack_given_twice_fails(self):
        with self.assertRaises(MeasureError):
            worst_slacks(slack_text(extra="setup_slow = 5.0"))


class MissingTools(unittest.TestCase):
    def run_script(self, environment):
        with tempfile.TemporaryDirectory() as folder:
            environment = dict(environment, SIGNOFF_DIR=folder)
            return subprocess.run([sys.executable, "-m", "measure.sequencer_flow"], cwd=ROOT, env=environment,
                                  capture_output=True, text=True)

    def test_fails_without_tools(self):
        with tempfile.TemporaryDirectory() as empty:
            result = self.run_script(dict(os.environ, PATH=empty))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("is not installed", result.stderr)
        self.assertNotIn("slack", result.stdout)

    def test_fails_without_the_flow(self):
        environment = dict(os.environ, FLOW_HOME="/nonexistent/nokit_flow")
        result = self.run_script(environment)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("FLOW_HOME", result.stderr)
        self.assertNotIn("slack", result.stdout)


if __name__ == "__main__":
    unittest.main()
