import math
import os
import sys

from measure.waves import (MeasureError, core_arrivals, final_rail, finite, main, read_races, read_wrdata, report,
                           run_dir)

NEEDED = ["v(vgated)", "v(in_top)", "v(in_bottom)", "v(xcore.q)", "v(xcore.qb)", "v(xcore.arbiter_clock)",
          "v(xcore.xshadow.shadow_clock)"]

# The shadow sampler must wait this many latch time constants after the arbiter clock.
SHADOW_TAUS = 5

# Skews closer than this ratio give too short a lever for the slope.
LEAST_RATIO = 2.0


def flip_bracket(fields):
    if len(fields) != 3:
        raise ValueError
    low, high = finite(fields[1]), finite(fields[2])
    if high < low:
        raise ValueError
    return (low + high) / 2


def read_record(path):
    """Races as (launch skew in ps, waveform file name), and the launch skew of the decision's flip."""
    races, others = read_races(path, "launch skews in ps", finite, {"flip": flip_bracket})
    flips = others["flip"]
    if len(flips) != 1:
        raise MeasureError(f"{path}: {len(flips)} flip brackets, expected one")
    return races, flips[0]


def resolution(waves):
    """Skew at the core inputs, resolution time after the arbiter clock and shadow delay, all in seconds."""
    rail = final_rail(waves, NEEDED)

    arrival_top, arrival_bottom = core_arrivals(waves, rail)
    skew = arrival_bottom - arrival_top
    clock = waves["v(xcore.arbiter_clock)"].first_crossing(rail / 2, "rise", max(arrival_top, arrival_bottom))
    shadow_clock = waves["v(xcore.xshadow.shadow_clock)"].first_crossing(rail / 2, "rise", clock)

    # q - qb is negative once the top path has won. The resolution time is taken from the later
    # input, since at tt the latch can settle a 0.5 ps race before the arbiter clock rises; the
    # reference only shifts every time alike and leaves the slope as it is.
    later = max(arrival_top, arrival_bottom)
    difference = waves["v(xcore.q)"] - waves["v(xcore.qb)"]
    if abs(difference.at(later)) >= rail / 2:
        raise MeasureError(f"the latch had resolved before the later input at {skew * 1e12:.4g} ps")
    magnitude = [abs(value) for value in difference.value]
    resolved = None
    for index, when in enumerate(difference.time):
        if when > later and magnitude[index] >= rail / 2:
            before, after = magnitude[index - 1], magnitude[index]
            earlier = difference.time[index - 1]
            resolved = earlier + (rail / 2 - before) / (after - before) * (when - earlier)
            break
    if resolved is None:
        raise MeasureError(f"the latch never resolved at {skew * 1e12:.4g} ps")
    winner = 1 if difference.at(difference.time[-1]) < 0 else -1
    return skew, resolved - later, shadow_clock - clock, winner


def slope(points):
    """Least-squares slope of y against x."""
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    if spread <= 0:
        raise MeasureError("the skews do not differ")
    return sum((x - mean_x) * (y - mean_y) for x, y in points) / spread


def measure(races, flip=0.0):
    """Latch time constant from races whose launch skews lie beyond the decision's flip (launch skew, ps)."""
    if len(races) < 3:
        raise MeasureError(f"{len(races)} races, at least 3 are needed")
    results = []
    for launch, waves in races:
        skew, time, delay, winner = resolution(waves)
        distance = launch - flip
        if distance == 0 or winner != (1 if distance > 0 else -1):
            raise MeasureError(f"the latch decided against its launch skew of {launch:.4g} ps, "
                               f"{distance:+.4g} ps from the flip")
        results.append((launch, skew, time, delay))
        print(f"launch {launch:.4g} ps ({distance:+.4g} ps from the flip): skew {skew * 1e12:.4g} ps at the core "
              f"inputs, resolved {time * 1e12:.1f} ps after the later input, shadow delay {delay * 1e12:.1f} ps",
              file=sys.stderr)

    distances = sorted(abs(launch - flip) for launch, _, _, _ in results)
    if any(larger / smaller < LEAST_RATIO for smaller, larger in zip(distances, distances[1:])):
        raise MeasureError("launch skews lie closer to the flip than a factor of 2 apart: " +
                           ", ".join(f"{distance:.4g}" for distance in distances) + " ps")

    # resolution time per unit of ln(1/distance); the core inputs see the launch skew times a
    # constant gain, which only shifts the logarithm
    tau = slope([(math.log(1 / abs(launch - flip)), time) for launch, _, time, _ in results])
    if tau <= 0:
        raise MeasureError(f"resolution time falls as the skew shrinks ({tau * 1e12:.3g} ps)")
    shadow_delay = min(delay for _, _, _, delay in results)

    # the core input skew against the launch skew, whose offset is zero on a nominal run
    gain = slope([(launch, skew * 1e12) for launch, skew, _, _ in results])
    offset = sum(skew * 1e12 - gain * launch for launch, skew, _, _ in results) / len(results)
    return {
        "tau_ps": tau * 1e12,
        "shadow_delay_ps": shadow_delay * 1e12,
        "shadow_margin_ps": (shadow_delay - SHADOW_TAUS * tau) * 1e12,
        "skew_gain": gain,
        "input_offset_ps": offset,
        "flip_ps": flip,
    }


def run():
    folder = run_dir()
    record, flip = read_record(os.path.join(folder, "tau.txt"))
    races = [(launch, read_wrdata(os.path.join(folder, name))) for launch, name in record]
    for name, value in measure(races, flip).items():
        report(name, value)


if __name__ == "__main__":
    main(run)
