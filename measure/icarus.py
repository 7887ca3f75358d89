import os
import re
import shutil
import subprocess

from measure.waves import MeasureError

TOOLS = ("iverilog", "vvp")
COUNT = re.compile(r"^([a-z_]+) = (\d+)$")


def check_tools():
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} is not installed on this machine")


def compile_bench(sources, program, log_path):
    missing = [source for source in sources if not os.path.isfile(source)]
    if missing:
        raise MeasureError("sources missing: " + ", ".join(missing))
    result = subprocess.run(["iverilog", "-g2012", "-o", program, *sources], capture_output=True, text=True)
    with open(log_path, "w") as log:
        log.write(result.stdout + result.stderr)
    if result.returncode != 0 or not os.path.isfile(program):
        raise MeasureError(f"iverilog failed with exit code {result.returncode}, see {log_path}")


def simulate(program, plusargs, log_path, folder=None):
    result = subprocess.run(["vvp", "-n", program, *plusargs], capture_output=True, text=True, cwd=folder)
    with open(log_path, "w") as log:
        log.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"vvp failed with exit code {result.returncode}, see {log_path}")
    return result.stdout


def summary(text, names):
    """The counts that a testbench prints last, one a line in the order of names."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if len(lines) < len(names):
        raise MeasureError("the simulation printed no summary")
    values = {}
    for name, line in zip(names, lines[-len(names):]):
        match = COUNT.match(line)
        if not match or match.group(1) != name:
            raise MeasureError(f"expected '{name} = N' in the summary, read '{line}'")
        values[name] = int(match.group(2))
    return values
