import os
import subprocess
import sys
import tempfile
import unittest

from measure.icarus import compile_bench, simulate, summary
from measure.waves import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

COUNTING = """module counting;
  initial begin
    $display("failure at 1.0 ns: one");
    $display("sweeps = 5");
    $display("failures = 1");
    $finish(0);
  end
endmodule
"""

FATAL = """module stopping;
  initial begin
    $display("failures = 0");
    $fatal(1, "bench broken");
  end
endmodule
"""


def build(folder, name, text):
    source = os.path.join(folder, f"{name}.sv")
    with open(source, "w") as handle:
        handle.write(text)
    program = os.path.join(folder, f"{name}.vvp")
    compile_bench([source], program, os.path.join(folder, f"{name}.compile.log"))
    return program


class Summary(unittest.TestCase):
    def test_known_summary(self):
        text = "sweep 0, flip at 0: challenge 4004, margin 0, noisy 0\nsweeps = 38\nfailures = 2\n\n"
        self.assertEqual(summary(text, ("sweeps", "failures")), {"sweeps": 38, "failures": 2})

    def test_missing_last_line_fails(self):
        with self.assertRaises(MeasureError):
            summary("sweeps = 38\n", ("sweeps", "failures"))

    def test_lines_out_of_order_fail(self):
        with self.assertRaises(MeasureError):
            summary("failures = 0\nsweeps = 38\n", ("sweeps", "failures"))

    def test_garbled_count_fails(self):
        for line in ("failures = two", "failures = -1", "failures = 1.5", "failures: 0"):
            with self.assertRaises(MeasureError):
                summary(f"sweeps = 38\n{line}\n", ("sweeps", "failures"))

    def test_text_after_the_summary_fails(self):
        with self.assertRaises(MeasureError):
            summary("sweeps = 38\nfailures = 0\nbench.sv:10: $finish called at 5 (1ps)\n", ("sweeps", "failures"))

    def test_empty_output_fails(self):
        with self.assertRaises(MeasureError):
            summary("", ("failures",))


class Simulation(unittest.TestCase):
    def test_bench_runs_and_prints_its_counts(self):
        with tempfile.TemporaryDirectory() as folder:
            program = build(folder, "counting", COUNTING)
            text = simulate(program, [], os.path.join(folder, "run.log"))
        self.assertEqual(summary(text, ("sweeps", "failures")), {"sweeps": 5, "failures": 1})

    def test_fatal_stop_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            program = build(folder, "stopping", FATAL)
            with self.assertRaises(MeasureError):
                simulate(program, [], os.path.join(folder, "run.log"))

    def test_compile_error_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                build(folder, "broken", "module broken; initial begin undeclared = 1; end endmodule\n")

    def test_missing_source_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                compile_bench([os.path.join(folder, "absent.sv")], os.path.join(folder, "absent.vvp"),
                              os.path.join(folder, "compile.log"))


class MissingTools(unittest.TestCase):
    def test_scripts_fail_without_icarus(self):
        for script in ("measure.sequencer_bench", "measure.sequencer_reset"):
            with tempfile.TemporaryDirectory() as folder:
                environment = dict(os.environ, SIGNOFF_DIR=folder, PATH=folder)
                result = subprocess.run([sys.executable, "-m", script], cwd=ROOT, env=environment,
                                        capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0, script)
            self.assertIn("iverilog is not installed", result.stderr)
            self.assertNotIn(" = ", result.stdout)


if __name__ == "__main__":
    unittest.main()
