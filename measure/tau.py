import math
import os
import sys

from measure.waves import MeasureError, main, read_wrdata, report, run_dir

NEEDED = ["v(vgated)", "v(in_top)", "v(in_bottom)", "v(xcore.q)", "v(xcore.qb)", "v(xcore.arbiter_clock)",
          "v(xcore.xshadow.shadow_clock)"]

# The shadow sampler must wait this many latch time constants after the arbiter clock.
SHADOW_TAUS = 5

# Skews closer than this ratio give too short a lever for the slope.
LEAST_RATIO = 2.0


def read_record(path):
    """Races as (launch skew in ps, waveform file name)."""
    if not os.path.isfile(path):
        raise MeasureError(f"no race record {path}")
    races = []
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines or lines[0] != "launch skews in ps":
        raise MeasureError(f"{path}: first line is not the record's header")
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            if len(fields) != 3 or fields[0] != "race":
                raise ValueError
            skew = float(fields[1])
            if not math.isfinite(skew) or skew == 0:
                raise ValueError
        except ValueError:
            raise MeasureError(f"{path}:{number}: unreadable line")
        races.append((skew, fields[2]))
    return races


def resolution(waves):
    """Skew at the core inputs, resolution time after the arbiter clock and shadow delay, all in seconds."""
    missing = [name for name in NEEDED if name not in waves]
    if missing:
        raise MeasureError("waves missing: " + ", ".join(missing))
    rail_wave = waves["v(vgated)"]
    rail = rail_wave.at(rail_wave.time[-1])
    if rail <= 0:
        raise MeasureError("gated rail is down at the end of the run")

    arrival_top = waves["v(in_top)"].first_crossing(rail / 2, "rise")
    arrival_bottom = waves["v(in_bottom)"].first_crossing(rail / 2, "rise")
    skew = arrival_bottom - arrival_top
    clock = waves["v(xcore.arbiter_clock)"].first_crossing(rail / 2, "rise", max(arrival_top, arrival_bottom))
    shadow_clock = waves["v(xcore.xshadow.shadow_clock)"].first_crossing(rail / 2, "rise", clock)

    # q - qb is negative once the top path has won
    difference = waves["v(xcore.q)"] - waves["v(xcore.qb)"]
    if abs(difference.at(clock)) >= rail / 2:
        raise MeasureError(f"the latch had resolved before the arbiter clock at {skew * 1e12:.4g} ps")
    magnitude = [abs(value) for value in difference.value]
    resolved = None
    for index, when in enumerate(difference.time):
        if when > clock and magnitude[index] >= rail / 2:
            before, after = magnitude[index - 1], magnitude[index]
            earlier = difference.time[index - 1]
            resolved = earlier + (rail / 2 - before) / (after - before) * (when - earlier)
            break
    if resolved is None:
        raise MeasureError(f"the latch never resolved at {skew * 1e12:.4g} ps")
    winner = 1 if difference.at(difference.time[-1]) < 0 else -1
    if skew == 0 or winner != (1 if skew > 0 else -1):
        raise MeasureError(f"the latch decided against the skew of {skew * 1e12:.4g} ps at the core inputs")
    return skew, resolved - clock, shadow_clock - clock


def slope(points):
    """Least-squares slope of y against x."""
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    if spread <= 0:
        raise MeasureError("the skews do not differ")
    return sum((x - mean_x) * (y - mean_y) for x, y in points) / spread


def measure(races):
    if len(races) < 3:
        raise MeasureError(f"{len(races)} races, at least 3 are needed")
    results = []
    for launch, waves in races:
        skew, time, delay = resolution(waves)
        results.append((launch, skew, time, delay))
        print(f"launch {launch:.4g} ps: skew {skew * 1e12:.4g} ps at the core inputs, resolved "
              f"{time * 1e12:.1f} ps after the arbiter clock, shadow delay {delay * 1e12:.1f} ps", file=sys.stderr)

    skews = sorted(abs(skew) for _, skew, _, _ in results)
    if any(larger / smaller < LEAST_RATIO for smaller, larger in zip(skews, skews[1:])):
        raise MeasureError("core input skews lie closer than a factor of 2: " +
                           ", ".join(f"{skew * 1e12:.4g}" for skew in skews) + " ps")

    # resolution time per unit of ln(1/skew)
    tau = slope([(math.log(1 / abs(skew)), time) for _, skew, time, _ in results])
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
    }


def run():
    folder = run_dir()
    races = [(launch, read_wrdata(os.path.join(folder, name)))
             for launch, name in read_record(os.path.join(folder, "tau.txt"))]
    for name, value in measure(races).items():
        report(name, value)


if __name__ == "__main__":
    main(run)
