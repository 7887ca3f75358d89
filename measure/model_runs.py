import os

from measure.icarus import check_tools, compile_bench, simulate
from measure.spice_runs import EDGES, KINDS, ROOT, SETTINGS, SIDES, STAGES
from measure.waves import MeasureError, finite

MODEL = os.path.join(ROOT, "model", "kazrace_model.sv")
RACES = os.path.join(ROOT, "benches", "model_races.sv")

# TYPED VALUES
# Offsets: core_offset on the extracted core, 0.024 ps at tt on commit 73b917b, and 0.015 to
# 0.044 ps over the three corners in the CI run of afd3689, the largest at slow. A nominal
# core run takes about a minute at tt alone, longer than a whole model bench may.
OFFSETS = {"tt": 0.024, "slow": 0.044, "fast": 0.015}

# Arbiter and timing values at tt: tau, shadow delay and injector step from the tau and injector
# benches in the CI run of afd3689. The skew at full level, the main sampler's window, the output
# delay and the wake delay only time the outputs and pick undecided races, which no figure here uses.
TYPICAL = {"tau_ps": 22.5, "step_ps": 2.3, "skew_full_ps": 15.0, "main_window_ps": 100.0,
           "shadow_delay_ps": 470.0, "output_delay_ps": 2500.0, "wake_delay_ps": 6870.0}

SCALARS = ("offset_ps", "tau_ps", "step_ps", "jitter_ps", "skew_full_ps", "main_window_ps", "shadow_delay_ps",
           "output_delay_ps", "wake_delay_ps")


def scalars(corner, jitter):
    values = dict(TYPICAL, jitter_ps=jitter)
    try:
        values["offset_ps"] = OFFSETS[corner]
    except KeyError:
        raise MeasureError(f"no arbiter offset typed in for corner {corner}")
    return values


# PARAMETER FILE

def sigma_keys():
    return [(edge, setting, side) for edge in EDGES for setting in SETTINGS for side in SIDES]


def write_parameters(path, values, pull, nominal=None, sigma=None, delays=None):
    """values: the scalars by name; pull: {(edge, setting): share}; nominal: {(kind, setting, side): ps};
    sigma: {(edge, setting, side): ps}; or delays: {(position, setting, side): ps} of one chip, in place of both."""
    lines = [f"{name} {values[name]:.6f}" for name in SCALARS]
    lines += [f"pull {edge} {setting} {pull[(edge, setting)]:.6f}" for edge in EDGES for setting in SETTINGS]
    if delays is None:
        lines += [f"nominal {kind} {setting} {side} {nominal[(kind, setting, side)]:.6f}"
                  for kind in KINDS for setting in SETTINGS for side in SIDES]
        lines += [f"sigma {edge} {setting} {side} {sigma[(edge, setting, side)]:.6f}"
                  for edge in EDGES for setting in SETTINGS for side in SIDES]
    else:
        lines += [f"delay {position} {setting} {side} {delays[(position, setting, side)]:.6f}"
                  for position in range(STAGES) for setting in SETTINGS for side in SIDES]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


# RUNNING THE MODEL

def build(folder):
    check_tools()
    binary = os.path.join(folder, "model_races.vvp")
    compile_bench([MODEL, RACES], binary, os.path.join(folder, "model_races.compile.log"))
    return binary


def run(binary, parameters, races, chip, jitter_seed, name):
    """Race the model through [(challenge, step), ...]; the checked races as dicts, in order."""
    folder = os.path.dirname(parameters)
    race_list = os.path.join(folder, f"{name}_races.txt")
    trace = os.path.join(folder, f"{name}_trace.txt")
    record = os.path.join(folder, f"{name}_responses.txt")
    with open(race_list, "w") as handle:
        handle.write("".join(f"{challenge:04x} {step}\n" for challenge, step in races))
    for path in (trace, record):
        if os.path.exists(path):
            os.remove(path)
    simulate(binary, [f"+params={parameters}", f"+chip={chip}", f"+jitter_seed={jitter_seed}", f"+trace={trace}",
                      f"+races={race_list}", f"+responses={record}"], os.path.join(folder, f"{name}.log"), folder)
    return check(races, read_trace(trace), read_responses(record))


def read_trace(path):
    if not os.path.isfile(path):
        raise MeasureError(f"no model trace {path}")
    races = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            try:
                if len(fields) != 9 or fields[0] != "race" or fields[7] not in ("0", "1") or fields[8] not in ("0", "1"):
                    raise ValueError
                races.append({"index": int(fields[1]), "challenge": int(fields[2], 16), "step": int(fields[3]),
                              "top": finite(fields[4]), "bottom": finite(fields[5]), "skew": finite(fields[6]),
                              "response": int(fields[7]), "flag": int(fields[8])})
            except ValueError:
                raise MeasureError(f"{path}:{number}: unreadable race line")
    return races


def read_responses(path):
    if not os.path.isfile(path):
        raise MeasureError(f"no response record {path}")
    with open(path) as handle:
        lines = handle.read().splitlines()
    responses = []
    for number, line in enumerate(lines[:-1], start=1):
        fields = line.split()
        try:
            if len(fields) != 7 or fields[0] != "response":
                raise ValueError
            responses.append({"index": int(fields[1]), "challenge": int(fields[2], 16), "step": int(fields[3]),
                              "response": fields[4], "flag": fields[5], "valid": fields[6]})
        except ValueError:
            raise MeasureError(f"{path}:{number}: unreadable response line")
    if not lines or lines[-1] != f"done {len(responses)}":
        raise MeasureError(f"{path}: the race list did not run to its end")
    return responses


def check(races, trace, responses):
    """Every race raced once in order, and its response reached the pins, valid, as the model decided."""
    if len(trace) != len(races) or len(responses) != len(races):
        raise MeasureError(f"{len(races)} races listed, {len(trace)} in the trace and {len(responses)} at the pins")
    for index, ((challenge, step), traced, seen) in enumerate(zip(races, trace, responses)):
        where = f"race {index} ({challenge:04x}, step {step:+d})"
        if (traced["index"], traced["challenge"], traced["step"]) != (index, challenge, step):
            raise MeasureError(f"{where}: the trace holds race {traced['index']} of {traced['challenge']:04x}")
        if (seen["index"], seen["challenge"], seen["step"]) != (index, challenge, step):
            raise MeasureError(f"{where}: the pins were read for another race")
        if seen["valid"] != "1":
            raise MeasureError(f"{where}: valid is {seen['valid']} at the host's sample")
        if seen["response"] != str(traced["response"]) or seen["flag"] != str(traced["flag"]):
            raise MeasureError(f"{where}: response {seen['response']}, flag {seen['flag']} at the pins against "
                               f"{traced['response']}, {traced['flag']} decided")
    return trace
