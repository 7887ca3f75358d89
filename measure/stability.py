import os
import sys

from measure import model_runs
from measure.spice_runs import (characterise, corner_header, mismatch_header, nominal_header, read_characterisation,
                                read_corners, read_header, run_decks)
from measure.uniqueness import CHIPS, challenges
from measure.waves import MeasureError, main, report, run_dir

CORNERS = ("tt", "slow", "fast")

# The sigma runs at every corner draw one fixed mismatch sample.
MISMATCH_SEED = 1

# Bits whose flip lies more than this many injector steps away at tt count as stable.
MARGIN_STEPS = 4


def count_flips(results, offset, step):
    """Stable bits at tt and how many of them flip at another corner.

    results: {corner: {chip: [race, ...]}} with tt among the corners; offset and step at tt, in ps."""
    if "tt" not in results or len(results) < 2:
        raise MeasureError("stability needs tt and at least one other corner")
    stable = flips = 0
    for chip, typical in results["tt"].items():
        for index, race in enumerate(typical):
            others = [results[corner].get(chip) for corner in results if corner != "tt"]
            if any(other is None or len(other) != len(typical) for other in others):
                raise MeasureError(f"chip {chip} did not race every challenge at every corner")
            if any(other[index]["challenge"] != race["challenge"] for other in others):
                raise MeasureError(f"chip {chip}, race {index}: the corners raced different challenges")
            if abs(race["skew"] - offset) / step <= MARGIN_STEPS:
                continue
            stable += 1
            flips += any(other[index]["response"] != race["response"] for other in others)
    if not stable:
        raise MeasureError("no bit has a margin of more than four steps at tt")
    return stable, flips


def run():
    folder = run_dir()
    base = nominal_header(read_header())
    corners = read_corners()

    # TRANSISTOR RUNS
    decks = []
    for corner in CORNERS:
        header = corner_header(base, corners[corner])
        decks += characterise(os.path.join(folder, corner), header, mismatch_header(header, MISMATCH_SEED))
    run_decks(decks)

    # MODEL AT EACH CORNER
    # Every corner races the same chip seeds, so each chip keeps its draw and only the corner moves.
    binary = model_runs.build(folder)
    races = [(challenge, 0) for challenge in challenges()]
    results = {}
    for corner in CORNERS:
        found = read_characterisation(os.path.join(folder, corner))
        parameters = os.path.join(folder, corner, "model_parameters.txt")
        model_runs.write_parameters(parameters, model_runs.scalars(corner, found["jitter"]), found["pull"],
                                    found["nominal"], found["sigma"])
        results[corner] = {chip: model_runs.run(binary, parameters, races, chip, chip, f"chip{chip}")
                           for chip in range(1, CHIPS + 1)}
        print(f"{corner}: jitter {found['jitter']:.3f} ps, sigmas "
              + ", ".join(f"{' '.join(key)} {value:.3f}" for key, value in sorted(found["sigma"].items())),
              file=sys.stderr)

    stable, flips = count_flips(results, model_runs.OFFSETS["tt"], model_runs.TYPICAL["step_ps"])
    report("flip_pct", 100.0 * flips / stable)
    report("stable_pct", 100.0 * stable / (CHIPS * len(races)))


if __name__ == "__main__":
    main(run)
