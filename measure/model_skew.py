import os
import random
import sys

from measure import model_runs
from measure.spice_runs import (compose, fitted_delays, fitted_pulls, path_races, path_skew, read_header, run_decks,
                                write_path_stimulus)
from measure.waves import MeasureError, main, read_wrdata, report, run_dir, supply

# Between them the fitting challenges set every stage straight twice and crossed twice.
FITTING = [0x0000, 0xFFFF, 0x5555, 0xAAAA]
FURTHER_COUNT = 16

# The skew error is judged against 2 ps or 15% of the transistor skew, whichever is larger.
LEAST_TOLERANCE_PS = 2.0
TOLERANCE_SHARE = 0.15


def further_challenges():
    generator = random.Random(16)
    found = []
    while len(found) < FURTHER_COUNT:
        challenge = generator.getrandbits(16)
        if challenge not in found and challenge not in FITTING:
            found.append(challenge)
    return found


def worst_ratio(model, transistor):
    """Largest |model - transistor| / max(2 ps, 15% of |transistor|) over the challenges, and its challenge."""
    if set(model) != set(transistor) or not transistor:
        raise MeasureError("model and transistor runs raced different challenges")
    ratios = {challenge: abs(model[challenge] - skew) / max(LEAST_TOLERANCE_PS, TOLERANCE_SHARE * abs(skew))
              for challenge, skew in transistor.items()}
    worst = max(ratios, key=ratios.get)
    return ratios[worst], worst


def run():
    folder = run_dir()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    header = read_header()
    if "_mismatch" not in header:
        raise MeasureError("model_skew needs a mismatch sample, and the header has no mismatch models")

    # TRANSISTOR RUN
    # This chip's stage delays and pulls come from the fitting races alone.
    further = further_challenges()
    challenges = FITTING + further
    write_path_stimulus(os.path.join(folder, "path_stimulus.spice"), challenges, supply())
    run_decks([compose("path.sp", header, folder)])
    races = dict(zip(challenges, path_races(read_wrdata(os.path.join(folder, "path_waves.txt")), challenges)))
    fitting = [(challenge, races[challenge]) for challenge in FITTING]
    pulls = fitted_pulls(fitting)
    delays = fitted_delays(fitting, pulls)
    transistor = {challenge: path_skew(races[challenge]) for challenge in further}

    # MODEL
    # This chip's own stage delays and no jitter, since the transistor run has no noise.
    parameters = os.path.join(folder, "model_parameters.txt")
    model_runs.write_parameters(parameters, model_runs.scalars(corner, 0.0), pulls, delays=delays)
    binary = model_runs.build(folder)
    trace = model_runs.run(binary, parameters, [(challenge, 0) for challenge in further], 0, 1, "seed")
    model = {race["challenge"]: race["bottom"] - race["top"] for race in trace}

    for challenge in further:
        print(f"challenge {challenge:04x}: skew {transistor[challenge]:+.3f} ps on transistors, "
              f"{model[challenge]:+.3f} ps in the model", file=sys.stderr)
    for key, value in sorted(pulls.items()):
        print(f"pull {' '.join(key)}: {value:.4f}", file=sys.stderr)
    ratio, challenge = worst_ratio(model, transistor)
    print(f"worst at {challenge:04x}", file=sys.stderr)
    report("error_ratio", ratio)
    report("skew_spread_ps", max(transistor.values()) - min(transistor.values()))


if __name__ == "__main__":
    main(run)
