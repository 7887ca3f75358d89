import os
import sys

from measure import model_runs
from measure.spice_runs import (characterise, compose, nominal_header, path_delay, path_races, read_characterisation,
                                read_header, run_decks, write_path_stimulus)
from measure.waves import MeasureError, main, read_wrdata, report, run_dir, supply

# All straight, all crossed, alternating and an irregular mix.
CHALLENGES = [0x0000, 0xFFFF, 0x5555, 0xA5C3]


def worst_error(model, transistor):
    """Largest |model - transistor| / transistor over the challenges, in percent, and its challenge."""
    if set(model) != set(transistor) or not transistor:
        raise MeasureError("model and transistor runs raced different challenges")
    errors = {}
    for challenge, measured in transistor.items():
        if not measured > 0:
            raise MeasureError(f"{challenge:04x}: transistor path delay is not positive")
        errors[challenge] = abs(model[challenge] - measured) / measured * 100
    worst = max(errors, key=errors.get)
    return errors[worst], worst


def run():
    folder = run_dir()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    header = nominal_header(read_header())

    # TRANSISTOR RUNS
    decks = characterise(folder, header)
    write_path_stimulus(os.path.join(folder, "path_stimulus.spice"), CHALLENGES, supply())
    decks.insert(0, compose("path.sp", header, folder))
    run_decks(decks)
    found = read_characterisation(folder, mismatch=False)
    races = path_races(read_wrdata(os.path.join(folder, "path_waves.txt")), CHALLENGES)
    transistor = {challenge: path_delay(arrivals) for challenge, arrivals in zip(CHALLENGES, races)}

    # MODEL
    # A nominal chip: the sigmas are written but not drawn from.
    parameters = os.path.join(folder, "model_parameters.txt")
    model_runs.write_parameters(parameters, model_runs.scalars(corner, found["jitter"]), found["pull"],
                                found["nominal"], {key: 0.0 for key in model_runs.sigma_keys()})
    binary = model_runs.build(folder)
    trace = model_runs.run(binary, parameters, [(challenge, 0) for challenge in CHALLENGES], 0, 1, "nominal")
    model = {race["challenge"]: (race["top"] + race["bottom"]) / 2 for race in trace}

    for challenge in CHALLENGES:
        print(f"challenge {challenge:04x}: path delay {transistor[challenge]:.2f} ps on transistors, "
              f"{model[challenge]:.2f} ps in the model", file=sys.stderr)
    for key, value in sorted(found["nominal"].items()):
        print(f"nominal {' '.join(key)}: {value:.2f} ps", file=sys.stderr)
    error, challenge = worst_error(model, transistor)
    report("error_pct", error)
    report("path_delay_ns", max(transistor.values()) / 1000)
    report("model_path_delay_ns", max(model.values()) / 1000)


if __name__ == "__main__":
    main(run)
