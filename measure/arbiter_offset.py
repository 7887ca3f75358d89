import os
import sys

from measure.waves import MeasureError, core_arrivals, main, read_wrdata, report, run_dir

NEEDED = ["v(vgated)", "v(in_top)", "v(in_bottom)", "v(xcore.main)", "v(xcore.shadow)",
          "v(response_core)", "v(flag_core)"]

# The offset must be known to within this, in ps, or the bisection was not tight.
FLIP_WIDTH = 0.01


def read_bisection(path):
    """Races as (launch skew in ps, main, shadow), and the launch skew of the midway race."""
    if not os.path.isfile(path):
        raise MeasureError(f"no bisection record {path}")
    races, midway = [], None
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            try:
                if fields and fields[0] == "race" and len(fields) == 4:
                    skew, main_bit, shadow_bit = float(fields[1]), float(fields[2]), float(fields[3])
                    if main_bit not in (0, 1) or shadow_bit not in (0, 1):
                        raise ValueError
                    races.append((skew, int(main_bit), int(shadow_bit)))
                elif fields and fields[0] == "midway" and len(fields) == 2:
                    midway = float(fields[1])
                elif fields and fields[0] == "span":
                    continue
                else:
                    raise ValueError
            except ValueError:
                raise MeasureError(f"{path}:{number}: unreadable line")
    if midway is None:
        raise MeasureError(f"{path}: no midway race")
    return races, midway


def flip(races, which, name):
    """Bracket (low, high) of the launch skew at which a decision turns from 0 to 1."""
    zeros = [race[0] for race in races if race[which] == 0]
    ones = [race[0] for race in races if race[which] == 1]
    if not zeros or not ones:
        raise MeasureError(f"{name} decision never flips: no flip bracketed")
    low, high = max(zeros), min(ones)
    if low >= high:
        raise MeasureError(f"{name} decision is 0 at {low:g} ps but 1 at {high:g} ps")
    if high - low > FLIP_WIDTH:
        raise MeasureError(f"{name} flip bracketed only to {high - low:g} ps")
    return low, high


def measure(races, midway, waves):
    missing = [name for name in NEEDED if name not in waves]
    if missing:
        raise MeasureError("waves missing: " + ", ".join(missing))
    main_low, main_high = flip(races, 1, "main")
    shadow_low, shadow_high = flip(races, 2, "shadow")

    rail_wave = waves["v(vgated)"]
    stop = rail_wave.time[-1]
    rail = rail_wave.at(stop)
    arrival_top, arrival_bottom = core_arrivals(waves, rail)
    midway_skew = (arrival_bottom - arrival_top) * 1e12
    # launch skew to core input skew, taken from the midway race
    shift = midway_skew - midway
    main_flip = (main_low + main_high) / 2 + shift
    shadow_flip = (shadow_low + shadow_high) / 2 + shift

    errors = 0
    if main_high > shadow_low and shadow_high > main_low:
        print(f"main flips in [{main_low:.6g}, {main_high:.6g}] ps and shadow in [{shadow_low:.6g}, "
              f"{shadow_high:.6g}] ps of launch skew: no skew between them was resolved", file=sys.stderr)
        errors += 1
    main_bit = waves["v(xcore.main)"].level(stop, rail)
    shadow_bit = waves["v(xcore.shadow)"].level(stop, rail)
    flag_bit = waves["v(flag_core)"].level(stop, rail)
    response_bit = waves["v(response_core)"].level(stop, rail)
    if main_bit is None or shadow_bit is None or main_bit == shadow_bit:
        errors += 1
    if flag_bit != 1:
        errors += 1
    if response_bit is None or response_bit != shadow_bit:
        errors += 1
    print(f"midway race: main {main_bit}, shadow {shadow_bit}, flag {flag_bit}, response {response_bit}",
          file=sys.stderr)
    return {
        "offset_ps": main_flip,
        "disagree_errors": errors,
        "main_flip_ps": main_flip,
        "shadow_flip_ps": shadow_flip,
        "midway_ps": midway_skew,
        "races": len(races),
    }


def run():
    folder = run_dir()
    races, midway = read_bisection(os.path.join(folder, "bisect.txt"))
    figures = measure(races, midway, read_wrdata(os.path.join(folder, "offset.txt")))
    for name, value in figures.items():
        report(name, value)


if __name__ == "__main__":
    main(run)
