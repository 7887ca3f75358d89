import itertools
import os
import random
import statistics
import sys

from measure import model_runs
from measure.spice_runs import characterise, nominal_header, read_characterisation, read_header, run_decks
from measure.waves import MeasureError, main, report, run_dir

CHIPS = 40
CHALLENGE_COUNT = 64


def challenges():
    """64 fixed, distinct challenges from a seeded generator."""
    generator = random.Random(20261222)
    found = []
    while len(found) < CHALLENGE_COUNT:
        challenge = generator.getrandbits(16)
        if challenge not in found:
            found.append(challenge)
    return found


def chip_responses(binary, parameters, races, chips=CHIPS):
    """Response bits of each chip seed 1 to chips, at code 0, and the skews they came from."""
    responses, skews = {}, []
    for chip in range(1, chips + 1):
        trace = model_runs.run(binary, parameters, races, chip, chip, f"chip{chip}")
        responses[chip] = [race["response"] for race in trace]
        skews += [race["skew"] for race in trace]
    return responses, skews


def hamming(responses):
    """Distance in bits of every pair of chips, as [(seed_a, seed_b, bits)]."""
    if len(responses) < 2:
        raise MeasureError("fewer than two chips to compare")
    lengths = {len(bits) for bits in responses.values()}
    if len(lengths) != 1 or not lengths.pop():
        raise MeasureError("the chips answered different numbers of challenges")
    pairs = []
    for first, second in itertools.combinations(sorted(responses), 2):
        pairs.append((first, second, sum(a != b for a, b in zip(responses[first], responses[second]))))
    return pairs


def hd_pct(pairs, bits):
    return 100.0 * statistics.mean(distance for _, _, distance in pairs) / bits


def write_pairs(path, pairs):
    with open(path, "w") as handle:
        handle.write("".join(f"{first} {second} {distance}\n" for first, second, distance in pairs))


def run():
    folder = run_dir()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    header = read_header()
    if "_mismatch" not in header:
        raise MeasureError("uniqueness needs a mismatch sample, and the header has no mismatch models")

    # TRANSISTOR RUNS
    run_decks(characterise(folder, nominal_header(header), header))
    found = read_characterisation(folder)

    # MODEL
    parameters = os.path.join(folder, "model_parameters.txt")
    model_runs.write_parameters(parameters, model_runs.scalars(corner, found["jitter"]), found["pull"],
                                found["nominal"], found["sigma"])
    binary = model_runs.build(folder)
    responses, skews = chip_responses(binary, parameters, [(challenge, 0) for challenge in challenges()])
    pairs = hamming(responses)
    write_pairs(os.path.join(folder, "hamming.txt"), pairs)

    for key, value in sorted(found["sigma"].items()):
        print(f"sigma {' '.join(key)}: {value:.3f} ps", file=sys.stderr)
    ones = sum(sum(bits) for bits in responses.values())
    report("hd_pct", hd_pct(pairs, CHALLENGE_COUNT))
    report("ones_pct", 100.0 * ones / (CHIPS * CHALLENGE_COUNT))
    report("skew_sigma_ps", statistics.pstdev(skews))
    report("jitter_ps", found["jitter"])


if __name__ == "__main__":
    main(run)
