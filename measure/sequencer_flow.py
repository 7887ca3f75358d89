import math
import os
import re
import shutil
import subprocess
import time

from measure.waves import MeasureError, main, report, run_dir

DESIGN = "kazrace_seq"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
LIBRARIES = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
TOOLS = ("make", "yosys", "openroad")
CORES = "2"

VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?$")
SLACK = re.compile(r"^(setup|hold)_(slow|fast) = (\S+)$")
CLOCKS = re.compile(r"^clocks = (\d+)$")
LARGEST_SLACK_NS = 1e3


# SET-UP

def flow_home():
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} is not installed on this machine")
    home = os.environ.get("FLOW_HOME")
    if not home or not os.path.isfile(os.path.join(home, "Makefile")):
        raise MeasureError("FLOW_HOME is not set to the stock flow")
    return home


def library_folder():
    root = os.environ.get("PDK_ROOT")
    folder = os.path.join(root or "", PLATFORM, "libs.ref", "sg13g2_stdcell", "lib")
    if not root or not all(os.path.isfile(os.path.join(folder, name)) for name in LIBRARIES.values()):
        raise MeasureError(f"the kit's standard-cell Liberty is missing under PDK_ROOT ({root})")
    return folder


# READING

def route_violations(path):
    """Violations left by the detailed router: its last count in the route log."""
    if not os.path.isfile(path):
        raise MeasureError(f"no route log {path}")
    counts = []
    with open(path) as handle:
        for line in handle:
            line = line.strip()
            if "DRT-0199" in line:
                match = VIOLATIONS.search(line)
                if not match:
                    raise MeasureError(f"{path}: unreadable line '{line}'")
                counts.append(int(match.group(1)))
    if not counts:
        raise MeasureError(f"{path}: no violation count")
    return counts[-1]


def worst_slacks(text):
    """Worst setup and hold slack in ns over both corners, from the slack session's output."""
    found, clocks = {}, None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("clocks ="):
            match = CLOCKS.match(line)
            if not match:
                raise MeasureError(f"unreadable line '{line}'")
            clocks = int(match.group(1))
            continue
        if not (line.startswith("setup_") or line.startswith("hold_")):
            continue
        match = SLACK.match(line)
        if not match:
            raise MeasureError(f"unreadable line '{line}'")
        key = (match.group(1), match.group(2))
        if key in found:
            raise MeasureError(f"{key[0]} slack at {key[1]} given twice")
        try:
            value = float(match.group(3))
        except ValueError:
            raise MeasureError(f"unreadable slack '{line}'")
        if not math.isfinite(value) or abs(value) > LARGEST_SLACK_NS:
            raise MeasureError(f"{key[0]} slack at {key[1]} is {value}: no constrained path")
        found[key] = value
    if not clocks:
        raise MeasureError("the slack session defined no clock")
    missing = [f"{check}_{corner}" for check in ("setup", "hold") for corner in CORNERS
               if (check, corner) not in found]
    if missing:
        raise MeasureError("slack missing: " + ", ".join(missing))
    return (min(found["setup", corner] for corner in CORNERS),
            min(found["hold", corner] for corner in CORNERS))


# FLOW

def run():
    folder = run_dir()
    home = flow_home()
    libraries = library_folder()
    root = os.getcwd()
    work = os.path.join(root, "build", "flow")
    stem = os.path.join(PLATFORM, DESIGN, "base")

    # A stale stage would be reused by make, so every run starts from an empty work folder.
    shutil.rmtree(work, ignore_errors=True)
    temporary = os.path.join(work, "tmp")
    os.makedirs(temporary)
    environment = dict(os.environ, TMPDIR=temporary, NUM_CORES=CORES)

    started = time.monotonic()
    log_path = os.path.join(folder, "flow.log")
    with open(log_path, "w") as log:
        flow = subprocess.run(["make", "-f", os.path.join(home, "Makefile"),
                               f"DESIGN_CONFIG={os.path.join(root, 'flow', 'config.mk')}",
                               f"WORK_HOME={work}", "route"],
                              stdout=log, stderr=subprocess.STDOUT, env=environment)
    if flow.returncode != 0:
        raise MeasureError(f"the flow stopped with exit code {flow.returncode}, see {log_path}")
    violations = route_violations(os.path.join(work, "logs", stem, "5_2_route.log"))

    odb = os.path.join(work, "results", stem, "5_route.odb")
    if not os.path.isfile(odb):
        raise MeasureError(f"no routed design {odb}")
    environment.update(
        KAZRACE_ODB=odb,
        KAZRACE_SDC=os.path.join(root, "flow", "kazrace_seq.sdc"),
        KAZRACE_SLOW_LIB=os.path.join(libraries, LIBRARIES["slow"]),
        KAZRACE_FAST_LIB=os.path.join(libraries, LIBRARIES["fast"]),
        KAZRACE_RCX=os.path.join(home, "platforms", PLATFORM, "rcx_patterns.rules"),
        KAZRACE_SPEF=os.path.join(work, "results", stem, "5_route.spef"))
    slack = subprocess.run(["openroad", "-no_init", "-threads", CORES, "-exit",
                            os.path.join(root, "flow", "slack.tcl")],
                           capture_output=True, text=True, env=environment)
    with open(os.path.join(folder, "slack.log"), "w") as log:
        log.write(slack.stdout + slack.stderr)
    if slack.returncode != 0:
        raise MeasureError(f"the slack session stopped with exit code {slack.returncode}")
    setup, hold = worst_slacks(slack.stdout)
    minutes = (time.monotonic() - started) / 60

    report("route_violations", violations)
    report("setup_slack_ns", setup)
    report("hold_slack_ns", hold)
    report("wall_minutes", minutes)


if __name__ == "__main__":
    main(run)
