import os
import sys

from measure.waves import MeasureError, main, read_wrdata, report, run_dir

TOP_PINS = [f"v(inj_top{bit})" for bit in range(5)]
BOTTOM_PINS = [f"v(inj_bottom{bit})" for bit in range(5)]
NEEDED = ["v(vgated)", "v(launch_top)", "v(in_top)", "v(in_bottom)"] + TOP_PINS + BOTTOM_PINS
STEPS = list(range(-31, 32))

# The first race follows the operating point, which leaves open units' capacitor nodes at a
# level that no later race sees, so the bench runs it as a warm-up and it is not counted.
WARMUP = 1


def code(waves, pins, when, rail):
    value = 0
    for bit, pin in enumerate(pins):
        level = waves[pin].level(when, rail)
        if level is None:
            raise MeasureError(f"{pin} is not at a full level at {when:g} s")
        value += level << bit
    return value


def race_skews(waves):
    """Skew at the core inputs of every race after the warm-up, by signed step."""
    missing = [name for name in NEEDED if name not in waves]
    if missing:
        raise MeasureError("waves missing: " + ", ".join(missing))
    rail_wave = waves["v(vgated)"]
    top, bottom = waves["v(in_top)"], waves["v(in_bottom)"]

    launches = waves["v(launch_top)"].crossings(rail_wave.at(0) / 2, "rise")
    if len(launches) <= WARMUP:
        raise MeasureError("no race after the warm-up")
    skews = {}
    for index, launch in enumerate(launches):
        if index < WARMUP:
            continue
        rail = rail_wave.at(launch)
        stop = launches[index + 1] if index + 1 < len(launches) else top.time[-1]
        top_code = code(waves, TOP_PINS, launch, rail)
        bottom_code = code(waves, BOTTOM_PINS, launch, rail)
        if top_code and bottom_code:
            raise MeasureError(f"race at {launch:g} s has codes on both sides")
        step = bottom_code - top_code
        if step in skews:
            raise MeasureError(f"step {step:+d} raced twice")
        arrival_top = top.first_crossing(rail / 2, "rise", launch, stop)
        arrival_bottom = bottom.first_crossing(rail / 2, "rise", launch, stop)
        skews[step] = arrival_bottom - arrival_top
    return skews


def measure(waves):
    skews = race_skews(waves)
    absent = [step for step in STEPS if step not in skews]
    if absent:
        raise MeasureError("steps not raced: " + " ".join(f"{step:+d}" for step in absent))
    differences = [skews[step] - skews[step - 1] for step in STEPS[1:]]
    for step, difference in zip(STEPS[1:], differences):
        print(f"step {step - 1:+d} to {step:+d}: {difference * 1e12:.3f} ps, "
              f"skew {skews[step] * 1e12:+.3f} ps", file=sys.stderr)
    return {
        "step_min_ps": min(differences) * 1e12,
        "step_max_ps": max(differences) * 1e12,
        "reversals": sum(1 for difference in differences if difference <= 0),
        "range_ps": (skews[31] - skews[-31]) * 1e12,
    }


def run():
    figures = measure(read_wrdata(os.path.join(run_dir(), "injector.txt")))
    for name, value in figures.items():
        report(name, value)


if __name__ == "__main__":
    main(run)
